# KAGLO datasheet

KAGLO is a 2.44 GHz LC VCO hard macro on SKY130 for the synthesizer of a wireless microcontroller.
A tailless nfet_01v8 cross-coupled pair, biased near threshold from a 0.45 to 0.55 V supply (VDDRF),
drives a 20.5 nH differential tank. The pair's sources return to ground through a source coil that
is coupled to the tank coil, which pushes the off device's gate-source voltage below zero. Inversion-mode
varactors on VTUNE and a 4-bit MIM bank on BANK[3:0] tune the tank over 2.400 to 2.4835 GHz, a
replica bias with a 4-bit trim DAC on BIAS[3:0] sets the pair's rest current from a 10 uA reference,
and a self-biased inverter buffer on VDD drives the prescaler from OUT. PD powers the whole macro
down in one step. The core and the tank are drawn cells. The bias, buffer and dummy load are
schematics, and both coils are lumped models in the macro top.

![kaglo_core](kaglo_core.png)

The drawn core (kaglo_core), from `make pictures`. The README gives the area and extracted wiring
capacitance of both drawn cells.

## Where the figures come from

Every figure in this sheet comes from the CI run of revision cd4c994 (`CI=true bash .ci/run`
in a fresh clone with an empty HOME), and is quoted as the bench printed it, unless the text says
otherwise. That run holds one run of each configuration, each named by the first eight hex digits of
the SHA-256 of its report.json, which `make plots` also prints under each plot.

| configuration | report | verdict in report.json | benches |
|---|---|---|---|
| signoff/kaglo.toml | b5589c9c | OPEN: 23 of 24 rows met, trimmed_current missed and listed in signoff/pending; 3 of 3 faults caught | model, cal, typical, wake, tuning, phase_noise, powerdown, buffer, buffer_loop, reset, flow |
| signoff/kaglo_core.toml | 07565f18 | PASS: DRC clean, LVS match (6 devices, 6 ports) | core_oscillation |
| signoff/kaglo_tank.toml | 840f2ad8 | PASS: DRC clean, LVS match (58 devices, 10 ports) | tank_resonance, rail |

"Extracted" means the drawn core and tank extracted from their layouts with capacitance only and
their fingers merged, with the bias, buffer and dummy as schematics. "Schematic" means the
schematics with estimated wire loads. "Model" means the Verilog-A model on tables that the same
bench took from the extracted transistors. Signoff's own table for signoff/kaglo.toml labels every
row "on the schematic". The decks of that run (cells.spice in each run folder) hold the drawn core
and tank extracted, and the tuning, phase_noise, model and cal benches print "core and tank:
extracted", so this sheet marks those figures extracted.

Every whole-macro figure is taken after the production trim, which each bench runs first at 27 C
at its corner's process and supplies, at bank 8 and VTUNE 0.9 V.

The sections on tuning gain, supply sensitivity and phase noise also give figures of revision
0893295, marked "this revision", from single `signoff sim signoff/kaglo.toml BENCH --corner X` runs
(tuning at ss_cold, typical at tt, phase_noise at ss_cold), not from a CI run. In those runs
the core's extracted netlist carried gate resistors entered by hand, RGATE1 and RGATE2 of 187.4 Ohm
in series with each pair device's gate. That value is computed from the fingers as drawn at that
revision, each 7 um wide at L 0.15 um and fed from one end: 48.2 Ohm per square over 46.7 squares,
a third of that for a finger fed from one end, and four fingers in parallel. Both the core's
behaviour and these figures move with it (the trimmed current at tt rose from 1.0966 to 1.1855 mA).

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
| OUT | digital output | VDD | clock to the prescaler, held low in power-down |

## Operating conditions

| condition | min | typ | max | unit | notes |
|---|---|---|---|---|---|
| VDDRF | 0.45 | 0.50 | 0.55 | V | |
| VDD | 1.62 | 1.80 | 1.98 | V | |
| temperature | 0 | 27 | 70 | C | the trim runs at 27 C |
| VTUNE | 0.3 | 0.9 | 1.5 | V | 0.9 V is the hold point, 0.6 to 1.2 V is mid-range |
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
another configuration. A phase-noise figure is an estimate (see "Limits of the phase-noise estimate").

