# Gate bias noise set the phase noise

The pair's gates take their bias from VBIAS through 20 kOhm each. Any noise on the gates' common
mode moves the frequency, at about -233 MHz/V at tt, and equation 4 leaves that out. The
phase_noise bench prints it beside the estimate as bias_fm_dbc_hz. The project row phase_noise_budget
now holds the estimate, that term and the pair's own flicker FM, added as powers, to -108 dBc/Hz; the row
phase_noise_with_bias_fm, which held the first two, stood until then.

## What was seen

A hand run of the phase_noise bench at tt (`CORNER=tt python3 -m kaglo.bench phase_noise`, drawn core
and tank extracted, bias cell as schematic) on the revision before the filter printed:

| figure | value |
|---|---|
| estimate_dbc_hz (equation 4) | -117.5 |
| bias_sensitivity_mhz_v | -233.1 |
| gate_noise_nv_rthz (gates' common mode at 1 MHz, at rest) | 54.1 |
| bias_fm_dbc_hz | -101 |
| estimate_with_bias_fm_dbc_hz | -100.9 |

The bench's gate-noise deck, rerun by hand at tt and trim code 1 with ngspice's per-device
contributions, split the 54.1 nV/rtHz as follows.

| source | nV/rtHz at 1 MHz |
|---|---|
| flicker noise of the replica M16 | 38.5 |
| flicker noise of the bench's 10 uA reference mirror (XREFD, XREFO) | 24.1, 24.3 |
| thermal noise of each 20 kOhm gate resistor in the core | 9.1 |

## Cause

VBIAS was the replica's own node, so the replica's gate-referred flicker noise and the reference
current's noise, turned into a voltage by the replica, reached the gates unfiltered. C1 (1 pF)
with the replica's 1/gm has its corner near 80 MHz, far above the 1 MHz offset.

## Choosing the filter

The replica's noise can only be filtered after the replica. A res_high_po resistor R2 now joins the
replica and DAC node (replica) to VBIAS, and C1 stays on VBIAS. The pair's gates add about 1.1 pF
behind their resistors, and the corner lies near 50 kHz. Hand runs of the gate-noise deck at tt and
code 1 gave the gates' common mode at 1 MHz for several sizes.

| R2 | C1 1 pF | 2 pF | 3 pF | 4 pF |
|---|---|---|---|---|
| 1 MOhm | 11.2 | 10.5 | 10.6 | 10.8 nV/rtHz |
| 2 MOhm | 8.8 | 9.3 | 9.9 | 10.4 nV/rtHz |

A larger C1 lowers R2's noise, which is its noise current into C1 and the gates, but it also
passes more of the gate resistors' noise: with VBIAS no longer held by the replica's 1/gm, each gate
resistor's noise divides between the gate's capacitance and VBIAS's. R2 became 1.5 MOhm (L 1600 um
at W 0.35 um, about 4600 squares) with the existing 1 pF: 2 MOhm would gain under 1 nV/rtHz for a
third more resistor.

Once the filter works, a code step reaches VBIAS only with its time constant of about 3 us, while
the trim steps a code every 25 ns and wake-up needs VBIAS within tens of nanoseconds. A switch
therefore bypasses R2 in power-down and for a window after PD falls, set by a new timer: one 0.5 uA
mirror unit charges 0.5 pF from PD release, and an inverter opens the bypass when that node crosses
its threshold. The bias bench (benches/bias.sp) puts the final cell's opening 660 to 990 ns after PD
release over tt, ss_cold, ff_hot and the crossings ff_hot_low and ss_cold_high, after the trim's
last code step at 507 ns. The existing precharge window (7 to 10 ns) is far too short to cover the
trim.

A first try with an nfet bypass alone, 1 to 4 um, and the precharge on VBIAS failed in the bias
bench at ss_cold: the precharge lifted VBIAS to 1.23 V, where the nfet has no gate drive left at
1.62 V, so the replica could no longer clamp it, and VBIAS took 84.5 ns to settle against 27.3 ns
with the old cell. The bypass became an nfet and a pfet.

## Attempt 1: precharge on the replica node, 8 um bypass

The precharge (M25) charged the replica node, where M16 clamps it, and VBIAS followed through
an 8 um nfet and an 8 um pfet. A dummy nfet on VBIAS, driven by the complement, took back the
bypass's charge when it opened (2 um in the first two runs below, 1.5 um in the third; it acts only
after the bypass opens, later than any of these runs reads).

