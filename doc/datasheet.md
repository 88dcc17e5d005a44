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

Every figure in this sheet comes from the sign-off run of the revision before the model, and is
quoted as the bench printed it, unless the text says otherwise. That run holds one run of each
configuration, each named by the first eight hex digits of the SHA-256 of its report.json, which
`make plots` also prints under each plot.

| configuration | report | verdict in report.json | benches |
|---|---|---|---|
| signoff/kaglo.toml | d0efd553 | FAIL: trimmed_current missed, model and band-select rows not built | typical, wake, tuning, phase_noise, powerdown, buffer, buffer_loop |
| signoff/kaglo_core.toml | 6157f68a | PASS: DRC clean, LVS match (6 devices, 6 ports) | core_oscillation |
| signoff/kaglo_tank.toml | 6cb2b30e | PASS: DRC clean, LVS match (55 devices, 10 ports) | tank_resonance |

"Extracted" means the drawn core and tank extracted from their layouts with capacitance only and
their fingers merged, with the bias, buffer and dummy as schematics. "Schematic" means the
schematics with estimated wire loads. No figure here comes from the model, which is not built yet.
Signoff's own table for signoff/kaglo.toml labels every row "on the schematic". The decks of that
run (cells.spice in each run folder) hold the drawn core and tank extracted, and the tuning and
phase_noise benches print "core and tank: extracted", so this sheet marks those figures extracted.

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
figure. The bench column names the bench of the sign-off run of signoff/kaglo.toml unless it names
another configuration. A phase-noise figure is an estimate (see "Limits of the phase-noise estimate").

### Rows of the specification

| row | figure | min | typ | max | unit | limit | status | view | bench |
|---|---|---|---|---|---|---|---|---|---|
| typical_frequency | frequency at bank 8, VTUNE 0.9 V | 2.33147 (ss_cold) | 2.43531 | 2.54181 (ff_hot) | GHz | 2.400 to 2.4835 at tt | met | extracted | typical at tt, phase_noise at ss_cold and ff_hot |
| output_swing | settled peak-to-peak at OUT after PD release, share of VDD, banks 8 and 15 | 96.84 (ss_cold) | 99.7 | 99.7 (tt) | % | at least 90 | met | extracted | wake |
| amplitude | least differential peak amplitude of the codes and VTUNE points that reach the band | 887.7 (ss_cold) | 1331 | 1511 (ff_hot) | mV | at least 250 | met | extracted | tuning |
| band_coverage | share of 2.400 to 2.4835 GHz reached with VTUNE inside 0.3 to 1.5 V | 100 | 100 | 100 | % | 100 | met | extracted | tuning |
| phase_noise | estimate at 1 MHz offset, bank 8, VTUNE 0.9 V | -117.5 (tt, ff_hot) | -117.5 | -117 (ss_cold) | dBc/Hz | at most -108 | met | extracted | phase_noise |
| phase_noise_stretch | the same estimate | -117.5 (tt, ff_hot) | -117.5 | -117 (ss_cold) | dBc/Hz | at most -112 | met, gates nothing | extracted | phase_noise |
| wake_up | PD release to amplitude within 10% and frequency within 0.5% of final, longer of banks 8 and 15 | 58.37 (ff_hot) | 73.79 | 92.24 (ss_cold) | ns | at most 200 | met | extracted | wake |
| wake_up_stretch | the same time | 58.37 (ff_hot) | 73.79 | 92.24 (ss_cold) | ns | at most 100 | met, gates nothing | extracted | wake |
| core_power | power from VDDRF, bank 8 | 0.47613 (ss_cold) | 0.55057 | 0.6207 (ff_hot) | mW | at most 1.0 at tt | met | extracted | typical at tt, phase_noise at ss_cold and ff_hot |
| powerdown_current | VDDRF and VDD currents with PD asserted, banks 0 and 15 | 0.0161542 (bank 0) | not run | 0.0967292 (bank 15) | uA | at most 2 at ff_hot | met | extracted | powerdown at ff_hot alone |
| duty_cycle | OUT duty cycle, buffer driven by a tank-like source, six cases a corner | 48.3995 (ss_cold) | 48.6963 to 49.9722 | 52.2094 (ss_cold) | % | 40 to 60 | met | schematic | buffer |
| duty_cycle_mismatch | the same under 30 fixed-seed mismatch samples at tt | 48.2198 (sample 27) | | 50.3506 (sample 27) | % | 40 to 60 | met | schematic | buffer |
| buffer_stability | phase margin of the buffer's two feedback loops | 70.1888 (ss_cold) | 78.3427, 110.394 | 110.394 (tt) | deg | at least 60 | met | schematic | buffer_loop |
| model_frequency | model against transistors near 2.44 GHz | | | | % | at most 0.5 at tt | not built | model | see "Model" |
| band_select, reset, route_violations, setup_slack, hold_slack | band-select logic | | | | | | not built | | see "Band select" |