### Rows of the specification

| row | figure | min | typ | max | unit | limit | status | view | bench |
|---|---|---|---|---|---|---|---|---|---|
| typical_frequency | frequency at bank 8, VTUNE 0.9 V | 2.33159 (ss_cold) | 2.434 | 2.54181 (ff_hot) | GHz | 2.400 to 2.4835 at tt | met | extracted | typical at tt, phase_noise at ss_cold and ff_hot |
| output_swing | settled peak-to-peak at OUT after PD release, share of VDD, banks 8 and 15 | 96.84 (ss_cold) | 99.72 | 99.72 (tt) | % | at least 90 | met | extracted | wake |
| amplitude | least differential peak amplitude of the codes and VTUNE points that reach the band | 1212 (ss_cold) | 1369 | 1516 (ff_hot) | mV | at least 250 | met | extracted | tuning |
| band_coverage | share of 2.400 to 2.4835 GHz reached with VTUNE inside 0.3 to 1.5 V | 100 | 100 | 100 | % | 100 | met | extracted | tuning |
| phase_noise | estimate at 1 MHz offset, bank 8, VTUNE 0.9 V | -117.5 (tt, ff_hot) | -117.5 | -117 (ss_cold) | dBc/Hz | at most -108 | met | extracted | phase_noise |
| phase_noise_stretch | the same estimate | -117.5 (tt, ff_hot) | -117.5 | -117 (ss_cold) | dBc/Hz | at most -112 | met, gates nothing | extracted | phase_noise |
| wake_up | PD release to amplitude within 10% and frequency within 0.5% of final, longer of banks 8 and 15 | 58.2 (ff_hot) | 70.95 | 91.15 (ss_cold) | ns | at most 200 | met | extracted | wake |
| wake_up_stretch | the same time | 58.2 (ff_hot) | 70.95 | 91.15 (ss_cold) | ns | at most 100 | met, gates nothing | extracted | wake |
| core_power | power from VDDRF, bank 8 | 0.47519 (ss_cold) | 0.55383 | 0.62056 (ff_hot) | mW | at most 1.0 at tt | met | extracted | typical at tt, phase_noise at ss_cold and ff_hot |
| powerdown_current | VDDRF and VDD currents with PD asserted, banks 0 and 15 | 1.13259 (bank 0) | not run | 1.21185 (bank 15) | uA | at most 2 at ff_hot | met | extracted | powerdown at ff_hot alone |
| duty_cycle | OUT duty cycle, buffer driven by a tank-like source, six cases a corner | 48.3995 (ss_cold) | 48.6963 to 49.9722 | 52.2094 (ss_cold) | % | 40 to 60 | met | schematic | buffer |
| duty_cycle_mismatch | the same under 30 fixed-seed mismatch samples at tt | 48.2198 (sample 27) | | 50.351 | % | 40 to 60 | met | schematic | buffer |
| buffer_stability | phase margin of the buffer's two feedback loops | 70.1888 (ss_cold) | 78.3427, 110.394 | 110.394 (tt) | deg | at least 60 | met | schematic | buffer_loop |
| model_frequency | model against transistors at bank 8, VTUNE 0.75 V, off the table grid | | 0.03257 | | % | at most 0.5 at tt | met | model against extracted | model at tt |
| band_select | channels not landed with VTUNE in mid-range | | 0 | | channels | 0 | met | RTL in Icarus with the model, tables from extracted | cal at tt |
| reset | outputs unknown after reset | | 0 | | outputs | 0 | met | RTL in Icarus | reset |
| route_violations | detailed router's violations | | 0 | | | 0 | met | logic routed | flow |
| setup_slack | worst setup slack, slow and fast Liberty, 5% derate | | 3.030 | | ns | at least 0 | met | logic routed, OpenRCX parasitics | flow |
| hold_slack | worst hold and removal slack, slow and fast Liberty, 5% derate | | 0.080 | | ns | at least 0 | met | logic routed, OpenRCX parasitics | flow |

### The project's own rows

