# Switch gate rail drained by band-select searches

## What was seen

The bank switches' gate drivers run from RAIL, which sat 0.1 to 0.2 V under VDD so that an on
switch's gate-drain voltage stays within 1.98 V (the bank switch note). RAIL was held by a pfet
diode against a pfet bleeder, so only leakage recharged it. Each time a bit turns on, its driver
charges the switch gates from RAIL, and the diode then returns the charge by its subthreshold
current alone. A band-select search turns bits on every count window, so the rail never came back.

Transients of the drawn tank alone, extracted, with BANK stepped every 16.5 us through five
four-bit searches (codes 15, 0, 15, 0, 15 with their neighbours), VTUNE 0.9 V:

| corner | rail at rest | lowest rail | rail at the end |
|---|---|---|---|
| tt | 1.661 V | 1.381 V | 1.590 V |
| ss_cold | 1.532 V | 1.118 V | 1.263 V |
| ff_hot | 1.805 V | 1.539 V | 1.814 V |

At ss_cold the rail fell 0.41 V, which cuts the switches' gate overdrive by about half and raises
the bank's loss at bank 15, where the loop gain at rest is least.

## Fix: resistor from VDD against a sink

RAIL now hangs from VDD through RRT, 160 kOhm of res_high_po, against a sink of four long nfets in
series (MRS1 to MRS4, 0.42 x 16 um each) with their gates on VDD. The sink draws 0.6 to 1.1 uA, so
the drop across RRT is 0.1 to 0.2 V. The sink's current rises with process speed and VDD, so the
drop is largest at ff_hot, where the stress is, and smallest at ss_cold, where the switches need
their gate drive. Through RRT and CR the rail recovers with a time constant of about 80 ns.

Operating points of RRT and the sink alone (schematic): 1.656, 1.509 and 1.817 V at tt, ss_cold and
ff_hot, with 0.90, 0.64 and 1.13 uA. The same five searches on the extracted tank:

| corner | rail at rest | lowest rail | lowest 0.5 us after a change | lowest 1 us after a change |
|---|---|---|---|---|
| tt | 1.656 V | 1.443 V | 1.654 V | 1.656 V |
| ss_cold | 1.509 V | 1.340 V | 1.506 V | 1.509 V |
| ff_hot | 1.817 V | 1.552 V | 1.816 V | 1.817 V |

The dip when a bit turns on lasts under half a microsecond, and the band-select logic waits longer
than that before it counts. The rail bench (benches/rail.sp) steps three searches on the drawn tank
and holds the lowest rail from 1 us after each change to at least 99% of its rest level, in the
tank's configuration at every corner.

The chained tuning run steps every code and VTUNE point in one transient, so it saw the drained
rail too. In the sign-off run before this fix, its ss_cold table had codes out of order (code 10
above 9 and 12 above 11 at VTUNE 0.9 V), with switch gates down to 0.55 V and some switch drains
0.05 to 0.46 V above ground. With the new rail, hand runs of the tuning bench on the drawn cells
extracted (`make tuning`, `signoff sim ... tuning`) gave:

| figure | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|
| codes in order at 0.9 V | no | yes | yes | yes |
| min_vdiff_mv | 887.7 | 1212 | 1511 | 1515 |
| coverage_pct | 100 | 100 | 100 | 100 |
| largest_bank_step_mhz | 53.0 | 41.1 | 35.8 | 35.7 |
| smallest_mid_range_span_mhz | 88.3 | 72.4 | 75.9 | 75.7 |
| switch_voltage_v | | 1.754 | 1.845 | 1.846 |

## Cost

The sink also runs in power-down, because the tank has no PD input: power-down current at ff_hot
rose from 0.097 to 1.21 uA (powerdown bench, `signoff sim` at ff_hot with the drawn cells
extracted), against the specification's 2 uA. A sink gated by PD would leave the rail at VDD for a
few hundred nanoseconds after each wake, while the swing builds, so it was not used. The tank grew
from 7058 to 7293 um^2 for the resistor and the sink row.

Attempts recorded here: the leakage-held rail of the bank switch note (attempt 2 there), and this
fix. Long nfets of 0.42 x 20 um were tried first for the sink, but the kit's ss model card for that
bin fails ngspice's parameter check (Pclm negative), so the sink uses 16 um lengths.
