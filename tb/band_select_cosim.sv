// Wrapper that gives band_select one input vector and one output vector for ngspice's d_cosim.
`timescale 1ns / 1ps

module band_select_cosim (
  input  logic [9:0] inputs,   // reference_clock, reset_n, start, channel[5:0], divided_clock
  output logic [7:0] outputs   // bank[3:0], hold, busy, done, error
);

  band_select dut (
    .reference_clock(inputs[9]),
    .reset_n(inputs[8]),
    .start(inputs[7]),
    .channel(inputs[6:1]),
    .divided_clock(inputs[0]),
    .bank(outputs[7:4]),
    .hold(outputs[3]),
    .busy(outputs[2]),
    .done(outputs[1]),
    .error(outputs[0])
  );

endmodule