| row | figure | min | typ | max | unit | limit | status | view | bench |
|---|---|---|---|---|---|---|---|---|---|
| off_vgs_below_zero | how far the off device's lowest VGS goes below zero, banks 8 and 15 | 52.4 (ss_cold) | 206 | 346 (ff_hot) | mV | at least 0 | met | extracted | wake |
| loop_gain_at_rest | small-signal loop gain at rest at the trimmed code, banks 8 and 15 | 1.58 (ss_cold, bank 15) | 2.07, 1.83 | 2.08 (ff_hot, bank 8) | | at least 1.5 | met | extracted | wake |
| wake_duty_cycle | OUT duty cycle driven by the real tank, banks 8 and 15 | 48.25 (ss_cold, bank 8) | 50.17, 50.14 | 50.46 (ff_hot, bank 8) | % | 40 to 60 | met | extracted | wake |
| trimmed_current | core current at the written trim code (4), 27 C, bank 8 | | 1.0966 | | mA | 0.95 to 1.05 at tt | not met | extracted | typical at tt |
| bank_step_under_span | smallest mid-range span less the largest step between neighbouring codes at 0.9 V | 31.32 (ss_cold) | 32.87 | 39.92 (ff_hot) | MHz | at least 0 | met | extracted | tuning |
| bank_switch_voltage | largest switch, pull-up or varactor voltage over the tuning run | 1.754 (ss_cold) | 1.806 | 1.845 (ff_hot) | V | at most 1.98 at ff_hot | met | extracted | tuning |
| phase_noise_budget | equation 4, gate bias FM and the pair's flicker FM added as powers, 1 MHz, bank code nearest 2.44 GHz at VTUNE 0.9 V | | not run | -108.9 (ss_cold, bank 3, this revision) | dBc/Hz | at most -108 | met at ss_cold, tt and ff_hot not run | extracted, gate resistors by hand | phase_noise |
| phase_noise_budget_stretch | the same budget | | not run | -108.9 (ss_cold, this revision) | dBc/Hz | at most -112 | missed at ss_cold, gates nothing | extracted, gate resistors by hand | phase_noise |
| core_amplitude | least differential peak amplitude after PD release at bias code 0, at the bank and VTUNE of least loop gain | 1192 (ss_cold) | 1393 | 1567 (ff_hot) | mV | at least 250 | met | core extracted, tank, bias and buffer schematic | core_oscillation of signoff/kaglo_core.toml |
| tank_coverage | share of the band inside some code's small-signal resonance range, VTUNE 0.3 to 1.5 V | 100 | 100 | 100 | % | 100 | met | tank extracted, core at rest, bias and buffer schematic | tank_resonance of signoff/kaglo_tank.toml |
| rail_recovery | lowest switch gate rail from 1 us after each bank change of three searches, share of its level at rest | 99.996 (ss_cold) | 99.999 | 100.027 (ff_hot) | % | at least 99 | met | tank extracted | rail of signoff/kaglo_tank.toml |

The drawn cells' areas from that run are 2026 um^2 for kaglo_core and 7293 um^2 for kaglo_tank, with
125.3 fF and 353.6 fF of extracted wiring capacitance.

## For the synthesizer

### Tuning

![tuning](tuning.png)

The plot draws the tuning bench's printed table at each corner, every bank code at VTUNE 0.3, 0.6,
0.9, 1.2 and 1.5 V in one chained transient, with the extracted core and tank.

The typical bench gives a KVCO of -136.6 MHz/V at the hold point (tt, bank 8, VTUNE 0.9 V, from
steps of 50 mV each way, extracted). The model bench prints KVCO at every code and VTUNE point at tt
(see "Model"). The mean slope across the mid-range, taken from the tuning tables by `make plots`,
spreads as follows (extracted).

| corner | shallowest mid-range slope | steepest mid-range slope |
|---|---|---|
| tt | -119.5 MHz/V (bank 15) | -173.2 MHz/V (bank 0) |
| ss_cold | -120.7 MHz/V (bank 15) | -178.2 MHz/V (bank 0) |
| ff_hot | -126 MHz/V (bank 15) | -172.5 MHz/V (bank 0) |

