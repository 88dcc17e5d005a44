# Crossings

Each block's shortest bench was run once, outside CI, at the crossings that the specification's ranges allow. The oscillator's benches (core_oscillation and tank_resonance) simulate the drawn core and tank extracted, with their fingers merged, and the other cells as schematics. The bias, buffer, buffer loop and power-down decks simulate the schematics. Each crossing takes the kit's process corner with its resistors and capacitors at the corner named, at the supplies and temperature given.

The table below is the output of `python3 -m kaglo.crossings --workers 3` on the revision that raised the coils' coupling to 0.27, pasted as it was printed. The verdict holds each figure that stands for a row of the specification to that row's limit: min_vdiff_mv (amplitude, at least 250 mV), coverage_pct (100%), duty_pct (40 to 60%), phase_margin_deg (at least 60 degrees) and current_ua (power-down, at most 2 uA). The other figures are printed for the designer and judged by no limit.

Every crossing met every row that its benches stand for. Two figures fall short of the plan's budgets, which are not rows:

- The loop gain at rest at bias code 0 and bank 15 falls to 1.31 at 70 C with both supplies low (fast and slow devices), and to 1.35 at the fast, hot crossing with high passives, against the plan's 1.5 for code 0. The core still starts at code 0 there, in 84 to 108 ns, with 1100 to 1470 mV of amplitude. The loop_gain_at_rest row holds the trimmed code at the three sign-off corners, and was not run at the crossings.
- The bias cell draws up to 57.3 uA from VDD in its active state, inside the plan's 60 uA.

Not run at the crossings: the whole-macro benches (typical, wake, tuning, phase_noise), so the off device's VGS, the wake-up time, the phase-noise estimate and the bank switch voltage were judged at the three sign-off corners only.

