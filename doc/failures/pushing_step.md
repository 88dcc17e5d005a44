# Pushing read from a supply step inside the run

The typical bench prints the frequency pushing by VDDRF, from the frequency at VDDRF 10 mV either side of the corner's value.

## What was seen

The first version stepped VDDRF by 10 mV up and down inside the steady-state run, with 15 ns to settle and a 25 ns window for each step. At tt, bank 8 and code 0 it gave +30 MHz/V. Two separate runs at VDDRF 0.49 and 0.51 V, from PD release, gave 2.424162 and 2.426223 GHz, which is +103 MHz/V.

## Cause

After a step of VDDRF the oscillator takes tens of nanoseconds to settle, since the amplitude follows VDDRF and the tank's average capacitance follows the amplitude. A window 15 ns after the step read a frequency still near the old one.

## Fix

The pushing now comes from two runs of their own at VDDRF 10 mV either side, each from PD release, as the review's figure of +115 MHz/V did. KVCO is still read from VTUNE steps of 50 mV inside the run, because the varactor follows VTUNE within the 0.2 ns of the bench's loop-filter source. The typical bench at tt then gave +102.9 MHz/V of pushing against a KVCO of -121.2 MHz/V.
