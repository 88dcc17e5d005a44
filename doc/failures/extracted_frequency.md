# Extraction moved the band down by a tenth

The drawn core and tank are simulated in the whole macro from their extracted layouts, with capacitance only. The estimated wire loads of 15 fF on each tank node and 10 fF on each source node leave the macro top when a cell is extracted.

## What was seen

The first drawing of the core kept the first cut's 60 um pair in 40 fingers of 1.5 um, in one interdigitated row with the coupling capacitors above it. A steady-state run at tt, bank 8, VTUNE 0.9 V and code 0 (hand runs of the same deck, 160 ns) gave:

| view | frequency | amplitude |
|---|---|---|
| schematic, estimated wire loads | 2.4177 GHz | 1429 mV |
| tank extracted, core schematic | 2.3353 GHz | 1419 mV |
| core extracted, tank schematic | 2.2290 GHz | 1317 mV |
| both extracted | 2.1613 GHz | 1312 mV |

With both cells extracted no bank code reached the band at tt or ss_cold in the tank-resonance bench.

## Cause

The core's wiring put 11.4 fF between TANKP and TANKN, 15.3 fF between SRCP and SRCN, 12 fF between the gates and 13 fF from each source to its drain. The two sides swing in antiphase, so each coupling counts twice on each node, and the source nodes load the tank through the coupled source coil. The MIM bottom plates add 23.6 fF from each gate to VSS, which lowers the share of the drain swing that reaches the gate. The tank's own wiring added about 3.4% on its own.

## Fix

The core was redrawn for the second cut's pair (28 um in four 7 um fingers) with the coupling capacitors beside the row and a 1 um gap between units. Its couplings fell to 3.4 fF between the tank nodes, 4.7 fF between the sources, 1.5 fF between the gates and 5.4 fF from each source to its drain, and its wiring to 125 fF from 228 fF. The centring capacitors were then cut from two 4.28 um squares to two 3.1 um squares, chosen with the tank-resonance bench on both extracted cells at the three corners and the tuning and typical benches at the corners that bind (ss_cold for the top edge, ff_hot for the bottom edge, tt for the typical frequency).

## Run time

Magic extracts each gate finger as a device of its own. The same 160 ns run took 62 s as a schematic, 148 s with both cells extracted and 84 s once the fingers of each device were merged into one card with nf fingers, with the frequency within 0.06%. The whole macro's configuration therefore simulates sign-off's extraction with the fingers merged (kaglo/extraction.py), and each drawn cell's own configuration simulates sign-off's extraction as it is.
