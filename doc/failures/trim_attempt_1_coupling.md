# Trim target, attempt 1: weaker coupling between the coils

One of the recorded attempts at the trimmed_current row; the overview, the analysis of where
the limit lies and the result are in the note on core current and trim authority
(doc/failures/core_power.md).

The coupling kx between the coils went from 0.30 to 0.20 on the first-cut core, which lowers the
source swing and so the amplitude.

| case | kx | current, mA | amplitude, mV | off VGS, V |
|---|---|---|---|---|
| tt, code 0 (deck) | 0.30 | 1.579 | 1453 | -0.320 |
| tt, code 0 (deck) | 0.20 | 1.242 | 1286 | -0.112 |
| ss_cold, code 0 (deck) | 0.30 | 1.517 | 1281 | -0.140 |
| ss_cold, code 0 (deck) | 0.20 | 1.198 | 1137 | +0.031 |

The current fell by a fifth, still far above 1.0 mA, and the off VGS at ss_cold went above zero.
Lowering the amplitude alone does not reach the target: the loss had to come down as well.
