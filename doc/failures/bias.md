# Gate bias wake-up, DAC headroom and power-down leakage

The gate bias cell (kaglo_bias) mirrors IREF through a 20-unit pfet diode into a binary DAC of pfet units, which feeds a diode-connected replica of the pair with 1 pF of MIM on VBIAS. All figures below come from the schematic in hand runs of the bias bench (benches/bias.sp), or from earlier versions of the cell in the same bench.

## VBIAS took over 100 ns to settle

With only the DAC to charge it, VBIAS came within 1% of its final value 109 ns after PD fell at tt and 118 ns at ss_cold, against the 30 ns that the wake-up budget of the KAGLO architecture (Budgets) gives the bias node. With the base at 10 units it took 178 ns at tt.

The DAC current is the only charge path, so the node slews at 9 uA into 1 pF and then settles with the replica's own time constant. The mirror node starts about 0.3 V below VDD in power-down and reaches its operating point in about 10 ns, so it is not the limit.

A timed precharge was added. R1 and C2 set a window of 7 ns at tt and 10 ns at ss_cold, during which M24 and M25 charge VBIAS hard. The replica clamps the overshoot and then takes it out, so the final value is still set by the DAC and the replica alone. Because the precharge is sized to overshoot at every corner, the result depends little on the pfets' strength or on the window. A capacitor that stepped the mirror node down when PD fell was also tried and gained nothing once the precharge was in.

| case | without precharge | with precharge |
|---|---|---|
| tt | 109 ns | 25.1 ns |
| ss_cold | 118 ns | 25.4 ns |

## DAC switches ran out of gate drive at 1.62 V

In an earlier version each DAC segment had an nfet switch in series with its output, gated by its BIAS bit. At ss, 1.62 V and 0 C the switch sees only about 0.9 V of gate drive over its source at VBIAS, close to its threshold with body effect. With 0.5 um switches the code 0 current fell to 2.7 uA against 4.8 uA. With 6 um switches the static current was right, but after the precharge overshoot the base segment's drain rose to VDD and took about 30 ns to recover.

Each bit now switches the gates of its units between the mirror node and VDD (M8 to M15), and every unit drain sits on VBIAS. The units keep at least 0.7 V above their saturation voltage at 1.62 V, ss and 0 C, at every code.

## Short pfets leaked in power-down

The first inverters and precharge pfets had L 0.15 um. At ff and 70 C such a pfet leaks about 29 nA per um with its gate off, and the three inverters with a low output and one precharge pfet drew 116 nA in power-down, against 0.2 uA for the whole cell. With L 0.25 um the leakage falls under 1 pA per um, and the cell draws 0.15 nA at ff_hot.

## Remaining weakness

The bench loads VBIAS with the two 20 kOhm gate resistors and the pair gates, without the core's coupling capacitors, whose charge the same budget counts in the gate network's 40 ns. With those capacitors added to the same bench, VBIAS settles in 12 to 48 ns over the corners and crossings, the worst case being ss_cold with high resistors and capacitors. The pair gates come within 5% in 8 to 31 ns and within 1% in 14 to 60 ns. During the window VBIAS overshoots to between 1.0 and 1.17 V for a few nanoseconds, and VDD draws up to 0.63 mA.

Those figures were taken with 0.3 pF coupling capacitors. The second cut's core has 16 um square capacitors of about 0.53 pF, so they understate the gate network's settling. The bias bench was not rerun with them. The whole-macro wake bench, which has the real core, is the run that covers it.

A regulated precharge that used the replica itself as the detector was also simulated. It reached 21 to 30 ns at the nominal corners with the coupling capacitors, but spread to 50 to 70 ns without them and under mismatch, so it was dropped.
