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

## Gate bias

kaglo_bias mirrors IREF into a DAC of 0.5 uA pfet units that feeds a diode-connected replica of one
pair finger. The replica's node reaches VBIAS through R2, 1.5 MOhm of res_high_po, and VBIAS carries
C1 (1 pF) and the pair's gates behind their 20 kOhm resistors, so the filter's corner lies near
50 kHz. It keeps the replica's and the reference's flicker noise off the gates, where it would turn
into frequency noise (doc/failures/bias_noise.md). No DC flows in R2.

In power-down an nfet holds VBIAS at VSS and a 16 um nfet and pfet bypass R2. When PD falls, a
precharge window of 7 to 10 ns lifts VBIAS past its final value, the replica takes the overshoot
back through the bypass, and a timer, one mirror unit charging 0.5 pF, opens the bypass later.

| event after PD falls | time | source |
|---|---|---|
| precharge window ends | 7 to 10 ns | bias cell's note |
| VBIAS within 1% (bias bench, pair gates without coupling capacitors) | 25.2 to 26.8 ns | bias bench, tt, ss_cold, ff_hot |
| last code step of the production trim | 507 ns | trim schedule |
| bypass opens | 660 to 990 ns | bias bench, tt, ss_cold, ff_hot and two crossings |

The bias bench's figures come from the bias cell's schematic: `ngspice -b bias.sp` in benches/ at tt,
and the same deck by hand with the project's other corner sections.

A change of BIAS[3:0] after the bypass has opened reaches the gates with the filter's time constant
of about 3 us, so a trim after that must wait about 15 us for each code, or assert PD between codes.
When the bypass opens it leaves a step of at most 1.55 mV on VBIAS (ss_cold), about 0.4 MHz, which
the filter takes out. In the whole-macro transients VBIAS then drifts by a few millivolts per
microsecond at ngspice's default tolerances, ten times less with tight ones; signoff/pending lists
it as bias-filter-drift.

## Band-select logic

rtl/band_select.sv picks BANK[3:0] for one of the 40 Bluetooth LE channels (channel n is 2402 + 2n
MHz). It runs on the 32 MHz reference and counts the divided VCO output (f/32, up to about 85 MHz)
while the analog side holds VTUNE at the hold point of 0.9 V. A count window of 512 reference cycles
(16 us) makes the count f/2 MHz, so the target for channel n is 1201 + n and one count is 2 MHz.

A rising edge on start begins a search. The channel is captured, hold and busy rise, and after a
first settle of 64 cycles, which lets VTUNE reach the hold point, the search counts five times:

- Steps 0 to 3 are a successive approximation from the top bit. The trial bit is set, the VCO is
  counted, and the bit is kept if the count is above the target, because a higher code adds
  capacitance and lowers the frequency.
- Step 3 leaves the pair of neighbouring codes that straddles the target, with one of them counted.
  Step 4 counts the other one (one code above a kept bit, one below a cleared bit), and the code
  whose count lies nearer the target wins, so VTUNE lands nearer the middle of 0.6 to 1.2 V. A tie
  keeps step 3's code. If code 15 is still above the target the fifth count is skipped.

Each later count follows a settle of 32 cycles (1 us) after the bank change, twice the time that
the bank switches' gate rail takes to recover. At the end hold and busy fall,
done rises and BANK keeps the chosen code until the next start. Hold and busy move together in this
cut; hold is meant for the VTUNE switch and busy for the controller.

The counter runs on the divided clock. For each count the reference domain raises an enable, which
a two-flop synchroniser brings into the divided domain, where the counter clears and counts. After
512 cycles the reference domain drops the enable, the divided domain stops and drops its running
flag one edge after the last count, and the flag returns through a two-flop synchroniser. Only when
it reads low is the frozen count taken. Both ends of the window pass the same synchroniser, so the
window is 512 cycles to within one divided period, and a count is right to within one.

