# Trim target, attempt 2: narrow pair, larger coil and coupling capacitor

One of the recorded attempts at the trimmed_current row; the overview, the analysis of where
the limit lies and the result are in the note on core current and trim authority
(doc/failures/core_power.md).

The pair went to 28 um in four 7 um fingers. The kit's nfet_01v8 passes about 40% more current per
um in fingers of 6 um and wider than in the first cut's 1.5 um fingers, so the same loop gain at
rest needs about 30 mV less gate bias, which goes straight into the off VGS. The narrower pair
frees capacitance for a larger tank coil (20.5 nH, kt 0.3, which raises the tank resistance by a
quarter) and the coupling capacitor grew to 20 um square (0.8 pF) with a 25 kOhm gate resistor. A
smaller coupling kx of 0.21 lowers the amplitude. The replica became one 7 um finger, and the DAC
had a base of 48 units and three units per LSB.

| case | figure |
|---|---|
| tt trim (deck, the trim's own schedule) | code 0 0.970 mA to code 15 1.034 mA, nearest to 1.0 mA at code 6 (1.004 mA) |
| ff_hot trim (deck) | code 0 1.043 mA |
| ss_cold trim (deck) | code 0 still growing at the end of its window, so the trim fails; the same with a base of 56 units |
| ss_cold, bank 15, code 15 of a base of 56 units (deck) | 1.074 mA, off VGS -8 mV |

The gate network's time constant had grown to about 21 ns, so at ss the gates reached their bias
too late for code 0 to settle inside the trim's first window. The off VGS margin at ss_cold, bank
15 was also under 10 mV.
