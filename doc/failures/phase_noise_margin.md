# Phase-noise margin from the pair's width

The pair is now 17.6 um per side in four 4.4 um fingers, the replica one 4.4 um finger, the trim
DAC's base 66 units, the coils' coupling kx 0.34, the gate bias filter's R2 6 MOhm (L 6400 um) with
C1 a 16 um square (about 0.5 pF), and the tank's two centring squares 3.55 um. With these the
phase-noise budget of the architecture's "Phase-noise budget" section reaches -112 dBc/Hz or better
at every corner, where the second cut reached about -110.1.

## The budget

The budget adds three terms as powers at 1 MHz, at the bank code whose frequency at the hold point
(VTUNE 0.9 V) lies nearest 2.44 GHz. For the committed design the tuning bench puts that at bank 8
at tt, bank 3 at ss_cold and bank 15 at ff_hot. The attempts below were explored at bank 8 (tt) and
bank 4 (ss_cold), the codes nearest 2.44 GHz on the second cut's tank at rest.

| term | how it is taken |
|---|---|
| equation 4 | the phase_noise bench's estimate, with gamma of one pair device at rest from .noise, with and without a gate resistance |
| gate bias FM | the gates' common-mode noise at rest at 1 MHz (.noise) times the frequency's sensitivity K to VBIAS |
| pair flicker FM | each pair device's drain noise at 1 MHz at rest over gm (Svg), two devices at K/2 each: L = 2 (K Svg / 2)^2 / (2 fm^2) |

Every figure here comes from exploration scripts that call kaglo.bench's functions (noise_sigma,
deck, simulate, run_trim, rest_bias, loop_gain, bias_noise) and are not part of the project. One
transient holds the steady state (read 110 to 160 ns, as the steady bench reads it) and the
sensitivity step of bias_sensitivity (2 uA into VBIAS up, then down), so its frequency, amplitude,
tank resistance and K come from one run. The runs are named below by corner, bank, trim code and view; a budget
row whose trim code is given was trimmed in its own run, as the benches do. The gate resistance is not yet in the simulated netlists,
so equation 4 is given twice: with the device alone, and with a series gate resistor in the device
noise deck, computed by hand for gates contacted at both ends (60 Ohm for 7 um fingers, 40 Ohm for
4.4 um fingers, 45 Ohm for 5.25 um and 35 Ohm for 3.5 um). The sums below use the second.
"Extracted" means the drawn core and tank from build/merged; "edited" means those netlists with
the pair's W, L and junction areas, the centring squares or the gate resistors changed in the text,
which keeps the old wiring, with the bias cell's sizes and the coils' kx changed in copies of their
netlists. The second cut's own figures are at trim code 4, the code that its CI trim wrote.

## What sets the sensitivity

K is -233 MHz/V at tt, bank 8, trim code 4 (extracted). Each experiment ran one transient of the
whole macro at tt, code 4, bank 8, VTUNE 0.9 V, with zero-volt sources in series with each load on
the tank nodes. The fundamental of each load's current over the tank's fundamental gives its
effective capacitance, read at VBIAS raised and lowered by 6 uA (about 23 mV).

| case | view | K, MHz/V | amplitude change, V per V | dC/dVBIAS, pair drains | through the coupling capacitors (far gates) | varactors | bank |
|---|---|---|---|---|---|---|---|
| second cut | extracted | -233.3 | 0.73 | +81.0 fF/V | +14.2 fF/V | -3.0 fF/V | 0.0 fF/V |
| second cut | schematic | -245.5 | 0.67 | +63.3 fF/V | +15.0 fF/V | -2.8 fF/V | -0.1 fF/V |
| varactors replaced by fixed 35.9 fF (their small-signal value at 0.9 V) | schematic | -349.0 | 1.10 | +88.1 fF/V | +17.3 fF/V | 0 | -0.3 fF/V |
| pair's junction areas set to zero | edited | -243.4 | 0.83 | +84.1 fF/V | +14.6 fF/V | -4.0 fF/V | -0.1 fF/V |
| pair L 0.30 um at W 28 (replica L 0.30) | edited | -303.0 | 0.95 | +87.0 fF/V | +34.5 fF/V | +1.0 fF/V | 0.0 fF/V |
| pair W 56, L 0.30 (area x4, replica W 14, L 0.30) | edited | -374.0 | 1.21 | +138.6 fF/V | +65.2 fF/V | -5.6 fF/V | -0.1 fF/V |
| pair W 21 (replica 5.25 um) | edited | -204.8 (2.490 GHz) | 0.70 | +65.2 fF/V | +10.8 fF/V | -0.2 fF/V | 0.0 fF/V |
| pair W 14 (replica 3.5 um) | edited | -150.6 (2.553 GHz) | 0.79 | +39.5 fF/V | +7.9 fF/V | +3.0 fF/V | 0.0 fF/V |

