# Model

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
point. In the CI run of revision 40b6d92 it gave, at tt with the drawn core and tank extracted
and the other cells as schematics (trim code 0):

| figure | transistors (extracted) | model | error |
|---|---|---|---|
| frequency | 2.442315 GHz | 2.442384 GHz | 0.0029% |
| differential peak amplitude | 1438.8 mV | 1433.7 mV | 0.35% |

The model's amplitude is linear between the 0.6 and 0.9 V points, and the transistors' amplitude at
the check point lies above that line. The amplitude error has no limit. The largest frequency drift
inside a table window was 0.032 MHz/ns, and no window was unsettled. On the second cut's 28 um pair and
1.5 MOhm bias filter the same bench gave 0.0326% (CI run of revision cd4c994); the filter's bypass opens
about 0.8 us into the table run, and VBIAS then drifts at the simulator's default tolerances
(doc/failures/bias_noise.md), which moves the later table points against the earlier ones.

The parameter cards at the three corners are committed. They were written by `make model` on
revision 65d0499 (the 17.6 um pair, the computed series resistances and the 6 MOhm bias filter, drawn
core and tank extracted), with trim codes 8, 1 and 1 at tt, ss_cold and ff_hot. Their headers give the
largest frequency drift inside a table window at each corner; no window of any corner moved faster than
0.1 MHz/ns. The model row is judged at tt alone, on tables that its bench makes in its own run.
trim/codes.csv was written later, by `make trim` at the three corners on revision 79c1612, which wrote
code 0 at each; the cards' tables were not made again at that code.

A hand run of the model with the second cut's tt card at bank 8, VTUNE 0.9 V and `full_rate` 0 over 500 us
(2.43 million time points, 28 s) gave 38,038 rising edges at div against 38,038.8 expected cycles.
The last edge fell 1.1 ps before 38,038 times 32/f, the same offset as the first edge, which comes
from interpolating the crossing between time points.
