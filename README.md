# KAGLO

KAGLO is a 2.44 GHz LC VCO hard macro on SKY130 for the synthesizer of a wireless microcontroller.
Its core is a tailless nfet_01v8 cross-coupled pair, 28 um per side in four 7 um fingers, biased
near threshold on a 0.45 to 0.55 V supply. The sources return to ground through a centre-tapped
coil that shares differential flux with the tank coil, so the off device's source rises while its
gate falls and its gate-source voltage goes below zero. A 4-bit MIM bank and inversion-mode
varactors tune a 20.5 nH tank, a replica bias with a 4-bit trim DAC sets the pair's rest current
through a low-pass filter, and a self-biased inverter buffer drives the prescaler. The tank node on the buffer's far side
carries the buffer's input stage alone, loaded like the real one. PD stops everything in one step.

This is the second cut. The core (kaglo_core) and the tank (kaglo_tank) are drawn by Magic Tcl
scripts and simulated from their extracted layouts, with capacitance only; the bias, buffer and
dummy load are schematics, and the coils are lumped models in the macro top. A Verilog-A model of
the VCO takes its tables from the transistors. The band-select logic is RTL with its own benches and
a routed layout from the stock OpenROAD flow, and its search is co-simulated with the model for every
channel. Everything still open is listed in `signoff/pending`.

## Block diagram

```
             VDDRF                              VDD
               |                                 |
        +------+------+ tank coil          +-----+------+   IREF (10 uA sink)
        | 20.5 nH diff|  Q 10, lumped      | kaglo_bias |<--- BIAS[3:0], PD
      TANKP         TANKN                  | replica,   |
        |             |                    | 4-bit DAC  |
   +----+-------------+----+               +-----+------+
   |  kaglo_tank (drawn)   |<-- VTUNE            | VBIAS
   |  varactors, 4-bit bank|<-- BANK[3:0]        |
   +----+-------------+----+                     |
   |  kaglo_core (drawn)   |<--------------------+
   |  cross-coupled pair,  |
   |  C_c, R_b             |      TANKP --> kaglo_buffer --> OUT (prescaler)
   +----+-------------+----+      TANKN --> kaglo_dummy (input stage, balances the tank)
      SRCP          SRCN
        |  source coil |   6 nH diff, Q 8, lumped,
        +--------------+   coupled 0.27 to each tank half
               |
              VSS
```

## Ports

| port | kind | range | notes |
|---|---|---|---|
| VDDRF | supply | 0.45 to 0.55 V | tank centre tap, core current only |
| VDD | supply | 1.62 to 1.98 V | bias, buffer, bank switch drivers |
| VSS | ground | 0 V | |
| VTUNE | analog input | 0.3 to 1.5 V | varactor gates, from the loop filter |
| BANK[3:0] | VDD logic | | higher code adds capacitance |
| BIAS[3:0] | VDD logic | | higher code gives more bias |
| PD | VDD logic | | power-down, active high |
| IREF | analog | 10 uA | drawn out of the macro by the chip's reference |
| OUT | VDD logic | | clock into the prescaler, held low in PD |

## Results

Every figure below comes from the CI run of revision cd4c994 (`CI=true bash .ci/run` in a
fresh clone beside a copy of the shared documents, with an empty HOME), which ran `make check`: one
run of each configuration in signoff/. The run column names the configuration and the bench.
"Extracted" means the drawn core and tank extracted from their layouts, with the fingers of each
device merged, and the other cells as schematics; "schematic" means the schematics with estimated
wire loads. Whole-macro figures are taken after the trim. The phase noise is an estimate by equation
4 of "Ultra-Low Power, Low Phase Noise 10 GHz LC VCO in the Subthreshold Regime" (Section 3), with
gamma from .noise at the bias point and Q from the tank's admittance, because ngspice has no periodic
noise analysis. The datasheet, with plots of the tuning, wake-up and phase-noise figures, is
doc/datasheet.md. signoff/kaglo.toml ended OPEN (23 of 24 rows met, trimmed_current missed and
listed in signoff/pending, 3 of 3 faults caught); signoff/kaglo_core.toml and signoff/kaglo_tank.toml
passed.