| run | corner | figure |
|---|---|---|
| `signoff sim signoff/kaglo.toml phase_noise --corner tt` (8 min 49 s) | tt | estimate -117.5, sensitivity -233.3 MHz/V, gate noise 9.66 nV/rtHz, bias FM -116.0, with bias FM -113.6 dBc/Hz |
| `signoff sim signoff/kaglo.toml phase_noise --corner ss_cold` (8 min 28 s) | ss_cold | estimate -117.0, sensitivity -244.8 MHz/V, gate noise 8.62 nV/rtHz, bias FM -116.5, with bias FM -113.7 dBc/Hz |
| `signoff sim signoff/kaglo.toml wake --corner ss_cold` (8 min 33 s) | ss_cold | wake-up 90.6 ns at bank 8 and 102.3 ns at bank 15, against 100 ns for wake_up_stretch |

The new row was met, but wake_up_stretch was lost. The wake deck of that run at bank 15, rerun by
hand with the old cell, gave 95.2 ns. With the precharge behind the bypass, VBIAS overshot less
(0.71 V 10 ns after release against 0.83 V), so the core's coupling capacitors, which charge through
the 20 kOhm gate resistors, were charged later. With the precharge on VBIAS the same deck gave
96.8 ns with 8 um switches and 94.8 ns with 16 um switches.

## Attempt 2, the fix: precharge on VBIAS, 16 um bypass

M25 charges VBIAS again, and the bypass is a 16 um nfet and a 16 um pfet, so the replica clamps the
overshoot through it about as fast as before. The dummy is 2.5 um. Every run is of the committed
schematic, with the drawn core and tank extracted and the other cells as schematics.

| run | corner | figure |
|---|---|---|
| `signoff sim signoff/kaglo.toml phase_noise --corner tt` (7 min 59 s) | tt | estimate -117.5, sensitivity -233.3 MHz/V, gate noise 9.65 nV/rtHz, bias FM -116.0, with bias FM -113.6 dBc/Hz |
| `signoff sim signoff/kaglo.toml phase_noise --corner ss_cold` (7 min 30 s) | ss_cold | estimate -117.0, sensitivity -246.1 MHz/V, gate noise 8.62 nV/rtHz, bias FM -116.5, with bias FM -113.7 dBc/Hz |
| `signoff sim signoff/kaglo.toml phase_noise --corner ff_hot` (8 min 17 s) | ff_hot | estimate -117.5, sensitivity -207.9 MHz/V, gate noise 11.3 nV/rtHz, bias FM -115.6, with bias FM -113.4 dBc/Hz |
| `signoff sim signoff/kaglo.toml wake --corner ss_cold` (7 min 54 s) | ss_cold | wake-up 81.1 ns at bank 8 and 91.2 ns at bank 15, loop gain at rest 1.58 to 1.84, off VGS 52.4 mV below zero, duty 48.25 to 48.61% |
| `signoff sim signoff/kaglo.toml wake --corner tt` (8 min 8 s) | tt | wake-up 64.5 and 71.0 ns, loop gain at rest 1.83 to 2.07, off VGS 206 mV below zero, duty 50.14 to 50.17% |
| `signoff sim signoff/kaglo.toml wake --corner ff_hot` (8 min 11 s) | ff_hot | wake-up 53.4 and 58.2 ns, loop gain at rest 1.88 to 2.08, off VGS 346 mV below zero, duty 50.30 to 50.46% |
| `signoff sim signoff/kaglo.toml typical --corner tt` (10 min 4 s) | tt | 2.4340 GHz, 0.554 mW, trim code 4 at 1.0966 mA (code 1 at 1.095 mA before), VDD 375 uA |
| `signoff sim signoff/kaglo.toml powerdown --corner ff_hot` (11 s) | ff_hot | 1.21 uA; the deck by hand with the cell before the filter gave 0.02 nA less |
| `signoff sim signoff/kaglo.toml tuning --corner ff_hot` (9 min 34 s) | ff_hot | band margins 66.5 and 291.6 MHz, span less step 39.9 MHz, switch voltage 1.845 V |
| `signoff sim signoff/kaglo.toml tuning --corner ss_cold` (10 min 15 s) | ss_cold | band margins 294 and 103.8 MHz, span less step 31.3 MHz, switch voltage 1.754 V |
| `signoff sim signoff/kaglo.toml model --corner tt` (11 min 39 s) | tt | model frequency error 0.033% |
| `signoff sim signoff/kaglo_core.toml core_oscillation --corner ss_cold` (1 min 59 s) | ss_cold | core amplitude 1192 mV |
| `signoff sim signoff/kaglo_tank.toml tank_resonance --corner tt` (8 s) | tt | tank coverage 100% |

