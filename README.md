# KAGLO

KAGLO is a 2.44 GHz LC VCO hard macro on SKY130 for the synthesizer of a wireless microcontroller.
Its core is a tailless nfet_01v8 cross-coupled pair, 17.6 um per side in four 4.4 um fingers with
their gates contacted at both ends, biased near threshold on a 0.45 to 0.55 V supply. The sources
return to ground through a centre-tapped coil that shares differential flux with the tank coil, so
the off device's source rises while its gate falls and its gate-source voltage goes below zero. A
4-bit MIM bank and inversion-mode varactors tune a 20.5 nH tank. A replica bias with a 4-bit trim DAC
sets the pair's rest current through a 6 MOhm filter, and a self-biased inverter buffer drives the
prescaler, holding OUT low while the core starts. PD stops everything in one step.

The core (kaglo_core) and the tank (kaglo_tank) are drawn by Magic Tcl scripts and simulated from
their extracted layouts, with capacitance and the series resistance of the pair's gates and the
varactors computed from the drawing. The bias, buffer and dummy load are schematics, and the coils are
lumped models in the macro top. A Verilog-A model takes its tables from the transistors, and the
band-select logic is RTL, routed by the stock OpenROAD flow and co-simulated with the model for every
channel. The datasheet is doc/datasheet.md.

## Block diagram

```
             VDDRF                              VDD
               |                                 |
        +------+------+ tank coil          +-----+------+   IREF (10 uA sink)
        | 20.5 nH diff|  Q 10, lumped      | kaglo_bias |<--- BIAS[3:0], PD
      TANKP         TANKN                  | replica,   |
        |             |                    | 4-bit DAC, |
   +----+-------------+----+               | 6 MOhm     |
   |  kaglo_tank (drawn)   |<-- VTUNE      | filter     |
   |  varactors, 4-bit bank|<-- BANK[3:0]  +-----+------+
   +----+-------------+----+                     | VBIAS
   |  kaglo_core (drawn)   |<--------------------+
   |  cross-coupled pair,  |
   |  C_c, R_b             |      TANKP --> kaglo_buffer --> OUT (prescaler), held low at start
   +----+-------------+----+      TANKN --> kaglo_dummy (input stage, balances the tank)
      SRCP          SRCN
        |  source coil |   6 nH diff, Q 8, lumped,
        +--------------+   coupled 0.34 to each tank half
               |
              VSS
```

## Results

Every figure below comes from the CI run of revision 40b6d92 (`CI=true bash .ci/run` in a fresh
clone under a folder named with capitals, beside a copy of the shared documents, with an empty
HOME), which ran `make check`: one sign-off run of each configuration in signoff/. "Extracted" means
the drawn core and tank from their layouts, with the fingers of each device merged and the computed
series resistances, and the other cells as schematics; "schematic" means the schematics with
estimated wire loads. Whole-macro figures are taken after the trim. The phase noise is an estimate
from .noise and steady-state runs, because ngspice has no periodic noise analysis. Sign-off's own
table labels the whole-macro rows "on the schematic"; the phase_noise and tuning benches fail unless
sign-off's netlist holds the extracted core and tank, and print "core and tank: extracted", and the
other whole-macro benches run on the same netlist. signoff/kaglo.toml
ended SIGNOFF OPEN (25 of 26 rows met, trimmed_current out of reach and listed in
signoff/pending; 3 of 3 planted faults caught); signoff/kaglo_core.toml and signoff/kaglo_tank.toml passed.