| row | limit | worst figure | at | view | run | status |
|---|---|---|---|---|---|---|
| typical_frequency | 2.400 to 2.4835 GHz | 2.434 GHz | tt | extracted | CI, kaglo, typical | met |
| output_swing | at least 90% of VDD | 96.84% | ss_cold | extracted | CI, kaglo, wake | met |
| amplitude | at least 250 mV | 1212 mV | ss_cold | extracted | CI, kaglo, tuning | met |
| band_coverage | 100% | 100% | all three | extracted | CI, kaglo, tuning | met |
| phase_noise | at most -108 dBc/Hz | -117 dBc/Hz (estimate) | ss_cold | extracted | CI, kaglo, phase_noise | met |
| wake_up | at most 200 ns | 91.15 ns | ss_cold | extracted | CI, kaglo, wake | met |
| core_power | at most 1.0 mW | 0.554 mW | tt | extracted | CI, kaglo, typical | met |
| powerdown_current | at most 2 uA | 1.21 uA | ff_hot | extracted | CI, kaglo, powerdown | met |
| duty_cycle | 40 to 60% | 52.2% | ss_cold | schematic (buffer) | CI, kaglo, buffer | met |
| duty_cycle_mismatch | 40 to 60%, 30 seeds | 48.2% | tt, seed 27 | schematic (buffer) | CI, kaglo, buffer | met |
| buffer_stability | at least 60 deg | 70.2 deg | ss_cold | schematic (buffer) | CI, kaglo, buffer_loop | met |
| model_frequency | at most 0.5% | 0.0326% (0.0061% in the CI run of 1176fb2) | tt, bank 8, VTUNE 0.75 V | model against extracted | CI, kaglo, model | met |
| band_select | no missed channel | 0 channels | tt | RTL in Icarus with the model, tables from extracted | CI, kaglo, cal | met |
| reset | no unknown output | 0 outputs | tt (no corner bears on it) | RTL in Icarus | CI, kaglo, reset | met |
| route_violations | none | 0 | flow's own | band-select logic routed | CI, kaglo, flow | met |
| setup_slack | at least 0 ns | 3.030 ns | slow and fast Liberty | band-select logic routed, extracted | CI, kaglo, flow | met |
| hold_slack | at least 0 ns | 0.080 ns | slow and fast Liberty | band-select logic routed, extracted | CI, kaglo, flow | met |
| phase_noise_stretch | at most -112 dBc/Hz | -117 dBc/Hz (estimate) | ss_cold | extracted | CI, kaglo, phase_noise | met |
| wake_up_stretch | at most 100 ns | 91.15 ns | ss_cold | extracted | CI, kaglo, wake | met |
| core_amplitude (kaglo_core alone) | at least 250 mV | 1192 mV | ss_cold | core extracted | CI, kaglo_core, core_oscillation | met |
| tank_coverage (kaglo_tank alone) | 100% | 100% | all three | tank extracted | CI, kaglo_tank, tank_resonance | met |

The project's own rows:

| row | limit | worst figure | at | view | run | status |
|---|---|---|---|---|---|---|
| off_vgs_below_zero | off device's VGS below zero, in mV | 52.4 mV below zero | ss_cold | extracted | CI, kaglo, wake | met |
| loop_gain_at_rest | at least 1.5 | 1.58 | ss_cold, bank 15 | extracted | CI, kaglo, wake | met |
| wake_duty_cycle | 40 to 60% with the real tank | 48.25% | ss_cold | extracted | CI, kaglo, wake | met |
| trimmed_current | 0.95 to 1.05 mA at tt | 1.0966 mA, code 4 | tt | extracted | CI, kaglo, typical | not met, listed in signoff/pending |
| bank_step_under_span | at least 0 MHz | 31.32 MHz | ss_cold | extracted | CI, kaglo, tuning | met |
| bank_switch_voltage | at most 1.98 V | 1.845 V | ff_hot | extracted | CI, kaglo, tuning | met |
| phase_noise_with_bias_fm | at most -108 dBc/Hz | -113.4 dBc/Hz (estimate with the gate bias FM) | ff_hot | extracted | CI, kaglo, phase_noise | met |
| rail_recovery | at least 99% of the rail at rest | 99.996% | ss_cold | tank extracted | CI, kaglo_tank, rail | met |

The trimmed current is held above 1.05 mA by the off device's VGS at ss_cold: the coupling between
the coils that keeps it below zero there draws 1.10 mA at tt (doc/failures/core_power.md).