The band margins and bank steps are printed by the tuning bench (extracted).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| margin below 2.400 GHz | 182.3 MHz | 294 MHz | 66.46 MHz |
| margin above 2.4835 GHz | 194.7 MHz | 103.8 MHz | 291.6 MHz |
| largest step between neighbouring codes at 0.9 V | 38.75 MHz | 41.1 MHz | 35.72 MHz |
| smallest mid-range span of any code | 71.63 MHz | 72.42 MHz | 75.63 MHz |
| bank codes that reach the band | 12 | 8 | 11 |

#### Tuning gain for the loop

The tuning bench takes KVCO from the slope of a monotone cubic (PCHIP) through each code's five
points, read every 1 mV. At a table point that slope is a weighted harmonic mean of the two
neighbouring chords, so it reads under the slope where the curve bends. At tt and bank 8 the model
bench's table of the CI run (2.4657, 2.4337 and 2.3838 GHz at 0.6, 0.9 and 1.2 V, see "Model")
gives -130 MHz/V at 0.9 V this way, against -142 MHz/V from that bench's own steps of 50 mV. The
bench prints KVCO at 0.9 V for every code, the least magnitude inside mid-range (0.6 to 1.2 V) over
the codes that reach the band, the largest over the least there, and the widest VTUNE range where
every such code keeps at least 40 MHz/V.

This revision, `signoff sim signoff/kaglo.toml tuning --corner ss_cold` (extracted, gate resistors
by hand, 8 min 59 s):

| bank | KVCO at 0.9 V (MHz/V) | magnitude over 0.6 to 1.2 V (MHz/V) | reaches the band |
|---|---|---|---|
| 0 | -167.6 | 48.7 to 256.3 | yes |
| 1 | -162.3 | 47.1 to 248.7 | yes |
| 2 | -156.1 | 45.7 to 239.9 | yes |
| 3 | -152.2 | 45.0 to 234.1 | yes |
| 4 | -143.6 | 43.5 to 221.6 | yes |
| 5 | -140.1 | 43.2 to 216.3 | yes |
| 6 | -136.0 | 42.7 to 210.0 | yes |
| 7 | -133.4 | 42.4 to 206.0 | no |
| 8 | -127.4 | 41.8 to 196.2 | no |
| 9 | -125.0 | 41.6 to 192.1 | no |
| 10 | -122.3 | 41.3 to 187.4 | no |
| 11 | -120.5 | 41.1 to 184.0 | no |
| 12 | -117.5 | 42.0 to 177.8 | no |
| 13 | -115.9 | 41.0 to 174.8 | no |
| 14 | -114.0 | 40.9 to 171.1 | no |
| 15 | -112.7 | 40.8 to 168.5 | no |

| figure (codes that reach the band) | tt | ss_cold | ff_hot |
|---|---|---|---|
| least KVCO magnitude inside mid-range (least_kvco_mhz_v) | not run | 42.73 MHz/V (at 0.6 V) | not run |
| largest over least inside mid-range (kvco_spread) | not run | 6 | not run |
| VTUNE range with at least 40 MHz/V for every code (kvco_floor_low_v to kvco_floor_high_v) | not run | 0.549 to 1.5 V | not run |

Every code's gain is least at the low end of mid-range and largest near 1.2 V. At ss_cold the loop filter must hold VTUNE above 0.55 V during
acquisition to keep at least 40 MHz/V, and the loop bandwidth moves with a gain that spreads six to
one across mid-range. Below 0.55 V the gain falls towards zero: between 0.3 and 0.6 V every code
moves by only 7.8 to 9.0 MHz in the same run. tt and ff_hot were not run on this revision.

At every corner each code lies below the code under it at every VTUNE point, so the codes are in
order (`make plots` checks it at 0.9 V). The bank switch rail now hangs from VDD through a resistor
against a sink and recovers within about 1 us of a bank change (doc/failures/rail_droop.md); the
rail row of signoff/kaglo_tank.toml holds it at 99.996% of its rest level or more at every corner.

### Supply sensitivity