| row | limit | worst figure | at | view | bench | status |
|---|---|---|---|---|---|---|
| typical_frequency | 2.400 to 2.4835 GHz | 2.4224 GHz | tt, bank 8 | extracted | typical | met |
| output_swing | at least 90% of VDD | 95.77% | ss_cold | extracted | wake | met |
| amplitude | at least 250 mV | 1132 mV | ss_cold | extracted | tuning | met |
| band_coverage | 100% | 100% | every corner | extracted | tuning | met |
| phase_noise | at most -108 dBc/Hz | -115.8 dBc/Hz (estimate) | ss_cold, bank 3 | extracted | phase_noise | met |
| wake_up | at most 200 ns | 91.27 ns | ss_cold, banks 8 and 15 at VTUNE 0.9 V | extracted | wake | met |
| core_power | at most 1.0 mW | 0.647 mW | tt | extracted | typical | met |
| powerdown_current | at most 2 uA | 1.23 uA | ff_hot, bank 15 | extracted | powerdown | met |
| duty_cycle | 40 to 60% | 52.29% | ss_cold | schematic (buffer) | buffer | met |
| duty_cycle_mismatch | 40 to 60%, 30 seeds | 48.12% | tt | schematic (buffer) | buffer | met |
| buffer_stability | at least 60 deg | 70.3 deg | ss_cold | schematic (buffer) | buffer_loop | met |
| model_frequency | at most 0.5% | 0.0029% | tt, bank 8, VTUNE 0.75 V | model against extracted | model | met |
| band_select | no missed channel | 0 channels | tt | RTL with the model, tables from extracted | cal | met |
| reset | no unknown output | 0 | no corner | RTL in Icarus | reset | met |
| route_violations | none | 0 | flow's own | band-select logic routed | flow | met |
| setup_slack | at least 0 ns | 3.030 ns | slow and fast Liberty | routed | flow | met |
| hold_slack | at least 0 ns | 0.080 ns | slow and fast Liberty | routed | flow | met |
| phase_noise_stretch | at most -112 dBc/Hz | -115.8 dBc/Hz | ss_cold, bank 3 | extracted | phase_noise | met, gates nothing |
| wake_up_stretch | at most 100 ns | 91.27 ns | ss_cold, banks 8 and 15 at VTUNE 0.9 V | extracted | wake | missed at bank 15 and VTUNE 1.5 V at ss_cold (109.8 ns, core_oscillation, core extracted); met at VTUNE 0.9 V; gates nothing |
| core_amplitude (kaglo_core alone) | at least 250 mV | 1081 mV | ss_cold | core extracted | core_oscillation | met |
| tank_coverage (kaglo_tank alone) | 100% | 100% | every corner | tank extracted | tank_resonance | met |

The project's own rows:

| row | limit | worst figure | at | view | bench | status |
|---|---|---|---|---|---|---|
| phase_noise_budget | at most -108 dBc/Hz | -112.9 dBc/Hz | tt, bank 8, and ff_hot, bank 14 | extracted | phase_noise | met |
| phase_noise_budget_stretch | at most -112 dBc/Hz | -112.9 dBc/Hz | tt, bank 8, and ff_hot, bank 14 | extracted | phase_noise | met, gates nothing |
| quiet_start | no OUT edge before the swing | 0 edges | every corner | extracted | wake | met |
| off_vgs_below_zero | below zero | 25.6 mV below | ss_cold, bank 15 | extracted | wake | met |
| loop_gain_at_rest | at least 1.5 | 1.54 | ss_cold, bank 15 | extracted | wake | met |
| wake_duty_cycle | 40 to 60% | 48.28% | ss_cold | extracted | wake | met |
| trimmed_current | 0.95 to 1.05 mA | 1.2954 mA, code 0 | tt | extracted | typical | **not met**: out of reach, pending |
| trim_nearest_code | written code's settled current no farther from 1.0 mA than a neighbour's | 0 uA | every corner, code 0 | extracted | wake | met |
| bank_step_under_span | at least 0 MHz | 43.05 MHz | ss_cold | extracted | tuning | met |
| bank_switch_voltage | at most 1.98 V | 1.837 V | ff_hot | extracted | tuning | met |
| rail_recovery (kaglo_tank) | at least 99% | 99.997% | ss_cold | tank extracted | rail | met |

The drawn cells, from the same run (signoff/kaglo_core.toml and signoff/kaglo_tank.toml):

