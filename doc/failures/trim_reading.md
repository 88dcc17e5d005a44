# Trim wrote a code that was not the nearest

## What was seen

A check of the written code holds it and its neighbours alone from PD release at the trim's
conditions and averages each one's VDDRF current over whole tank cycles in the last 50 ns. Its first
form, a trim bench of its own that held each code for 350 ns, run on revision 793ed96 at ss_cold (`signoff sim signoff/kaglo.toml trim --corner ss_cold`, drawn
core and tank extracted), the production trim of that revision wrote code 1, while code 0 settled at
1.17016 mA, code 1 at 1.17386 mA and code 2 at 1.17746 mA. Code 0 lay 3.70 uA nearer 1.0 mA, and
trim_nearest_code missed. The CI run of revision 65d0499 had written code 8 at tt and code 1 at
ss_cold and ff_hot, although every code draws more than 1.0 mA at every corner.

## Cause

That trim stepped all 16 codes upward in one transient and read each code over the 12.5 ns after a
12.5 ns settle. A window of 12.5 ns holds about 30 tank cycles and a part of one more, and the
supply current carries a large ripple at twice the tank frequency, so each reading took a few
microamperes from where its window ended in the cycle. In a hand run of the trim's deck with code 0
held alone at ss_cold (kaglo.bench's deck(), the kit's section for that corner), plain averages over
successive 10 ns windows swung between 1167.2 and 1172.8 uA with a period of about 65 ns, while
averages over the whole cycles in the same windows stayed at 1170.16 uA within 0.01 uA. One code step
moves the settled current by only 3 to 4 uA.

Two settling errors added to this. Code 0 was read 120 to 132 ns after PD fell, when its current
still lay about 4 uA under its final value at ss_cold, and each later code had 12.5 ns to settle
from a step that takes 70 to 80 ns to come within 0.1 uA (hand runs at the three corners, code 0
held, then code 1). The carry into the top bit made the largest of these errors (review W5).

## Fix

The current is averaged over whole cycles of the tank. Each code that the trim reads is released from
PD on its own and held for 250 ns; its current over the last 20 ns must lie within 0.2 uA of the 20 ns
before, and its swing within 5%, or the code is held again for 400 ns and then 600 ns. From PD
release, code 0's current comes within 0.1 uA of its final value by about 210 ns at ss_cold, 170 ns
at tt and 140 ns at ff_hot (the same hand runs), so one hold is enough at the sign-off corners.

Released from PD, a code reads the state that the macro reaches at every wake-up. The settled
current rises with the code, so the trim reads code 0 first and writes it when it draws 1.0 mA or
more; otherwise a binary search finds the two codes about 1.0 mA and writes the nearer, after at most
five readings. The trim stops with an error if a code that it reads does not start, does not settle,
or draws less than a lower code. The same trim bench at ss_cold (`signoff sim`, revision 79c1612) then wrote
code 0 after one reading (1.17014 mA), and trim_nearest_code was met.

That separate trim bench ran a fourth trim at each corner, and the CI run of revision 79c1612 took
12,911 CPU-seconds against 11,604 for revision b258667 in a fresh clone on the same machine, 11% more.
The check now runs in the wake bench, which runs at every corner and already carries the trim, and
holds each code for 300 ns, still 50 ns longer than the trim's first hold. In the CI run of revision
40b6d92 (10,809 CPU-seconds) the trim wrote code 0 at every corner after one reading, and the wake
bench's check met trim_nearest_code at every corner:

| corner | trim's reading of code 0 | code 0 held 300 ns | code 1 held 300 ns |
|---|---|---|---|
| tt | 1.29544 mA | 1.29544 mA | 1.29844 mA |
| ss_cold | 1.17014 mA | 1.17015 mA | 1.17386 mA |
| ff_hot | 1.39252 mA | 1.39252 mA | 1.39495 mA |

All extracted. Each check reading moved by 0.04 uA or less over its last 50 ns.
