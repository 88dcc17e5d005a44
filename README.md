# KAGLO

KAGLO is a 2.44 GHz LC VCO hard macro on SKY130 for the synthesizer of a wireless microcontroller.
Its core is a tailless nfet_01v8 cross-coupled pair biased near threshold on a 0.45 to 0.55 V
supply. The sources return to ground through a centre-tapped coil that shares differential flux
with the tank coil, so the off device's source rises while its gate falls and its gate-source
voltage goes below zero. A 4-bit MIM bank and inversion-mode varactors tune the tank, a replica
bias with a 4-bit trim DAC sets the pair's rest current, and a self-biased inverter buffer drives
the prescaler. PD stops everything in one step.

This is the first cut: every block is transistors and simulated as a schematic. The core and tank
are not drawn yet, and the model and band-select logic are not built yet. Everything still open is
listed in `signoff/pending`.

## Block diagram

```
             VDDRF                              VDD
               |                                 |
        +------+------+ tank coil          +-----+------+   IREF (10 uA sink)
        | 20.5 nH diff|  Q 10, lumped      | kaglo_bias |<--- BIAS[3:0], PD
      TANKP         TANKN                  | replica,   |
        |             |                    | 4-bit DAC  |
   +----+-------------+----+               +-----+------+
   |      kaglo_tank       |<-- VTUNE            | VBIAS
   |  varactors, 4-bit bank|<-- BANK[3:0]        |
   +----+-------------+----+                     |
   |      kaglo_core       |<--------------------+
   |  cross-coupled pair,  |
   |  C_c, R_b             |      TANKP --> kaglo_buffer --> OUT (prescaler)
   +----+-------------+----+      TANKN --> kaglo_buffer (dummy, balances the tank)
      SRCP          SRCN
        |  source coil |   6 nH diff, Q 8, lumped,
        +--------------+   coupled 0.39 to the tank coil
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

All figures come from the schematic (no layout is extracted yet) in one run of
`signoff run signoff/kaglo.toml` on the first cut, the run that CI makes. The second cut's smaller
pair, larger tank coil and new trim DAC have not had a whole run yet; their bench figures are in
doc/failures/core_power.md. Whole-macro figures are
taken after the trim. The phase noise is an estimate by equation 4 of "Ultra-Low Power, Low Phase
Noise 10 GHz LC VCO in the Subthreshold Regime" (Section 3), with gamma from .noise at the bias
point, because ngspice has no periodic noise analysis.

| row | limit | worst figure | at | source | status |
|---|---|---|---|---|---|
| typical_frequency | 2.400 to 2.4835 GHz | 2.4386 GHz | tt | schematic | met |
| output_swing | at least 90% of VDD | 97.1% | ss_cold | schematic | met |
| amplitude | at least 250 mV | 1282 mV | ss_cold | schematic, not yet extracted | met on the schematic |
| band_coverage | 100% | 100% | all three | schematic, not yet extracted | met on the schematic |
| phase_noise | at most -108 dBc/Hz | -119.0 dBc/Hz (estimate) | ss_cold | schematic, not yet extracted | met on the schematic |
| wake_up | at most 200 ns | 106.6 ns | ss_cold | schematic | met |
| core_power | at most 1.0 mW | 0.795 mW | tt | schematic | met |
| powerdown_current | at most 2 uA | 0.097 uA | ff_hot | schematic, by hand | met |
| duty_cycle | 40 to 60% | 47.5% | ss_cold | schematic | met |
| duty_cycle_mismatch | 40 to 60%, 30 seeds | 48.2% | tt, seed 27 | schematic | met |
| buffer_stability | at least 60 deg | 70.2 deg | ss_cold | schematic | met |
| model_frequency, band_select, reset, route_violations, setup_slack, hold_slack | | | | | not built yet |
| phase_noise_stretch | at most -112 dBc/Hz | -119.0 dBc/Hz (estimate) | ss_cold | schematic | met |
| wake_up_stretch | at most 100 ns | 106.6 ns | ss_cold | schematic | missed (58.5 ns at ff_hot, 77.4 ns at tt) |

The project's own rows:

| row | limit | worst figure | at | status |
|---|---|---|---|---|
| off_vgs_below_zero | off device's VGS below zero, in mV | 116 mV below zero | ss_cold | met |
| loop_gain_at_rest | at least 1.5 | 1.81 | ss_cold, bank 15 | met |
| wake_duty_cycle | 40 to 60% with the real tank | 47.7% | ss_cold | met |
| bank_switch_voltage | at most 1.98 V | 1.887 V | ff_hot | met on the schematic, by hand |

The bank switch gates moved from VDD to their own rail after that run. The powerdown bench at
ff_hot and the tuning bench at tt, ss_cold and ff_hot were then rerun by hand on the schematic
for the rows marked "by hand", with the bench figures in doc/failures/bank_switch.md. The other
rows were not rerun. The largest bank voltage is now the varactor's gate-to-tank voltage, with
1.847 V on a switch.

The same run at tt also gave these figures of the typical bench: core current 1.59 mA, differential
peak amplitude 1457 mV, loaded tank resistance 1382 Ohm (V1 over the fundamental of the
differential drain current), tank power V1^2/2R 0.77 mW against 0.80 mW from VDDRF, off device's
lowest VGS -0.30 V, gamma 1.32. With both sources grounded the same core and code give VGS down to only
+0.28 V, 1058 mV of amplitude and an estimate of -114.4 dBc/Hz against -119.4 dBc/Hz. Without the
coupled coil the tank also runs at 2.857 GHz, which accounts for 1.4 dB of the 5.0 dB.

A whole CI run (`bash .ci/run` in a fresh clone) took 487 s of wall time on eight cores. Wall time
of each bench in a full sign-off run, with eight benches in parallel (the spec check took 508 s):

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| typical | 251 s | | |
| wake | 335 s | 332 s | 340 s |
| tuning | 507 s | 491 s | 501 s |
| phase_noise | 206 s | 187 s | 195 s |
| powerdown | | | 3 s |
| buffer | 9 s a sample | 9 s | |
| buffer_loop | 1 s | | |

## Running it

The project needs the sign-off command `signoff`, which is installed on the design machines. It
judges every row of the specification's table; only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

On a fresh machine:

- `make typical` runs the whole macro at tt, 0.50 V and 27 C after the trim, and prints frequency,
  amplitude, core power, the off device's lowest gate-source voltage and the phase-noise estimate,
  also for the same core with its sources grounded.
- `make check` netlists the schematics, runs the pytest cases and then
  `signoff run signoff/kaglo.toml`. CI runs `bash .ci/run`, which installs the Python packages
  and then calls `make check`.

Other targets:

| target | what it does |
|---|---|
| `make trim CORNER=ss` | production trim at 27 C at that corner's process and supplies; writes `trim/codes.csv` |
| `make corners` | reruns 0 and 70 C with the codes in `trim/codes.csv` |
| `make wake CORNER=tt` | PD release at banks 8 and 15; prints the time to settled amplitude and frequency |
| `make tuning CORNER=tt` | every bank code at VTUNE 0.3, 0.6, 0.9, 1.2 and 1.5 V in one transient |
| `make phase-noise CORNER=tt` | the phase-noise estimate |
| `make core-layout`, `make cal` | not built yet; they stop with an error |

The Python packages are numpy and pytest from PyPI; no module needs scipy yet, so it is not
installed. ngspice, xschem, signoff and the SKY130 kit under `$PDK_ROOT` come with the machine.

## Layout of the repository

| folder | holds |
|---|---|
| xschem/ | leaf schematics and symbols; `make_tank.py` types out the regular tank schematic |
| netlist/ | the hand-written macro top with the lumped coils and estimated wire loads |
| benches/ | plain ngspice decks (power-down, buffer, buffer loop, and the bias bench, which is run by hand with `ngspice -b bias.sp` in that folder) |
| kaglo/ | measurements, raw-file reader, trim, phase-noise estimate and the whole-macro benches |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| tests/ | pytest cases, own inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review table and notes on design failures |
