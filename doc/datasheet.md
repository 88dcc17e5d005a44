# KAGLO datasheet

KAGLO is a 2.44 GHz LC VCO hard macro on SKY130 for the synthesizer of a wireless microcontroller.
A tailless nfet_01v8 cross-coupled pair, 17.6 um per side in four 4.4 um fingers with their gates
contacted at both ends, biased near threshold from a 0.45 to 0.55 V supply (VDDRF), drives a
20.5 nH differential tank. The pair's sources return to ground through a source coil that is
coupled to the tank coil (0.34 to each tank half), which pushes the off device's gate-source voltage
below zero. Inversion-mode varactors on VTUNE and a 4-bit MIM bank on BANK[3:0] tune the tank over
2.400 to 2.4835 GHz. A replica bias with a 4-bit trim DAC on BIAS[3:0] sets the pair's rest current
from a 10 uA reference and reaches the gates through a filter of 6 MOhm and about 0.5 pF
(doc/gate_bias.md). A self-biased inverter buffer on VDD drives the prescaler from OUT, which a
timer in the buffer holds low for a while after PD falls (doc/failures/out_at_wake.md). PD powers
the whole macro down in one step. The core and the tank are drawn cells. The bias, buffer and dummy
load are schematics, and both coils are lumped models in the macro top. Every simulated netlist
carries the series resistances computed from the drawn layout: 55.5 Ohm in each pair device's gate,
and 24.4 Ohm in each varactor's gate with 32.6 Ohm in its channel (doc/failures/series_resistance.md).

![kaglo_core](kaglo_core.png)

The drawn core (kaglo_core) with its 17.6 um pair, from `make pictures`. The README gives the area and
extracted wiring capacitance of both drawn cells.

## Where the figures come from

Every figure in this sheet comes from the CI run of revision 40b6d92 (`CI=true bash .ci/run` in a
fresh clone under a path with capitals, beside a copy of the shared documents, with an empty HOME),
and is quoted as the bench printed it, unless the text says otherwise. That run holds one run of
each configuration, each named by the first eight hex digits of the SHA-256 of its report.json. The
plots name the run by its revision instead, as `make plots` was given it (RUN_NAME). A few
figures were read from that run's saved files rather than printed, and the text says so where they
appear: OUT's pulses after release in "Wake-up", read from the wake bench's waveforms, and the
phase-noise levels away from 1 MHz in "Phase noise", read from the plot's lines.

| configuration | report | verdict in report.json | benches |
|---|---|---|---|
| signoff/kaglo.toml | 3e6c9898 | OPEN: spec 25 of 26 items passed, trimmed_current missed and recorded as out of reach in signoff/pending; 3 of 3 faults caught | model, cal, typical, wake, tuning, phase_noise, powerdown, buffer, buffer_loop, reset, flow |
| signoff/kaglo_core.toml | c0b41f21 | PASS: DRC clean, LVS match (6 devices, 6 ports), spec 2 of 2, 1 of 1 fault caught | core_oscillation |
| signoff/kaglo_tank.toml | be34cf88 | PASS: DRC clean, LVS match (58 devices, 10 ports), spec 3 of 3, 1 of 1 fault caught | tank_resonance, rail |

"Extracted" means the drawn core and tank extracted from their layouts with capacitance only, their
fingers merged and the computed series resistances added, with the bias, buffer and dummy as
schematics. "Schematic" means the schematics with estimated wire loads. "Model" means the
Verilog-A model on tables that the same bench took from the extracted transistors. Signoff's own
table for signoff/kaglo.toml labels every simulated row "on the schematic". The decks of that run
(cells.spice in each run folder) hold the drawn core and tank extracted, and the tuning,
phase_noise, model and cal benches print "core and tank: extracted", so this sheet marks those
figures extracted; `make plots` checks each plotted folder's cells.spice for the same.

Every whole-macro figure is taken after the production trim, which each bench runs first at 27 C
at its corner's process and supplies, at bank 8 and VTUNE 0.9 V. In this run it wrote bias code 0 at
every corner (see "Trim").

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VDDRF | supply | 0.45 to 0.55 V | tank centre tap, carries the core current alone |
| VDD | supply | 1.62 to 1.98 V | bias, buffer, dummy load and bank switch drivers |
| VSS | ground | 0 V | |
| VTUNE | analog input | 0.3 to 1.5 V | varactor gates, from the loop filter |
| BANK[3:0] | digital input | VDD | bank code, a higher code adds capacitance and lowers the frequency |
| BIAS[3:0] | digital input | VDD | trim code, a higher code gives more bias current |
| PD | digital input | VDD | power-down, active high |
| IREF | analog input | 10 uA | drawn out of the macro by the chip's reference |
| OUT | digital output | VDD | clock to the prescaler, held low in power-down and for a timed hold after PD falls |

## Operating conditions

| condition | min | typ | max | unit | notes |
|---|---|---|---|---|---|
| VDDRF | 0.45 | 0.50 | 0.55 | V | |
| VDD | 1.62 | 1.80 | 1.98 | V | |
| temperature | 0 | 27 | 70 | C | the trim runs at 27 C |
| VTUNE | 0.3 | 0.9 | 1.5 | V | 0.9 V is the hold point, 0.6 to 1.2 V is mid-range; see "Tuning gain for the loop" for the range the loop must hold |
| IREF | | 10 | | uA | sunk from the pin |
| OUT load | | | | | one sky130_fd_sc_hd__inv_1 and 10 fF of wire, as in the benches |
| logic inputs | | | | | driven through 1 kOhm with 100 ps edges in the benches |
| VTUNE source | | | | | 100 Ohm with 2 pF to ground in the benches |