The bias bench, `ngspice -b bias.sp` in benches/ (tt, about 25 s), and the same deck at the other corners
with its .lib line replaced by the corner sections of kaglo/spice.py, gave:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VBIAS within 1% after PD release (settle_ns), this cell | 26.8 ns | 25.2 ns | 26.0 ns |
| the same, cell before the filter | 25.9 ns | 27.3 ns | 25.0 ns |
| bypass opens after PD release (bypass_open_ns) | 809 ns | 873 ns | 770 ns |
| largest VBIAS step when it opens (opening_step_mv) | 1.03 mV | 1.55 mV | 0.83 mV |

A step of 1.55 mV moves the frequency by about 0.4 MHz, and the filter takes it out with its time
constant of about 3 us. At the operating point at ff_hot, 2.3 uV lies across R2, from the leakage of
M17 and the switches.

The gates' common-mode noise at 1 MHz, from the same hand runs with per-device contributions at
trim code 1, is now:

| source | tt | ss_cold | ff_hot |
|---|---|---|---|
| R2, thermal, filtered by C1 and the gates | 7.0 | 5.7 | 8.9 nV/rtHz |
| each gate resistor | 4.3 | 4.3 | 4.4 nV/rtHz |
| replica M16 | 1.7 | 1.3 | 2.0 nV/rtHz |
| reference mirror, each device | 1.1 | 0.8 | 1.3 nV/rtHz |
| total | 9.6 | 8.6 | 11.2 nV/rtHz |

R2's own noise and the gate resistors' now set the figure. The gate resistors give less than the
9.1 nV/rtHz each that they gave before, because VBIAS is no longer a low impedance at 1 MHz. A longer
R2 lowers its own term as the square root of its value; a larger C1 lowers it too but passes more
of the gate resistors' noise.

## VBIAS drift in long runs

In the whole macro the bypass opens inside the tuning and model benches' transients. Hand runs of
the benches' deck at tt (trim code 4, bank 8, VTUNE 0.9 V) saved VBIAS and the current at each
device on it.

| run | after the bypass opens |
|---|---|
| 2 us, bank 8 to 12 at 1.2 us, default tolerances | VBIAS rose from 701.2 to 705.9 mV by 1.95 us, and the frequency fell about 1 MHz/us |
| 0.7 us, timer capacitor cut to 8 um square (bypass opens near 220 ns), default tolerances | VBIAS rose about 5 mV/us, fed by about 5 nA out of the core's gates |
| the same to 0.45 us with reltol 1e-5, chgtol 1e-17, abstol 1e-14 | about 0.4 mV/us |
| the same to 0.45 us with steps of at most 1 ps | about 0.5 mV/us |

The kit's nfet_01v8 has no gate current (igcmod and igbmod are 0), so no DC current can leave the
gates in a periodic steady state, and the tenfold fall with tighter tolerances points at the
integration. With the cell before the filter the replica held VBIAS against it. Run by
`signoff sim` with the benches' own tolerances, the tuning bench at ss_cold gave the same figures
with both cells (band margins 294 and 103.8 MHz against 294 and 103.7 MHz, span less step 31.32
against 31.3 MHz), and the model bench at tt gave an error of 0.033% at trim code 4 against 0.0009%
at code 1 with the cell before the filter. No run has followed the filter to its settled state,
which takes about 15 us, with tight tolerances, so a small real offset of VBIAS in oscillation is
not ruled out; this is listed in signoff/pending (bias-filter-drift).

## What it costs

The bypass stays closed for 660 to 990 ns after PD falls. After that a change of BIAS[3:0] reaches
the gates with the filter's time constant of about 3 us, so a trim run after that window must wait
about 15 us for each code, or assert PD between codes. The timer adds one 0.5 uA unit to the VDD
current while it runs, and nothing once its node has reached VDD: a hand run of the steady state
at tt and code 4 drew 375.0 uA from VDD against 374.6 uA with the cell before the filter, with the
same core current.
