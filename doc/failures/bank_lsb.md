# Least bank bit gave a third of its share

## What was seen

In the first tuning run the four bits moved the frequency by 0.35, 1.0, 2.4 and 5.3% at tt, so the
step from code 7 to code 8 was 1.7% where the average step was 0.7%.

## Cause

Each switch had as many fingers as units. A single finger has a drain region of its own, but two
fingers share one drain, so the least bit had as much drain junction on its switch node as the
next. Its off capacitance was twice its share, and its on-off ratio fell.

## Fix

Each unit switch is now two fingers of 1.25 um, so the drain regions on the switch node scale with
the bit.
