# Buffer duty cycle at ss_cold

The buffer is two AC-coupled resistive-feedback inverters in series, on a supply switched by the header M5. C1 couples the tank node into the first inverter (M1, M2), and R1 holds that inverter's gate at its own trip point. C2 couples the first inverter's output into the output inverter (M3, M4), and R2 holds the output gate at the output inverter's own trip point. The average of OUT is therefore that trip point, whatever offsets lie ahead of C2. Both pfets are pfet_01v8_lvt. In power-down M5 opens and M6 holds OUT low. After PD falls a timer in the same cell holds OUT low until the tank's swing is there (the note "OUT while the core starts").

| device | kind | size | purpose |
|---|---|---|---|
| C1 | cap_mim_m3_1 | 6 x 6 um, about 75 fF | couples the tank node, keeps 0.87 of its swing at the gate |
| R1 | res_high_po | 0.35 x 100 um, about 100 kOhm | holds the gate at the first inverter's trip point |
| M1 | nfet_01v8 | 2 / 0.15 um | first inverter, small to keep the Miller loss on the tank low |
| M2 | pfet_01v8_lvt | 3.4 / 0.35 um | first inverter |
| C2 | cap_mim_m3_1 | 6 x 6 um, about 75 fF | couples the first inverter's output to the output gate |
| R2 | res_high_po | 0.35 x 200 um, about 200 kOhm | holds the output gate at the output inverter's trip point |
| M3 | nfet_01v8 | 3 / 0.15 um | output inverter, drives the prescaler input and its wire |
| M4 | pfet_01v8_lvt | 5 / 0.35 um, 2 fingers | output inverter, trip point near VDD/2 at ss_cold |
| M5 | pfet_01v8 | 24 / 0.18 um, 4 fingers | header, opened by PD |
| M6 | nfet_01v8 | 0.42 / 0.15 um | holds OUT low in power-down |

This note records two failures of earlier versions, their causes and their fixes. Every figure below is from the schematic, from hand runs of the buffer and buffer loop benches with the kit's corner models. Mismatch runs use the kit's tt_mm, ss_mm and ff_mm corners, each with its corner's resistors and capacitors, and seeds 1 to 30.

## First failure: nominal duty cycle at ss_cold

The first version was an AC-coupled resistive-feedback inverter (C1 8 x 8 um, R1, M1 4 um, M2 10 um) followed by a plain inverter (M3, M4), with pfet_01v8 throughout. R1 kept the average of the first inverter's output equal to its gate bias, so that stage stayed centred at any input amplitude. The second inverter had no such loop. Where its output did not swing rail to rail, the centre of OUT was set by its rest point and by how much the nfet gains on the pfet at large swing.

### Failure

In the first sizing the second inverter had nearly the first one's ratio (M3 3 um and M4 7.2 um, against 4 and 10 um). The buffer bench drives IN with 125 and 550 mV peak, each alone and with a second harmonic (H2) of 15% in phase and in antiphase with the fundamental's peaks. It gave these duty cycles on the schematic, in percent:

| corner | 125 mV | 125 mV, H2 in phase | 125 mV, H2 in antiphase | 550 mV | 550 mV, H2 in phase | 550 mV, H2 in antiphase |
|---|---|---|---|---|---|---|
| tt | 48.3 | 47.7 | 48.8 | 50.7 | 49.4 | 52.0 |
| ss_cold | 38.9 | 43.0 | 35.0 | 51.2 | 51.7 | 50.7 |
| ff_hot | 49.0 | 46.8 | 51.2 | 50.0 | 48.1 | 52.0 |

Two of the ss_cold cases at 125 mV miss the specification's 40 to 60% (Binding rows).

### Cause

At ss, 1.62 V and 0 C both inverters sit near threshold at their trip points. The buffer drew 27 uA at rest there, against 184 uA at tt. At 2.44 GHz the small-signal gain of the first inverter fell to 1.7 and that of the second to 1.4, so with 125 mV at IN the output swung only 0.29 to 1.03 V. At rest OUT sat at 0.85 V, and under drive its average fell to 0.67 V because the nfet's current rises faster with swing than the pfet's. That centre lay 0.14 V below VDD/2, which took the duty cycle under 40%. At tt and ff_hot OUT swings rail to rail, so its centre hardly matters there.

### Fix

