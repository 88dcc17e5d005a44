# Series resistance of the pair's gates and the varactors

## What was missing

No simulation saw the pair's gate resistance or the varactors' channel resistance. The kit's nfet
subcircuit leaves BSIM4's gate resistance model off and passes no instance parameter for it, and
the drawn cells are extracted with capacitance only. The pair's fingers are 7 um long poly lines
at L 0.15 um, and the varactors' channel is 0.5 um of weakly inverted silicon across most of the
tuning range, so both carry real loss and noise that no bench measured.

## What is computed

`make merged` measures the drawn layout of each cell (kaglo/resistance.py) and writes the
resistances as explicit resistors, labelled as computed, into the merged extracted card and into a
copy of the schematic under build/computed, which the benches simulate where the cell is a
schematic. build/xschem stays the plain netlist that LVS reads.

| resistor | in series with | from |
|---|---|---|
| RGATE1, RGATE2 | the gate of the pair device on TANKP and on TANKN | each finger's poly, poly neck, poly cuts, local interconnect and mcon |
| RPOLY1, RPOLY2 | the gate of the varactor on TANKP and on TANKN | the same, for the varactor's fingers |
| RCHANNEL1, RCHANNEL2 | the varactor's source and drain, on the tank side | the kit's device in deep triode |

The gate of each finger is a distributed line of 48.2 Ohm per square (Magic's sky130A extraction
values: 152 Ohm a poly cut, 12.8 Ohm per square of local interconnect, 9.3 Ohm an mcon). The
measurement reads the GDS: the gate rectangles, the poly between the channel and the first cut at
each end (integrated as squares slice by slice), the cuts and mcon at each end, and whether the
metal above an end reaches anything besides the device's own gate contacts. An end whose metal
goes nowhere does not feed the gate. For a line of end-to-end resistance R fed through Ra and Rb
the series resistance is a Ra + R (a/2 - 1/6), with a = (Rb + R/2)/(Ra + Rb + R) the share of the
current that leaves through the first end. That is Ra + R/3 for one end and (Ra/2 + R/12) for two
equal ends. Fingers of one device add in parallel, and the metal above them counts as ideal
(met1 and met2 are 0.125 Ohm per square).

The channel is fed from both the source and the drain, which sit on the same tank node, so it
takes 1/12 of the device's triode resistance. The triode resistance is read from the kit's model at
tt and 27 C, with the merged card's W, L, nf and junctions, 1 mV from drain to source, the tank at
0.5 V and VTUNE at 1.5 V.

## Values

| resistor | value | makeup |
|---|---|---|
| RGATE1, RGATE2, contacted at both ends | 72.9 Ohm | 4 fingers, each 2249 Ohm of poly over 12 plus half of 208 Ohm of contact (47 Ohm of neck, one cut, one mcon) |
| RGATE1, RGATE2, contacted at one end as first drawn | 239.5 Ohm | 4 fingers, each 2249 Ohm over 3 plus 208 Ohm |
| RPOLY1, RPOLY2 | 24.4 Ohm | 10 fingers of W 2 L 0.5 um, each 192.8 Ohm over 3 plus 180 Ohm of contact |
| RCHANNEL1, RCHANNEL2 | 32.6 Ohm | 391 Ohm of triode resistance over 12 |

With both ends contacted the contacts make up more than half of RGATE, since a 0.15 um gate
holds one cut a pad.

## Gate contacts at both ends

The kit's generator alternates the gate contacts of a finger above and below for gates shorter
than 0.26 um, where the finger pitch leaves no room for a pad at both ends. The core's script now
passes the generator its own options for contacts at both ends (min_allc 0) and stretches the
finger pitch to that of a 0.26 um gate (min_effl), and each finger's pads reach its device's gate
buses above and below. The pitch grows from 0.475 to 0.55 um, so the merged drain and source
areas of each pair device grow from 8.68 and 4.62 um^2 to 9.66 and 5.60 um^2 and the cell from
66.2 x 30.6 to 67.0 x 30.6 um (2051.9 um^2, 126.2 fF of wiring). The drawing was checked clean in
Magic and KLayout and matched by LVS for L of 0.15, 0.26, 0.35 and 0.5 um with fingers of 3, 5 and
7 um (four fingers), and with eight fingers at L 0.15 and 0.5 um (`signoff run
signoff/kaglo_core.toml --only drc,lvs` on a copy with the sizes changed in the layout and the
schematic netlist). An odd number of units of each device does not match the schematic, as before
this change, so the script refuses it. Over that range RGATE is 28.5 to 72.9 Ohm.

