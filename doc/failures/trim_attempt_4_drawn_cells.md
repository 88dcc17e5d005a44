# Trim target, attempt 4: the drawn cells

One of the recorded attempts at the trimmed_current row; the overview, the analysis of where
the limit lies and the result are in the note on core current and trim authority
(doc/failures/core_power.md).

With the core and tank drawn and extracted, the bank switches on their rail under VDD and the band
re-centred, the sign-off run of the whole macro at kx 0.22 met every built row but one: the off
device's VGS at ss_cold stayed 54.1 mV above zero (wake bench, trim code 15), while the tt trim
wrote code 14 at 0.9995 mA. The wiring adds capacitance on each gate, which takes a little of the
drain swing, and the rail lowers the bank's Q at bank 15, which lowers the amplitude there.

Steady-state runs of the drawn cells at ss_cold, bank 15, code 15 (the code that the ss trim wrote)
and at tt, bank 8, code 0 (hand runs of the steady-state deck, VTUNE 0.9 V) gave:

| kx | ss_cold amplitude | ss_cold off VGS | tt current at code 0 | tt frequency |
|---|---|---|---|---|
| 0.22 | 1167 mV | +48.8 mV | 0.966 mA | 2.4465 GHz |
| 0.25 | 1206 mV | -1.2 mV | 1.042 mA | 2.4403 GHz |
| 0.27 | 1233 mV | -35.7 mV | 1.099 mA | 2.4358 GHz |
| 0.28 | 1247 mV | -53.4 mV | 1.129 mA | 2.4335 GHz |

The same trade holds as on the schematic, about 1.6 mV of off VGS for each microampere at tt, but
the drawn cells moved the line by about 65 mV. kx is now 0.27, which keeps the off device 36 mV
below zero at ss_cold and draws about 1.10 mA, 0.55 mW, at tt. The trimmed current then lies above
1.05 mA, so the trimmed_current row is listed as unmet with this analysis and its four attempts. The
off-VGS row is the one kept, because it carries the technique that sets this design apart, and core
power stays well inside its 1.0 mW.