The pair carries the whole sensitivity. Its drain terminals (channel, gate-drain and drain junction)
and its gates, seen from the opposite tank node through the coupling capacitors, gain about 95 fF per
volt of VBIAS in the second cut, which is what -233 MHz/V needs on the tank's 0.4 pF a side. The
varactors' effective capacitance hardly moves: their large-signal capacitance (62 fF) lies well
above their small-signal value (36 fF), but it is already saturated in the swing. Replacing them
with a fixed capacitor raised K, because the amplitude then moved more with the bias. The
junctions are not the cause, since K stayed with their areas at zero. The Groszkowski shift,
worked from the tank voltage's own harmonics (V3/V1 1.2 to 1.5%, V5/V1 0.2 to 0.5%), is -0.024 to
-0.037% of the frequency in every case and moves by less than 1.5 MHz/V with the bias in the
extracted second cut and 6.4 MHz/V in the area-x4 case, so a loaded Q of 5.1 is not the cause
either.

The drain term follows the pair's width and not its length, while the far-gate term follows the
gate area. A longer pair at the same width lowers the flicker noise but raises K. A 4x larger gate
area raised the pair's term from 95 to 204 fF/V, so with the band re-centred K would grow about 2.1
times: the flicker FM would rise by about 0.6 dB even with a quarter of the flicker power, and the
gate bias FM by about 6.6 dB. The pair's gate area is a losing lever here. A narrower pair at minimum length lowers K in proportion,
but its rest bias rises by about 60 mV for each halving of the width at the same DAC current, which
eats the off device's VGS margin and the loop gain at rest at ss_cold, bank 15. The coils' coupling
kx buys that margin back with current: at W 14, raising kx from 0.27 to 0.38 also lowered K by about
16% at the same frequency.

## Attempt 1: the bias filter alone

R2 went from 1.5 to 6 MOhm (L 1600 to 6400 um) and C1 from a 22 um square (1 pF) to a 16 um square.
With the pair's gates at about 0.55 pF each, the gates' common mode at 1 MHz is
4kT (Rb C1^2 / 2 + 1/(R2 w^2)) / (C1 + 2 Cg)^2, whose best C1 is 1/(R2 Rb w^2 Cg), so a longer R2
wants a smaller C1. The gate-noise deck (bias_noise, tt, code 4, bank 8, extracted second-cut core)
gave, in nV/rtHz:

| R2 | C1 22 um | 16 um | 11 um |
|---|---|---|---|
| 1.5 MOhm | 9.65 | | |
| 3 MOhm | 8.02 | 7.78 | |
| 6 MOhm | 7.24 | 6.39 | 6.04 |

Halving the gate resistors to 10 kOhm gave 5.5 to 5.8 nV/rtHz at 6 MOhm, but it doubles their
load on the tank and was not taken. The transient figures do not depend on R2 or C1, because the
sensitivity step ends long before the bypass opens, so attempt 1 takes them from the second cut's
run.

| term (tt, bank 8, code 4, extracted) | second cut | attempt 1 |
|---|---|---|
| equation 4, device alone / with 60 Ohm gate resistance | -117.5 / -117.3 dBc/Hz | same |
| K | -233.3 MHz/V | same |
| gates' common mode | 9.65 nV/rtHz | 6.39 nV/rtHz |
| gate bias FM | -116.0 dBc/Hz | -119.5 dBc/Hz |
| Svg at 1 MHz | 19.9 nV/rtHz | same |
| pair flicker FM | -112.7 dBc/Hz | same |
| budget | -110.1 dBc/Hz | -110.8 dBc/Hz |

The pair's flicker FM alone sits 0.7 dB under -112, so the filter cannot reach the target.

## Attempt 2: a 14 um pair

The pair went to 14 um in four 3.5 um fingers, with the replica one 3.5 um finger, kx 0.38, the
DAC's base 68 units, the centring squares 3.7 um and the filter of attempt 1 (edited extracted
netlists).