### The project's own rows

| row | figure | min | typ | max | unit | limit | status | view | bench |
|---|---|---|---|---|---|---|---|---|---|
| off_vgs_below_zero | how far the off device's lowest VGS goes below zero, banks 8 and 15 | 49.6 (ss_cold) | 212 | 346 (ff_hot) | mV | at least 0 | met | extracted | wake |
| loop_gain_at_rest | small-signal loop gain at rest at the trimmed code, banks 8 and 15 | 1.57 (ss_cold, bank 15) | 1.93, 1.7 | 2.08 (ff_hot, bank 8) | | at least 1.5 | met | extracted | wake |
| wake_duty_cycle | OUT duty cycle driven by the real tank, banks 8 and 15 | 48.24 (ss_cold, bank 8) | 50.18, 50.15 | 50.47 (ff_hot, bank 8) | % | 40 to 60 | met | extracted | wake |
| trimmed_current | core current at the written trim code, 27 C, bank 8 | | 1.0951 | | mA | 0.95 to 1.05 at tt | not met | extracted | typical at tt |
| bank_step_under_span | smallest mid-range span less the largest step between neighbouring codes at 0.9 V | 34.26 (tt) | 34.26 | 40.13 (ff_hot) | MHz | at least 0 | met | extracted | tuning |
| bank_switch_voltage | largest switch, pull-up or varactor voltage over the tuning run | 1.754 (ss_cold) | 1.805 | 1.845 (ff_hot) | V | at most 1.98 at ff_hot | met | extracted | tuning |
| core_amplitude | least differential peak amplitude after PD release at bias code 0, at the bank and VTUNE of least loop gain | 1188 (ss_cold) | 1393 | 1567 (ff_hot) | mV | at least 250 | met | core extracted, tank, bias and buffer schematic | core_oscillation of signoff/kaglo_core.toml |
| tank_coverage | share of the band inside some code's small-signal resonance range, VTUNE 0.3 to 1.5 V | 100 | 100 | 100 | % | 100 | met | tank extracted, core at rest, bias and buffer schematic | tank_resonance of signoff/kaglo_tank.toml |

## For the synthesizer

### Tuning

![tuning](tuning.png)

The plot draws the tuning bench's printed table at each corner, every bank code at VTUNE 0.3, 0.6,
0.9, 1.2 and 1.5 V in one chained transient, with the extracted core and tank.

The typical bench gives a KVCO of -136.8 MHz/V at the hold point (tt, bank 8, VTUNE 0.9 V, from
steps of 50 mV each way). No bench prints KVCO at other codes or corners. The mean slope across the
mid-range, taken from the tuning tables by `make plots`, spreads as follows.

| corner | shallowest mid-range slope | steepest mid-range slope |
|---|---|---|
| tt | -121.8 MHz/V (bank 15) | -173.5 MHz/V (bank 0) |
| ss_cold | -147.2 MHz/V (bank 7) | -242 MHz/V (bank 13) |
| ff_hot | -126.3 MHz/V (bank 15) | -172.5 MHz/V (bank 0) |