Reset is asserted asynchronously and released through a two-flop synchroniser in each domain, so
every output is known during reset with either clock stopped (the VCO is powered down then).

| port | direction | notes |
|---|---|---|
| reference_clock | in | 32 MHz |
| reset_n | in | asynchronous, active low |
| start | in | asynchronous, synchronised inside; a rising edge starts a search and is ignored while busy |
| channel[5:0] | in | 0 to 39, captured two to three cycles after start rises, so held until busy rises; 40 to 63 aim above the band |
| divided_clock | in | VCO over 32, may stop |
| bank[3:0] | out | trial code during a search, then the chosen code; 8 after reset and after an error |
| hold | out | high during a search, while VTUNE must stay at the hold point |
| busy | out | high during a search |
| done | out | high from the end of a search until the next start |
| error | out | with done, the divided domain did not start or stop counting in time; bank returns to 8 |

All outputs are registers on the reference clock. The parameters HOLD_CYCLES (64), SETTLE_CYCLES (32)
and TIMEOUT_CYCLES (64) set the two settles and the longest wait for a stop, in reference cycles.

| phase | reference cycles | time |
|---|---|---|
| start to busy | 2 to 3 | 0.1 us |
| first settle, VTUNE onto the hold point | 64 | 2.0 us |
| each later settle | 32 | 1.0 us |
| count window | 512 | 16.0 us |
| stop handshake and decision | about 4.6 | 0.14 us |
| search from busy to done, five counts | 2774 | 86.7 us |
| search when code 15 is still above the target, four counts | about 2224 | 69.5 us |

The last two rows come from the d_cosim smoke deck (busy to done 86.69 us) and from the search bench
(2228 cycles from start for the four-count case).

The proposal for the logic was changed in four places. The fifth count takes the other code of the
final pair instead of always the next higher one, because step 3 has already counted one of them.
Start is synchronised and edge-detected, because it comes from another clock domain. The handshake
also checks that the divided domain started and stopped counting, and the error output ends a
search instead of letting it hang when the divided clock is missing. The flow's SDC bounds the
crossings with a maximum delay instead of declaring the two clocks as asynchronous groups, because
groups would cut those paths unbounded (doc/failures/crossing_groups.md).

### Co-simulation wrapper

tb/band_select_cosim.sv puts band_select behind one input vector and one output vector for
ngspice's d_cosim. d_cosim connects the most significant bit first, so the bridge lists read in the
same order as the vectors:

| vector | bits, first listed first |
|---|---|
| inputs[9:0] | reference_clock, reset_n, start, channel[5], channel[4], channel[3], channel[2], channel[1], channel[0], divided_clock |
| outputs[7:0] | bank[3], bank[2], bank[1], bank[0], hold, busy, done, error |

`make cosim` compiles it with `iverilog -g2012 -o build/cosim/band_select_cosim.vvp -s
band_select_cosim rtl/band_select.sv tb/band_select_cosim.sv` and runs the smoke deck
tests/cases/band_select_cosim.sp, which loads it with

```
.model band_select d_cosim simulation="ivlng" sim_args=["build/cosim/band_select_cosim.vvp"] delay=300p
```

The path is relative to ngspice's working folder; under signoff a deck gives it from `$ROOT`. The
adc_bridge in front has in_low equal to in_high (0.9 V), because a band between them reaches Icarus
as x, and its delays are 10 ps. The dac_bridge behind has 0.5 ns edges, and d_cosim's own delay of
300 ps stands for the registers' clock-to-output delay. Icarus starts every input at 0, so reset_n is
asserted from time zero unless its bridge says otherwise. One ngspice run can hold only one Icarus
d_cosim instance, so parallel cases run as separate ngspice processes.

### Flow

