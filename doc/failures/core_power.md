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

Recorded in doc/failures/trim_attempt_1_coupling.md.

## Attempt 2: narrow pair, larger coil and coupling capacitor

Recorded in doc/failures/trim_attempt_2_narrow_pair.md.

## Attempt 3: first-cut gate network, stronger coupling

Recorded in doc/failures/trim_attempt_3_gate_network.md.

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

Recorded in doc/failures/trim_attempt_4_drawn_cells.md.

## After the phase-noise margin

The phase-noise margin narrowed the pair to 17.6 um and raised the coupling between the coils to
0.34 to keep the off device's VGS below zero at the pair's higher rest bias
(doc/failures/phase_noise_margin.md). The tt trim then reads 1.29 mA at code 8, further from the
row, so the row stays out of reach with the four attempts above as its records. Core power, 0.66 mW
at tt, still meets its row.
