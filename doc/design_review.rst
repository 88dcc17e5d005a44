Design review
=============

The plan was reviewed before design work began by reviewers who had only the requirements and
the plan (faults R1 to R6). A second reading of the plan gave cases D1 to D3. Simulation then showed
that the off device's gate-source voltage could not go below zero with an uncoupled source coil, so
the architecture changed to a source coil that shares differential flux with the tank coil, and the
changed plan was reviewed again by a reviewer with no part in it (faults C1 to C8). Each row names
the test or run that covers it. "Covered" means that run exists and is part of CI; the figure it
gave is in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 28 18

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, status
   * - R1
     - The tailless pair runs voltage-limited, so a 6 nH tank (loaded R 700 Ohm) draws 2.0 to
       2.4 mA, over the 1.0 mW row at tt.
     - serious
     - Tank coil 16 nH differential (12 nH in the plan, raised again after simulation), pair
       60 um per side.
     - typical bench prints V1, R, V1^2/2R and the VDDRF power; core_power row. Covered.
   * - R2
     - Current jumps from the quiescent to the oscillating value, so "nearest 1.0 mA" can pick a
       dead code, and stepping down rides the hysteresis branch.
     - serious
     - Trim releases PD at code 0 with seeded noise, steps upward, accepts only settled codes of
       at least 250 mV, and fails loudly if code 0 does not start.
     - tests/test_trim.py (dead codes, a jump, a still-growing reading, both orders); wake bench
       prints the loop gain at rest at banks 8 and 15, held by the loop_gain_at_rest row. Covered.
   * - R3
     - Bank switch nodes biased from an inverted bank signal see about 2.3 V; biased by resistors
       to VDDRF they draw 22 to 44 uA in power-down at bank 15.
     - serious
     - Each switch node is pulled to VDDRF through a pull-up gated by the inverted bit and a
       160 kOhm resistor, so no static current flows.
     - powerdown bench at banks 0 and 15; tuning bench prints the largest stress on a switch,
       pull-up or varactor, held at or under 1.98 V at ff_hot by the bank_switch_voltage row.
       Covered. The planted fault bank_pullup_gate checks the powerdown row.
   * - R4
     - With the varactor's centre near 1.2 V, a hold point of 0.9 V reaches too little downward.
     - serious
     - Varactor 20 x 0.5 um per side gives about 5% of tuning, several bank steps each way.
     - tuning bench at VTUNE 0.3, 0.6, 0.9, 1.2 and 1.5 V. Covered. The band-select case of a
       channel 0.9% below the hold point comes with the logic (listed in signoff/pending).
   * - R5
     - CPU time two to five times over budget from separate trim and tuning runs.
     - minor
     - Trim and tuning points are each chained in one transient.
     - CI log; bench times are in the README. Covered.
   * - R6
     - A symmetric netlist gets no differential kick from PD release, so it never starts, or a
       large kick hides a slow start.
     - serious
     - Trim and wake inject seeded noise across the tank, sized from the tank's input-referred
       noise current at rest from .noise.
     - wake bench prints the noise density and level. Covered.
   * - D1
     - The source coil is far too small to push the off device's VGS below zero, and no row
       checks it.
     - serious
     - Held. Uncoupled source coils of 1 to 8 nH halves, with and without source capacitance, left
       the lowest VGS at +0.21 V or more. The source coil now shares differential flux with the
       tank coil.
     - off_vgs_below_zero row in the wake bench at every corner; typical bench prints the
       same core with its sources grounded. Covered.
   * - D2
     - No configuration of kind analog exists, so CI does not gate the drawn core's DRC, LVS or
       extraction.
     - serious
     - Not built yet: the core and tank are not drawn. The rule that tuning and phase_noise must
       use the netlist extracted in the same run, and fail without it, is in signoff/pending.
     - Listed in signoff/pending (analog-configuration).
   * - D3
     - Duty cycle is judged only with a substitute source, never with the real tank waveform.
     - serious
     - The wake bench measures duty at the prescaler input driven by the real tank at every
       corner; the buffer bench adds 15% second harmonic in phase and in antiphase.
     - wake_duty_cycle row. Covered. Driving the mismatch bench with a recorded tank waveform
       was not done, because benches share no results.
   * - C1
     - With a fixed gate voltage, code 0 cannot start at ss_cold (loop gain 0.78) and the trim
       at ss fails.
     - serious
     - The bias is current-defined through the replica, and the base current sets the loop gain
       at code 0.
     - loop_gain_at_rest row; wake bench prints the loop gain of code 0 at bank 15. Covered, the
       base is 9 uA and the loop gain at rest is at least 1.81. The trim still writes code 0 at
       every corner, since the oscillating current is above 1.0 mA at every code (listed in
       signoff/pending as trim-target).
   * - C2
     - At ss_cold with enough bias to start, the off device's VGS bottoms at +13 to +30 mV.
     - serious
     - Coupling between the coils raised from 0.25 to 0.30 and the coupling capacitor from 12 to
       16 um square.
     - off_vgs_below_zero row at ss_cold. Covered, 116 mV below zero at ss_cold.
   * - C3
     - Tuning window across the corners has about 2.6% of margin in all, 6 MHz at the ff_hot
       bottom edge.
     - serious
     - Bank pull-up capacitance removed (C4), which widens the bank span.
     - tuning bench at every corner; band_coverage row. Covered on the schematic. The band edges
       now lie 26 MHz beyond 2.400 GHz at ff_hot and 78 MHz beyond 2.4835 GHz at ss_cold; the
       extracted core is still to come.
   * - C4
     - The long-channel pull-up puts about 17 fF on each switch node and cuts the bank span by
       about a quarter.
     - minor
     - Short pull-up switch behind a 160 kOhm res_high_po.
     - tuning bench. Covered.
   * - C5
     - The buffer input loads the tank by 140 uS per side, 17% of the coil's conductance.
     - minor
     - Smaller input capacitor and devices, feedback resistor of 100 kOhm. The input now takes
       42 uS and 9.5 fF at tt.
     - buffer bench prints the input conductance and capacitance. Covered.
   * - C6
     - Equation 4 leaves out noise on the gate bias turned into frequency noise; the gate
       resistor alone gives about -113.9 dBc/Hz at 1 MHz.
     - minor
     - None yet. The estimate is the specification's equation; the extra term is not printed.
     - Listed in signoff/pending (bias-fm-noise).
   * - C7
     - The bench's VTUNE source of 1 kOhm without a shunt capacitor ripples by 0.4 V at 2 f0.
     - minor
     - Benches drive VTUNE through 100 Ohm with a 2 pF loop-filter capacitor.
     - all whole-macro benches. Covered.
   * - C8
     - The bank stress figure missed the pull-up's gate-source and the varactor's gate-to-tank
       voltages.
     - minor
     - The tuning bench now takes the largest of every switch, pull-up and varactor voltage. An
       on switch had its gate at VDD while its drain dipped 40 to 80 mV below ground (2.026 V),
       so each switch gate is now driven from a rail about 0.15 V under VDD, held by a pfet
       diode against a pfet bleeder with no static current worth counting. That change was made
       after the reviews and is not reviewed independently (listed in signoff/pending).
     - bank_switch_voltage row at ff_hot, which reads the switch's own gate. Covered: 1.887 V on
       the schematic, the varactor's gate-to-tank voltage, with 1.847 V on a switch.
   * - B1
     - The first buffer, a resistive-feedback inverter into a plain inverter, spread from 23.7 to
       74.4% under mismatch at ss_cold with 125 mV in, because the second stage had no loop to
       centre it and little gain at 2.44 GHz.
     - serious
     - The second inverter has its own coupling capacitor and feedback resistor, and both
       inverters use pfet_01v8_lvt for gain at ss_cold. Found and fixed after the reviews above,
       and not reviewed independently (listed in signoff/pending).
     - buffer bench under 30-seed mismatch at every corner by hand (46.9 to 54.1%);
       duty_cycle_mismatch row; buffer_loop bench prints the margin of both loops. Covered.
   * - B2
     - VBIAS charged only by the DAC took 109 to 118 ns to settle, against 30 ns in the wake
       budget.
     - serious
     - A timed precharge charges VBIAS for 5 to 10 ns after PD release, then the replica sets
       it. Found and fixed after the reviews above, and not reviewed independently (listed in
       signoff/pending).
     - bias bench by hand (21.6 to 30.8 ns); wake_up row. Covered.