flow/band_select.py takes the RTL through the stock OpenROAD-flow-scripts at `$FLOW_HOME` on
platform sky130hd (flow/config.mk) into build/flow/, and prints route_violations, setup_slack_ns
and hold_slack_ns from the flow's own reports: the violations that the detailed router's DRC report
lists (checked against its log's last count), the worst setup slack of 6_finish.rpt, and the worst
slack among its min-delay paths, which include the removal checks. The flow repairs and times the
slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty of the kit together, with a hold margin of 0.1
ns. Its own repair after the clock tree is replaced by flow/post_cts.tcl, which reads the SDC again
with the tree built. flow/band_select.sdc constrains the reference at 31.25 ns and the divided clock
at 10 ns, with a 5% derate (early 0.95, late 1.05) on cells and nets, 0.2 and 0.05 ns of setup and
hold uncertainty, and a bound of 10 ns with no hold check on every crossing and asynchronous input.
The outputs are budgeted 6.25 ns against the reference. NUM_CORES sets the flow's threads (2 by
default).

### Band-select bench

The bench `cal` (`python3 -m kaglo.cal bench`, kaglo/cal.py) runs the search for each of the 40
channels in ngspice, with the logic in Icarus through d_cosim and the VCO as the model. In one run it
takes the model's tables from the transistors at its corner (the trim, then the model bench's table
transient), writes the card and compiles the model into its run folder, and compiles the RTL with
the wrapper there too. `make cal` runs the same co-simulation against the committed card
model/kaglo_vco_$(CORNER).inc (tt by default), without the transistor run.

Each search deck holds one d_cosim instance and runs ten channels, one start every 90 us. The
reference, reset, start and channel inputs come through 200 ohm with 1 ns edges, and the bridges are
those of the smoke deck. BANK goes from the logic through the dac_bridge into the model's bank
inputs. While hold is high a 1 kOhm switch ties VTUNE to the hold point of 0.9 V; otherwise a
second switch gives it to the loop filter's output, parked at 0.3 V. The model's divided output
drives the logic, and its full-rate output is off (`full_rate` 0) with 16 time points per divided
cycle (`div_points`), which chose the same code for every channel as the default of 64 on the tt
card in 9.7 s of wall time per search instead of 21.9 s. The four decks, each in its own folder, run
side by side.

Each search is read 89.5 us after its start: the bank code with done high and busy low, the error
output's highest level since the start, and the time from start to done. A run that fails or times
out, or a reading that is missing, printed twice or between the logic levels, fails the bench. A
`.dc` sweep of VTUNE from 0.3 to 1.5 V in 1 mV steps through the model's freq port gives the tuning
curve of all 16 codes in one more short run. A channel lands when its code's curve meets the
channel's frequency at a VTUNE from 0.6 to 1.2 V and the error output stayed low. The bench prints
each channel, each miss with the VTUNE that it needs (or "none"), the design review's R4 case and
missed_channels.

In the CI run of revision cd4c994 the bench (tables from the transistors at tt with the drawn
core and tank extracted, the model and the RTL) printed no miss:

| channels | code | VTUNE |
|---|---|---|
| 0 to 2 | 10 | 0.871 to 0.839 V |
| 3 to 12 | 9 | 0.966 to 0.834 V |
| 13 to 25 | 8 | 0.940 to 0.750 V |
| 26 to 38 | 7 | 1.011 to 0.851 V |
| 39 | 6 | 0.929 V |

The R4 case is channel 30 (2462 MHz), 0.90% below code 6 (2484.4 MHz at 0.9 V); the search chose
code 7, at 0.960 V. Every search took 86.792 to 86.855 us from start to done.

The bench took 902 s of wall time in that run, beside the other benches, most of it the trim and the
table transient; the four search runs took 77 to 86 s each (8.3 s a search). An earlier `make cal`
on the committed tt card took 3 min 7 s of wall time and about 6 minutes of CPU time.