The flow's slacks are OpenSTA's on the routed layout with OpenRCX parasitics, worst over the slow and
fast corners. The worst setup path is the divided-domain counter (10 ns clock, slow corner), and the
worst min-delay path is the removal check from the divided domain's reset synchroniser to the
counter at the fast corner.

The logic's own benches, run by pytest (tests/test_band_select.py), gave:

| bench | command | result |
|---|---|---|
| search bench in Icarus, 40 channels at three table offsets and a missing divided clock | `make search-test` | 122 passed, 0 failed; 2228 to 2780 cycles from start to done |
| d_cosim smoke deck in ngspice | `make cosim` | bank_code 1, error_flag 0, search_us 86.69 |

These two figures are not from the sign-off run; the CI run's pytest step passed 555 cases.

### Drawn cells

| cell | area | extracted wiring capacitance | DRC (Magic, KLayout) | LVS |
|---|---|---|---|---|
| kaglo_core | 2026 um^2 (66.2 x 30.6 um) | 125.3 fF | no violation | match, 6 devices, 6 ports |
| kaglo_tank | 7293 um^2 | 353.6 fF | no violation | match, 58 devices, 10 ports |

From the CI run of revision cd4c994 (signoff/kaglo_core.toml and signoff/kaglo_tank.toml).

![kaglo_core](doc/kaglo_core.png)

![kaglo_tank](doc/kaglo_tank.png)

The pictures are made by `make pictures` (layout/picture.py) from the layouts that `make layout`
draws.

### Power

| supply | tt | ff_hot | ss_cold | run |
|---|---|---|---|---|
| VDDRF (core) | 0.554 mW, 1.108 mA | 0.621 mW, 1.128 mA | 0.475 mW, 1.056 mA | CI, kaglo, typical at tt, phase_noise elsewhere |
| VDD (bias, buffer, dummy, bank drivers) | 0.675 mW, 375 uA | 0.917 mW, 463 uA | 0.473 mW, 292 uA | same |
| both in power-down, bank 0 and bank 15 | not run | 1.13 uA, 1.21 uA | not run | CI, kaglo, powerdown |

All extracted. In power-down nearly all of the current is VDD's, the bank switch rail's sink.

### Tuning and noise

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| trim code and current at 27 C | 4, 1.097 mA | 1, 1.041 mA | 2, 1.142 mA | CI, kaglo, trim inside each bench |
| trim authority (code 15 over code 0) | 1.02 | 1.028 | 1.014 | CI, kaglo, wake |
| differential peak amplitude, bank 8 | 1445 mV | 1256 mV | 1610 mV | CI, kaglo, typical, phase_noise |
| margin below 2.400 GHz, above 2.4835 GHz | 182, 195 MHz | 294, 104 MHz | 66, 292 MHz | CI, kaglo, tuning |
| largest bank step, smallest mid-range span | 38.8, 71.6 MHz | 41.1, 72.4 MHz | 35.7, 75.6 MHz | CI, kaglo, tuning |
| loaded Q, gamma | 5.11, 1.38 | 4.95, 1.46 | 5.21, 1.35 | CI, kaglo, typical, phase_noise |
| pair's flicker corner at rest | 53.7 MHz | 46.8 MHz | 45.3 MHz | CI, kaglo, typical, phase_noise |
| phase noise at 1 MHz: estimate, gate bias FM, both | -117.5, -116, -113.6 dBc/Hz | -117, -116.5, -113.7 dBc/Hz | -117.5, -115.6, -113.4 dBc/Hz | CI, kaglo, phase_noise |

All extracted. At tt the typical bench also gave a VDDRF pushing of +160 MHz/V against a KVCO of
-137 MHz/V at the hold point (VTUNE 0.9 V, bank 8). VDDRF noise under 11.1 nV/rtHz at 1 MHz keeps
the pushed phase noise 10 dB under the specification's -108 dBc/Hz. With both sources grounded the
same core and code give VGS down to only +0.28 V, 1001 mV of amplitude and an estimate of -113.3
dBc/Hz against -117.5 dBc/Hz, at 2.79 GHz.

The tank resistance R is V1 over the pair's current in phase with the tank voltage. With the coupled
source coil, V1^2/2R (0.582 mW at tt) exceeds the power that VDDRF supplies (0.554 mW), so R read
this way understates the tank's own loss resistance by at least 5%; in the estimate that moves the
result by about 0.1 dB.

## Running it