The typical bench reads pushing at tt, bank 8 and the hold point, and gives the supply noise
density at 1 MHz that keeps each supply's phase noise 10 dB under the specification's -108 dBc/Hz,
by the narrow-band FM relation.

| figure | CI run of cd4c994 | this revision |
|---|---|---|
| VDDRF pushing (vddrf_pushing_mhz_v) | +160.2 MHz/V | +152 MHz/V |
| VDDRF noise for -118 dBc/Hz (vddrf_noise_limit_nv_rthz) | 11.1 nV/rtHz | 11.7 nV/rtHz |
| VDD pushing (vdd_pushing_mhz_v) | not printed | -11.28 MHz/V |
| VDD noise for -118 dBc/Hz (vdd_noise_limit_nv_rthz) | not printed | 158 nV/rtHz |
| VBIAS move per volt of VDD (vdd_to_vbias_mv_v) | not printed | 6.51 mV/V |
| KVCO at the hold point, steps of 50 mV (kvco_mhz_v) | -136.6 MHz/V | -136.4 MHz/V |

"This revision" is `signoff sim signoff/kaglo.toml typical --corner tt` (extracted, gate resistors
by hand, 10 min 36 s). VDDRF pushing comes from two runs of their own at VDDRF 10 mV either side,
because the swing and with it the tank's capacitance take tens of nanoseconds to follow a VDDRF
step (doc/failures/pushing_step.md). VDD pushing is read inside the steady run instead: after the
steady window the VDD pin steps 10 mV up and then down, each level read over 40 ns after 80 ns to
settle. The logic inputs, the reference and the prescaler keep their own supplies.

VDD moves the frequency through the buffer's and dummy's input capacitance, and through VBIAS,
which the DAC moves by 6.51 mV/V. In these first hundreds of nanoseconds the bias filter's bypass
is still closed, so the figure holds that share at DC. With the CI run's gate-level sensitivity at
tt (-233.3 MHz/V) it is about -1.5 MHz/V of the -11.28 MHz/V (hand), of the same sign as the
rest, and the filter takes it out at 1 MHz. The VDD noise limit is therefore slightly conservative.

Two runs of their own from PD release at VDD 1.79 and 1.81 V (the VDD pin alone, otherwise the
bench's deck, run by hand at tt on the same netlist) gave -10.54 MHz/V and 6.615 mV/V, so the
chained steps read 7% more pushing and the same VBIAS move within 2%. VDDRF and VDD pushing were
not run at ss_cold or ff_hot.

### Power

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| core current and power from VDDRF | 1.1077 mA, 0.55383 mW | 1.056 mA, 0.47519 mW | 1.1283 mA, 0.62056 mW | typical at tt, phase_noise elsewhere |
| current and power from VDD | 375 uA, 0.675 mW | 292.1 uA, 0.4731 mW | 462.9 uA, 0.9165 mW | the same |
| power-down current, both supplies, bank 0 and bank 15 | not run | not run | 1.13259 uA, 1.21185 uA | powerdown |

All are extracted. The VDD figures are the bench's VDD source, which also supplies the prescaler's
input inverter, so they hold a little more than the macro's own draw. No bench prints the macro's
share alone. In power-down nearly all of the current is VDD's (1.132 uA at bank 0, 1.212 uA at bank
15, against 0.4 and 0.04 nA from VDDRF, read from the bench's log), which is the bank switch rail's
sink; it stays on in power-down.

### Wake-up

![wake-up](wake_up.png)

The plot shows the differential tank voltage and OUT from PD release at tt and bank 8, and at the
corner and bank of the longest wake-up (ss_cold, bank 15), from the wake bench's saved waveforms.
The red line is the settling time that the bench printed. The waveforms also show that OUT is not
quiet while the core starts. At tt it rises close to VDD about 5 ns after PD release, falls back
about 12 ns later, and then rests near half of VDD until the tank's swing reaches the buffer (read
from the plotted waveforms, not printed by the bench). The prescaler should not count OUT before
the wake-up time has passed.