The varactors' gates have contacts at both ends, but the lower gate bar of each varactor joins
only the fingers' lower contacts and reaches VTUNE through the fingers alone, so it carries no
current and the gates are fed from the upper bar. Tying that bar to VTUNE would bring RPOLY to
about 10 Ohm.

## What a fixed resistor leaves out

The channel's resistance depends steeply on VTUNE. The kit's device at tt and 27 C with the tank at
0.5 V (the same deck as the computation, at each VTUNE, and the small-signal capacitance from
source and drain to the gate at 2.44 GHz):

| VTUNE | triode resistance over 12 | capacitance |
|---|---|---|
| 0.9 V | 1.12 MOhm | 40.2 fF |
| 1.0 V | 69.7 kOhm | 52.5 fF |
| 1.1 V | 5.07 kOhm | 69.8 fF |
| 1.2 V | 567 Ohm | 86.9 fF |
| 1.3 V | 127 Ohm | 99.2 fF |
| 1.4 V | 53.9 Ohm | 106.6 fF |
| 1.5 V | 32.6 Ohm | 110.6 fF |

The fixed resistor is the channel at the top of the range, where it is strongly inverted, and it is
optimistic everywhere below. With RPOLY it gives the varactor a Q of about 10 at 1.5 V. With the
resistance at each point the Q near the capacitance step is about 4 at 1.3 V and about 1.3 at
1.2 V, and there the channel's loss on one tank node, about 0.6 mS, is comparable to the whole
tank's conductance. Below about 1.1 V the channel's time constant exceeds the carrier's period, so
the part of the quasi-static capacitance that rises above its floor of about 28 fF cannot form at
2.44 GHz. The kit's model is quasi-static and the simulations do not show either effect: the
fixed resistor leaves out both the channel's bias dependence near the capacitance step and the
non-quasi-static charging of the channel. The resistor is also taken at tt and 27 C only, and the
poly's temperature coefficient and process corner are left out.

## Effect on the drawn cells' own rows

The same benches with no resistors, with the pair contacted at one end and with both ends, each
run with `signoff sim` in this worktree (both-end figures at ss_cold from `signoff run
signoff/kaglo_core.toml`, which passed):

| figure | no resistors | one end | both ends |
|---|---|---|---|
| core_oscillation at ss_cold: least loop gain at rest, bias code 0 (bank 15, VTUNE 1.5 V) | 1.43 | 1.20 | 1.28 |
| core_oscillation at ss_cold: time to settle | 105.2 ns | 133.2 ns | 117.3 ns |
| core_oscillation at ss_cold: amplitude (core_amplitude row) | 1192 mV | 1110 mV | 1146 mV |
| tank_resonance at tt: coverage (tank_coverage row) | 100% | 100% | 100% |
| tank_resonance at tt: margin below 2.400 GHz, above 2.4835 GHz | 174.3, 308.6 MHz | 194.3, 270.3 MHz | 178.9, 297.6 MHz |

The loop gain falls at every bank code and VTUNE, by about a fifth at VTUNE 0.3 V and by a quarter
at 1.5 V with one end, where the varactor's capacitance and its channel add most. The gate
resistance loads the tank through the coupling capacitors, and it delays the pair's
transconductance, which acts as added capacitance: the resonance at rest fell by 1.3 to 1.5% at
every code with one end. The same tank run with RGATE1 and RGATE2 set to 1 mOhm and the varactors'
resistors kept gave 2.7951 GHz at bank 0 and VTUNE 0.3 V, against 2.7921 GHz with no resistors and
2.7538 GHz with all of them, so the shift is the gate resistance's. With both ends it is 2.7811 GHz.
The sign-off run of the core with both ends gave a least loop gain of 1.33, 1.28 and 1.39 and an
amplitude of 1344, 1146 and 1511 mV at tt, ss_cold and ff_hot. The whole-macro rows were not
rerun here.