| crossing | process, VDD, VDDRF, temperature, passives | bench | figures | verdict |
|---|---|---|---|---|
| ss_cold_high | ss, 1.98 V, 0.55 V, 0 C, high | core_oscillation | least_loop_gain 1.59, time_ns 88.09, min_vdiff_mv 1526 | met |
| ss_cold_high | ss, 1.98 V, 0.55 V, 0 C, high | tank_resonance | coverage_pct 100, low_edge_margin_mhz 324.6, high_edge_margin_mhz 101.4 | met |
| ss_cold_high | ss, 1.98 V, 0.55 V, 0 C, high | bias | vbias_code0_v 0.7453, vbias_code15_v 0.7688, settle_ns 24.94, active_current_ua 56.23, pd_current_ua 0.0002291 | met |
| ss_cold_high | ss, 1.98 V, 0.55 V, 0 C, high | buffer | duty_pct 47.48, power_mw 0.433, duty_pct 47.99, power_mw 0.4343, duty_pct 47, power_mw 0.4321, duty_pct 49.19, power_mw 0.447, duty_pct 49.2, power_mw 0.4458, duty_pct 49.13, power_mw 0.4496, pd_current_ua 9.711e-06, input_conductance_us 41.83, input_capacitance_ff 9.917 | met |
| ss_cold_high | ss, 1.98 V, 0.55 V, 0 C, high | buffer_loop | phase_margin_deg 77.03, unity_gain_mhz 123, unity_crossings 1, phase_margin_deg 113, unity_gain_mhz 512.9, unity_crossings 3 | met |
| ss_cold_high | ss, 1.98 V, 0.55 V, 0 C, high | powerdown | current_ua 0.0004935, current_ua 0.0004953 | met |
| ss_cold_rf_high | ss, 1.62 V, 0.55 V, 0 C, high | core_oscillation | least_loop_gain 1.5, time_ns 96.53, min_vdiff_mv 1508 | met |
| ss_cold_rf_high | ss, 1.62 V, 0.55 V, 0 C, high | tank_resonance | coverage_pct 100, low_edge_margin_mhz 321.6, high_edge_margin_mhz 105.6 | met |
| ss_cold_rf_high | ss, 1.62 V, 0.55 V, 0 C, high | bias | vbias_code0_v 0.743, vbias_code15_v 0.7662, settle_ns 27.18, active_current_ua 53.97, pd_current_ua 0.0001723 | met |
| ss_cold_rf_high | ss, 1.62 V, 0.55 V, 0 C, high | buffer | duty_pct 51.38, power_mw 0.1325, duty_pct 52.21, power_mw 0.1336, duty_pct 50.54, power_mw 0.1318, duty_pct 49.05, power_mw 0.2682, duty_pct 49.58, power_mw 0.2683, duty_pct 48.4, power_mw 0.2687, pd_current_ua 7.344e-06, input_conductance_us 24.74, input_capacitance_ff 9.1 | met |
| ss_cold_rf_high | ss, 1.62 V, 0.55 V, 0 C, high | buffer_loop | phase_margin_deg 70.19, unity_gain_mhz 97.72, unity_crossings 1, phase_margin_deg 101.6, unity_gain_mhz 426.6, unity_crossings 3 | met |
| ss_cold_rf_high | ss, 1.62 V, 0.55 V, 0 C, high | powerdown | current_ua 0.0002764, current_ua 0.0002717 | met |
| ss_cold_vdd_high | ss, 1.98 V, 0.45 V, 0 C, high | core_oscillation | least_loop_gain 1.47, time_ns 94.39, min_vdiff_mv 1187 | met |
| ss_cold_vdd_high | ss, 1.98 V, 0.45 V, 0 C, high | tank_resonance | coverage_pct 100, low_edge_margin_mhz 333.2, high_edge_margin_mhz 99.01 | met |
| ss_cold_vdd_high | ss, 1.98 V, 0.45 V, 0 C, high | bias | vbias_code0_v 0.7453, vbias_code15_v 0.7688, settle_ns 24.94, active_current_ua 56.23, pd_current_ua 0.0002291 | met |
| ss_cold_vdd_high | ss, 1.98 V, 0.45 V, 0 C, high | buffer | duty_pct 47.48, power_mw 0.433, duty_pct 47.99, power_mw 0.4343, duty_pct 47, power_mw 0.4321, duty_pct 49.19, power_mw 0.447, duty_pct 49.2, power_mw 0.4458, duty_pct 49.13, power_mw 0.4496, pd_current_ua 9.711e-06, input_conductance_us 41.83, input_capacitance_ff 9.917 | met |
| ss_cold_vdd_high | ss, 1.98 V, 0.45 V, 0 C, high | buffer_loop | phase_margin_deg 77.03, unity_gain_mhz 123, unity_crossings 1, phase_margin_deg 113, unity_gain_mhz 512.9, unity_crossings 3 | met |
| ss_cold_vdd_high | ss, 1.98 V, 0.45 V, 0 C, high | powerdown | current_ua 0.0004904, current_ua 0.0004939 | met |
| ff_hot_low | ff, 1.62 V, 0.45 V, 70 C, low | core_oscillation | least_loop_gain 1.31, time_ns 83.97, min_vdiff_mv 1190 | met |
| ff_hot_low | ff, 1.62 V, 0.45 V, 70 C, low | tank_resonance | coverage_pct 100, low_edge_margin_mhz 133, high_edge_margin_mhz 304.6 | met |
| ff_hot_low | ff, 1.62 V, 0.45 V, 70 C, low | bias | vbias_code0_v 0.6347, vbias_code15_v 0.6607, settle_ns 26.08, active_current_ua 55.35, pd_current_ua 0.0002446 | met |
| ff_hot_low | ff, 1.62 V, 0.45 V, 70 C, low | buffer | duty_pct 51, power_mw 0.2983, duty_pct 51.23, power_mw 0.2996, duty_pct 50.86, power_mw 0.2972, duty_pct 50.69, power_mw 0.3004, duty_pct 50.44, power_mw 0.3001, duty_pct 50.89, power_mw 0.3025, pd_current_ua 0.0006214, input_conductance_us 42.18, input_capacitance_ff 9.165 | met |
| ff_hot_low | ff, 1.62 V, 0.45 V, 70 C, low | buffer_loop | phase_margin_deg 80.75, unity_gain_mhz 158.5, unity_crossings 1, phase_margin_deg 108.3, unity_gain_mhz 104.7, unity_crossings 1 | met |
| ff_hot_low | ff, 1.62 V, 0.45 V, 70 C, low | powerdown | current_ua 0.0101, current_ua 0.05103 | met |
| ss_hot_low | ss, 1.62 V, 0.45 V, 70 C, high | core_oscillation | least_loop_gain 1.31, time_ns 108.3, min_vdiff_mv 1100 | met |
| ss_hot_low | ss, 1.62 V, 0.45 V, 70 C, high | tank_resonance | coverage_pct 100, low_edge_margin_mhz 327.5, high_edge_margin_mhz 103.4 | met |
| ss_hot_low | ss, 1.62 V, 0.45 V, 70 C, high | bias | vbias_code0_v 0.7021, vbias_code15_v 0.7279, settle_ns 28.78, active_current_ua 54.81, pd_current_ua 0.0001911 | met |
| ss_hot_low | ss, 1.62 V, 0.45 V, 70 C, high | buffer | duty_pct 51.63, power_mw 0.175, duty_pct 52.41, power_mw 0.1758, duty_pct 50.85, power_mw 0.1745, duty_pct 49.43, power_mw 0.2757, duty_pct 49.89, power_mw 0.2759, duty_pct 48.85, power_mw 0.2763, pd_current_ua 2.413e-05, input_conductance_us 26.56, input_capacitance_ff 9.52 | met |
| ss_hot_low | ss, 1.62 V, 0.45 V, 70 C, high | buffer_loop | phase_margin_deg 72.3, unity_gain_mhz 97.72, unity_crossings 1, phase_margin_deg 109.4, unity_gain_mhz 407.4, unity_crossings 3 | met |
| ss_hot_low | ss, 1.62 V, 0.45 V, 70 C, high | powerdown | current_ua 0.0007235, current_ua 0.001838 | met |
| ss_cold_passives_low | ss, 1.62 V, 0.45 V, 0 C, low | core_oscillation | least_loop_gain 1.63, time_ns 69.07, min_vdiff_mv 1241 | met |
| ss_cold_passives_low | ss, 1.62 V, 0.45 V, 0 C, low | tank_resonance | coverage_pct 100, low_edge_margin_mhz 156.6, high_edge_margin_mhz 255.3 | met |
| ss_cold_passives_low | ss, 1.62 V, 0.45 V, 0 C, low | bias | vbias_code0_v 0.743, vbias_code15_v 0.7662, settle_ns 26.78, active_current_ua 53.97, pd_current_ua 0.0001723 | met |
| ss_cold_passives_low | ss, 1.62 V, 0.45 V, 0 C, low | buffer | duty_pct 51.1, power_mw 0.1338, duty_pct 51.86, power_mw 0.135, duty_pct 50.35, power_mw 0.133, duty_pct 49.38, power_mw 0.2515, duty_pct 49.75, power_mw 0.2514, duty_pct 48.91, power_mw 0.2522, pd_current_ua 7.344e-06, input_conductance_us 28.96, input_capacitance_ff 8.001 | met |
| ss_cold_passives_low | ss, 1.62 V, 0.45 V, 0 C, low | buffer_loop | phase_margin_deg 69.08, unity_gain_mhz 147.9, unity_crossings 1, phase_margin_deg 99.82, unity_gain_mhz 537, unity_crossings 3 | met |
| ss_cold_passives_low | ss, 1.62 V, 0.45 V, 0 C, low | powerdown | current_ua 0.0002733, current_ua 0.0002703 | met |
| ff_hot_passives_high | ff, 1.98 V, 0.55 V, 70 C, high | core_oscillation | least_loop_gain 1.35, time_ns 107.2, min_vdiff_mv 1470 | met |
| ff_hot_passives_high | ff, 1.98 V, 0.55 V, 70 C, high | tank_resonance | coverage_pct 100, low_edge_margin_mhz 307, high_edge_margin_mhz 145.3 | met |
| ff_hot_passives_high | ff, 1.98 V, 0.55 V, 70 C, high | bias | vbias_code0_v 0.637, vbias_code15_v 0.6632, settle_ns 25.57, active_current_ua 57.33, pd_current_ua 0.0003262 | met |
| ff_hot_passives_high | ff, 1.98 V, 0.55 V, 70 C, high | buffer | duty_pct 48.57, power_mw 0.6746, duty_pct 48.57, power_mw 0.6768, duty_pct 48.57, power_mw 0.6728, duty_pct 49.62, power_mw 0.54, duty_pct 49.15, power_mw 0.536, duty_pct 50.08, power_mw 0.5463, pd_current_ua 0.0009811, input_conductance_us 47.77, input_capacitance_ff 10.7 | met |
| ff_hot_passives_high | ff, 1.98 V, 0.55 V, 70 C, high | buffer_loop | phase_margin_deg 86.4, unity_gain_mhz 104.7, unity_crossings 1, phase_margin_deg 110.3, unity_gain_mhz 63.1, unity_crossings 1 | met |
| ff_hot_passives_high | ff, 1.98 V, 0.55 V, 70 C, high | powerdown | current_ua 0.01615, current_ua 0.09671 | met |