| cell | area | extracted wiring | DRC (Magic, KLayout) | LVS | computed series resistance |
|---|---|---|---|---|---|
| kaglo_core | 1877.7 um^2 | 120.0 fF | no violation | match, 6 devices, 6 ports | 55.5 Ohm in each pair gate |
| kaglo_tank | 7326.6 um^2 | 354.6 fF | no violation | match, 58 devices, 10 ports | 24.4 Ohm gate and 32.6 Ohm channel in each varactor |

The phase-noise budget adds, as powers at 1 MHz and at the bank code nearest 2.44 GHz at each corner,
the specification's equation-4 estimate, the gate bias noise as FM and the pair's own flicker noise as
FM (doc/failures/phase_noise_margin.md):

| term at 1 MHz | tt (bank 8) | ss_cold (bank 3) | ff_hot (bank 14) |
|---|---|---|---|
| frequency | 2.4224 GHz | 2.4460 GHz | 2.4397 GHz |
| equation 4 (estimate) | -116.5 dBc/Hz | -115.8 dBc/Hz | -116.7 dBc/Hz |
| gate bias FM | -123.9 dBc/Hz | -125.2 dBc/Hz | -123.1 dBc/Hz |
| pair flicker FM | -116.0 dBc/Hz | -117.1 dBc/Hz | -116.0 dBc/Hz |
| budget | -112.9 dBc/Hz | -113.1 dBc/Hz | -112.9 dBc/Hz |

Open items, all in `signoff/pending`, which CI prints:

- trimmed_current is out of reach (four recorded attempts): the off device's VGS at ss_cold sets the
  amplitude, and the phase-noise margin raised the current further.
- Open design points: the trim's small authority; the bias filter's drift after its bypass opens;
  the varactors' channel resistance near their capacitance step; OUT's timed start-up hold and the
  short pulses after it; the start-up rows at the VTUNE edges; the VDD power that the typical and
  phase_noise benches read while OUT's hold still keeps the buffer's output stage off; the CI run's
  CPU time, over its budget.
- A test case that fails and stays in as an expected failure: the model bench's transistor time
  against the tuning bench's (model-schedule-time).
- Not built: the drawn gate bias, buffer and dummy load, and the specification's later work
  (amplitude regulation and the quadrature divide-by-2).

The CI run took 1769 s of wall time on eight cores, inside the 30-minute budget, and 10,809
CPU-seconds (3.00 CPU-hours, user plus system as `command time -v` printed it), over the 2.5
CPU-hour budget. The CI run of revision b258667, before the trim read each code held alone, took
11,604 CPU-seconds in 1966 s in a fresh clone on the same machine; signoff/pending lists the CPU
time as ci-cpu-time (doc/run_times.md).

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
| OUT | VDD logic | | clock into the prescaler, held low in PD and for a timed hold after PD falls |

## Running it

The project needs the sign-off command `signoff`, which is installed on the design machines. It
judges every row of the specification's table, and only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

- `make check` netlists the schematics, draws the layouts, runs the pytest cases and then
  `signoff run` on signoff/kaglo_core.toml, signoff/kaglo_tank.toml and signoff/kaglo.toml, side by
  side. CI runs `bash .ci/run`, which installs the Python packages and calls `make check`.
- `make typical` runs the whole macro at tt, 0.50 V and 27 C after the trim, and prints frequency,
  amplitude, core and VDD power, pushing from both supplies, KVCO, the off device's lowest
  gate-source voltage and the phase-noise estimate, and the same core with its sources grounded.

The bench targets build the drawn cells' extraction first (`make merged`), so a hand run simulates
what the sign-off run judges; `KAGLO_VIEW=schematic` runs the schematics instead.

