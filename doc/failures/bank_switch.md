# Bank switch gate over 1.98 V

## What was seen

Each bank switch (MS*) had its gate straight on its BANK input. While a switch is on, its drain
ripples 40 to 80 mV below ground through its on-resistance, so with the gate at VDD the largest
gate-drain voltage was 2.024 V at ff_hot (tuning bench, schematic), over the 1.98 V that an
nfet_01v8 may see. Wider switches lower the ripple but cannot remove it, so the gate has to sit
under VDD.

The rail that replaces VDD must draw no static current worth counting in power-down, because the
tank has no PD input and its drivers stay powered. Its level is therefore set by leakage alone.

## Attempt 1: nfet diode from VDD

A diode-connected nfet_01v8 (8 x 0.15 um) from VDD fed a rail, and a minimum inverter on that rail
drove each switch gate from BANKBi. Operating points of the rail with its four drivers and switches
gave 1.717, 1.485 and 1.246 V at ff_hot, tt and ss_cold with bank 15 on, 0.26 to 0.37 V below VDD.

| figure | bench, corner | before | attempt 1 |
|---|---|---|---|
| least_loop_gain | core_oscillation, ss_cold | 1.647 | 1.568 |

The drop is large because the diode's source sits at the rail with its body at VSS, so body effect
raises its threshold by a few hundred millivolts. The drop is also largest at ss_cold, where the
switch needs its gate drive most. The loop gain at bank 15 fell by 5%, which the row of 1.5 still
allows, but the drop at ff_hot is twice what the ripple needs.

## Attempt 2: pfet diode against a pfet bleeder

The rail is now held by a diode-connected pfet_01v8 from VDD (MRD, 4 x 0.15 um) against a pfet
bleeder from the rail to VSS with its gate on the rail (MRB, 1 x 0.15 um). Both sit in the VDD
well, so neither has body effect worth counting, and the drop is set by the ratio of their
subthreshold currents and by the bleeder's drain-induced barrier lowering at the full rail voltage.
The drop therefore stays at 0.1 to 0.2 V across the corners. The bleeder's leakage outweighs the drivers', so the rail
hardly moves with the bank code. A 16 um square MIM (CR, 0.52 pF) holds the rail when a bit turns
on, because the diode then recharges it only by its subthreshold current.

Operating points of the whole macro with PD asserted, VTUNE 0.9 V:

| corner | rail, bank 0 | rail, bank 15 | VDD less rail |
|---|---|---|---|
| ff_hot | 1.807 V | 1.817 V | 0.16 to 0.17 V |
| tt | 1.661 V | 1.663 V | 0.14 V |
| ss_cold | 1.531 V | 1.443 V | 0.09 to 0.18 V |
| ss_cold_vdd_high (ss, 1.98 V, 0 C) | 1.863 V | 1.793 V | 0.12 to 0.19 V |

At ss_cold the rail falls at bank 15 and does not move with the diode's width (1 to 8 um tried), so
it is set there by a few picoamperes that we take to be ngspice's minimum conductance across the
drivers' junctions rather than subthreshold current. The benches see the same DC answer.

Figures from the schematic:

| figure | bench, corner | before | attempt 2 |
|---|---|---|---|
| switch_voltage_v | tuning, ff_hot | 2.024 V | 1.887 V |
| largest switch gate-drain | tuning, ff_hot | 2.024 V | 1.847 V |
| largest switch gate-source | tuning, ff_hot | 1.98 V (gate on BANK) | 1.821 V |
| min_vdiff_mv | tuning, ff_hot | 1572 | 1568 |
| coverage_pct | tuning, ff_hot | 100 | 100 |
| min_vdiff_mv | tuning, tt | | 1400 |
| coverage_pct | tuning, tt | | 100 |
| switch_voltage_v | tuning, tt | | 1.842 V |
| min_vdiff_mv | tuning, ss_cold | 1267 | 1260 |
| coverage_pct | tuning, ss_cold | 100 | 100 |
| switch_voltage_v | tuning, ss_cold | 1.792 V | 1.792 V |
| switch_voltage_v | tuning, ss_cold_vdd_high (ss, 1.98 V, 0 C) | 2.030 V | 1.908 V |
| min_vdiff_mv | tuning, ss_cold_vdd_high | 1269 | 1266 |
| least_loop_gain | core_oscillation, ss_cold | 1.647 | 1.621 |
| coverage_pct | tank_resonance, ss_cold | 100 | 100 |
| powerdown_current | powerdown, ff_hot | 0.086 uA | 0.097 uA |

The row is met. The largest stress at ff_hot is now the varactor's gate-to-tank voltage (1.887 V,
unchanged), and the largest on any switch is 1.847 V. The crossing at ss, 1.98 V and 0 C, run once
by hand, is the closest case: the rail sits highest there at bank 0, and a switch sees 1.908 V
(gate-source 1.898 V). The loop gain at ss_cold and bank 15 lost
1.6%. The tuning bench now reads gate-drain from the switch's own gate node and also prints its
gate-source voltage.

## Open points

- When bit 3 turned on, the rail dropped by 0.06 to 0.09 V and then recovered only through the
  diode's subthreshold current, so band-select searches drained it. The rail has since been
  rebuilt from a resistor and a sink (doc/failures/rail_droop.md); the figures above are from the
  rail of attempt 2.
