`timescale 1ns / 1fs

module band_select_tb;

  logic       reference_clock = 1'b0;
  logic       reset_n = 1'bx;
  logic       start = 1'b0;
  logic [5:0] channel = '0;
  logic       divided_clock = 1'b0;
  logic [3:0] bank;
  logic       hold;
  logic       busy;
  logic       done;
  logic       error;

  band_select dut (.*);

  // CLOCKS
  always #15.625 reference_clock = ~reference_clock;

  // Typical VCO frequency at the hold point by bank code, in MHz, with irregular steps of 11 to
  // 39 MHz like the tuning bench's. The offset moves the whole table.
  real frequency_mhz[16];
  real offset_mhz = 0.0;
  logic vco_on = 1'b1;

  initial begin
    frequency_mhz = '{2624.0, 2585.0, 2555.0, 2531.0, 2505.0, 2486.0, 2469.0, 2447.0,
                      2436.0, 2411.0, 2393.0, 2378.0, 2361.0, 2348.0, 2333.0, 2319.0};
  end

  always begin
    if ($isunknown(bank)) #10;
    else #(16.0e3 / (frequency_mhz[bank] + offset_mhz));
    divided_clock = vco_on ? ~divided_clock : 1'b0;
  end

  int unsigned cycle = 0;
  always @(posedge reference_clock) cycle <= cycle + 1;

  // HOLD FOLLOWS BUSY
  int mismatches = 0;
  always @(posedge reference_clock)
    if (reset_n && hold !== busy) mismatches++;

  // ONE SEARCH
  task automatic search(input int number, output int code, output int cycles, output logic failed);
    int first;
    channel = 6'(number);
    @(negedge reference_clock);
    start = 1'b1;
    first = cycle;
    wait (busy === 1'b1);
    start = 1'b0;
    wait (busy === 1'b0);
    code = bank;
    cycles = cycle - first;
    failed = error;
    if (done !== 1'b1) failed = 1'b1;
  endtask

  function automatic real error_mhz(int code, int number);
    real difference = frequency_mhz[code] + offset_mhz - (2402.0 + 2.0 * number);
    return difference < 0 ? -difference : difference;
  endfunction

  // Each count can be one off, so the chosen code may be up to two counts (4 MHz) worse than the
  // nearest.
  function automatic int nearest_code(int number);
    int nearest = 0;
    for (int c = 1; c < 16; c++)
      if (error_mhz(c, number) < error_mhz(nearest, number)) nearest = c;
    return nearest;
  endfunction

  function automatic logic lands(int code, int number);
    return error_mhz(code, number) <= error_mhz(nearest_code(number), number) + 4.0;
  endfunction

  // CHANNELS
  // The offsets put the band beyond code 15 and beyond code 0 as well.
  real offsets_mhz[3] = '{0.0, 200.0, -250.0};
  int passed = 0;
  int failed = 0;
  int longest = 0;
  int shortest = 1 << 30;
  int seed = 11;

  initial begin
    int code, cycles, nearest;
    logic missing;

    #1 reset_n = 1'b0;
    repeat (4) @(negedge reference_clock);
    reset_n = 1'b1;
    repeat (4) @(negedge reference_clock);

    foreach (offsets_mhz[k]) begin
      offset_mhz = offsets_mhz[k];
      for (int number = 0; number < 40; number++) begin
        #($unsigned($random(seed)) % 1000 * 0.013);
        search(number, code, cycles, missing);
        nearest = nearest_code(number);
        if (!missing && lands(code, number)) passed++;
        else begin
          failed++;
          $display("miss: offset %0.0f MHz, channel %0d, code %0d (%0.1f MHz off), nearest %0d (%0.1f MHz off)",
                   offset_mhz, number, code, error_mhz(code, number), nearest, error_mhz(nearest, number));
        end
        if (cycles > longest) longest = cycles;
        if (cycles < shortest) shortest = cycles;
      end
    end

    // MISSING DIVIDED CLOCK
    offset_mhz = 0.0;
    vco_on = 1'b0;
    search(20, code, cycles, missing);
    if (error === 1'b1 && done === 1'b1 && code == 8) passed++;
    else begin
      failed++;
      $display("miss: no error without the divided clock (code %0d, error %b)", code, error);
    end
    vco_on = 1'b1;
    search(20, code, cycles, missing);
    if (!missing && lands(code, 20)) passed++;
    else begin
      failed++;
      $display("miss: no recovery after the divided clock returned (code %0d)", code);
    end

    if (mismatches != 0) begin
      failed++;
      $display("miss: hold differs from busy in %0d cycles", mismatches);
    end

    $display("cycles_per_channel = %0d to %0d", shortest, longest);
    $display("search: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "band-select search failed");
    $finish;
  end

endmodule