| bank | tt | ss_cold | ff_hot |
|---|---|---|---|
| 8 | 64.52 ns | 81.08 ns | 53.42 ns |
| 15 | 70.95 ns | 91.15 ns | 58.2 ns |

All extracted, from the wake bench.

### Trim

The production trim releases PD at BIAS code 0 with seeded noise, steps every code upward in one
transient at 27 C, and writes the accepted code nearest 1.0 mA.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| trim code written | 4 | 1 | 2 |
| core current at that code | 1.0966 mA | 1.0411 mA | 1.1424 mA |
| authority, current at code 15 over code 0 | 1.02 | 1.028 | 1.014 |

All extracted, from the trim inside each bench. The 16 codes move the core current by only 1.4 to
2.8%, so the trim cannot correct a process spread of the current. The amplitude is set by the off
device's VGS margin at ss_cold and bank 15. At tt the written code gives 1.0966 mA, outside the
trimmed_current row's 0.95 to 1.05 mA (doc/failures/core_power.md).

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
steady state, then steps a 2 uA current into VBIAS up and down for the sensitivity (80 ns to
settle, 40 ns windows, before the bias filter's bypass opens), then visits both neighbouring codes
(25 ns to settle, 10 ns windows). It runs again at a neighbour that lies nearer, at most three
times, and fails if the code that it keeps lies more than one bank step from 2.44 GHz. The pair's
gate resistance comes from the RGATE1 and RGATE2 cards of the core in the netlist that the bench
simulates, and the bench fails unless there are exactly two equal ones.

| figure | ss_cold, this revision | ss_cold, CI run of cd4c994 |
|---|---|---|
| bank code, frequency at VTUNE 0.9 V | 3, 2.45304 GHz | 8, 2.33159 GHz |
| neighbouring codes at VTUNE 0.9 V | 2 at 2.4709 GHz, 4 at 2.4118 GHz | |
| step towards 2.44 GHz (bank_step_mhz) | 41.22 MHz | |
| pair's gate resistance (pair_gate_resistance_ohm) | 187.4 Ohm, by hand | none |
| equation 4 at 1 MHz | -115 dBc/Hz | -117 dBc/Hz |
| gate bias FM at 1 MHz | -115.4 dBc/Hz | -116.5 dBc/Hz |
| pair flicker FM at 1 MHz | -111.7 dBc/Hz | not printed |
| budget at 1 MHz (phase_noise_budget) | -108.9 dBc/Hz | not printed |
| differential peak amplitude | 1214.3 mV | 1255.8 mV |
| core current | 1.0338 mA | 1.056 mA |
| loaded Q, gamma | 4.467, 1.79 | 4.945, 1.46 |
| pair's flicker corner at rest | 37.3 MHz | 46.8 MHz |
| frequency's sensitivity to the gate level | -277 MHz/V | -246.1 MHz/V |
| gates' common-mode noise at rest, 1 MHz | 8.62 nV/rtHz | 8.62 nV/rtHz |
| one pair device's gate-referred noise at rest, 1 MHz | 18.8 nV/rtHz | not printed |

"This revision" is `signoff sim signoff/kaglo.toml phase_noise --corner ss_cold` (extracted, gate
resistors by hand, 5 min 56 s). The two runs differ both in the code and in the gate resistance,
so the table does not split the change between them. The budget meets the row by 0.9 dB at
ss_cold and misses the stretch level by 3.1 dB. The pair's flicker FM is its largest term, 3.3 dB
above equation 4. tt and ff_hot have not been run on this revision.

Over offset, from the spectra that the same run wrote (budget/spectra.csv in its folder), the
pair's flicker FM falls at 30 dB a decade and lies above equation 4 up to 2.65 MHz. The gate bias
FM falls faster above the bias filter's corner and lies above equation 4 below 0.92 MHz; at
100 kHz it is the largest term (-77.3 dBc/Hz against -83.4 for the pair's flicker FM and -95 for
equation 4).

![phase noise](phase_noise.png)

`make plots` now draws each term of the budget and their sum over 100 kHz to 10 MHz at each
corner, the pair's flicker FM from the device's noise spectrum, with a cross where it meets
equation 4, beside the four levels at 1 MHz. It checks that the printed inputs give the printed
estimate, that the spectra give the printed FM terms, and that the three terms give the printed
budget, each within 0.1 dB at 1 MHz. The picture above has not yet been redrawn: it is still the
one drawn from the CI run of revision cd4c994, with equation 4 and the gate bias FM at bank 8.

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
- The gate bias FM and the pair's flicker FM are both FM through the gate level, but their sources
  are independent, so they are added as powers.

The README also notes that the tank resistance read from the pair's in-phase current understates the
tank's own loss resistance by at least 5%, which moves the estimate by about 0.1 dB.

## Model

The model bench takes the tables from the transistors at tt (extracted core and tank, after the
trim), compiles the Verilog-A model and runs it at a check point off the table grid, bank 8 and
VTUNE 0.75 V.

| figure | transistors (extracted) | model | error | limit |
|---|---|---|---|---|
| frequency (model_frequency) | 2.451237 GHz | 2.452036 GHz | 0.03257% | at most 0.5% at tt |
| differential peak amplitude | 1434.9 mV | 1425.1 mV | 0.6845% | none |

The tables at the mid-range points, from the same run (extracted):

| bank | frequency at VTUNE 0.6, 0.9, 1.2 V | KVCO there | amplitude there |
|---|---|---|---|
| 0 | 2.6639, 2.6230, 2.5600 GHz | -104, -180, -252 MHz/V | 1480, 1490, 1468 mV |
| 8 | 2.4657, 2.4337, 2.3838 GHz | -80, -142, -199 MHz/V | 1411, 1440, 1435 mV |
| 15 | 2.3443, 2.3165, 2.2729 GHz | -69, -125, -173 MHz/V | 1390, 1421, 1415 mV |

Over the table run the bank switch rail stayed at 1.398 V or more, every window's frequency moved
less than 0.0243 MHz/ns, and no window was unsettled. The bench took 764 s.

## Band select

The cal bench of the same run took its own tables from the transistors at tt (extracted), and ran
the search of every channel in ngspice with the RTL in Icarus and the VCO as the model.

| channels | code | VTUNE |
|---|---|---|
| 0 to 2 | 10 | 0.871 to 0.839 V |
| 3 to 12 | 9 | 0.966 to 0.834 V |
| 13 to 25 | 8 | 0.940 to 0.750 V |
| 26 to 38 | 7 | 1.011 to 0.851 V |
| 39 | 6 | 0.929 V |

No channel was missed (missed_channels 0). The design review's R4 case is channel 30 (2462 MHz),
0.90% below code 6 (2484.4 MHz at 0.9 V); the search chose code 7, at 0.960 V. Every search took
86.792 to 86.855 us from start to done (model), and 8.3 s of wall time per search (four ngspice runs
of 77 to 86 s side by side).

| figure | limit | value | view | bench |
|---|---|---|---|---|
| channels not landed with VTUNE in mid-range (band_select) | 0 | 0 | model, tables from extracted | cal |
| outputs unknown after reset (reset) | 0 | 0 | RTL in Icarus | reset |
| routing violations (route_violations) | 0 | 0 | logic routed | flow |
| worst setup slack, slow and fast corners, 5% derate (setup_slack) | at least 0 ns | 3.030 ns | logic routed, OpenRCX parasitics | flow |
| worst hold slack, slow and fast corners, 5% derate (hold_slack) | at least 0 ns | 0.080 ns | logic routed, OpenRCX parasitics | flow |

The flow printed a run time of 166 s. The planted faults of the run were all caught: bank_order
(BANK2 and BANK3 swapped in the macro top) gave 9 missed channels, error_reset gave 1 unknown
output, and reference_switch gave 59.39 uA of power-down current.

## Unmet

These rows are open in signoff/pending on this revision.

- trimmed_current is not met. The CI run gave 1.0966 mA at tt (trim code 4) against 0.95 to
  1.05 mA, after four recorded attempts. Core power meets its row.
- trim-authority is open. The trim moves the current by only 1.4 to 2.8%.

The README's results tables give the same figures by row, and doc/design_review.rst gives the
review faults that each row covers.
