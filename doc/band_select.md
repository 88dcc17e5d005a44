# Band-select logic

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

## Co-simulation wrapper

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

The path is relative to ngspice's working folder and in lowercase, because ngspice lowercases the
deck and with it d_cosim's path: an absolute path through a folder named with capitals is not found.
The band-select bench copies the compiled logic beside each search deck and names it there, and a
pytest case runs the smoke deck from a folder named with capitals. The
adc_bridge in front has in_low equal to in_high (0.9 V), because a band between them reaches Icarus
as x, and its delays are 10 ps. The dac_bridge behind has 0.5 ns edges, and d_cosim's own delay of
300 ps stands for the registers' clock-to-output delay. Icarus starts every input at 0, so reset_n is
asserted from time zero unless its bridge says otherwise. One ngspice run can hold only one Icarus
d_cosim instance, so parallel cases run as separate ngspice processes.

## Flow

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

## Band-select bench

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

In the CI run of revision 40b6d92 the bench (tables from the transistors at tt with the drawn
core and tank extracted, trim code 0, the model and the RTL) printed no miss:

| channels | code | VTUNE |
|---|---|---|
| 0 to 6 | 9 | 0.928 to 0.846 V |
| 7 to 18 | 8 | 0.940 to 0.786 V |
| 19 to 31 | 7 | 1.013 to 0.864 V |
| 32 to 39 | 6 | 0.935 to 0.844 V |

The R4 case is channel 17 (2436 MHz), 0.92% below code 7 (2458.5 MHz at 0.9 V); the search chose
code 8, at 0.801 V. Every search took 86.761 to 86.855 us from start to done.

The bench took 473 s of wall time in that run, beside the other benches, most of it the trim and the
table transient; the four search runs took 84 to 87 s each (8.5 s a search). An earlier `make cal`
on the committed tt card took 3 min 7 s of wall time and about 6 minutes of CPU time.

The planted fault tests/faults/bank_order.patch swaps BANK2 and BANK3 where the macro top wires the
tank. In the CI run of revision 40b6d92 the patched copy missed channel 0 (code 12, which does not reach
it) and channel 1 (code 11, at 1.206 V), missed_channels 2. On the second cut's 28 um pair, in a patched copy, `signoff sim signoff/kaglo.toml cal --corner tt` took tables whose codes 4 to
7 and 8 to 11 had traded places (code 4 at 2434.5 MHz and code 8 at 2523.4 MHz at 0.9 V), and the
search missed channels 0 to 8 (missed_channels 9): channels 0 to 6 on code 12, whose curve stays
below them (2399.3 MHz at 0.3 V), and channels 7 and 8 on code 11, at 1.216 and 1.207 V. Swapping
BANK1 and BANK2 instead missed nothing in a `make cal` run on the committed tt card with those two
bits' rows exchanged the same way: only channels 0 to 3 moved, from code 10 to code 9, the next code
down in frequency, and landed at 0.972 to 1.011 V, so that swap moved the search by one step, which
mid-range absorbs.
