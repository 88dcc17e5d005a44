# Trim target, attempt 3: first-cut gate network, stronger coupling

One of the recorded attempts at the trimmed_current row; the overview, the analysis of where
the limit lies and the result are in the note on core current and trim authority
(doc/failures/core_power.md).

The coupling capacitor went back to 16 um square with 20 kOhm (11 ns), and kx rose to 0.22 to win
back off VGS margin at ss_cold. The DAC had a base of 54 units and three units per LSB.

| case (bench) | figure |
|---|---|
| tt, trim | code 0 1.023 mA to code 15 1.069 mA (authority 1.045), writes code 8 at 1.019 mA |
| tt, typical | at code 8: 1.052 mA, 0.526 mW, 1363 mV, 2.4307 GHz |
| ss_cold, wake | trim code 11 (0.999 mA), off VGS 18.2 mV below zero, loop gain 2.05 to 2.38, wake 72.5 ns |
| ff_hot, wake | trim code 0 (1.080 mA), off VGS 355 mV below zero, loop gain 1.67 to 1.85, wake 61.7 ns |

Every code's current read within 0.95 to 1.05 mA at tt except the top four, but the trim wrote
code 8 because codes 4, 8 and 12 read low: the carry into a high bit moves 21 to 45 DAC gates at
once, and VBIAS had not recovered within the trim's 12.5 ns of settling. Code 8 then ran at 1.052 mA
in steady state. With two units per LSB the carry is smaller; with that step and a base of 54 units
the tt trim wrote code 0 at 1.022 mA, but code 0's loop gain at rest at tt and bank 15 was only
1.52. The base went to 62 units.