The band margins and bank steps are printed by the tuning bench.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| margin below 2.400 GHz | 182.3 MHz | 240.1 MHz | 66.39 MHz |
| margin above 2.4835 GHz | 196 MHz | 103.7 MHz | 291.6 MHz |
| largest step between neighbouring codes at 0.9 V | 38.85 MHz | 53 MHz | 35.75 MHz |
| smallest mid-range span of any code | 73.11 MHz | 88.28 MHz | 75.88 MHz |
| bank codes that reach the band | 13 | 11 | 11 |

At ss_cold the codes are not in order. At 0.9 V bank 10 (2.3343 GHz) lies above bank 9 (2.3291 GHz)
and bank 12 (2.3813 GHz) above bank 11 (2.3283 GHz), and at 0.3 V bank 13 (2.4378 GHz) is the
highest of banks 7 to 15. From bank 8 on the amplitude also falls to 839 to 1125 mV, against 1182 to
1308 mV below it. The bench prints no cause. The run's raw file (read by hand at the 0.9 V points,
not printed by the bench) shows the bank switch gates at 1.48 V at code 1 and between 0.55 and 0.99
V from code 8 on, with some switch drains standing 0.05 to 0.46 V above ground, so those switches
are partly or wholly off. At tt the same gates fall to 1.17 V and the switches stay on. It matches
the rail droop that signoff/pending lists as rail-droop, which doc/failures/bank_switch.md expects
the chained tuning run to see at each code change. A band-select search that takes the codes to be
in order can land on a wrong code at ss_cold. The coverage row is still met, because some code
reaches every frequency of the band (doc/failures/bank_order.md).

### Supply sensitivity

At tt the typical bench gives a VDDRF pushing of +158.2 MHz/V at the hold point, larger than the
KVCO there. VDDRF noise under 11.3 nV/rtHz at 1 MHz keeps its phase noise 10 dB under the
specification's -108 dBc/Hz. Neither figure was run at ss_cold or ff_hot. No bench prints the
pushing from VDD.

### Power

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| core current and power from VDDRF | 1.1011 mA, 0.55057 mW | 1.0581 mA, 0.47613 mW | 1.1285 mA, 0.6207 mW | typical at tt, phase_noise elsewhere |
| current and power from VDD | 396.1 uA, 0.713 mW | 310.6 uA, 0.5032 mW | 491.6 uA, 0.9734 mW | the same |
| power-down current, both supplies, bank 0 and bank 15 | not run | not run | 0.0161542 uA, 0.0967292 uA | powerdown |

All are extracted. The VDD figures are the bench's VDD source, which also supplies the prescaler's
input inverter, so they hold a little more than the macro's own draw. No bench prints the macro's
share alone.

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
| 8 | 69 ns | 81.45 ns | 53.35 ns |
| 15 | 73.79 ns | 92.24 ns | 58.37 ns |

### Trim

The production trim releases PD at BIAS code 0 with seeded noise, steps every code upward in one
transient at 27 C, and writes the accepted code nearest 1.0 mA.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| trim code written | 1 | 1 | 2 |
| core current at that code | 1.0951 mA | 1.0426 mA | 1.1425 mA |
| authority, current at code 15 over code 0 | 1.022 | 1.029 | 1.014 |

The 16 codes move the core current by only 1.4 to 2.9% in this run (signoff/pending's trim-authority
row says 2 to 3%), so the trim cannot correct a process spread of the current. The amplitude is set
by the off device's VGS margin at ss_cold and bank 15. At tt the written code gives 1.0951 mA,
outside the trimmed_current row's 0.95 to 1.05 mA (doc/failures/core_power.md).

### Phase noise

