# Gate bias

kaglo_bias mirrors IREF into a DAC of 0.5 uA pfet units that feeds a diode-connected replica of one
pair finger. The replica's node reaches VBIAS through R2, 1.5 MOhm of res_high_po, and VBIAS carries
C1 (1 pF) and the pair's gates behind their 20 kOhm resistors, so the filter's corner lies near
50 kHz. It keeps the replica's and the reference's flicker noise off the gates, where it would turn
into frequency noise (doc/failures/bias_noise.md). No DC flows in R2.

In power-down an nfet holds VBIAS at VSS and a 16 um nfet and pfet bypass R2. When PD falls, a
precharge window of 7 to 10 ns lifts VBIAS past its final value, the replica takes the overshoot
back through the bypass, and a timer, one mirror unit charging 0.5 pF, opens the bypass later.

| event after PD falls | time | source |
|---|---|---|
| precharge window ends | 7 to 10 ns | bias cell's note |
| VBIAS within 1% (bias bench, pair gates without coupling capacitors) | 25.2 to 26.8 ns | bias bench, tt, ss_cold, ff_hot |
| last code step of the production trim | 507 ns | trim schedule |
| bypass opens | 660 to 990 ns | bias bench, tt, ss_cold, ff_hot and two crossings |

The bias bench's figures come from the bias cell's schematic: `ngspice -b bias.sp` in benches/ at tt,
and the same deck by hand with the project's other corner sections.

A change of BIAS[3:0] after the bypass has opened reaches the gates with the filter's time constant
of about 3 us, so a trim after that must wait about 15 us for each code, or assert PD between codes.
When the bypass opens it leaves a step of at most 1.55 mV on VBIAS (ss_cold), about 0.4 MHz, which
the filter takes out. In the whole-macro transients VBIAS then drifts by a few millivolts per
microsecond at ngspice's default tolerances, ten times less with tight ones; signoff/pending lists
it as bias-filter-drift.
