Design review
=============

The plan was reviewed before design work began by reviewers who had only the requirements and
the plan (faults R1 to R6). A second reading of the plan gave cases D1 to D3. Simulation then showed
that the off device's gate-source voltage could not go below zero with an uncoupled source coil, so
the architecture changed to a source coil that shares differential flux with the tank coil, and the
changed plan was reviewed again by a reviewer with no part in it (faults C1 to C8). Each row names
the test or run that covers it. "Covered" means that run exists and is part of CI; the figure it
gave is in the README's results table.

The first cut was then read by a reviewer with no part in it (faults F1 to F7). The second cut
repaired those, drew the core and tank, and changed the core, the bank switch drive and the dummy
load. Those changes, with the buffer's second stage and the bias precharge of the first cut, were
read by one more reviewer with no part in them, who had the specification and the changed design
and ran short checks of single blocks (faults V1 to V4). N1 was found when the phase_noise bench first
printed the gate bias noise as frequency noise, and was not reviewed independently.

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
       60 um per side in the first cut; 20.5 nH and 28 um in the second cut (F1).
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
     - off_vgs_below_zero row in the wake bench at every corner. Covered. ``make typical`` prints
       the same core with its sources grounded; it runs by hand and no longer in CI (CPU budget).
   * - D2
     - No configuration of kind analog exists, so CI does not gate the drawn core's DRC, LVS or
       extraction.
     - serious
     - The core and tank are drawn by layout/kaglo_core.tcl and layout/kaglo_tank.tcl, each with a
       configuration of kind analog (signoff/kaglo_core.toml, signoff/kaglo_tank.toml). The
       tuning, phase_noise, core_oscillation and tank_resonance benches fail under sign-off when
       the netlist of the same run holds no extracted cell.
     - DRC, LVS and the core_amplitude and tank_coverage rows in CI; the planted fault drain_via
       is caught by LVS. Covered.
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
     - loop_gain_at_rest row; wake bench prints the loop gain of code 0 at bank 15. Covered. In
       the first cut the base was 9 uA; the second cut's base is 62 units (see F1).
   * - C2
     - At ss_cold with enough bias to start, the off device's VGS bottoms at +13 to +30 mV.
     - serious
     - Coupling between the coils raised from 0.25 to 0.30 and the coupling capacitor from 12 to
       16 um square.
     - off_vgs_below_zero row at ss_cold. Covered. The second cut's coupling is 0.27 (see F1).
   * - C3
     - Tuning window across the corners has about 2.6% of margin in all, 6 MHz at the ff_hot
       bottom edge.
     - serious
     - Bank pull-up capacitance removed (C4), which widens the bank span.
     - tuning bench at every corner; band_coverage row. Covered, on the extracted cells since the
       second cut (F4).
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
     - The estimate stays the specification's equation. The phase_noise bench now prints the
       gate bias noise as FM beside it, which showed the bias cell's own noise above the gate
       resistors' (N1).
     - phase_noise_budget row. Covered (N1, V5).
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
       diode against a pfet bleeder with no static current worth counting. That change was read
       in the second cut's review (V1).
     - bank_switch_voltage row at ff_hot, which reads the switch's own gate. Covered: 1.887 V on
       the schematic, the varactor's gate-to-tank voltage, with 1.847 V on a switch.
   * - B1
     - The first buffer, a resistive-feedback inverter into a plain inverter, spread from 23.7 to
       74.4% under mismatch at ss_cold with 125 mV in, because the second stage had no loop to
       centre it and little gain at 2.44 GHz.
     - serious
     - The second inverter has its own coupling capacitor and feedback resistor, and both
       inverters use pfet_01v8_lvt for gain at ss_cold. Found and fixed after the reviews above,
       and not reviewed independently.
     - buffer bench under 30-seed mismatch at every corner by hand (46.9 to 54.1%);
       duty_cycle_mismatch row; buffer_loop bench prints the margin of both loops. Covered.
   * - B2
     - VBIAS charged only by the DAC took 109 to 118 ns to settle, against 30 ns in the wake
       budget.
     - serious
     - A timed precharge charges VBIAS for 5 to 10 ns after PD release, then the replica sets
       it. Found and fixed after the first reviews; read in the second cut's review (V4).
     - bias bench by hand (21.6 to 30.8 ns); wake_up row. Covered.
   * - F1
     - The trim had no authority: at tt the 16 codes moved the oscillating current from 1.590 to
       1.668 mA, so the trim wrote code 0 and the core ran 0.80 mW.
     - serious
     - Pair cut to 28 um in four 7 um fingers, tank coil 20.5 nH, weaker coupling between the
       coils, replica of one finger and a DAC base of 62 units with two units per LSB (notes in
       doc/failures/core_power.md). With the drawn cells the off device's VGS at ss_cold then
       stayed above zero, so the coupling went back up to 0.27, and the tt current lies above
       1.05 mA at every code.
     - make trim prints every code's current and the authority; trimmed_current row at tt. Not
       met after four recorded attempts, listed in signoff/pending with its best figure. Core
       power meets its row.
   * - F2
     - VDDRF pushes the frequency almost as hard as VTUNE tunes it.
     - serious
     - None in the circuit: the varactor's channel sits at VDDRF by the specification's topology.
       The varactor was kept: with the drawn cells the band's binding edges keep 104 MHz at
       ss_cold and 66 MHz at ff_hot, against 150 to 200 MHz of varactor range per code, so a cut
       of a third would leave the bottom edge at ff_hot with about 20 MHz before re-centring. The pushing and the
       VDDRF noise that keeps its phase noise 10 dB under -108 dBc/Hz are printed.
     - typical bench prints vddrf_pushing_mhz_v, kvco_mhz_v and vddrf_noise_limit_nv_rthz. Run
       in CI, figures in the README.
   * - F3
     - The dummy on TANKN was a whole powered buffer.
     - serious
     - The dummy (kaglo_dummy) is the buffer's input stage with its header, loaded by a 2.75 um
       MIM equal to the output stage's input capacitance at 2.44 GHz and tt (16.8 fF).
     - typical and phase_noise benches print the VDD current and power; README power table.
       Covered.
   * - F4
     - The coil model had no capacitance between the tank and source windings, and the band's top
       edge had little margin at ss_cold once the core was extracted.
     - serious
     - 10 fF between the windings on each side, for the overlap that the macro top describes. The
       band was re-centred on both extracted cells (doc/failures/extracted_frequency.md).
     - tuning and tank_resonance benches print the margin at each band edge; band_coverage and
       tank_coverage rows on the extracted cells. Covered.
   * - F5
     - The estimate took Q from a nominal 16 nH.
     - minor
     - Q is omega0 R dB/domega / 2, with dB/domega from the tank's admittance with PD asserted, and
       gamma comes from the pair's own size. The pair's flicker corner at rest is printed.
     - typical and phase_noise benches print loaded_q and flicker_corner_mhz. Covered.
   * - F6
     - Bank steps up to 29 MHz against the mid-range span.
     - minor
     - None needed: the step stays under the span at every corner.
     - tuning bench prints the largest step and the smallest mid-range span; bank_step_under_span
       row. Covered.
   * - F7
     - The trim was a third of the CPU time.
     - minor
     - The seeded noise stops after start-up and the time step may then grow to 5 ps
       (doc/failures/noise_time_step.md). The drawn cells are simulated with their fingers
       merged. Each bench's minutes were set from its measured time.
     - CI log; bench times in the README. Covered.
   * - V1
     - The bank switch rail is held by leakage alone, so every band-select search drains it: one
       four-bit search took it from 1.532 to 1.305 V at ss_cold, and repeated searches hold it
       near 1.12 to 1.34 V, which raises the bank's loss at bank 15 by 4 to 9%.
     - serious
     - RAIL now hangs from VDD through a 160 kOhm resistor against a sink of four long nfets, which
       draws 0.6 to 1.1 uA, so the rail recovers from a bit turning on within half a microsecond
       (doc/failures/rail_droop.md). The sink also runs in power-down, which now reads 1.21 uA at
       ff_hot against 2 uA.
     - rail bench in the tank's configuration: three searches on the drawn tank, lowest rail from
       1 us after each bank change at least 99% of its rest level, at every corner. Covered.
   * - V2
     - trim/codes.csv still held the first cut's codes, which make corners reads.
     - minor
     - Regenerated with make trim at each corner on the drawn cells.
     - make trim and make corners by hand. Covered by the file's regeneration.
   * - V3
     - The buffer bench's large case was 550 mV single-ended, under the second cut's 594 to 757 mV.
     - minor
     - The large case is now 760 mV.
     - duty_cycle and duty_cycle_mismatch rows. Covered.
   * - V4
     - The bias note's gate-network settling figures used 0.3 pF coupling capacitors, not the
       second cut's 0.53 pF.
     - minor
     - The note says so. The bias bench was not rerun with them.
     - wake bench with the real core. Covered.
   * - N1
     - The gates' common-mode noise at 1 MHz was 54.1 nV/rtHz at tt, mostly the flicker noise of
       the replica M16 and of the 10 uA reference, which the replica turns into a voltage on
       VBIAS. At -233 MHz/V it gave -101 dBc/Hz of FM, so the phase noise with it was -100.9
       dBc/Hz against -108, while equation 4 alone gave -117.5.
     - serious
     - A 1.5 MOhm res_high_po (R2) between the replica and VBIAS, with C1 and the gates, has its
       corner near 50 kHz. A 16 um nfet and pfet bypass it in power-down and for 660 to 990 ns after PD
       falls, set by a timer of one mirror unit into 0.5 pF, so the trim and the wake-up see the
       replica directly (doc/failures/bias_noise.md). The gates' noise is now 8.6 to 11.3 nV/rtHz,
       set by R2's and the gate resistors' thermal noise.
     - phase_noise_budget row at every corner (it replaced phase_noise_with_bias_fm, V5); wake bench at
       every corner; bias bench by hand prints when the bypass opens and the step it leaves.
       Covered.
