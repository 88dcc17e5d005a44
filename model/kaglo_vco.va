`include "disciplines.vams"
`include "constants.vams"

`define DIVIDE 32
`define PHASE_SCALE 1e-9

// TABLE ENTRIES
// OpenVAF refuses array parameters, so each entry is a parameter of its own. Frequency and amplitude
// default outside their range, so a missing entry stops the simulator at set-up.
`define POSITIVE(name) parameter real name = 0 from (0:inf);
`define SLOPE(name) parameter real name = 0;

// INTERPOLATION
`define BIT(level) (0.5 * (1 + tanh(((level) - vdd / 2) / bank_width)))
`define WEIGHT(k) max(0.0, 1 - abs(code - k))
`define TUNE(f0, f1, f2, f3, f4, k0, k1, k2, k3, k4) \
    (value0 * f0 + value1 * f1 + value2 * f2 + value3 * f3 + value4 * f4 \
     + slope0 * k0 + slope1 * k1 + slope2 * k2 + slope3 * k3 + slope4 * k4)
`define LEVEL(a0, a1, a2, a3, a4) (level0 * a0 + level1 * a1 + level2 * a2 + level3 * a3 + level4 * a4)
`define HERMITE(low, high, value_low, slope_low, value_high, slope_high, level_low, level_high) \
    begin \
        width = high - low; \
        s = (tune - low) / width; \
        value_low = 1 - 3 * s * s + 2 * s * s * s; \
        value_high = 3 * s * s - 2 * s * s * s; \
        slope_low = width * (s - 2 * s * s + s * s * s); \
        slope_high = width * (s * s * s - s * s); \
        level_low = 1 - s; \
        level_high = s; \
    end

module kaglo_vco(vtune, bank0, bank1, bank2, bank3, outp, outn, div, freq);
    input vtune, bank0, bank1, bank2, bank3;
    output outp, outn, div, freq;
    electrical vtune, bank0, bank1, bank2, bank3, outp, outn, div, freq;
    electrical phase;

    // SUPPLIES AND OUTPUTS
    parameter real vdd = 1.8 from (0:inf);
    parameter real vcm = 0.5;
    (*type="instance"*) parameter integer full_rate = 1 from [0:1];
    parameter real bank_width = 0.05 from (0:inf);  // V, width of a bank input's threshold
    parameter real div_steepness = 5 from (0:inf);  // gain of the tanh on the divided sine
    parameter real cycle_points = 32 from [8:inf);  // time points per tank cycle at full rate
    parameter real div_points = 64 from [16:inf);   // time points per divided cycle otherwise

    // VTUNE POINTS OF THE TABLES
    parameter real vtune_0 = 0.3, vtune_1 = 0.6, vtune_2 = 0.9, vtune_3 = 1.2, vtune_4 = 1.5;

    // FREQUENCY (HZ), KVCO (HZ/V) AND DIFFERENTIAL PEAK AMPLITUDE (V) AT CODE K, VTUNE POINT J
    `POSITIVE(freq_0_0) `POSITIVE(freq_0_1) `POSITIVE(freq_0_2) `POSITIVE(freq_0_3) `POSITIVE(freq_0_4)
    `POSITIVE(freq_1_0) `POSITIVE(freq_1_1) `POSITIVE(freq_1_2) `POSITIVE(freq_1_3) `POSITIVE(freq_1_4)
    `POSITIVE(freq_2_0) `POSITIVE(freq_2_1) `POSITIVE(freq_2_2) `POSITIVE(freq_2_3) `POSITIVE(freq_2_4)
    `POSITIVE(freq_3_0) `POSITIVE(freq_3_1) `POSITIVE(freq_3_2) `POSITIVE(freq_3_3) `POSITIVE(freq_3_4)
    `POSITIVE(freq_4_0) `POSITIVE(freq_4_1) `POSITIVE(freq_4_2) `POSITIVE(freq_4_3) `POSITIVE(freq_4_4)
    `POSITIVE(freq_5_0) `POSITIVE(freq_5_1) `POSITIVE(freq_5_2) `POSITIVE(freq_5_3) `POSITIVE(freq_5_4)
    `POSITIVE(freq_6_0) `POSITIVE(freq_6_1) `POSITIVE(freq_6_2) `POSITIVE(freq_6_3) `POSITIVE(freq_6_4)
    `POSITIVE(freq_7_0) `POSITIVE(freq_7_1) `POSITIVE(freq_7_2) `POSITIVE(freq_7_3) `POSITIVE(freq_7_4)
    `POSITIVE(freq_8_0) `POSITIVE(freq_8_1) `POSITIVE(freq_8_2) `POSITIVE(freq_8_3) `POSITIVE(freq_8_4)
    `POSITIVE(freq_9_0) `POSITIVE(freq_9_1) `POSITIVE(freq_9_2) `POSITIVE(freq_9_3) `POSITIVE(freq_9_4)
    `POSITIVE(freq_10_0) `POSITIVE(freq_10_1) `POSITIVE(freq_10_2) `POSITIVE(freq_10_3) `POSITIVE(freq_10_4)
    `POSITIVE(freq_11_0) `POSITIVE(freq_11_1) `POSITIVE(freq_11_2) `POSITIVE(freq_11_3) `POSITIVE(freq_11_4)
    `POSITIVE(freq_12_0) `POSITIVE(freq_12_1) `POSITIVE(freq_12_2) `POSITIVE(freq_12_3) `POSITIVE(freq_12_4)
    `POSITIVE(freq_13_0) `POSITIVE(freq_13_1) `POSITIVE(freq_13_2) `POSITIVE(freq_13_3) `POSITIVE(freq_13_4)
    `POSITIVE(freq_14_0) `POSITIVE(freq_14_1) `POSITIVE(freq_14_2) `POSITIVE(freq_14_3) `POSITIVE(freq_14_4)
    `POSITIVE(freq_15_0) `POSITIVE(freq_15_1) `POSITIVE(freq_15_2) `POSITIVE(freq_15_3) `POSITIVE(freq_15_4)

    `SLOPE(kvco_0_0) `SLOPE(kvco_0_1) `SLOPE(kvco_0_2) `SLOPE(kvco_0_3) `SLOPE(kvco_0_4)
    `SLOPE(kvco_1_0) `SLOPE(kvco_1_1) `SLOPE(kvco_1_2) `SLOPE(kvco_1_3) `SLOPE(kvco_1_4)
    `SLOPE(kvco_2_0) `SLOPE(kvco_2_1) `SLOPE(kvco_2_2) `SLOPE(kvco_2_3) `SLOPE(kvco_2_4)
    `SLOPE(kvco_3_0) `SLOPE(kvco_3_1) `SLOPE(kvco_3_2) `SLOPE(kvco_3_3) `SLOPE(kvco_3_4)
    `SLOPE(kvco_4_0) `SLOPE(kvco_4_1) `SLOPE(kvco_4_2) `SLOPE(kvco_4_3) `SLOPE(kvco_4_4)
    `SLOPE(kvco_5_0) `SLOPE(kvco_5_1) `SLOPE(kvco_5_2) `SLOPE(kvco_5_3) `SLOPE(kvco_5_4)
    `SLOPE(kvco_6_0) `SLOPE(kvco_6_1) `SLOPE(kvco_6_2) `SLOPE(kvco_6_3) `SLOPE(kvco_6_4)
    `SLOPE(kvco_7_0) `SLOPE(kvco_7_1) `SLOPE(kvco_7_2) `SLOPE(kvco_7_3) `SLOPE(kvco_7_4)
    `SLOPE(kvco_8_0) `SLOPE(kvco_8_1) `SLOPE(kvco_8_2) `SLOPE(kvco_8_3) `SLOPE(kvco_8_4)
    `SLOPE(kvco_9_0) `SLOPE(kvco_9_1) `SLOPE(kvco_9_2) `SLOPE(kvco_9_3) `SLOPE(kvco_9_4)
    `SLOPE(kvco_10_0) `SLOPE(kvco_10_1) `SLOPE(kvco_10_2) `SLOPE(kvco_10_3) `SLOPE(kvco_10_4)
    `SLOPE(kvco_11_0) `SLOPE(kvco_11_1) `SLOPE(kvco_11_2) `SLOPE(kvco_11_3) `SLOPE(kvco_11_4)
    `SLOPE(kvco_12_0) `SLOPE(kvco_12_1) `SLOPE(kvco_12_2) `SLOPE(kvco_12_3) `SLOPE(kvco_12_4)
    `SLOPE(kvco_13_0) `SLOPE(kvco_13_1) `SLOPE(kvco_13_2) `SLOPE(kvco_13_3) `SLOPE(kvco_13_4)
    `SLOPE(kvco_14_0) `SLOPE(kvco_14_1) `SLOPE(kvco_14_2) `SLOPE(kvco_14_3) `SLOPE(kvco_14_4)
    `SLOPE(kvco_15_0) `SLOPE(kvco_15_1) `SLOPE(kvco_15_2) `SLOPE(kvco_15_3) `SLOPE(kvco_15_4)

    `POSITIVE(amplitude_0_0) `POSITIVE(amplitude_0_1) `POSITIVE(amplitude_0_2) `POSITIVE(amplitude_0_3) `POSITIVE(amplitude_0_4)
    `POSITIVE(amplitude_1_0) `POSITIVE(amplitude_1_1) `POSITIVE(amplitude_1_2) `POSITIVE(amplitude_1_3) `POSITIVE(amplitude_1_4)
    `POSITIVE(amplitude_2_0) `POSITIVE(amplitude_2_1) `POSITIVE(amplitude_2_2) `POSITIVE(amplitude_2_3) `POSITIVE(amplitude_2_4)
    `POSITIVE(amplitude_3_0) `POSITIVE(amplitude_3_1) `POSITIVE(amplitude_3_2) `POSITIVE(amplitude_3_3) `POSITIVE(amplitude_3_4)
    `POSITIVE(amplitude_4_0) `POSITIVE(amplitude_4_1) `POSITIVE(amplitude_4_2) `POSITIVE(amplitude_4_3) `POSITIVE(amplitude_4_4)
    `POSITIVE(amplitude_5_0) `POSITIVE(amplitude_5_1) `POSITIVE(amplitude_5_2) `POSITIVE(amplitude_5_3) `POSITIVE(amplitude_5_4)
    `POSITIVE(amplitude_6_0) `POSITIVE(amplitude_6_1) `POSITIVE(amplitude_6_2) `POSITIVE(amplitude_6_3) `POSITIVE(amplitude_6_4)
    `POSITIVE(amplitude_7_0) `POSITIVE(amplitude_7_1) `POSITIVE(amplitude_7_2) `POSITIVE(amplitude_7_3) `POSITIVE(amplitude_7_4)
    `POSITIVE(amplitude_8_0) `POSITIVE(amplitude_8_1) `POSITIVE(amplitude_8_2) `POSITIVE(amplitude_8_3) `POSITIVE(amplitude_8_4)
    `POSITIVE(amplitude_9_0) `POSITIVE(amplitude_9_1) `POSITIVE(amplitude_9_2) `POSITIVE(amplitude_9_3) `POSITIVE(amplitude_9_4)
    `POSITIVE(amplitude_10_0) `POSITIVE(amplitude_10_1) `POSITIVE(amplitude_10_2) `POSITIVE(amplitude_10_3) `POSITIVE(amplitude_10_4)
    `POSITIVE(amplitude_11_0) `POSITIVE(amplitude_11_1) `POSITIVE(amplitude_11_2) `POSITIVE(amplitude_11_3) `POSITIVE(amplitude_11_4)
    `POSITIVE(amplitude_12_0) `POSITIVE(amplitude_12_1) `POSITIVE(amplitude_12_2) `POSITIVE(amplitude_12_3) `POSITIVE(amplitude_12_4)
    `POSITIVE(amplitude_13_0) `POSITIVE(amplitude_13_1) `POSITIVE(amplitude_13_2) `POSITIVE(amplitude_13_3) `POSITIVE(amplitude_13_4)
    `POSITIVE(amplitude_14_0) `POSITIVE(amplitude_14_1) `POSITIVE(amplitude_14_2) `POSITIVE(amplitude_14_3) `POSITIVE(amplitude_14_4)
    `POSITIVE(amplitude_15_0) `POSITIVE(amplitude_15_1) `POSITIVE(amplitude_15_2) `POSITIVE(amplitude_15_3) `POSITIVE(amplitude_15_4)

    real code, tune, width, s, frequency, swing, tank;
    real value0, value1, value2, value3, value4;
    real slope0, slope1, slope2, slope3, slope4;
    real level0, level1, level2, level3, level4;

    analog begin
        // BANK CODE
        code = `BIT(V(bank0)) + 2 * `BIT(V(bank1)) + 4 * `BIT(V(bank2)) + 8 * `BIT(V(bank3));

        // VTUNE WEIGHTS
        // Beyond the end points the frequency goes on along the end slope and the amplitude holds.
        tune = V(vtune);
        value0 = 0; value1 = 0; value2 = 0; value3 = 0; value4 = 0;
        slope0 = 0; slope1 = 0; slope2 = 0; slope3 = 0; slope4 = 0;
        level0 = 0; level1 = 0; level2 = 0; level3 = 0; level4 = 0;
        if (tune < vtune_0) begin
            value0 = 1; slope0 = tune - vtune_0; level0 = 1;
        end else if (tune < vtune_1)
            `HERMITE(vtune_0, vtune_1, value0, slope0, value1, slope1, level0, level1)
        else if (tune < vtune_2)
            `HERMITE(vtune_1, vtune_2, value1, slope1, value2, slope2, level1, level2)
        else if (tune < vtune_3)
            `HERMITE(vtune_2, vtune_3, value2, slope2, value3, slope3, level2, level3)
        else if (tune < vtune_4)
            `HERMITE(vtune_3, vtune_4, value3, slope3, value4, slope4, level3, level4)
        else begin
            value4 = 1; slope4 = tune - vtune_4; level4 = 1;
        end

        // FREQUENCY AND AMPLITUDE, LINEAR BETWEEN CODES
        frequency = `WEIGHT(0) * `TUNE(freq_0_0, freq_0_1, freq_0_2, freq_0_3, freq_0_4,
                                       kvco_0_0, kvco_0_1, kvco_0_2, kvco_0_3, kvco_0_4)
                  + `WEIGHT(1) * `TUNE(freq_1_0, freq_1_1, freq_1_2, freq_1_3, freq_1_4,
                                       kvco_1_0, kvco_1_1, kvco_1_2, kvco_1_3, kvco_1_4)
                  + `WEIGHT(2) * `TUNE(freq_2_0, freq_2_1, freq_2_2, freq_2_3, freq_2_4,
                                       kvco_2_0, kvco_2_1, kvco_2_2, kvco_2_3, kvco_2_4)
                  + `WEIGHT(3) * `TUNE(freq_3_0, freq_3_1, freq_3_2, freq_3_3, freq_3_4,
                                       kvco_3_0, kvco_3_1, kvco_3_2, kvco_3_3, kvco_3_4)
                  + `WEIGHT(4) * `TUNE(freq_4_0, freq_4_1, freq_4_2, freq_4_3, freq_4_4,
                                       kvco_4_0, kvco_4_1, kvco_4_2, kvco_4_3, kvco_4_4)
                  + `WEIGHT(5) * `TUNE(freq_5_0, freq_5_1, freq_5_2, freq_5_3, freq_5_4,
                                       kvco_5_0, kvco_5_1, kvco_5_2, kvco_5_3, kvco_5_4)
                  + `WEIGHT(6) * `TUNE(freq_6_0, freq_6_1, freq_6_2, freq_6_3, freq_6_4,
                                       kvco_6_0, kvco_6_1, kvco_6_2, kvco_6_3, kvco_6_4)
                  + `WEIGHT(7) * `TUNE(freq_7_0, freq_7_1, freq_7_2, freq_7_3, freq_7_4,
                                       kvco_7_0, kvco_7_1, kvco_7_2, kvco_7_3, kvco_7_4)
                  + `WEIGHT(8) * `TUNE(freq_8_0, freq_8_1, freq_8_2, freq_8_3, freq_8_4,
                                       kvco_8_0, kvco_8_1, kvco_8_2, kvco_8_3, kvco_8_4)
                  + `WEIGHT(9) * `TUNE(freq_9_0, freq_9_1, freq_9_2, freq_9_3, freq_9_4,
                                       kvco_9_0, kvco_9_1, kvco_9_2, kvco_9_3, kvco_9_4)
                  + `WEIGHT(10) * `TUNE(freq_10_0, freq_10_1, freq_10_2, freq_10_3, freq_10_4,
                                        kvco_10_0, kvco_10_1, kvco_10_2, kvco_10_3, kvco_10_4)
                  + `WEIGHT(11) * `TUNE(freq_11_0, freq_11_1, freq_11_2, freq_11_3, freq_11_4,
                                        kvco_11_0, kvco_11_1, kvco_11_2, kvco_11_3, kvco_11_4)
                  + `WEIGHT(12) * `TUNE(freq_12_0, freq_12_1, freq_12_2, freq_12_3, freq_12_4,
                                        kvco_12_0, kvco_12_1, kvco_12_2, kvco_12_3, kvco_12_4)
                  + `WEIGHT(13) * `TUNE(freq_13_0, freq_13_1, freq_13_2, freq_13_3, freq_13_4,
                                        kvco_13_0, kvco_13_1, kvco_13_2, kvco_13_3, kvco_13_4)
                  + `WEIGHT(14) * `TUNE(freq_14_0, freq_14_1, freq_14_2, freq_14_3, freq_14_4,
                                        kvco_14_0, kvco_14_1, kvco_14_2, kvco_14_3, kvco_14_4)
                  + `WEIGHT(15) * `TUNE(freq_15_0, freq_15_1, freq_15_2, freq_15_3, freq_15_4,
                                        kvco_15_0, kvco_15_1, kvco_15_2, kvco_15_3, kvco_15_4);

        swing = `WEIGHT(0) * `LEVEL(amplitude_0_0, amplitude_0_1, amplitude_0_2, amplitude_0_3, amplitude_0_4)
              + `WEIGHT(1) * `LEVEL(amplitude_1_0, amplitude_1_1, amplitude_1_2, amplitude_1_3, amplitude_1_4)
              + `WEIGHT(2) * `LEVEL(amplitude_2_0, amplitude_2_1, amplitude_2_2, amplitude_2_3, amplitude_2_4)
              + `WEIGHT(3) * `LEVEL(amplitude_3_0, amplitude_3_1, amplitude_3_2, amplitude_3_3, amplitude_3_4)
              + `WEIGHT(4) * `LEVEL(amplitude_4_0, amplitude_4_1, amplitude_4_2, amplitude_4_3, amplitude_4_4)
              + `WEIGHT(5) * `LEVEL(amplitude_5_0, amplitude_5_1, amplitude_5_2, amplitude_5_3, amplitude_5_4)
              + `WEIGHT(6) * `LEVEL(amplitude_6_0, amplitude_6_1, amplitude_6_2, amplitude_6_3, amplitude_6_4)
              + `WEIGHT(7) * `LEVEL(amplitude_7_0, amplitude_7_1, amplitude_7_2, amplitude_7_3, amplitude_7_4)
              + `WEIGHT(8) * `LEVEL(amplitude_8_0, amplitude_8_1, amplitude_8_2, amplitude_8_3, amplitude_8_4)
              + `WEIGHT(9) * `LEVEL(amplitude_9_0, amplitude_9_1, amplitude_9_2, amplitude_9_3, amplitude_9_4)
              + `WEIGHT(10) * `LEVEL(amplitude_10_0, amplitude_10_1, amplitude_10_2, amplitude_10_3, amplitude_10_4)
              + `WEIGHT(11) * `LEVEL(amplitude_11_0, amplitude_11_1, amplitude_11_2, amplitude_11_3, amplitude_11_4)
              + `WEIGHT(12) * `LEVEL(amplitude_12_0, amplitude_12_1, amplitude_12_2, amplitude_12_3, amplitude_12_4)
              + `WEIGHT(13) * `LEVEL(amplitude_13_0, amplitude_13_1, amplitude_13_2, amplitude_13_3, amplitude_13_4)
              + `WEIGHT(14) * `LEVEL(amplitude_14_0, amplitude_14_1, amplitude_14_2, amplitude_14_3, amplitude_14_4)
              + `WEIGHT(15) * `LEVEL(amplitude_15_0, amplitude_15_1, amplitude_15_2, amplitude_15_3, amplitude_15_4);

        // PHASE
        // The node counts cycles of the divided output, so a run of 500 us ends near 4e4, where a
        // double still resolves 1e-11 of a cycle. Its equation is linear in the node and holds nothing
        // else, so each Newton solve lands on it exactly however loose the tolerance on a node of that
        // size, and trapezoidal integration adds no error while the frequency is steady over a step.
        // The operating point holds it at zero, because the equation alone has no DC solution and
        // analysis() is not honoured there.
        if ($abstime > 0)
            I(phase) <+ `PHASE_SCALE * (ddt(V(phase)) - frequency / `DIVIDE);
        else
            I(phase) <+ V(phase);

        // OUTPUTS
        tank = sin(2 * `M_PI * `DIVIDE * V(phase));
        V(outp) <+ vcm + full_rate * swing * tank / 2;
        V(outn) <+ vcm - full_rate * swing * tank / 2;
        V(div) <+ vdd / 2 * (1 + tanh(div_steepness * sin(2 * `M_PI * V(phase))));
        V(freq) <+ frequency / 1e9;

        // TIME STEP
        if (full_rate)
            $bound_step(1 / (abs(frequency) * cycle_points));
        else
            $bound_step(`DIVIDE / (abs(frequency) * div_points));
    end
endmodule
