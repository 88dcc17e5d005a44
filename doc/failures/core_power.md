# Core current and trim authority

The second cut runs the core at about 1.0 mA at tt. The pair is 28 um per side in four fingers of
7 um at L 0.15 um, with 16 um square coupling capacitors and 20 kOhm gate resistors. The tank coil
is 20.5 nH differential (halves of 7.9 nH, coupling 0.3 between them), the source coil 6 nH
differential (halves of 3 nH, uncoupled), and each tank half couples 0.27 to each source half. The
replica is one 7 um finger, a quarter of a pair device, and the trim DAC has a base of 62 units with
two units per LSB.

Every figure below is from the schematic, except in the last section, which simulates the drawn
core and tank extracted. "Bench" figures come from kaglo.bench at the named
corner. "Deck" figures come from exploration decks built with kaglo.bench's deck() and the variant's
netlists, started by an initial differential kick of 0.1 V instead of seeded noise and read over the
last 40 ns of a 100 to 260 ns run; some of them hold VBIAS with an ideal source at the value that
the bias cell gives for the named code.

## Where the first cut's power went

In the first cut at tt, code 0 (deck), the core drew 0.797 mA from VDDRF at 0.5 V, 1458 mV of
differential amplitude. The power split was:

| sink | mW |
|---|---|
| tank coil series resistance | 0.456 |
| pair channels (current times drain-source voltage) | 0.208 |
| source coil series resistance | 0.030 |
| gate resistors | 0.020 |
| varactors, bank and buffer inputs | 0.082 |
| total from VDDRF | 0.797 |

The pair works as a class-B stage. The code-0 bias sits near threshold, so each device conducts for
about half the cycle, and in that half its drain is pulled into triode against its own source, which
the coupled source coil drags below ground. About a quarter of the power goes into the channels at
the edges of the conduction window. The amplitude is set by that triode clamp, and the current
follows from the amplitude and the tank loss, which is why the bias code hardly moves it.

The off device's VGS bottoms at about VBIAS + VDDRF - V1 when the gate carries all of the drain
swing, plus a little from the source node's ringing. So the amplitude cannot fall much without the
off VGS rising above zero, and the corner that binds is ss_cold at bank 15: VBIAS is about 45 mV
higher there, VDDRF is 50 mV lower, and the tank at bank 15 has about 15% less resistance.

## Attempt 1: weaker coupling between the coils

The coupling kx between the coils went from 0.30 to 0.20 on the first-cut core, which lowers the
source swing and so the amplitude.

| case | kx | current, mA | amplitude, mV | off VGS, V |
|---|---|---|---|---|
| tt, code 0 (deck) | 0.30 | 1.579 | 1453 | -0.320 |
| tt, code 0 (deck) | 0.20 | 1.242 | 1286 | -0.112 |
| ss_cold, code 0 (deck) | 0.30 | 1.517 | 1281 | -0.140 |
| ss_cold, code 0 (deck) | 0.20 | 1.198 | 1137 | +0.031 |

The current fell by a fifth, still far above 1.0 mA, and the off VGS at ss_cold went above zero.
Lowering the amplitude alone does not reach the target: the loss had to come down as well.

## Attempt 2: narrow pair, larger coil and coupling capacitor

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

## Attempt 3: first-cut gate network, stronger coupling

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

## Where the limit lies

With 24 random settings of kt (0.15 to 0.6), the source coil halves (2 to 6 nH), ks (0 to 0.6),
kx (0.15 to 0.32) and the coupling capacitor (16 to 24 um) on the 28 um pair (decks), the off VGS
at ss_cold and bank 15 (VBIAS 0.78 V) and the tt current at the code-0 bias (0.69 V) all lay
within 30 mV of one line: off VGS = (0.94 mA - tt current) x 1 V/mA. Every 10 uA taken off the tt
current at code 0 costs about 10 mV of the off VGS margin at ss_cold, bank 15. With 20 mV kept
there, code 0 draws about 1.02 mA at tt, so the trim lands inside 0.95 to 1.05 mA but near code 0,
and the bias code moves the tt current by only 5% over its range.

## Result

With the base at 62 units and two units per LSB, the trim writes code 1 at tt. Figures from the
schematic; the trim rows are the trim's readings at 27 C, the others are at each corner's own
temperature.

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| trim code and current | 1, 1.032 mA | 14, 1.000 mA | 1, 1.090 mA | trim inside each bench |
| current at code 0 and code 15 | 1.035, 1.061 mA | 0.970, 1.001 mA | 1.092, 1.114 mA | trim |
| authority (code 15 over code 0) | 1.025 | 1.033 | 1.020 | trim |
| core current and power at the trimmed code | 1.036 mA, 0.518 mW | 1.017 mA | 1.060 mA | typical at tt, phase_noise |
| differential amplitude | 1348 mV | 1187 mV | 1513 mV | typical at tt, phase_noise |
| off VGS below zero, worst of banks 8 and 15 | 199 mV | 16.3 mV | 348 mV | wake |
| loop gain at rest, trimmed code, banks 8 and 15 | 1.75 to 1.98 | 2.11 to 2.44 | 1.91 to 2.11 | wake |
| loop gain at rest, code 0, bank 15 | 1.70 | 1.58 | 1.86 | wake |
| wake-up, worst bank | 72.9 ns | 71.7 ns | 57.8 ns | wake |
| frequency at bank 8 | 2.4327 GHz | 2.3091 GHz | 2.5594 GHz | typical at tt, phase_noise |
| least amplitude over the codes that reach the band | 1285 mV | 1169 mV | 1434 mV | tuning |
| band coverage | 100% | 100% | 100% | tuning |

The frequency at tt and bank 8 moved from 2.4386 to 2.4327 GHz, 5.9 MHz lower. The phase-noise
benches of that revision printed -120.2, -119.8 and -120.2 dBc/Hz (estimates) with Q from a 16 nH
tank and gamma from the first cut's 60 um device. With the coil's 20.5 nH and gamma of the 28 um
pair at its rest bias (1.37, 1.54 and 1.35 from .noise), the same equation gives -118.0, -117.5 and
-117.9 dBc/Hz at tt, ss_cold and ff_hot. The benches now take Q from the tank's admittance and gamma
from the pair's own size. The power-down current at ff_hot is 0.085 uA (powerdown
bench).

The current target is met at the bottom of the trim's range. The trim cannot bring tt below its
code-0 current, and each corner's trim moves the current by only 2 to 3%, because the off VGS
margin at ss_cold, bank 15 sets the amplitude. More authority needs a larger tank resistance at
bank 15 or a lower gate bias at ss, which the pair, the coils and the DAC cannot give on their own.

## Attempt 4: the drawn cells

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
