# OUT while the core starts

The buffer now holds OUT low from the fall of PD until a timer inside the buffer runs out, which
happens after the tank's swing has grown to half of its final value at every corner. Until then the
output inverter's gate is held at the buffer's supply and an nfet holds OUT at ground, so the
prescaler sees neither an edge nor a level near VDD/2.

## Fault

After PD fell, OUT rose close to VDD about 5 ns later, fell back about 12 ns after that and then
rested near VDD/2 until the tank's swing arrived (datasheet, "Wake-up"). A prescaler counts the
first pulse, and its CMOS input draws crossover current while OUT waits near VDD/2. OUT also
crossed VDD/2 many more times before the swing was there. The wake bench's runs with the computed
series resistances and the earlier buffer gave:

| corner | bank | tank swing at half of final | crossings of VDD/2 by OUT before then | OUT while waiting (10 ns to that time) |
|---|---|---|---|---|
| tt | 8 | 65.6 ns | 53 | 0.01 to 1.77 V, mean 0.98 V |
| tt | 15 | 70.6 ns | 53 | 0.02 to 1.77 V, mean 0.97 V |
| ss_cold | 8 | 85.2 ns | 36 | 0.55 to 1.60 V, mean 0.95 V |
| ss_cold | 15 | 95.6 ns | 41 | 0.48 to 1.60 V, mean 0.93 V |
| ff_hot | 8 | 56.9 ns | 43 | 0.03 to 1.88 V, mean 0.98 V |
| ff_hot | 15 | 62.3 ns | 43 | 0.03 to 1.87 V, mean 0.98 V |

The figures are read from v(out) and the tank nodes in the run folders of `signoff sim
signoff/kaglo.toml wake --corner C` (drawn core and tank extracted, the buffer as schematic). The
tank's envelope is the largest differential magnitude in each window of one period, its final value
is the mean over the last 50 ns, and a crossing is any change of OUT's side of VDD/2.

## Cause

In power-down the supply behind the header M5 collapses and R2 holds the output gate at OUT, which
M6 holds at ground. When PD falls the supply returns within about 0.1 ns, and the output inverter
drives OUT high from a gate at ground until R2 and the first stage's step through C2 bring the gate
up. Both inverters then settle at their trip points through R1 and R2, so OUT rests at the output
inverter's trip point near VDD/2. The two inverters have enough gain to turn the tank's start-up
swing into crossings of VDD/2 while it is still a few millivolts, tens of nanoseconds before the
swing reaches half of its final value. The tank grows from 10% to 50% of its final swing in about
2 ns, so no threshold on the swing alone could wait for half of it at every corner, and a detector
on the tank node would load it and need a copy in the dummy.

## Fix

A timer starts when PD falls and ends the hold.

| device | kind | size | purpose |
|---|---|---|---|
| R3 | res_high_po | 0.35 x 250 um, about 235 kOhm | charges the timer node from the buffer's supply, so nothing flows in power-down |
| C3 | cap_mim_m3_1 | 20 x 20 um, about 0.8 pF | timer capacitor |
| M7 | nfet_01v8 | 2 / 0.15 um | empties C3 within 3 ns of PD |
| M8, M9 | pfet_01v8 0.84 / 0.15, nfet_01v8 0.42 / 0.15 um | inverter on VDD | hold, high in power-down and until C3 reaches its trip point |
| M10, M11 | pfet_01v8 0.84 / 0.15, nfet_01v8 0.42 / 0.15 um | inverter on VDD | ready, the inverse of hold |
| M12 | pfet_01v8 | 0.84 / 0.15 um | holds the output gate at the buffer's supply while ready is low, so M4 is off |
| M13 | nfet_01v8 | 1 / 0.15 um | holds OUT at ground while hold is high, through the supply's return |

M6 keeps its gate on PD, so OUT is held low in power-down from the first instant as before. When
the hold ends, M12 lets go of the output gate, which R2 brings down to the trip point with a time
constant of about 20 ns while C2 already carries the first stage's swing, so OUT starts with short
high pulses and reaches its settled duty cycle within about 50 ns. R3 and C3 both take the kit's
high corner at ss_cold, where the core starts slowest, and its low corner at ff_hot.

The buffer bench and the buffer loop bench start with PD low, so their operating point has C3
charged and the hold ended, and they see the buffer as it runs.

## Results

The wake bench with the new buffer, read the same way as above:

| corner | bank | tank swing at half of final | crossings of VDD/2 by OUT before then | OUT while waiting (10 ns to that time) | highest OUT from PD to that time | first crossing |
|---|---|---|---|---|---|---|
| tt | 8 | 65.6 ns | 0 | -0.007 to 0.025 V | 0.145 V | 112.8 ns |
| tt | 15 | 70.6 ns | 0 | -0.005 to 0.022 V | 0.145 V | 112.7 ns |
| ss_cold | 8 | 79.0 ns | 0 | -0.004 to 0.007 V | 0.147 V | 143.9 ns |
| ss_cold | 15 | 83.5 ns | 0 | -0.001 to 0.004 V | 0.147 V | 143.2 ns |
| ff_hot | 8 | 56.9 ns | 0 | -0.007 to 0.035 V | 0.126 V | 89.7 ns |
| ff_hot | 15 | 62.3 ns | 0 | -0.007 to 0.036 V | 0.126 V | 89.6 ns |

