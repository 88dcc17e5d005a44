# Seeded noise held the time step of every run

The whole-macro benches release PD with seeded noise across the tank, because ngspice's devices are silent in transient. The noise only needs to seed the start-up.

## What was seen

The first cut drew the noise from `trrandom` with a new sample every 10 ps for the whole run. In a steady-state run at tt (bank 8, code 0, 320 ns) the simulator took a median step of 1.66 ps from 140 to 160 ns, long after the pair had started, and the production trim of 507 ns took about 140 s of the typical bench's 251 s.

## Cause

Every new sample is a breakpoint with a step in current, so the time step was cut after each one for as long as the source ran, not by the tank's own waveform.

## Fix

The noise is now a seeded PWL of samples every 10 ps joined by straight lines. Its density near f0 is that of the held samples, within 0.4% at 2.44 GHz. It stops at 132 ns, when the trim's first window ends, and the maximum step is 5 ps. Hand runs of the same steady-state deck at tt gave, between 140 and 160 ns:

| maximum step after the noise | median step | frequency | amplitude |
|---|---|---|---|
| noise for the whole run, 10 ps | 1.66 ps | 2.42477 GHz | 1429 mV |
| 5 ps | 5.0 ps | 2.42436 GHz | 1431 mV |
| 2.5 ps | 2.5 ps | 2.42573 GHz | 1433 mV |
| 20 ps | 20 ps | 2.40854 GHz | 1394 mV |

A 20 ps step moved the frequency by 0.7%, so 5 ps was kept. The trim transient fell from 225,232 to 141,094 time points.
