# Off device's VGS stayed above zero with an uncoupled source coil

## What was seen

The first core used a centre-tapped source coil on its own, as in the plan. In transient runs at tt
(VDDRF 0.50 V, ideal 0.68 V gate bias, kick from an initial condition), the off device's lowest
gate-source voltage was:

| source coil halves | added source capacitance | lowest VGS |
|---|---|---|
| 1 nH | none | +0.25 V |
| 2 nH | 0.44 pF | +0.26 V |
| 4 nH | 0.19 pF | +0.23 V |
| 4 nH | 0.1 pF | +0.21 V |
| 8 nH | 0.07 pF | +0.59 V, barely oscillating |

Capacitors of 0.2 pF from each drain to its own source stopped the oscillation.

## Cause

nfet_01v8 at L = 0.15 um has a threshold near 0.7 V, so 60 um needs about 0.67 V of gate bias for
the 0.1 mA that start-up needs. The gate swings by about 0.8 of the drain swing, which is at most
VDDRF, so its lowest value stays near 0.3 V. An uncoupled source coil moves the sources only with
the pair's own current. Its common-mode voltage peaks with the current of the on device, which
lifts both sources together and so also pulls down the on device's drive, and its differential
voltage is in quadrature with that current. Neither lifts the off device's source by the 0.3 V that
is needed, and larger coils only degenerate the pair.

## Fix

The source coil is wound under the tank coil, so it shares differential flux with it (four
couplings of 0.25 between the halves, a differential coupling of 0.33). The on device's source now
moves down with its own drain and the off device's source moves up, so VGS swings by the gate share
plus the source share of the drain swing. At tt the lowest VGS is now about -0.1 V, and the drain of
the on device can swing below ground, which raises the amplitude. The wake bench holds the margin
below zero at every corner as a row of the project's own.

## Second step at ss and 0 C

With a coupling of 0.25 between the coil halves and a 12 um coupling capacitor, the wake runs at
ss_cold (0.45 V, 0 C) with enough bias to start (loop gain 1.7 to 2.0 at rest) still left the
lowest VGS at +22 mV at bank 8 and +35 mV at bank 15. The coupling was raised to 0.30 and the
coupling capacitor to 16 um square, which took the lowest VGS at ss_cold, bank 15 to -128 mV and
at tt to -0.30 V, for 0.08 mW more core power at tt.
