# Trim read code 0 as dead at ss

## What was seen

With the first code window of the trim at 80 ns, the trim at ss (0.45 V, 27 C) stopped with "code 0
does not start": the code's amplitude was 1.24 V but had grown by 1800% within the window.

## Cause

At ss the bias cell brings the pair's current up in about 50 ns after PD release, and the
oscillation then grows from noise in about 15 ns more. The settled window of code 0 began at 70 ns,
during that growth, so the still-growing test rightly refused it.

## Fix

The first window is now 130 ns long, so code 0 is read from 120 to 132 ns. A code that is still
growing there is still refused.
