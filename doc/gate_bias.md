# Gate bias

kaglo_bias mirrors IREF into a DAC of 0.5 uA pfet units (a base of 66 units and two units per code step)
that feeds a diode-connected replica of one pair finger, 4.4 um at L 0.15 um. The replica's node reaches
VBIAS through R2, 6 MOhm of res_high_po, and VBIAS carries C1 (a 16 um MIM square, about 0.5 pF) and the
pair's gates behind their 20 kOhm resistors, about 1.1 pF through the coupling capacitors, so the
filter's corner lies near 16 kHz and its time constant near 10 us. It keeps the replica's and the
reference's flicker noise off the gates, where it would turn into frequency noise
(doc/failures/bias_noise.md). No DC flows in R2.

The filter's values follow from the gates' common-mode noise at 1 MHz, which is R2's thermal noise into
C1 and the gates plus the gate resistors' noise shared through C1. A longer R2 wants a smaller C1, and
6 MOhm with 0.5 pF gave 6.4 nV/rtHz against 9.7 nV/rtHz for 1.5 MOhm with 1 pF (doc/failures/phase_noise_margin.md,
attempt 1).

In power-down an nfet holds VBIAS at VSS and a 16 um nfet and pfet bypass R2. When PD falls, a
precharge window of 7 to 10 ns lifts VBIAS past its final value, the replica takes the overshoot
back through the bypass, and a timer, one mirror unit charging 0.5 pF, opens the bypass later.

| event after PD falls | time | source |
|---|---|---|
| precharge window ends | 7 to 10 ns | bias cell's note |
| VBIAS within 1% (bias bench, pair gates without coupling capacitors) | 27.3 ns at tt; 20.5 and 25.6 ns at ss_cold and ff_hot | bias bench |
| end of the longest hold of a code in the trim or its check | 602 ns | TRIM_HOLDS and CHECK_HOLDS in kaglo/bench.py |
| bypass opens | 809 ns at tt; 873 and 770 ns at ss_cold and ff_hot | bias bench |

The bias bench's figures come from the bias cell's schematic with a 17.6 um pair behind the gate
resistors: `ngspice -b bias.sp` in benches/ at tt, and at ss_cold and ff_hot the same deck by hand with
the project's other corner sections. At tt it also printed VBIAS of 742.8 mV at code 0 and 767.9 mV at
code 15, 58.2 uA from VDD and a step of 0.89 mV when the bypass opens.

A change of BIAS[3:0] after the bypass has opened reaches the gates with the filter's time constant
of about 10 us, so the production trim releases PD afresh for each code that it reads and reads it
before the bypass opens.
When the bypass opens it leaves a step of at most 2.72 mV on VBIAS (ff_hot), about 0.36 MHz at the
frequency's sensitivity of about -135 MHz/V, which the filter takes out. In whole-macro transients
with the earlier 1.5 MOhm filter VBIAS drifted by a few millivolts per microsecond after the bypass
opened at ngspice's default tolerances, ten times less with tight ones; signoff/pending lists it as
bias-filter-drift.
