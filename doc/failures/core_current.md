# Core current far above 1.0 mA with the 12 nH tank

## What was seen

With the coupled source coil and the 12 nH tank, the core ran at 1.72 mA (0.86 mW at tt) at the
lowest bias that still started from noise. Higher codes only raised it.

## Cause

The tailless pair runs voltage-limited. The coupled source coil lets the drain swing below ground,
so the amplitude grew to 1.34 V and the current, about V1 / (0.65 R), grew with it. A loaded tank
resistance of 1150 Ohm at that amplitude left little margin to the 1.0 mW row.

## Fix

The tank coil went to 16 nH differential (the source coil to 8 nH, keeping their ratio), which
raises R for the same Q. The fixed capacitor and the bank unit were scaled down to keep the band
centred. The current fell to about 1.4 mA at the same amplitude.