| figure | tt, bank 8 | ss_cold, bank 15 |
|---|---|---|
| trim code, current | 0, 1.268 mA | |
| frequency, amplitude | 2.4330 GHz, 1412 mV | 2.1949 GHz, 1084 mV (code 0) |
| core current, power | 1.271 mA, 0.635 mW | 1.194 mA |
| K | -109.2 MHz/V | |
| equation 4, with 35 Ohm gate resistance | -116.4 dBc/Hz (Q 4.59, gamma 1.64) | |
| gate bias FM (6.54 nV/rtHz) | -125.9 dBc/Hz | |
| pair flicker FM (Svg 25.8 nV/rtHz) | -117.0 dBc/Hz | |
| budget | -113.4 dBc/Hz | |
| off device's VGS | | 11.5 mV above zero (code 0) |
| loop gain at rest, code 0 | | 1.443 |

The budget was met at tt, but at ss_cold and bank 15 the off device's VGS stayed above zero and
code 0's loop gain at rest fell under 1.5. The added centring capacitance lowers the tank's
resistance at bank 15, and kx lowers the loop gain a little: at W 14 and code 0 of the old base of
62 units, with the old centring, the loop gain was 1.479 at kx 0.27, 1.467 at 0.30 and 1.451 at 0.33
(loop_gain, ss_cold, bank 15). Raising the base to restore the loop gain lifts VBIAS further, and
raising kx to restore the off VGS lowers the loop gain again (1.382 at kx 0.45 and a base of 68), so
this width does not close.

## Attempt 3: a 17.6 um pair

Between the two, a 21 um pair (replica 5.25 um, kx 0.31, base 62, centring 3.4 um, edited) kept
66.2 mV of off-VGS margin at ss_cold, bank 15 and code 0, with a loop gain of 1.583, but its budget
was only -111.9 dBc/Hz at tt (code 1, K -185.3 MHz/V, flicker FM -114.2) and -112.0 at ss_cold
(bank 4, 2.4209 GHz). The pair went to 17.6 um, with kx 0.34, the base 66 units, the centring
squares 3.55 um and the filter of attempt 1. The exploration on the edited netlists (W 17.5)
gave 52.7 mV of margin at ss_cold, bank 15, code 0 (1164 mV, 1.222 mA), a loop gain of 1.578
there, and budgets of -112.8 at tt and -113.0 dBc/Hz at ss_cold.

The committed design, with the drawn core and tank redrawn and extracted (`make netlist layout
merged`), gave:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| bank nearest 2.44 GHz at VTUNE 0.9 V (tuning bench) | 8 | 3 (2.4595 GHz; bank 4 2.4200 GHz) | 15 (2.4422 GHz) |
| trim code and current at 27 C | 2, 1.242 mA | 0, 1.135 mA | 4, 1.320 mA |
| frequency, amplitude | 2.4358 GHz, 1466 mV | 2.4600 GHz, 1311 mV | 2.4426 GHz, 1598 mV |
| core current and power | 1.249 mA, 0.624 mW | 1.072 mA, 0.482 mW | 1.350 mA, 0.742 mW |
| loaded Q, gamma with 40 Ohm gate resistance | 4.85, 1.63 | 5.09, 1.71 | 4.77, 1.54 |
| K | -139.6 MHz/V | -131.0 MHz/V | -132.4 MHz/V |
| equation 4, device alone / with gate resistance | -117.0 / -116.9 dBc/Hz | -116.4 / -116.3 dBc/Hz | -117.3 / -117.2 dBc/Hz |
| gates' common mode, gate bias FM | 6.49 nV/rtHz, -123.9 dBc/Hz | 5.99 nV/rtHz, -125.1 dBc/Hz | 7.36 nV/rtHz, -123.2 dBc/Hz |
| Svg, pair flicker FM | 22.7 nV/rtHz, -116.0 dBc/Hz | 21.6 nV/rtHz, -117.0 dBc/Hz | 23.7 nV/rtHz, -116.1 dBc/Hz |
| budget | -113.1 dBc/Hz | -113.3 dBc/Hz | -113.2 dBc/Hz |

At ss_cold, bank 4 gave 2.4205 GHz, K -134.5 MHz/V, equation 4 -116.3 dBc/Hz with the gate
resistance, gate bias FM -124.9, pair flicker FM -116.8 and a budget of -113.2 dBc/Hz. At ff_hot,
bank 14 gave 2.4525 GHz and -113.1 dBc/Hz.

