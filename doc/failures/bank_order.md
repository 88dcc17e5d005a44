# Bank codes out of order at ss_cold

## What was seen

In the sign-off run of the revision before the model, the tuning bench's table at ss_cold is not in
order of bank code. At VTUNE 0.9 V bank 10 (2.3343 GHz) lies above bank 9 (2.3291 GHz) and bank 12
(2.3813 GHz) above bank 11 (2.3283 GHz). At 0.3 V bank 13 (2.4378 GHz) is the highest of banks 7 to
15. From bank 8 on the amplitude falls to 839 to 1125 mV, against 1182 to 1308 mV below it. The
tables at tt and ff_hot are in order. `make plots` prints the codes out of order at each corner
and draws the tables (doc/tuning.png).

## Cause

The switch gates in that run's raw file, read at the 0.9 V points, stand at 1.48 V at code 1 and
between 0.55 and 0.99 V from code 8 on. Some switch drains then sit 0.05 to 0.46 V above ground, so
those switches are partly or wholly off and their MIM capacitors float. At tt the gates fall to
1.17 V and every switch stays on. The bank switch rail is held by leakage alone, and each code change
of the chained tuning run draws gate charge from it, as review fault V1 and doc/failures/bank_switch.md
describe for a band-select search.

## Fix

The rail now hangs from VDD through a resistor against a sink, and recovers from a code change
within half a microsecond (doc/failures/rail_droop.md). A hand run of the tuning bench at ss_cold
on the drawn cells extracted then gave every code in order, 2.5369 GHz at code 0 down to 2.2056 GHz
at code 15 at VTUNE 0.9 V, with 1212 mV of least amplitude.