![phase noise](phase_noise.png)

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| estimate at 1 MHz | -117.5 dBc/Hz | -117 dBc/Hz | -117.5 dBc/Hz |
| frequency | 2.43531 GHz | 2.33147 GHz | 2.54181 GHz |
| differential peak amplitude | 1440.6 mV | 1255.2 mV | 1610.1 mV |
| loaded Q, gamma | 5.111, 1.37 | 4.933, 1.46 | 5.206, 1.35 |
| pair's flicker corner at rest | 50.4 MHz | 46.8 MHz | 45.3 MHz |

All from the phase_noise bench, extracted, at bank 8 and VTUNE 0.9 V. The right-hand plot draws the
same equation from the bench's printed inputs between 100 kHz and 10 MHz, where it falls at 20 dB a
decade. `make plots` checks that those inputs give the printed figure at 1 MHz within 0.1 dB.

#### Limits of the phase-noise estimate

The estimate is equation 4 of "Ultra-Low Power, Low Phase Noise 10 GHz LC VCO in the Subthreshold
Regime" (Section 3), the current-biased form without its tail term, because ngspice has no periodic
noise analysis. It takes gamma from .noise at the bias point and Q from the tank's admittance. It
leaves out two sources that we know of.

- Upconverted flicker noise. The pair's flicker corner at rest is 45.3 to 50.4 MHz (table above),
  far above the 1 MHz offset, so the close-in phase noise can be worse than the estimate. Below some
  offset, which no bench has found, it then rises at 30 dB a decade instead of 20.
- Noise on the gate bias turned into FM. The phase_noise bench prints it beside the estimate, from
  the gates' common-mode noise at rest (.noise) and the frequency's sensitivity to VBIAS in steady
  state, and the project row phase_noise_with_bias_fm holds the sum of both to -108 dBc/Hz. With
  the bias filter it is -115.6 to -116.5 dBc/Hz, and the sum -113.4 to -113.7 dBc/Hz
  (`signoff sim` of the phase_noise bench at each corner on the revision with the filter; see
  doc/failures/bias_noise.md).

The README also notes that the tank resistance read from the pair's in-phase current understates the
tank's own loss resistance by at least 5%, which moves the estimate by about 0.1 dB.

## Model

The model's figures will come from the model bench of the final sign-off run.

| figure | limit | value | view | bench |
|---|---|---|---|---|
| model frequency against transistors near 2.44 GHz, off the table grid (model_frequency) | at most 0.5% at tt | not yet run | model | model |
| frequency, gain and amplitude tables at VTUNE 0.6, 0.9 and 1.2 V | | not yet run | extracted | model |

## Band select

The band-select figures will come from the band-select bench of the final sign-off run.

| figure | limit | value | view | bench |
|---|---|---|---|---|
| channels not landed with VTUNE in mid-range (band_select) | 0 | not yet run | model | cal |
| outputs unknown after reset (reset) | 0 | not yet run | logic | reset |
| routing violations (route_violations) | 0 | not yet run | layout | flow |
| worst setup slack, slow and fast corners, 5% derate (setup_slack) | at least 0 ns | not yet run | layout | flow |
| worst hold slack, slow and fast corners, 5% derate (hold_slack) | at least 0 ns | not yet run | layout | flow |

## Unmet and not built

These rows are open in signoff/pending on this revision.

- trimmed_current is not met. The best figure is 1.095 mA at tt (trim code 1) against 0.95 to
  1.05 mA, after four recorded attempts. Core power meets its row.
- model_frequency is not built. The Verilog-A model and its bench do not exist yet.
- band_select, reset, route_violations, setup_slack and hold_slack are not built. The band-select
  logic, its co-simulated bench, its reset test and its OpenROAD flow do not exist yet.
- `make cal` stops with an error until the model and the band-select logic exist.
- The planted logic fault and the circuit fault that must move a figure of the model are not built.
- rail-droop is open. The bank switch rail is held by leakage alone, so band-select searches drain it,
  and no bench runs a search sequence. The ss_cold tuning table above shows its effect.
- trim-authority is open. The trim moves the current by only a few percent.

The README's results tables give the same figures by row, and doc/design_review.rst gives the
review faults that each row covers.