M4 was widened to 8.8 um. Its rest point rose to 0.90 V, and under drive at ss_cold the average of OUT landed at 0.80 V, against 0.81 V for VDD/2. The rail-to-rail corners moved by under 2 points.

| corner | 125 mV | 125 mV, H2 in phase | 125 mV, H2 in antiphase | 550 mV | 550 mV, H2 in phase | 550 mV, H2 in antiphase |
|---|---|---|---|---|---|---|
| tt | 50.0 | 49.5 | 50.5 | 51.7 | 50.4 | 52.9 |
| ss_cold | 50.4 | 54.3 | 46.4 | 52.4 | 53.1 | 51.7 |
| ff_hot | 50.7 | 48.5 | 52.8 | 50.9 | 49.0 | 52.8 |

This fix recentred the nominal ss_cold case but left its low gain. Over seeds 1 to 8 at ss_cold the 125 mV cases already spread from 37.6 to 72.2%. The rows then judged mismatch at typical only, where 30 seeds gave 48.7 to 53.2%.

## Second failure: duty cycle under mismatch at ss_cold

### Failure

The duty_cycle_mismatch row is judged at every corner. With the first fix in place (R1 by then 100 kOhm), 30 seeds at ss_cold gave 23.7 to 74.4% in the 125 mV cases, and 19 of those 90 values missed 40 to 60%. The 550 mV cases stayed within 50.3 to 52.6%.

The same cell also loaded the tank more than planned. At tt and 2.44 GHz its input took 109 uS and 16.7 fF.

### Cause

The second inverter was DC-coupled to the first, so its input sat at the first inverter's trip point. A mismatch between the two trip points is a DC offset at the second inverter's input. At ss_cold that inverter gained 14.7 at DC but only 1.4 at 2.44 GHz, so the offset moved the centre of OUT ten times more than it moved the signal's crossings. Seed 5 shows it. The first inverter's output centre moved only 4 mV from the nominal case, yet the average of OUT fell from 0.81 to 0.67 V against a swing of plus or minus 0.33 V, and the 125 mV case gave 37.6%.

Both the low gain and a low trip point at ss_cold come from the pfet_01v8. Its threshold is the larger of the two at ss and 0 C, so at the trip point both devices carry little current, and the trip point stays under VDD/2 whatever the ratio (0.466 to 0.486 of VDD for ratios of 2 to 8). A self-biased inverter with a 4 um nfet at L 0.15 um shows it:

| pfet | ratio | trip point / VDD at tt | ss_cold | ff_hot | current at tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| pfet_01v8, L 0.15 um | 2.5 | 0.483 | 0.469 | 0.497 | 123 uA | 16 uA | 351 uA |
| pfet_01v8_lvt, L 0.35 um | 1.5 | 0.499 | 0.519 | 0.481 | 156 uA | 56 uA | 299 uA |

The input loss was mostly Miller loss. The first inverter's gain at 2.44 GHz (5.2 at tt) lags by about 65 degrees, so its gate-drain capacitance draws a real current from the gate, and R1 adds its own share.

### Fix

The output inverter got its own coupling capacitor C2 and feedback resistor R2. Offsets ahead of C2 no longer reach OUT, and the average of OUT is held at the output inverter's own trip point. That trip point spreads by 5.5 mV (one sigma) under mismatch at ss_cold.

Both pfets became pfet_01v8_lvt at L 0.35 um. At ss_cold this raises the current at the trip point about three and a half times for a similar current at tt, so the gain at 2.44 GHz rises (1.6 for the first inverter and 2.2 for the output inverter). It also moves the output inverter's trip point to 0.82 V at ss_cold, against 0.81 V for VDD/2. OUT now swings plus or minus 0.32 V around that point at ss_cold with 125 mV in.

The first inverter was shrunk to M1 2 um and M2 3.4 um, and C1 to 6 x 6 um, to cut the Miller loss. At tt the input now takes 42 uS and 9.5 fF.

R2 is 200 kOhm. With 100 kOhm the output stage's input loaded the first inverter's output near the first loop's crossover, and the first loop's phase margin at ss_cold was 59.7 degrees. Half of R2's own capacitance sits at OUT, so a longer R2 also cuts the swing (plus or minus 0.40 V at ss_cold with 100 kOhm, 0.32 V with 200 kOhm).