The planted fault tests/faults/bank_order.patch swaps BANK2 and BANK3 where the macro top wires the
tank. In a patched copy, `signoff sim signoff/kaglo.toml cal --corner tt` took tables whose codes 4 to
7 and 8 to 11 had traded places (code 4 at 2434.5 MHz and code 8 at 2523.4 MHz at 0.9 V), and the
search missed channels 0 to 8 (missed_channels 9): channels 0 to 6 on code 12, whose curve stays
below them (2399.3 MHz at 0.3 V), and channels 7 and 8 on code 11, at 1.216 and 1.207 V. Swapping
BANK1 and BANK2 instead missed nothing in a `make cal` run on the committed tt card with those two
bits' rows exchanged the same way: only channels 0 to 3 moved, from code 10 to code 9, the next code
down in frequency, and landed at 0.972 to 1.011 V, so that swap moved the search by one step, which
mid-range absorbs.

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

### Run time

The CI run of revision cd4c994 took 2694 s of wall time on eight cores, as its log prints. The
three configurations run side by side, and so do the benches inside each. Each bench took this long
at each corner, from its run folder's command file to its last printed line:

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| model | 764 s | | |
| cal | 902 s | | |
| typical | 901 s | | |
| wake | 733 s | 674 s | 731 s |
| tuning | 860 s | 862 s | 908 s |
| phase_noise | 700 s | 523 s | 546 s |
| powerdown | | | 8 s |
| buffer | 14 s, 12 to 18 s a mismatch sample | 12 s | 15 s |
| buffer_loop | 1 s or less | 1 s or less | 1 s or less |
| reset | 1 s or less | | |
| flow | 166 s | | |
| core_oscillation (kaglo_core) | 261 s | 250 s | 264 s |
| tank_resonance (kaglo_tank) | 20 s | 21 s | 20 s |
| rail (kaglo_tank) | 18 s | 15 s | 18 s |

The spec check of signoff/kaglo.toml took 1814 s and its faults 859 s; those of kaglo_core took
265 s and 4 s, and those of kaglo_tank 22 s and 4 s.

That run was over the 30-minute budget. Sign-off started model and cal only when the first eight
benches had finished (the run folders' times show it, whatever order signoff/kaglo.toml lists them
in), and it reruns cal for the band-select fault after every other bench. The model's tables now run as four transients
side by side. The CI run of revision 1176fb2, which differs from cd4c994 only in that and in running
the four search decks at once, took 1883 s (31.4 minutes), still 83 s over the budget, with one
simulation of another worker running beside it part of the time. In it the spec check took 1390 s
and the faults 469 s; model took 564 s, cal 635 s, typical 751 s, and tuning 692 to 732 s. Every
figure was the same as in the run of cd4c994 except model_frequency, 0.0061% against 0.0326%,
because the tables' codes now start from their own release. The CI run of revision def2942, whose changes since
1176fb2 are documents, comments, the plot script and its tests, took 1635 s, inside the budget.

## Model

The model (model/kaglo_vco.va, compiled by OpenVAF) integrates phase on an internal node through
ddt, counted in cycles of the divided output, and drives both the tank output and the divided output
from that one phase, with no events. Its frequency is a cubic Hermite in VTUNE on the frequency and
KVCO of the two neighbouring table points, continued along the end slope outside 0.3 to 1.5 V, and
linear between bank codes. Its amplitude is linear in both. Each bank input is a tanh threshold at
VDD/2, so a real edge moves the code, and the frequency, smoothly.

Every table entry is one parameter. kaglo/model.py writes them as an ngspice `.model` card from
transients of the whole macro on transistors after the trim. They visit the tuning bench's 16 codes
at VTUNE 0.3, 0.6, 0.9, 1.2 and 1.5 V, and after each point they step VTUNE by 50 mV towards the
middle of the range. KVCO is the frequency change over that step. The codes run in four transients
side by side, four codes each, each released from PD at the trimmed code, which takes a quarter of
the wall time of one long transient for about a fifth more simulated time. They also print how fast
the frequency still moves inside each window, and that figure goes into the card's header.