The project needs the sign-off command `signoff`, which is installed on the design machines. It
judges every row of the specification's table; only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

On a fresh machine:

- `make typical` runs the whole macro at tt, 0.50 V and 27 C after the trim, and prints frequency,
  amplitude, core and VDD power, pushing and KVCO, the off device's lowest gate-source voltage and
  the phase-noise estimate, also for the same core with its sources grounded.
- `make check` netlists the schematics, draws the layouts, runs the pytest cases and then
  `signoff run` on signoff/kaglo_core.toml, signoff/kaglo_tank.toml and signoff/kaglo.toml. CI runs
  `bash .ci/run`, which installs the Python packages and then calls `make check`.

The make targets of the benches build the drawn cells' extraction first (`make merged`), so a hand
run simulates what the sign-off run judges; `KAGLO_VIEW=schematic` runs the schematics instead.

Other targets:

| target | what it does |
|---|---|
| `make trim CORNER=ss` | production trim at 27 C at that corner's process and supplies; writes `trim/codes.csv` |
| `make corners` | reruns 0 and 70 C with the codes in `trim/codes.csv` |
| `make wake CORNER=tt` | PD release at banks 8 and 15; prints the time to settled amplitude and frequency |
| `make tuning CORNER=tt` | every bank code at VTUNE 0.3, 0.6, 0.9, 1.2 and 1.5 V in one transient |
| `make phase-noise CORNER=tt` | the phase-noise estimate |
| `make model CORNER=tt` | the model's tables from the transistors into model/kaglo_vco_tt.inc, and the model compiled into build/model/ |
| `make layout` | draws kaglo_core and kaglo_tank in Magic batch mode into build/layout/ |
| `make merged` | sign-off's extraction of each drawn cell, with each device's fingers merged |
| `make core-layout` | draws both cells, signs each off alone (DRC, LVS, extraction and its own row) and reruns the whole-macro rows on the extracted netlists |
| `make pictures` | the PNGs of the drawn cells in doc/ |
| `make plots` | the datasheet's PNGs in doc/, drawn from the last sign-off run in build/signoff/kaglo (`RUN=` names another) |
| `python3 -m kaglo.crossings` | the blocks' shortest benches at the crossings (doc/crossings.md) |
| `make search-test` | the band-select search bench in Icarus: every channel against a VCO table, and a missing divided clock |
| `make reset-test` | the reset test in Icarus; prints unknown_outputs |
| `make cosim` | compiles the d_cosim wrapper and runs one search in ngspice |
| `make flow` | the band-select logic through OpenROAD-flow-scripts into build/flow/; prints route_violations, setup_slack_ns and hold_slack_ns |
| `make cal CORNER=tt` | the band-select search for every channel co-simulated with the model on the committed card; prints each channel's code and VTUNE, the misses and missed_channels |

The Python packages are numpy and pytest from PyPI, and matplotlib for `make plots` alone
(`python3 -m pip install matplotlib`); the tests do not need matplotlib, so CI does not install it.
ngspice with d_cosim's Icarus library, OpenVAF, xschem, Magic, Netgen, KLayout with its Python module,
Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, signoff and the SKY130
kit under `$PDK_ROOT` come with the machine.

## Layout of the repository

| folder | holds |
|---|---|
| xschem/ | leaf schematics and symbols; `make_tank.py` types out the regular tank schematic |
| netlist/ | the hand-written macro top with the lumped coils and the estimated wire loads of the schematic cells |
| layout/ | Magic Tcl that draws kaglo_core and kaglo_tank, and the picture script |
| model/ | the Verilog-A model and its parameter files at tt, ss_cold and ff_hot, written by `make model` |
| benches/ | plain ngspice decks (power-down, buffer, buffer loop, and the bias bench, which is run by hand with `ngspice -b bias.sp` in that folder) |
| kaglo/ | measurements, raw-file reader, trim, phase-noise estimate, the whole-macro benches, the model, the band-select bench, the finger merge and the crossings |
| trim/ | codes.csv, written by `make trim` |
| rtl/ | band_select.sv |
| tb/ | the search bench, the reset test and the d_cosim wrapper |
| flow/ | the flow script, its ORFS configuration, SDC and post-tree Tcl |
| signoff/ | the three configurations, the copies of the locked limits and the pending list |
| tests/ | pytest cases, own inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet and its plots, design review table, crossings, notes on design failures and the pictures of the drawn cells |