| target | what it does |
|---|---|
| `make trim CORNER=ss` | production trim at 27 C at that corner's process and supplies, then the written code and its neighbours held alone; writes `trim/codes.csv` |
| `make corners` | reruns 0 and 70 C with the codes in `trim/codes.csv` |
| `make wake CORNER=tt` | PD release at banks 8 and 15; time to settled amplitude and frequency, OUT's edges while it waits |
| `make tuning CORNER=tt` | every bank code at VTUNE 0.3, 0.6, 0.9, 1.2 and 1.5 V in one transient, with the KVCO figures |
| `make phase-noise CORNER=tt` | the phase-noise estimate and budget at the bank code nearest 2.44 GHz |
| `make model CORNER=tt` | the model's tables from the transistors into model/kaglo_vco_tt.inc, and the model compiled into build/model/ |
| `make layout` | draws kaglo_core and kaglo_tank in Magic batch mode into build/layout/ |
| `make merged` | sign-off's extraction of each drawn cell with its fingers merged and its computed series resistances, and the same resistances in a copy of each schematic under build/computed |
| `make core-layout` | signs each drawn cell off alone and reruns the whole-macro rows on the extracted netlists |
| `make pictures` | the PNGs of the drawn cells in doc/ |
| `make plots` | the datasheet's PNGs, drawn from the last sign-off run in build/signoff/kaglo (`RUN=` names another) |
| `python3 -m kaglo.crossings` | the blocks' shortest benches at the crossings (doc/crossings.md) |
| `make search-test`, `make reset-test` | the band-select search bench and the reset test in Icarus |
| `make cosim` | compiles the d_cosim wrapper and runs one search in ngspice |
| `make flow` | the band-select logic through OpenROAD-flow-scripts into build/flow/ |
| `make cal CORNER=tt` | the band-select search for every channel co-simulated with the model on the committed card |

The Python packages are numpy, scipy and pytest from PyPI, and matplotlib for `make plots` alone
(`python3 -m pip install matplotlib`), which CI does not install. scipy gives the tuning bench its
monotone cubic through the five VTUNE points (PchipInterpolator), from which KVCO is read; the other
measurements are crossings, averages and fundamentals over a window, which numpy does directly. ngspice
with d_cosim's Icarus library, OpenVAF, xschem, Magic, Netgen, KLayout with its Python module, Icarus
Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, signoff and the SKY130 kit
under `$PDK_ROOT` come with the machine.

## Layout of the repository

| folder | holds |
|---|---|
| xschem/ | leaf schematics and symbols; `make_tank.py` types out the regular tank schematic |
| netlist/ | the hand-written macro top with the lumped coils and the estimated wire loads of the schematic cells |
| layout/ | Magic Tcl that draws kaglo_core and kaglo_tank, and the picture script |
| model/ | the Verilog-A model and its parameter files at tt, ss_cold and ff_hot, written by `make model` |
| benches/ | plain ngspice decks (power-down, buffer, buffer loop, rail, and the bias bench, run by hand with `ngspice -b bias.sp` in that folder) |
| kaglo/ | measurements, raw-file reader, trim, phase-noise estimate and budget, the whole-macro benches, the model, the band-select bench, the finger merge, the series resistances and the crossings |
| trim/ | codes.csv, written by `make trim` |
| rtl/, tb/, flow/ | band_select.sv, its benches and d_cosim wrapper, and its OpenROAD script, configuration and SDC |
| signoff/ | the three configurations, the copies of the locked limits and the pending list |
| tests/ | pytest cases, own inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet and its plots, design review table, crossings, design notes and notes on design failures |

## Design notes

| note | what it holds |
|---|---|
| doc/datasheet.md | pins, operating conditions, every figure by corner, tuning gain for the loop, supply sensitivity, wake-up, phase noise |
| doc/design_review.rst | every fault found by the reviews, its fix and the run that covers it |
| doc/gate_bias.md | the replica bias, its trim DAC, filter, precharge and bypass |
| doc/band_select.md | the band-select logic, its co-simulation wrapper, flow and bench |
| doc/model.md | the Verilog-A model, its tables and its agreement with the transistors |
| doc/run_times.md | the CI run's wall and CPU time and each bench's time |
| doc/crossings.md | the blocks' shortest benches at the crossings of the specification's ranges |
| doc/failures/ | one note for each design failure, with its cause and fix |