`make model CORNER=tt` writes model/kaglo_vco_tt.inc and compiles build/model/kaglo_vco.osdi. A deck
loads the model with `pre_osdi build/model/kaglo_vco.osdi` in its `.control` section, includes the
card and places it as `N1 vtune bank0 bank1 bank2 bank3 outp outn div freq kaglo_vco_tt`. Every input
is sensed without load, and every output is a voltage against ground.

| port | direction | meaning |
|---|---|---|
| vtune | input | tuning voltage |
| bank0 to bank3 | input | bank code bits, logic 0 to `vdd`, threshold at `vdd`/2 |
| outp, outn | output | tank output around `vcm`, with the table's differential peak amplitude; held at `vcm` when `full_rate` is 0 |
| div | output | clock at f/32 from 0 to `vdd`, a tanh of the sine of phase/32 |
| freq | output | instantaneous frequency in GHz, also for a `.dc` sweep of the tuning curve |

| parameter | default | meaning |
|---|---|---|
| freq_k_j | none, must be given | frequency (Hz) at bank code k (0 to 15) and VTUNE point j (0 to 4) |
| kvco_k_j | 0 | df/dVTUNE there (Hz/V) |
| amplitude_k_j | none, must be given | differential peak amplitude there (V) |
| vtune_0 to vtune_4 | 0.3, 0.6, 0.9, 1.2, 1.5 V | VTUNE points of the tables |
| vdd | 1.8 V | bank input threshold and div level; the cards give the corner's VDD |
| vcm | 0.5 V | tank common mode; the cards give the transistors' average |
| full_rate | 1 | instance parameter; 0 holds the tank output so the time step follows div |
| bank_width | 0.05 V | width of the bank inputs' tanh threshold |
| div_steepness | 5 | gain of the tanh on the divided sine |
| cycle_points, div_points | 32, 64 | time points per tank cycle at full rate, and per divided cycle otherwise |

The model bench (`CORNER=tt python3 -m kaglo.model bench`, bench `model` in signoff/kaglo.toml) makes
the tables and chains one more point off the grid into the same transient (bank 8 at VTUNE 0.75 V,
midway between two table points). It then compiles the model in its run folder and runs it at that
point. In the CI run of revision cd4c994 it gave, at tt with the drawn core and tank extracted
and the other cells as schematics:

| figure | transistors (extracted) | model | error |
|---|---|---|---|
| frequency | 2.451237 GHz | 2.452036 GHz | 0.0326% |
| differential peak amplitude | 1434.9 mV | 1425.1 mV | 0.68% |

The model's amplitude is linear between the 0.6 and 0.9 V points, and the transistors' amplitude at
the check point lies above that line. The amplitude error has no limit.

With the gate bias filter the same command gave 2.4512 GHz on transistors against 2.4520 GHz from the
model, 0.033%, and the bench's trim wrote code 4. Run with the cell before the filter on the same
revision it gave 0.0009% at code 1. The filter's bypass opens about 0.8 us into the table run, and
VBIAS then drifts at the simulator's default tolerances (doc/failures/bias_noise.md), which moves
the later table points against the earlier ones.

The parameter cards at the three corners are committed. They were written by `make model` on the
rebuilt bank switch rail, before the gate bias filter and with the tables still in one transient:
every window's frequency moved less than 0.02 MHz/ns at each corner (0 of 160 windows over
0.1 MHz/ns), as their headers say. An earlier set, made on the rail held by leakage, had 59 unsettled
windows at ss_cold from bank code 8 up, and its codes out of order there. The model row is judged at
tt alone, on tables that its bench makes in its own run.

A hand run of the model with the tt card at bank 8, VTUNE 0.9 V and `full_rate` 0 over 500 us
(2.43 million time points, 28 s) gave 38,038 rising edges at div against 38,038.8 expected cycles.
The last edge fell 1.1 ps before 38,038 times 32/f, the same offset as the first edge, which comes
from interpolating the crossing between time points.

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
