# Tank coil gave a third of its inductance

## What was seen

The first core prototype oscillated near 3 GHz with a tank meant for 2.4 GHz, and did not start at
a gate bias whose loop gain should have been 1.7.

## Cause

The two halves of each centre-tapped coil were both written from their end to the centre tap. With
a positive coupling coefficient, a differential current then flows through the halves in opposite
senses, so the mutual inductance subtracts: 2 L (1 - k) = 4 nH instead of 2 L (1 + k) = 12 nH.

## Fix

In the coil model the first half runs from its end to the centre tap and the second from the centre
tap to its end, so differential current flows through both in the same sense. The coupling between
the tank and source coils follows the same convention.
