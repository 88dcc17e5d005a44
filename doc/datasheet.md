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
| phase_noise_with_bias_fm | estimate and gate bias FM added as powers, 1 MHz, bank 8, VTUNE 0.9 V | -113.7 (ss_cold) | -113.6 | -113.4 (ff_hot) | dBc/Hz | at most -108 | met | extracted | phase_noise |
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

At every corner each code lies below the code under it at every VTUNE point, so the codes are in
order (`make plots` checks it at 0.9 V). The bank switch rail now hangs from VDD through a resistor
against a sink and recovers within about 1 us of a bank change (doc/failures/rail_droop.md); the
rail row of signoff/kaglo_tank.toml holds it at 99.996% of its rest level or more at every corner.

### Supply sensitivity

At tt the typical bench gives a VDDRF pushing of +160.2 MHz/V at the hold point, larger than the
KVCO there (extracted). VDDRF noise under 11.1 nV/rtHz at 1 MHz keeps its phase noise 10 dB under
the specification's -108 dBc/Hz. Neither figure was run at ss_cold or ff_hot. No bench prints the
pushing from VDD.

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

![phase noise](phase_noise.png)

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| estimate at 1 MHz (equation 4) | -117.5 dBc/Hz | -117 dBc/Hz | -117.5 dBc/Hz |
| gate bias FM at 1 MHz | -116 dBc/Hz | -116.5 dBc/Hz | -115.6 dBc/Hz |
| both added as powers (phase_noise_with_bias_fm) | -113.6 dBc/Hz | -113.7 dBc/Hz | -113.4 dBc/Hz |
| frequency | 2.434 GHz | 2.33159 GHz | 2.54181 GHz |
| differential peak amplitude | 1444.5 mV | 1255.8 mV | 1610.2 mV |
| loaded Q, gamma | 5.11, 1.38 | 4.945, 1.46 | 5.207, 1.35 |
| pair's flicker corner at rest | 53.7 MHz | 46.8 MHz | 45.3 MHz |
| frequency's sensitivity to the gate bias | -233.3 MHz/V | -246.1 MHz/V | -207.9 MHz/V |
| gates' common-mode noise at rest | 9.65 nV/rtHz | 8.62 nV/rtHz | 11.3 nV/rtHz |

All from the phase_noise bench, extracted, at bank 8 and VTUNE 0.9 V. The left-hand plot shows the
three figures at 1 MHz against the specification (-108), the project row (-108) and the stretch
goal (-112). The right-hand plot draws equation 4 from the bench's printed inputs between 100 kHz
and 10 MHz, where it falls at 20 dB a decade. `make plots` checks that those inputs give the printed
estimate at 1 MHz within 0.1 dB, and that the two terms give the printed sum within 0.1 dB.

#### Limits of the phase-noise estimate

The estimate is equation 4 of "Ultra-Low Power, Low Phase Noise 10 GHz LC VCO in the Subthreshold
Regime" (Section 3), the current-biased form without its tail term, because ngspice has no periodic
noise analysis. It takes gamma from .noise at the bias point and Q from the tank's admittance.

- Upconverted flicker noise is left out. The pair's flicker corner at rest is 45.3 to 53.7 MHz
  (table above), far above the 1 MHz offset, so the close-in phase noise can be worse than the
  estimate. Below some offset, which no bench has found, it then rises at 30 dB a decade instead of
  20.
- Noise on the gate bias turned into FM is printed beside the estimate, from the gates' common-mode
  noise at rest (.noise) and the frequency's sensitivity to VBIAS in steady state, and the project
  row phase_noise_with_bias_fm holds the sum of both to -108 dBc/Hz. The bias filter keeps it near
  the estimate's level (doc/failures/bias_noise.md). It is given at 1 MHz alone.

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
