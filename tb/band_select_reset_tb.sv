`timescale 1ns / 1ps

module band_select_reset_tb;

  // Only reset is driven at first. The reference has not started, the controller's start and
  // channel are unknown, and the divided clock floats because the VCO is powered down.
  logic       reference_clock = 1'bx;
  logic       reset_n = 1'bx;
  logic       start = 1'bx;
  logic [5:0] channel = 'x;
  wire        divided_clock;
  logic [3:0] bank;
  logic       hold;
  logic       busy;
  logic       done;
  logic       error;

  band_select dut (.*);

  function automatic logic [7:0] unknown_mask();
    logic [7:0] outputs = {bank, hold, busy, done, error};
    logic [7:0] mask;
    foreach (outputs[i]) mask[i] = $isunknown(outputs[i]);
    return mask;
  endfunction

  logic [7:0] unknown = '0;

  initial begin
    // IN RESET, NO CLOCKS
    #5 reset_n = 1'b0;
    #100 unknown |= unknown_mask();

    // RELEASED, REFERENCE RUNNING
    // The controller now holds start low; channel stays unknown and the VCO stays off.
    start = 1'b0;
    reference_clock = 1'b0;
    fork
      forever #15.625 reference_clock = ~reference_clock;
    join_none
    repeat (4) @(negedge reference_clock);
    reset_n = 1'b1;
    repeat (16) @(negedge reference_clock);
    unknown |= unknown_mask();

    // The count is the result, judged against zero by its row, so the run itself ends normally.
    if (unknown != 0)
      $display("reset test failed, unknown bits of bank[3:0], hold, busy, done, error: %b", unknown);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