The buffer bench changed in two ways. Its sources now start from the tank node's rest level, because a source starting at its peak left a step of up to 0.63 V on C1 that had not recovered by the end of the 30 ns run (2 points of duty cycle at ss_cold and 550 mV). It also runs 50 ns, because under a 550 mV input the gate biases move from rest by rectification with a time constant of about 10 ns at ss_cold. The bench also prints the input admittance at 2.44 GHz from a copy of the cell at rest, and the loop bench prints both loops.

### Results

Duty cycle in percent, nominal devices:

| corner | 125 mV | 125 mV, H2 in phase | 125 mV, H2 in antiphase | 550 mV | 550 mV, H2 in phase | 550 mV, H2 in antiphase |
|---|---|---|---|---|---|---|
| tt | 49.0 | 49.4 | 48.7 | 49.4 | 49.6 | 49.2 |
| ss_cold | 51.4 | 52.2 | 50.5 | 48.5 | 49.4 | 47.5 |
| ff_hot | 48.7 | 48.5 | 48.9 | 49.2 | 48.8 | 49.6 |

Duty cycle under mismatch, 30 seeds and 180 values at each corner:

| corner | least | greatest | worst value | values outside 40 to 60% |
|---|---|---|---|---|
| tt | 48.2 | 50.2 | 48.2, seed 27, 125 mV with H2 in antiphase | 0 |
| ss_cold | 46.9 | 54.1 | 54.1, seed 1, 125 mV with H2 in phase | 0 |
| ff_hot | 48.2 | 50.0 | 48.2, seed 15, 125 mV with H2 in phase | 0 |

The loop bench gives these margins. Each margin is the worst over every unity crossing, and the unity-gain frequency is the highest at which the loop gain falls through one. The output loop's gain stays near unity between about 100 and 500 MHz at ss_cold and crosses it three times there.

| corner | first loop margin | first loop unity gain | output loop margin | output loop unity gain | output loop crossings |
|---|---|---|---|---|---|
| tt | 78.3 deg | 141 MHz | 110.4 deg | 95 MHz | 1 |
| ss_cold | 70.2 deg | 98 MHz | 101.6 deg | 427 MHz | 3 |
| ff_hot | 84.9 deg | 170 MHz | 109.6 deg | 105 MHz | 1 |

Input load, power and power-down current:

| corner | input conductance at 2.44 GHz | input capacitance | power, 125 mV | power, 550 mV | power-down current |
|---|---|---|---|---|---|
| tt | 42.4 uS | 9.5 fF | 0.36 mW | 0.36 mW | 0.01 nA |
| ss_cold | 24.7 uS | 9.1 fF | 0.13 mW | 0.25 mW | 0.007 nA |
| ff_hot | 52.8 uS | 9.7 fF | 0.67 mW | 0.54 mW | 1.0 nA |

Under mismatch the input conductance at tt stayed within 41.5 to 43.5 uS and the power within 0.35 to 0.37 mW.

Wake-up at ss_cold, with the input already swinging when PD is released. Each time is from PD release to the last sample more than 10 mV from the final bias (20 mV for the average of OUT).

| input | gate | output gate | average of OUT |
|---|---|---|---|
| 125 mV | 12 ns | 18 ns | 24 ns |
| 550 mV | 7 ns | 37 ns | 35 ns |

The crossings that the specification's ranges allow, nominal devices:

| case | duty cycle, six cases | first loop margin | output loop margin |
|---|---|---|---|
| ss, 0 C, VDD 1.98 V, res/cap high | 47.0 to 48.9 | 77.0 deg | 113.0 deg, 3 crossings |
| ff, 70 C, VDD 1.62 V, res/cap low | 50.2 to 51.2 | 80.8 deg | 108.3 deg |
| ff, 70 C, VDD 1.62 V, res/cap high | 49.9 to 51.3 | 82.5 deg | 108.9 deg |
| ss, 0 C, VDD 1.62 V, res/cap low | 47.9 to 51.9 | 69.1 deg | 99.8 deg, 3 crossings |

## Remaining weaknesses

- The first loop has the smallest margin, 69 to 70 degrees at ss and 0 C.
- With a 550 mV input present from release, the output gate takes 37 ns to settle at ss_cold, because R2 and C2 slew the bias once OUT swings rail to rail. With 125 mV it takes 18 ns.
- The buffer draws 0.67 mW at ff_hot.
- The whole-macro benches have not been rerun with this cell. Its input capacitance at tt fell from 16.7 to 9.5 fF per side, which raises the tank frequency slightly. The dummy on the far tank node is the same cell, so the tank stays balanced.