The sign-off corners are tt (tt, VDD 1.80 V, VDDRF 0.50 V, 27 C), ss_cold (ss with high resistors
and capacitors, 1.62 V, 0.45 V, 0 C) and ff_hot (ff with low resistors and capacitors, 1.98 V,
0.55 V, 70 C). The blocks' shortest benches were also run at the crossings of these ranges
(doc/crossings.md), but the whole-macro benches were not.

## Electrical characteristics

Min and max are taken over tt, ss_cold and ff_hot, with the corner in brackets, and typ is the tt
figure. The bench column names the bench of the CI run of signoff/kaglo.toml unless it names
another configuration. A phase-noise figure is an estimate (see "Limits of the phase-noise
estimate").

### Rows of the specification

| row | figure | min | typ | max | unit | limit | status | view | bench |
|---|---|---|---|---|---|---|---|---|---|
| typical_frequency | frequency at bank 8, VTUNE 0.9 V | 2.3127 (ss_cold, tuning) | 2.42244 | 2.5354 (ff_hot, tuning) | GHz | 2.400 to 2.4835 at tt | met | extracted | typical at tt; tuning table elsewhere |
| output_swing | settled peak-to-peak at OUT after PD release, share of VDD, banks 8 and 15 | 95.77 (ss_cold) | 99.25 | 99.25 (tt) | % | at least 90 | met | extracted | wake |
| amplitude | least differential peak amplitude of the codes and VTUNE points that reach the band | 1132 (ss_cold) | 1307 | 1456 (ff_hot) | mV | at least 250 | met | extracted | tuning |
| band_coverage | share of 2.400 to 2.4835 GHz reached with VTUNE inside 0.3 to 1.5 V | 100 | 100 | 100 | % | 100 | met | extracted | tuning |
| phase_noise | equation 4 estimate at 1 MHz, bank code nearest 2.44 GHz at VTUNE 0.9 V | -116.7 (ff_hot) | -116.5 | -115.8 (ss_cold) | dBc/Hz | at most -108 | met | extracted | phase_noise |
| phase_noise_stretch | the same estimate | -116.7 (ff_hot) | -116.5 | -115.8 (ss_cold) | dBc/Hz | at most -112 | met, gates nothing | extracted | phase_noise |
| wake_up | PD release to amplitude within 10% and frequency within 0.5% of final, longer of banks 8 and 15 at VTUNE 0.9 V | 63.47 (ff_hot) | 75.83 | 91.27 (ss_cold) | ns | at most 200 | met | extracted | wake |
| wake_up_stretch | the same time, banks 8 and 15 at VTUNE 0.9 V | 63.47 (ff_hot) | 75.83 | 91.27 (ss_cold) | ns | at most 100 | missed at bank 15 and VTUNE 1.5 V at ss_cold (109.8 ns, core_oscillation, core extracted); met at VTUNE 0.9 V; gates nothing | extracted | wake |
| core_power | power from VDDRF, bank 8 at tt, the bank code nearest 2.44 GHz elsewhere | 0.50542 (ss_cold, bank 3) | 0.64704 | 0.76229 (ff_hot, bank 14) | mW | at most 1.0 at tt | met | extracted | typical at tt, phase_noise at ss_cold and ff_hot |
| powerdown_current | VDDRF and VDD currents with PD asserted, banks 0 and 15 | 1.15376 (bank 0) | not run | 1.23302 (bank 15) | uA | at most 2 at ff_hot | met | extracted | powerdown at ff_hot alone |
| duty_cycle | OUT duty cycle, buffer driven by a tank-like source, six cases a corner | 48.1767 (ss_cold) | 48.5168 to 49.8204 | 52.2916 (ss_cold) | % | 40 to 60 | met | schematic | buffer |
| duty_cycle_mismatch | the same under 30 fixed-seed mismatch samples at tt | 48.1214 (sample 26) | | 50.0794 (sample 6) | % | 40 to 60 | met | schematic | buffer |
| buffer_stability | phase margin of the buffer's two feedback loops | 70.3291 (ss_cold) | 78.4254, 110.058 | 110.058 (tt) | deg | at least 60 | met | schematic | buffer_loop |
| model_frequency | model against transistors at bank 8, VTUNE 0.75 V, off the table grid | | 0.002858 | | % | at most 0.5 at tt | met | model against extracted | model at tt |
| band_select | channels not landed with VTUNE in mid-range | | 0 | | channels | 0 | met | RTL in Icarus with the model, tables from extracted | cal at tt |
| reset | outputs unknown after reset | | 0 | | outputs | 0 | met | RTL in Icarus | reset |
| route_violations | detailed router's violations | | 0 | | | 0 | met | logic routed | flow |
| setup_slack | worst setup slack, slow and fast Liberty, 5% derate | | 3.030 | | ns | at least 0 | met | logic routed, OpenRCX parasitics | flow |
| hold_slack | worst hold and removal slack, slow and fast Liberty, 5% derate | | 0.080 | | ns | at least 0 | met | logic routed, OpenRCX parasitics | flow |

### The project's own rows

| row | figure | min | typ | max | unit | limit | status | view | bench |
|---|---|---|---|---|---|---|---|---|---|
| off_vgs_below_zero | how far the off device's lowest VGS goes below zero, banks 8 and 15 | 25.6 (ss_cold) | 221 | 376 (ff_hot) | mV | at least 0 | met | extracted | wake |
| loop_gain_at_rest | small-signal loop gain at rest at the trimmed code, banks 8 and 15 | 1.54 (ss_cold, bank 15) | 1.82, 1.62 | 1.82 (tt, bank 8) | | at least 1.5 | met | extracted | wake |
| wake_duty_cycle | OUT duty cycle driven by the real tank, banks 8 and 15 | 48.28 (ss_cold, bank 8) | 50.1, 50.17 | 50.19 (ff_hot, banks 8 and 15) | % | 40 to 60 | met | extracted | wake |
| quiet_start | OUT's crossings of VDD/2 from PD release until the tank's swing first reaches half of its final value, banks 8 and 15 | 0 | 0 | 0 | edges | at most 0 | met | extracted | wake |
| trimmed_current | core current at the written trim code (0), 27 C, bank 8 | | 1.2954 | | mA | 0.95 to 1.05 at tt | not met, out of reach (four attempts recorded) | extracted | typical at tt |
| trim_nearest_code | how much farther from 1.0 mA the written code's settled current lies than that of the nearest of it and its neighbours, each held alone from PD release for 300 ns, 27 C, bank 8 | 0 | 0 | 0 | uA | at most 0 | met | extracted | wake |
| bank_step_under_span | smallest mid-range span less the largest step between neighbouring codes at 0.9 V | 43.05 (ss_cold) | 43.58 | 48.48 (ff_hot) | MHz | at least 0 | met | extracted | tuning |
| bank_switch_voltage | largest switch, pull-up or varactor voltage over the tuning run | 1.701 (ss_cold, printed, not judged) | 1.749 (printed, not judged) | 1.837 (ff_hot) | V | at most 1.98 at ff_hot | met | extracted | tuning |
| phase_noise_budget | equation 4, gate bias FM and the pair's flicker FM added as powers, 1 MHz, bank code nearest 2.44 GHz at VTUNE 0.9 V | -113.1 (ss_cold, bank 3) | -112.9 (bank 8) | -112.9 (ff_hot, bank 14) | dBc/Hz | at most -108 | met | extracted | phase_noise |
| phase_noise_budget_stretch | the same budget | -113.1 (ss_cold) | -112.9 | -112.9 (ff_hot) | dBc/Hz | at most -112 | met, gates nothing | extracted | phase_noise |
| core_amplitude | least differential peak amplitude after PD release at bias code 0, at the bank and VTUNE of least loop gain | 1081 (ss_cold) | 1313 | 1494 (ff_hot) | mV | at least 250 | met | core extracted, tank, bias and buffer schematic | core_oscillation of signoff/kaglo_core.toml |
| tank_coverage | share of the band inside some code's small-signal resonance range, VTUNE 0.3 to 1.5 V | 100 | 100 | 100 | % | 100 | met | tank extracted, core at rest, bias and buffer schematic | tank_resonance of signoff/kaglo_tank.toml |
| rail_recovery | lowest switch gate rail from 1 us after each bank change of three searches, share of its level at rest | 99.997 (ss_cold) | 99.999 | 100.027 (ff_hot) | % | at least 99 | met | tank extracted | rail of signoff/kaglo_tank.toml |

The drawn cells' areas from that run are 1878 um^2 for kaglo_core and 7327 um^2 for kaglo_tank, with
120.0 fF and 354.6 fF of extracted wiring capacitance (report.json of each cell's configuration).

## For the synthesizer

### Tuning

![tuning](tuning.png)

The plot draws the tuning bench's printed table at each corner, every bank code at VTUNE 0.3, 0.6,
0.9, 1.2 and 1.5 V in one chained transient, with the extracted core and tank.

The typical bench gives a KVCO of -147.5 MHz/V at the hold point (tt, bank 8, VTUNE 0.9 V, from
steps of 50 mV each way, extracted). The mean slope across the mid-range, taken from the tuning
tables by `make plots`, spreads as follows (extracted).

| corner | shallowest mid-range slope | steepest mid-range slope |
|---|---|---|
| tt | -134 MHz/V (bank 15) | -171.2 MHz/V (bank 0) |
| ss_cold | -137.2 MHz/V (bank 15) | -176.2 MHz/V (bank 0) |
| ff_hot | -137.8 MHz/V (bank 15) | -173.2 MHz/V (bank 0) |

The band margins and bank steps are printed by the tuning bench (extracted).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| margin below 2.400 GHz | 195.8 MHz | 314.8 MHz | 73.52 MHz |
| margin above 2.4835 GHz | 181.1 MHz | 84.94 MHz | 282.7 MHz |
| largest step between neighbouring codes at 0.9 V | 36.84 MHz | 39.24 MHz | 34.26 MHz |
| smallest mid-range span of any code | 80.42 MHz | 82.29 MHz | 82.74 MHz |
| bank codes that reach the band | 12 (0 to 11) | 8 (0 to 7) | 11 (5 to 15) |

At every corner each code lies below the code under it at every VTUNE point, so the codes are in
order (`make plots` checks it at 0.9 V). The bank switch rail hangs from VDD through a resistor
against a sink and recovers within about 1 us of a bank change (doc/failures/rail_droop.md); the
rail row of signoff/kaglo_tank.toml holds it at 99.997% of its rest level or more at every corner.

#### Tuning gain for the loop

The tuning bench takes KVCO from the slope of a monotone cubic (PCHIP) through each code's five
points, read every 1 mV. At a table point that slope is a weighted harmonic mean of the two
neighbouring chords, so it reads under the slope where the curve bends: at tt and bank 8 it gives
-142.6 MHz/V at 0.9 V, against -152 MHz/V from the model bench's own steps (see "Model") and
-147.5 MHz/V from the typical bench's. The bench prints KVCO at 0.9 V and its magnitude over
mid-range (0.6 to 1.2 V) for every code (extracted, MHz/V):

| bank | tt at 0.9 V | tt over 0.6 to 1.2 V | ss_cold at 0.9 V | ss_cold over 0.6 to 1.2 V | ff_hot at 0.9 V | ff_hot over 0.6 to 1.2 V |
|---|---|---|---|---|---|---|
| 0 | -165.2 | 90.1 to 222.1 | -168.3 | 80.4 to 232.1 | -168.6 | 103.1 to 220.0 (out of band) |
| 1 | -162.5 | 88.2 to 218.4 | -165.6 | 78.0 to 228.9 | -166.1 | 101.7 to 216.5 (out of band) |
| 2 | -159.4 | 86.0 to 214.0 | -162.1 | 75.4 to 224.0 | -163.2 | 100.0 to 212.4 (out of band) |
| 3 | -157.3 | 84.7 to 211.1 | -159.9 | 73.9 to 220.8 | -161.4 | 99.0 to 209.6 (out of band) |
| 4 | -152.5 | 81.7 to 204.1 | -155.0 | 70.7 to 213.4 | -156.8 | 96.5 to 202.9 (out of band) |
| 5 | -150.5 | 80.6 to 201.1 | -153.0 | 69.6 to 210.1 | -154.9 | 95.5 to 200.1 |
| 6 | -148.1 | 79.3 to 197.4 | -150.5 | 68.4 to 206.1 | -152.6 | 94.3 to 196.7 |
| 7 | -146.5 | 78.6 to 195.0 | -148.8 | 67.6 to 203.4 | -151.2 | 93.6 to 194.5 |
| 8 | -142.6 | 76.6 to 188.9 | -145.1 | 66.0 to 197.0 (out of band) | -147.3 | 91.7 to 188.6 |
| 9 | -140.8 | 76.0 to 186.1 | -143.3 | 65.5 to 193.9 (out of band) | -145.5 | 90.9 to 186.0 |
| 10 | -138.8 | 75.2 to 182.9 | -141.3 | 64.8 to 190.3 (out of band) | -144.2 | 90.0 to 183.0 |
| 11 | -137.4 | 74.5 to 180.7 | -139.7 | 64.4 to 187.6 (out of band) | -142.2 | 89.4 to 180.9 |
| 12 | -134.8 | 73.8 to 176.3 (out of band) | -137.1 | 64.4 to 182.7 (out of band) | -139.4 | 88.1 to 176.7 |
| 13 | -133.4 | 73.3 to 174.0 (out of band) | -135.5 | 63.4 to 180.0 (out of band) | -138.1 | 87.5 to 174.6 |
| 14 | -131.7 | 72.8 to 171.2 (out of band) | -133.7 | 62.9 to 176.8 (out of band) | -136.4 | 86.7 to 172.1 |
| 15 | -130.5 | 72.4 to 169.3 (out of band) | -132.3 | 62.5 to 174.4 (out of band) | -135.3 | 86.3 to 170.4 |

"Out of band" marks a code that the bench reports does not reach the band at that corner. Over
the codes that reach the band it prints:

| figure (codes that reach the band) | tt | ss_cold | ff_hot |
|---|---|---|---|
| least KVCO magnitude inside mid-range (least_kvco_mhz_v) | 74.52 MHz/V | 67.64 MHz/V | 86.28 MHz/V |
| largest over least inside mid-range (kvco_spread) | 2.98 | 3.43 | 2.32 |
| VTUNE range with at least 40 MHz/V for every code (kvco_floor_low_v to kvco_floor_high_v) | 0.365 to 1.5 V | 0.402 to 1.5 V | 0.3 to 1.5 V |

Every code's gain is least at the low end of mid-range and largest near 1.2 V. To keep at least
40 MHz/V on every code that reaches the band at every corner, the loop filter must hold VTUNE
between 0.402 V (ss_cold) and 1.5 V during acquisition and lock. Inside mid-range the gain spreads
up to 3.43 to one (ss_cold), and the loop bandwidth moves with it. The cal bench lands every
channel at tt between 0.786 and 1.013 V (see "Band select").

### Supply sensitivity

The typical bench reads pushing at tt, bank 8 and the hold point, and gives the supply noise
density at 1 MHz that keeps each supply's phase noise 10 dB under the specification's -108 dBc/Hz,
by the narrow-band FM relation (extracted).

| figure | tt |
|---|---|
| VDDRF pushing (vddrf_pushing_mhz_v) | +165.6 MHz/V |
| VDDRF noise for -118 dBc/Hz (vddrf_noise_limit_nv_rthz) | 10.8 nV/rtHz |
| VDD pushing (vdd_pushing_mhz_v) | -10.46 MHz/V |
| VDD noise for -118 dBc/Hz (vdd_noise_limit_nv_rthz) | 170 nV/rtHz |
| VBIAS move per volt of VDD (vdd_to_vbias_mv_v) | 6.89 mV/V |
| KVCO at the hold point, steps of 50 mV (kvco_mhz_v) | -147.5 MHz/V |

VDDRF pushing comes from two runs of their own at VDDRF 10 mV either side, because the swing and
with it the tank's capacitance take tens of nanoseconds to follow a VDDRF step
(doc/failures/pushing_step.md). VDD pushing is read inside the steady run instead: after the
steady window the VDD pin steps 10 mV up and then down, each level read after 80 ns to settle.
The logic inputs, the reference and the prescaler keep their own supplies.

VDD moves the frequency through the buffer's and dummy's input capacitance, and through VBIAS,
which the DAC moves by 6.89 mV/V. In these first hundreds of nanoseconds the bias filter's bypass
is still closed, so the figure holds that share at DC, as the bench says; the filter takes it out
at 1 MHz. With the phase_noise bench's gate-level sensitivity at tt (-138.9 MHz/V, bank 8) that share
is about -0.96 MHz/V of the -10.46 MHz/V (worked by hand from the two printed figures), so the VDD
noise limit is slightly conservative. VDDRF and VDD pushing were not run at ss_cold or ff_hot.

### Power

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| core current and power from VDDRF | 1.2941 mA, 0.64704 mW (bank 8) | 1.1232 mA, 0.50542 mW (bank 3) | 1.386 mA, 0.76229 mW (bank 14) | typical at tt, phase_noise elsewhere |
| current and power from VDD, 110 to 160 ns after PD falls | 323.3 uA, 0.582 mW | 218.4 uA, 0.3538 mW | 482.4 uA, 0.9552 mW | the same |
| buffer's own power from VDD, running, six cases | 0.3623 to 0.376 mW | 0.1314 to 0.2741 mW | 0.5232 to 0.6735 mW | buffer |
| power-down current, both supplies, bank 0 and bank 15 | not run | not run | 1.15376 uA, 1.23302 uA | powerdown |

The whole-macro figures are extracted; the buffer bench's are the buffer's schematic alone. The
typical and phase_noise benches read VDD's current 110 to 160 ns after PD falls, while OUT's
start-up hold still keeps the buffer's output stage off: for the whole window at ss_cold, until
about 144 ns at tt and about 113 ns at ff_hot (see "Wake-up"). Their VDD power therefore reads low.
The buffer bench starts with PD low, so the hold has ended and the output stage runs; it drives
the buffer from a tank-like source of 0.125 V and 0.76 V peak at 2.44 GHz, three cases each, and
prints the buffer's own supply power without the prescaler's inverter. The macro's VDD power in
lock is therefore about the whole-macro figure plus the output stage's share of the buffer's, but
no bench prints it. The prescaler's inverter has its own supply in the whole-macro decks, so
their VDD figures are the macro's own draw. In power-down nearly all of the current is VDD's (1.153 uA at bank
0, 1.233 uA at bank 15, against 0.6 and 0.3 nA from VDDRF, read from the bench's log), which is the
bank switch rail's sink; it stays on in power-down.

### Wake-up

![wake-up](wake_up.png)

The plot shows the differential tank voltage and OUT from PD release at tt and bank 8, and at the
corner and bank of the longest wake-up (ss_cold, bank 15), from the wake bench's saved waveforms.
The red line is the settling time that the bench printed. The lower panels show OUT held near
ground through the start and released well after the tank has settled.

| bank | tt | ss_cold | ff_hot |
|---|---|---|---|
| 8 | 69.43 ns | 83.1 ns | 57.36 ns |
| 15 | 75.83 ns | 91.27 ns | 63.47 ns |

All extracted, from the wake bench at VTUNE 0.9 V. The wake-up time is timed on the tank, not on OUT.

OUT is held low while the core starts. A timer in the buffer (R3 and C3) holds the output
inverter's gate at the buffer's supply and OUT at ground from the fall of PD until it runs out.
The wake bench prints no crossing of VDD/2 by OUT before the tank's swing reaches half of its final
value at any corner (quiet_start), and OUT's highest level in that time is 0.145 V at tt, 0.147 V
at ss_cold and 0.126 V at ff_hot, at both banks, a spike 0.1 to 0.2 ns after PD's edge while the
buffer's supply returns (doc/failures/out_at_wake.md). The hold tracks the resistor and the
capacitor and not the core, so OUT is released well after the tank has settled. The table below and
the rest of this section are read by hand with kaglo/raw.py and kaglo/measure.py from the run's
saved waveforms (wake8 and wake15 run.raw of the wake bench, not printed by the bench), from the
middle of PD's falling edge; a pulse is OUT from a rising to the next falling crossing of VDD/2.

| corner | OUT's first crossing of VDD/2, banks 8 and 15 | high pulses under 90% of VDD after release, banks 8 and 15 | last such pulse starts, later of the two banks |
|---|---|---|---|
| tt | 143.6, 143.4 ns | 18, 16 | 150.5 ns |
| ss_cold | 182.1, 181.8 ns | 35, 30 | 196.7 ns |
| ff_hot | 113.4, 113.3 ns | 13, 12 | 118.1 ns |

After release OUT's first pulses do not all reach full swing: the first ones peak just above
VDD/2 (0.97 to 0.98 V at tt, 0.82 to 0.83 V at ss_cold, 1.02 to 1.06 V at ff_hot) and grow over
6 to 7 ns at tt, 13 to 15 ns at ss_cold and about 4.5 ns at ff_hot, while the output gate settles
to its trip point. Each low level reaches under 10% of VDD. OUT therefore gives full-swing pulses
from about 151 ns after PD falls at tt, 197 ns at ss_cold and 118 ns at ff_hot; at these sign-off
corners a prescaler that needs full-swing edges should not count OUT before about 200 ns. At slow
devices, 70 C and the lowest supplies OUT first crosses VDD/2 more than 200 ns after PD falls, so a
prescaler must wait for OUT's swing rather than count from a fixed time. The wake bench does not
run that condition.

The core's slowest start-up, bias code 0, bank 15 and VTUNE 1.5 V, settles 84.46, 109.8 and
80.88 ns after PD at tt, ss_cold and ff_hot (core_oscillation of signoff/kaglo_core.toml, core
extracted, tank, bias and buffer schematic), inside OUT's hold at each corner. At ss_cold that is
over the specification's 100 ns stretch of the wake-up, which the wake bench meets at VTUNE 0.9 V.

### Trim

The production trim runs at 27 C, bank 8 and VTUNE 0.9 V, at the corner's process and supplies. Each
code that it reads is released from PD on its own with seeded noise and held for 250 ns, longer
while its current or swing still moves, and its current is averaged over the whole tank cycles of
the last 20 ns. Code 0 is read first and must start. The settled current rises with the code, so a
code 0 that draws 1.0 mA or more is written at once; otherwise a binary search finds the two codes
about 1.0 mA and writes the nearer, after at most five readings. The wake bench, and `make trim`,
then hold the written code and its neighbours alone for 300 ns and judge the written code against
them (trim_nearest_code).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| trim code written | 0 | 0 | 0 |
| codes read | 1 | 1 | 1 |
| core current at that code, as the trim read it after 250 ns | 1.29544 mA | 1.17014 mA | 1.39252 mA |
| code 0 held alone for 300 ns | 1.29544 mA | 1.17015 mA | 1.39252 mA |
| code 1 held alone for 300 ns | 1.29844 mA | 1.17386 mA | 1.39495 mA |
| excess over the nearest code (trim_nearest_code) | 0 uA | 0 uA | 0 uA |

All extracted. The trim's reading of code 0 is the same in the log of every whole-macro bench of the
run (typical, wake, tuning, phase_noise, model and cal at tt, and wake, tuning and phase_noise at
ss_cold and ff_hot); the two 300 ns holds and the excess are the wake bench's. `make trim` at each
corner, run outside CI, wrote the same code and readings to trim/codes.csv. Code 0 already draws
more than 1.0 mA and the current rises with the code, so the trim writes code 0 at every corner. One
code step moves the settled current by only 3.0 uA at tt, 3.7 uA at ss_cold and 2.4 uA at ff_hot,
0.17 to 0.32%, so the trim cannot correct a process spread of the current; the amplitude is set by
the off device's VGS margin at ss_cold and bank 15. At tt code 0 gives 1.2954 mA, outside the
trimmed_current row's 0.95 to 1.05 mA; the row is marked out of reach with four recorded attempts
(doc/failures/core_power.md).

### Phase noise

The design is judged on a budget of three terms at 1 MHz, added as powers, at the bank code whose
frequency at the hold point (VTUNE 0.9 V) lies nearest 2.44 GHz at each corner, after the trim.
The project row phase_noise_budget holds it to the specification's -108 dBc/Hz at every corner,
and phase_noise_budget_stretch prints it against -112 dBc/Hz. The specification's own row,
phase_noise, is the first term alone.

| term | how the phase_noise bench takes it |
|---|---|
| equation 4 (estimate_dbc_hz) | tank loss and amplitude from the steady state, Q from the tank's admittance with PD asserted, gamma = S_id / (4kT gm) at 1 GHz from .noise of one pair device at rest with its gate resistance in series |
| gate bias FM (bias_fm_dbc_hz) | the gates' common-mode noise at rest (.noise) times the frequency's sensitivity to the gate level, as narrow-band FM |
| pair flicker FM (pair_flicker_fm_dbc_hz) | each pair device's gate-referred noise at rest (its drain noise from .noise over gm squared) times the sensitivity to one gate, taken as half of the common-mode sensitivity, the two devices added as powers |

The bench finds the code in one AC run and one transient. The AC run resonates the tank with PD
asserted at all 16 codes, and those resonances, scaled by the ratio of the trim's oscillation at
bank 8 (27 C) to the resonance there, give a guess. The steady transient at the guess reads the
steady state, then steps a 2 uA current into VBIAS up and down for the sensitivity (before the
bias filter's bypass opens), then visits both neighbouring codes. It runs again at a neighbour
that lies nearer, at most three times, and fails if the code that it keeps lies more than one bank
step from 2.44 GHz. The pair's gate resistance comes from the RGATE1 and RGATE2 cards of the core
in the netlist that the bench simulates, and the bench fails unless there are exactly two equal
ones.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| bank code kept, frequency at VTUNE 0.9 V | 8, 2.42244 GHz | 3, 2.44602 GHz | 14, 2.43966 GHz |
| distance from 2.44 GHz, step to its neighbour (bank_step_mhz) | -17.56 MHz, 35.91 MHz | +6.018 MHz, 39.38 MHz | -0.3371 MHz, 15.31 MHz |
| transients run | one (guess 8) | one (guess 3) | one (guess 14) |
| pair's gate resistance (pair_gate_resistance_ohm) | 55.5 Ohm | 55.5 Ohm | 55.5 Ohm |
| equation 4 at 1 MHz | -116.5 dBc/Hz | -115.8 dBc/Hz | -116.7 dBc/Hz |
| gate bias FM at 1 MHz | -123.9 dBc/Hz | -125.2 dBc/Hz | -123.1 dBc/Hz |
| pair flicker FM at 1 MHz | -116 dBc/Hz | -117.1 dBc/Hz | -116 dBc/Hz |
| budget at 1 MHz (phase_noise_budget) | -112.9 dBc/Hz | -113.1 dBc/Hz | -112.9 dBc/Hz |
| differential peak amplitude | 1432.5 mV | 1281.6 mV | 1558.7 mV |
| core current | 1.2941 mA | 1.1232 mA | 1.386 mA |
| tank resistance | 1537.3 Ohm | 1607.8 Ohm | 1532.1 Ohm |
| loaded Q, gamma | 4.437, 1.64 | 4.61, 1.74 | 4.395, 1.53 |
| pair's flicker corner at rest | 54.9 MHz | 53.7 MHz | 51.2 MHz |
| frequency's sensitivity to the gate level (bias_sensitivity_mhz_v) | -138.9 MHz/V | -129.9 MHz/V | -134.6 MHz/V |
| gate level's step for it (bias_step_mv) | 8.4 mV | 15.9 mV | 8.47 mV |
| gates' common-mode noise at rest, 1 MHz | 6.49 nV/rtHz | 5.99 nV/rtHz | 7.36 nV/rtHz |
| one pair device's gate-referred noise at rest, 1 MHz | 22.8 nV/rtHz | 21.6 nV/rtHz | 23.6 nV/rtHz |

All extracted. The budget meets the row by 4.9 to 5.1 dB and the stretch level by 0.9 to 1.1 dB.
The pair's flicker FM and equation 4 are the two large terms, within 1.3 dB of each other at every
corner; the gate bias FM lies 6.4 to 9.4 dB under both at 1 MHz.

![phase noise](phase_noise.png)

The plot draws each term of the budget and their sum over 100 kHz to 10 MHz at each corner, the
pair's flicker FM from the device's noise spectrum, with a cross where it meets equation 4, beside
the four levels at 1 MHz. `make plots` checks that the printed inputs give the printed estimate,
that the spectra (budget/spectra.csv in each run folder) give the printed FM terms, and that the
three terms give the printed budget, each within 0.1 dB at 1 MHz. From those spectra the pair's
flicker FM falls at about 28 dB a decade and lies above equation 4 up to 1.13 MHz at tt,
0.689 MHz at ss_cold and 1.23 MHz at ff_hot. The gate bias FM falls faster above the bias filter's
corner and lies above equation 4 below 0.31, 0.22 and 0.39 MHz. At 100 kHz the gate bias FM is the
largest term at tt and ff_hot (-86.6 and -84.9 dBc/Hz against -87.7 and -87.7 for the pair's
flicker FM and -96.4 and -96.7 for equation 4), and at ss_cold it equals the pair's flicker FM (-89
against -88.8); the budget there is -83.9, -85.5 and -82.9 dBc/Hz. These levels away from 1 MHz
are read from the plot's lines (kaglo.plots on the run folder), not printed by the bench.

#### Limits of the phase-noise estimate

The estimate is equation 4 of "Ultra-Low Power, Low Phase Noise 10 GHz LC VCO in the Subthreshold
Regime" (Section 3), the current-biased form without its tail term, because ngspice has no periodic
noise analysis. It takes gamma from .noise at the bias point and Q from the tank's admittance.

- Every noise density in the budget is taken at rest (.noise at the operating point), not at the
  pair's large-signal swing.
- The pair's flicker noise enters only as a shift of each gate's threshold, through the frequency's
  sensitivity to the gate level. Half of the common-mode sensitivity is taken for each gate; no
  bench steps one gate alone.
- The kit's nfet has no gate resistance model switched on, so the pair's gate resistance enters
  only through the RGATE cards in the netlist, as computed from the drawn fingers.
- The varactors' series resistance is a fixed resistor computed at VTUNE 1.5 V (32.6 Ohm); below
  that their channel's resistance rises, and its loss and noise are not in any bench
  (signoff/pending, varactor-channel-resistance).
- The gate bias FM and the pair's flicker FM are both FM through the gate level, but their sources
  are independent, so they are added as powers.
- The sensitivity step ends long before the bias filter's bypass opens, and no run has followed
  VBIAS to its settled state after that (signoff/pending, bias-filter-drift).

The tank resistance that equation 4 uses is read from the pair's in-phase current, and it
understates the tank's own loss resistance: at tt the power it implies, V1^2/2R (tank_power_mw,
0.66747 mW), exceeds the power that VDDRF supplies (0.64704 mW) by 3.2% (typical bench).

## Model

The model bench takes the tables from the transistors at tt (extracted core and tank, after the
trim), compiles the Verilog-A model and runs it at a check point off the table grid, bank 8 and
VTUNE 0.75 V.

| figure | transistors (extracted) | model | error | limit |
|---|---|---|---|---|
| frequency (model_frequency) | 2.442315 GHz | 2.442384 GHz | 0.002858% | at most 0.5% at tt |
| differential peak amplitude | 1438.8 mV | 1433.7 mV | 0.3538% | none |

The tables at the mid-range points, from the same run (extracted):

| bank | frequency at VTUNE 0.6, 0.9, 1.2 V | KVCO there | amplitude there |
|---|---|---|---|
| 0 | 2.6446, 2.6029, 2.5419 GHz | -111, -178, -235 MHz/V | 1519, 1512, 1464 mV |
| 8 | 2.4584, 2.4222, 2.3707 GHz | -97, -152, -198 MHz/V | 1434, 1434, 1392 mV |
| 15 | 2.3403, 2.3066, 2.2599 GHz | -91, -139, -177 MHz/V | 1369, 1370, 1333 mV |

Over the table run the bank switch rail stayed at 1.533 V or more, every window's frequency moved
less than 0.0323 MHz/ns, and no window was unsettled.

## Band select

The cal bench of the same run took its own tables from the transistors at tt (extracted), and ran
the search of every channel in ngspice with the RTL in Icarus and the VCO as the model.

| channels | code | VTUNE |
|---|---|---|
| 0 to 6 | 9 | 0.928 to 0.846 V |
| 7 to 18 | 8 | 0.940 to 0.786 V |
| 19 to 31 | 7 | 1.013 to 0.864 V |
| 32 to 39 | 6 | 0.935 to 0.844 V |

No channel was missed (missed_channels 0). The design review's R4 case is channel 17 (2436 MHz),
0.92% below code 7 (2458.5 MHz at 0.9 V); the search chose code 8, at 0.801 V. Every search took
86.761 to 86.855 us from start to done (model), and 8.5 s of wall time per search (four ngspice
runs of 84 to 87 s side by side).

| figure | limit | value | view | bench |
|---|---|---|---|---|
| channels not landed with VTUNE in mid-range (band_select) | 0 | 0 | model, tables from extracted | cal |
| outputs unknown after reset (reset) | 0 | 0 | RTL in Icarus | reset |
| routing violations (route_violations) | 0 | 0 | logic routed | flow |
| worst setup slack, slow and fast corners, 5% derate (setup_slack) | at least 0 ns | 3.030 ns | logic routed, OpenRCX parasitics | flow |
| worst hold slack, slow and fast corners, 5% derate (hold_slack) | at least 0 ns | 0.080 ns | logic routed, OpenRCX parasitics | flow |

The flow printed a run time of 215 s. The planted faults of the run were all caught: bank_order
(BANK2 and BANK3 swapped in the macro top) gave 2 missed channels, error_reset gave 1 unknown
output, and reference_switch gave 61.395 and 61.474 uA of power-down current. The whole run took
1769 s of wall time, as its log prints, and 10,481 s of user and 328 s of system CPU time
(`command time -v`).

## Unmet and pending

This row is open in signoff/pending on this revision:

- trimmed_current is not met and is marked out of reach. The CI run gave 1.2954 mA at tt (trim code
  0, the lowest) against 0.95 to 1.05 mA, after four recorded attempts. Core power meets its row.

signoff/pending also lists these open points, which a user of the macro should know:

| item | what it means for a user |
|---|---|
| trim-authority | one trim code moves the core current by only 0.17 to 0.32% (3.0, 3.7 and 2.4 uA at tt, ss_cold and ff_hot), so the trim cannot correct a process spread of the current |
| out-hold-release | OUT's hold is a timer, not a swing detector; OUT starts up to about 200 ns after PD at ss_cold, and its first pulses after release do not reach full swing; at slow devices, 70 C and the lowest supplies, which the wake bench does not run, OUT first crosses VDD/2 more than 200 ns after PD falls, so a prescaler that counts from 200 ns fails there |
| vdd-power-window | the typical and phase_noise benches read VDD's current while OUT's hold still keeps the buffer's output stage off, so their VDD power reads low (see "Power") |
| bias-filter-drift | after the bias filter's bypass opens (about 0.8 us after PD falls) VBIAS drifts; no run has followed it to its settled state, about 50 us |
| varactor-channel-resistance | the varactors' channel resistance below VTUNE 1.5 V is not simulated; near the capacitance step its loss is comparable to the tank's |
| start-up-at-vtune-edges | loop gain at rest, the off device's VGS and the wake-up are judged at VTUNE 0.9 V; at bias code 0, bank 15 and VTUNE 1.5 V the loop gain at rest is 1.34 at ss_cold, and the wake-up is 109.8 ns at ss_cold, over the 100 ns stretch |
| bias, buffer and dummy layouts | those three cells are schematics; their own limits wait for drawings |
| amplitude-regulation, quadrature-divider | the specification's later work, not built |

The README's results tables give the sign-off figures by row, and doc/design_review.rst gives the
review faults that each row covers.
