# Short printed-log excerpts that the parser tests read, typed here rather than kept as log files.

LOGS = {
    "cal_search.log": """Circuit: * band-select search co-simulated with the VCO model, channels 5 6

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
bank3                                        0
done                                         0
error_out                                    0

No. of Data Rows : 395788
finish_c5           =  8.779237e-05
error_c5            =  0.000000e+00 at=  9.050000e-05
done_c5             =  1.800000e+00
busy_c5             =  0.000000e+00
bank3_c5            =  1.800000e+00
bank2_c5            =  0.000000e+00
bank1_c5            =  0.000000e+00
bank0_c5            =  1.800000e+00
finish_c6           =  1.767299e-04
error_c6            =  1.800000e+00 at=  1.767305e-04
done_c6             =  1.800000e+00
busy_c6             =  0.000000e+00
bank3_c6            =  1.800000e+00
bank2_c6            =  0.000000e+00
bank1_c6            =  0.000000e+00
bank0_c6            =  0.000000e+00
Note: Simulation executed from .control section 
""",
    "phase_noise_ff_hot.log": """bench phase_noise at ff_hot: ff, VDD 1.98 V, VDDRF 0.55 V, 70.0 C, transistors
core and tank: extracted
pair_gate_resistance_ohm = 187.4
bank_code = 11
bank_step_mhz = 35.1
freq_ghz = 2.54181
core_current_ma = 1.1285
amplitude_mv = 1610.1
tank_resistance_ohm = 1910.7
gamma = 1.35
loaded_q = 5.206
loaded Q is omega0 R dB/domega / 2, with dB/domega from the tank's admittance at rest with PD asserted
flicker_corner_mhz = 45.3
estimate_dbc_hz = -117.5
bias_sensitivity_mhz_v = -207.9
gate_noise_nv_rthz = 11.3
bias_fm_dbc_hz = -115.6
pair_gate_noise_nv_rthz = 20.3
pair_flicker_fm_dbc_hz = -113.5
budget_dbc_hz = -110.5
""",
    "phase_noise_ss_cold.log": """bench phase_noise at ss_cold: ss, VDD 1.62 V, VDDRF 0.45 V, 0.0 C, transistors
core and tank: extracted
pair_gate_resistance_ohm = 187.4
bank_code = 4
bank_step_mhz = 39.2
freq_ghz = 2.33147
core_current_ma = 1.0581
amplitude_mv = 1255.2
tank_resistance_ohm = 1645.8
gamma = 1.46
loaded_q = 4.933
loaded Q is omega0 R dB/domega / 2, with dB/domega from the tank's admittance at rest with PD asserted
flicker_corner_mhz = 46.8
estimate_dbc_hz = -117
bias_sensitivity_mhz_v = -246.1
gate_noise_nv_rthz = 8.62
bias_fm_dbc_hz = -116.5
pair_gate_noise_nv_rthz = 18.9
pair_flicker_fm_dbc_hz = -112.7
budget_dbc_hz = -110.2
""",
    "phase_noise_tt.log": """bench phase_noise at tt: tt, VDD 1.8 V, VDDRF 0.5 V, 27.0 C, transistors
core and tank: extracted
pair_gate_resistance_ohm = 187.4
bank_code = 8
bank_step_mhz = 38.7
freq_ghz = 2.43531
core_current_ma = 1.1011
amplitude_mv = 1440.6
tank_resistance_ohm = 1792.2
gamma = 1.37
loaded_q = 5.111
loaded Q is omega0 R dB/domega / 2, with dB/domega from the tank's admittance at rest with PD asserted
flicker_corner_mhz = 50.4
estimate_dbc_hz = -117.5
bias_sensitivity_mhz_v = -233.3
gate_noise_nv_rthz = 9.65
bias_fm_dbc_hz = -116
pair_gate_noise_nv_rthz = 20.1
pair_flicker_fm_dbc_hz = -112.6
budget_dbc_hz = -110.1
""",
    "tuning_ss_cold.log": """bench tuning at ss_cold: ss, VDD 1.62 V, VDDRF 0.45 V, 0.0 C, transistors
core and tank: extracted
bank  0: 2.5872 2.5772 2.5369 2.4703 2.3876 GHz, 1281 1299 1308 1287 1265 mV at VTUNE 0.3 0.6 0.9 1.2 1.5
bank  1: 2.5626 2.5529 2.5137 2.4489 2.3686 GHz, 1269 1287 1298 1280 1260 mV at VTUNE 0.3 0.6 0.9 1.2 1.5
bank  2: 2.5336 2.5242 2.4864 2.4238 2.3462 GHz, 1256 1274 1289 1273 1253 mV at VTUNE 0.3 0.6 0.9 1.2 1.5
bank  3: 2.5144 2.5051 2.4681 2.4069 2.3311 GHz, 1247 1265 1281 1268 1248 mV at VTUNE 0.3 0.6 0.9 1.2 1.5
bank  4: 2.4710 2.4619 2.4268 2.3687 2.2966 GHz, 1226 1244 1264 1254 1234 mV at VTUNE 0.3 0.6 0.9 1.2 1.5
bank  5: 2.4516 2.4425 2.4081 2.3511 2.2805 GHz, 1213 1231 1252 1243 1223 mV at VTUNE 0.3 0.6 0.9 1.2 1.5
bank  6: 2.4279 2.4187 2.3852 2.3293 2.2605 GHz, 1195 1212 1234 1227 1207 mV at VTUNE 0.3 0.6 0.9 1.2 1.5
bank  7: 2.4128 2.4036 2.3705 2.3153 2.2476 GHz, 1182 1198 1220 1214 1195 mV at VTUNE 0.3 0.6 0.9 1.2 1.5
bank  8: 2.4061 2.3734 2.3379 2.2804 2.2133 GHz, 1027 1090 1121 1125 1121 mV at VTUNE 0.3 0.6 0.9 1.2 1.5
bank  9: 2.3703 2.3622 2.3291 2.2696 2.2016 GHz, 1054 1058 1073 1076 1078 mV at VTUNE 0.3 0.6 0.9 1.2 1.5
bank 10: 2.3965 2.3850 2.3343 2.2647 2.1941 GHz, 1034 1011 1002 1001 1011 mV at VTUNE 0.3 0.6 0.9 1.2 1.5
bank 11: 2.3790 2.3696 2.3283 2.2596 2.1888 GHz, 971 963 969 967 981 mV at VTUNE 0.3 0.6 0.9 1.2 1.5
bank 12: 2.4190 2.4160 2.3813 2.3139 2.2397 GHz, 1016 1022 1029 1017 1017 mV at VTUNE 0.3 0.6 0.9 1.2 1.5
bank 13: 2.4378 2.4260 2.3735 2.2808 2.1951 GHz, 963 952 931 888 891 mV at VTUNE 0.3 0.6 0.9 1.2 1.5
bank 14: 2.3939 2.3858 2.3442 2.2679 2.1961 GHz, 886 896 903 890 904 mV at VTUNE 0.3 0.6 0.9 1.2 1.5
bank 15: 2.3674 2.3540 2.3115 2.2319 2.1599 GHz, 845 845 850 839 856 mV at VTUNE 0.3 0.6 0.9 1.2 1.5
coverage_pct = 100
largest_bank_step_mhz = 53
largest switch drain voltage: 0.928 V
""",
    "wake_ff_hot.log": """bench wake at ff_hot: ff, VDD 1.98 V, VDDRF 0.55 V, 70.0 C, transistors
time_bank8_ns = 53.35
duty_pct = 50.47
time_bank15_ns = 58.37
duty_pct = 50.31
time_ns = 58.37
""",
    "wake_ss_cold.log": """bench wake at ss_cold: ss, VDD 1.62 V, VDDRF 0.45 V, 0.0 C, transistors
time_bank8_ns = 81.45
duty_pct = 48.24
time_bank15_ns = 92.24
duty_pct = 48.6
time_ns = 92.24
""",
    "wake_tt.log": """bench wake at tt: tt, VDD 1.8 V, VDDRF 0.5 V, 27.0 C, transistors
time_bank8_ns = 69
duty_pct = 50.18
time_bank15_ns = 73.79
duty_pct = 50.15
time_ns = 73.79
""",
}