The locked rows that the change could move, from `signoff sim signoff/kaglo.toml BENCH --corner
CORNER` on the committed design (core and tank extracted, bias, buffer and dummy as schematics):

| bench, corner | figures |
|---|---|
| wake, ss_cold | trim code 0 (1.135 mA); wake-up 80.8 ns at bank 8 and 89.2 ns at bank 15; off device's VGS 58.4 mV below zero; loop gain at rest 1.58 (bank 15) to 1.84 (bank 8), code 0 at bank 15 1.58; duty 48.40 to 48.59%; output swing 96.79% |
| wake, tt | trim code 2 (1.242 mA); wake-up 65.5 ns at bank 8 and 72.2 ns at bank 15; off device's VGS 258 mV below zero; loop gain at rest 1.75 to 1.99, code 0 at bank 15 1.68; duty 50.17 to 50.25%; output swing 99.78% |
| wake, ff_hot | trim code 4 (1.320 mA); wake-up 54.6 ns at bank 8 and 59.4 ns at bank 15; off device's VGS 416 mV below zero; loop gain at rest 1.85 to 2.05, code 0 at bank 15 1.70; duty 50.27 to 50.28%; output swing 99.36% |
| tuning, ff_hot | coverage 100%; 59.0 MHz below 2.400 GHz, 293.7 MHz above 2.4835 GHz; span less step 45.7 MHz; switch voltage 1.831 V; least amplitude 1538 mV |
| tuning, ss_cold | coverage 100%; 303.4 MHz below 2.400 GHz, 97.3 MHz above 2.4835 GHz; span less step 40.9 MHz; switch voltage 1.741 V; least amplitude 1197 mV |

`signoff run signoff/kaglo_core.toml` and `signoff run signoff/kaglo_tank.toml` passed: no DRC
violation and an LVS match in each cell (the drawn pair extracts at W 17.6 um), core_amplitude
1135 mV at ss_cold (1572 mV at tt), tank_coverage 100% and rail_recovery 99.997% at ss_cold. The
core's area fell from 2026 to 1854 um^2 and the tank's rose from 7293 to 7327 um^2. Inside the core
bench, code 0's loop gain at rest at bank 15 and VTUNE 1.5 V is 1.455 at ss_cold, which no row
judges. `signoff sim signoff/kaglo.toml powerdown --corner ff_hot` gave 1.13 and 1.21 uA at banks 0
and 15.

The bias bench (benches/bias.sp, by hand with the committed cell, its gate network's pair set to
17.6 um, and the project's corner sections) gave:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VBIAS at code 0 and code 15 | 742.8, 767.9 mV | 789.3, 813.1 mV | 681.1, 707.9 mV |
| VBIAS within 1% after PD release (settle_ns) | 26.4 ns | 20.5 ns | 25.6 ns |
| bypass opens after PD release | 809 ns | 873 ns | 770 ns |
| largest VBIAS step when it opens | 0.84 mV | 1.77 mV | 2.72 mV |

With the smaller C1 the bypass leaves a larger step, at most 2.72 mV, but the smaller K turns it into
about 0.36 MHz, as before, and the filter takes it out.

The filter's time constant is now about 10 us instead of 3 us, so a trim after the bypass has
opened must wait about 50 us for each code, or assert PD between codes. The core draws more
current for the stronger coupling, 0.624 mW at tt and bank 8 against 0.554 mW before, inside the
specification's 1.0 mW, and the trimmed current at tt (1.242 mA at code 2), already over 1.05 mA,
moves further from it.


## What was not run

The typical, model, cal, buffer and buffer_loop benches were not rerun, nor tuning at tt; the frequency at tt and bank 8 moved from 2.4339 to 2.4358 GHz, so the model's
tables and the band-select search are expected to move little, but that is not shown. No figure
here holds the computed gate resistance in the transient or loop-gain runs, only in the device
noise deck for equation 4, and no figure holds the varactors' channel resistance. The budget's
terms come from exploration scripts, not from the phase_noise bench. benches/bias.sp still models
the pair's gates as 28 um devices, and the figures above come from a copy with 17.6 um devices.

The phase_noise bench of the CI run of revision 65d0499, with the computed gate and varactor
resistances in every netlist, chose banks 7, 3 and 14 at tt, ss_cold and ff_hot (2.4569, 2.4458 and
2.4394 GHz) and printed budgets of -113.0, -113.1 and -112.9 dBc/Hz. The gate resistance lowers the
frequency a little, which moved the nearest code at tt and ff_hot by one from the runs above.