The highest OUT comes from the 0.1 ns in which the supply returns, when the output gate lags the
supply and M4 conducts for about 50 ps against M6 and M13.

The rows that the buffer bears on, each from `signoff sim signoff/kaglo.toml BENCH --corner C` in
this worktree (the buffer as schematic, the drawn cells extracted with the computed resistances):

| row | limit | before | after | run |
|---|---|---|---|---|
| output_swing | at least 90% | 99.73% tt, 96.82% ss_cold, 99.24% ff_hot | 99.27% tt, 96.05% ss_cold, 98.93% ff_hot | wake |
| wake_up | at most 200 ns | 69.35 ns tt, 94.42 ns ss_cold, 61.15 ns ff_hot | 69.27 ns tt, 82.6 ns ss_cold, 61.01 ns ff_hot | wake |
| wake_duty_cycle | 40 to 60% | 50.23 to 50.27% tt, 48.49 to 48.8% ss_cold, 50.29 to 50.44% ff_hot | 50.12 to 50.15% tt, 48.3 to 48.62% ss_cold, 50.21 to 50.36% ff_hot | wake |
| duty_cycle | 40 to 60% | 48.40 to 52.21% ss_cold (datasheet) | 48.18 to 52.29% ss_cold, 48.52 to 49.84% tt | buffer |
| duty_cycle_mismatch | 40 to 60%, 30 seeds | 48.2% worst at tt (datasheet) | 48.12 to 50.09% at tt (`--samples 30`), 47.84 to 53.44% at ss_cold | buffer |
| buffer_stability | at least 60 deg | 70.2 deg ss_cold (datasheet) | 70.3 deg ss_cold, 78.4 deg tt | buffer_loop |
| powerdown_current | at most 2 uA | 1.13, 1.21 uA ff_hot (datasheet) | 1.15, 1.23 uA ff_hot | powerdown |

The "before" wake figures are the same bench with the earlier buffer and the computed resistances;
the others are the datasheet's, from the CI run of revision cd4c994. At ss_cold the trim chose code 8 with the new buffer and code 1
with the earlier one: its codes lie within 2.8% of each other, all above 1.05 mA, and the faster
wake-up follows the higher code. The buffer bench also gave an input conductance of 42.1 uS and
capacitance of 9.48 fF at tt, against 42.6 uS and 9.52 fF with the earlier buffer in a hand AC run.

The dummy is unchanged, since the buffer's input stage is. A hand AC run of the buffer and the
dummy at their rest points gave 42.2 and 30.4 uS at tt, 24.4 and 17.1 uS at ss_cold and 52.9 and
47.1 uS at ff_hot, with 9.48 and 8.85 fF, 9.09 and 9.10 fF and 9.62 and 8.35 fF. That difference
was there before this change. While the hold lasts, the buffer's input takes 39.4 uS and 9.77 fF at
tt, since C2 then ends on the held output gate.

Hold times of the buffer alone (a hand deck with the buffer, its prescaler load and an input at
the tank's rest level, PD falling at 2 ns, at the kit's corner sections): the hold ends 108.3 ns
after PD at tt, 135.4 ns at ss_cold and 85.6 ns at ff_hot. The slowest start-ups that the core's own
bench reports, bias code 0, bank 15 and VTUNE 1.5 V (`signoff run signoff/kaglo_core.toml`), settle
89.3, 117.3 and 76.8 ns after PD, so the hold outlasts them by 19, 18 and 9 ns. After a PD pulse of
3 ns the next hold lasts 108 ns at tt.

## Sized for slow devices with low passives

The first hold used 192 um of R3. An independent review ran the buffer alone with slow devices and the
kit's low resistor and capacitor corners (a crossing that the sign-off corners do not hold): the hold
ended 82.8 ns after PD at 0 C and 90.2 ns at 70 C (the deck below), before the tank's swing reaches half of its final
value with slow devices (80.5 and 87.5 ns at ss_cold in the wake bench, later at bias code 0 and VTUNE
1.5 V), and OUT then rested near VDD/2 and crossed it. R3 is now 250 um. The same deck of the buffer
alone gave these hold times:

| corner of devices and passives | 192 um | 250 um |
|---|---|---|
| tt, nominal passives, 27 C, 1.8 V | 108.3 ns | 143.6 ns |
| ss, high passives, 0 C, 1.62 V (ss_cold) | 138.1 ns | 178.6 ns |
| ff, low passives, 70 C, 1.98 V (ff_hot) | 88.0 ns | 114.0 ns |
| ss, low passives, 0 C, 1.62 V | 82.8 ns | 106.6 ns |

The hold still tracks the resistor and the capacitor and not the core, so it is longest at ss_cold,
where OUT now starts about 196 ns after PD. The wake bench runs to 320 ns so that its last 50 ns, where
it reads OUT's swing and duty cycle, lie clear of the hold and of the duty cycle's settling after it.
A hold released by the swing itself would end sooner at every corner; it is listed in signoff/pending.

## Cost

OUT's first crossing now comes 88 to 142 ns after PD (the hold ends 86 to 135 ns after PD), 27 to
64 ns after the tank has settled in the wake bench's runs. That is inside the specification's wake-up of 200 ns, and at tt and ss_cold later than its
stretch of 100 ns. Both rows are timed on the tank, so neither moves. C3 takes 400 um^2 of MIM. The
crossings of the supply and temperature ranges and mismatch of the timer were not run.
