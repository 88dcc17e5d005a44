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

The built macro was then read by a reviewer with no part in it, who ran single-device noise decks and a
replay of the band-select search (faults V5 to V9), and ran the project as a new user would (V10 and
V11). The repairs (the phase-noise budget at the in-band code, the computed series resistances, the
narrower pair, the longer bias filter and the timed OUT hold) were read once more by a reviewer with no
part in them, who hunted the same kinds of fault with hand calculations, single-block decks and single
bench runs (faults W1 onwards).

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
     - Trim releases PD with seeded noise at each code that it reads, code 0 first, accepts only
       settled codes of at least 250 mV, and fails loudly if a code that it reads does not start.
     - tests/test_trim.py (dead codes, a jump, a still-growing reading); wake bench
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
     - make trim prints the current of each code that it reads; trimmed_current row at tt. Not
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
   * - V5
     - The phase-noise figures left out the pair's own flicker noise, which acts on each gate as a
       threshold shift: about 20 nV/rtHz at 1 MHz per device at rest, -112.6 to -113.5 dBc/Hz through
       the gate-level sensitivity of -208 to -246 MHz/V, so the sum with equation 4 and the gate bias
       FM was about -110.3 dBc/Hz.
     - serious
     - The phase_noise bench prints pair_flicker_fm_dbc_hz (half of the common-mode sensitivity per
       gate, two devices as powers) and a budget of all three terms. The sensitivity was traced to
       the pair's own bias-dependent capacitance, so the pair went from 28 to 17.6 um with the coils'
       coupling at 0.34, and the bias filter to 6 MOhm and 0.5 pF (doc/failures/phase_noise_margin.md,
       three attempts).
     - phase_noise_budget row (at most -108 dBc/Hz) and its stretch row at -112, every corner.
       Covered; the CI run of revision 65d0499 gave -112.9 to -113.1 dBc/Hz (extracted).
   * - V6
     - The estimate was taken at bank 8 and VTUNE 0.9 V everywhere, 2.332 GHz at ss_cold and 2.542 GHz
       at ff_hot, outside the band.
     - serious (as a measurement)
     - The phase_noise bench guesses the code nearest 2.44 GHz from the tank's resonance at rest
       scaled by the trim's oscillation, reads both neighbours in the same transient, reruns at a
       nearer one, and fails if the frequency lies more than one bank step from 2.44 GHz.
     - phase_noise bench prints bank_code, freq_ghz and bank_step_mhz. Covered; in the CI run of revision 65d0499 banks 7, 3 and 14 at tt, ss_cold and ff_hot.
   * - V7
     - No figure held the pair's gate resistance or the varactors' channel resistance; the fingers
       were contacted at one end, about 190 Ohm a device.
     - serious
     - The pair's gates are contacted at both ends. make merged computes each series resistance from
       the drawn layout and the kit's sheet resistances and writes it into the merged extracted card
       and a computed copy of each drawn cell's schematic, which every bench simulates
       (doc/failures/series_resistance.md). The varactor's channel is a fixed resistor at VTUNE 1.5 V;
       its rise near the capacitance step stays out and is listed in signoff/pending.
     - every bench; phase_noise prints pair_gate_resistance_ohm and takes gamma with it; a bench fails
       on a drawn cell without its computed resistors. Covered; 55.5 Ohm a pair device in the CI run of revision 65d0499.
   * - V8
     - The VCO gain vanishes near VTUNE 0.3 V at ss_cold and spreads widely inside mid-range.
     - serious for the loop, not a row
     - The tuning bench prints KVCO at the hold point for every code, the least magnitude inside
       mid-range over the codes that reach the band, the spread and the VTUNE range where it is at
       least 40 MHz/V, from a monotone cubic through its five points; the datasheet tabulates them.
     - tuning bench at every corner. Covered; least KVCO 67.5 to 86.0 MHz/V inside mid-range in the CI run of revision 65d0499.
   * - V9
     - Pushing from VDD was never measured.
     - medium
     - The typical bench steps VDD by 10 mV inside its steady run and prints the pushing and the VDD
       noise that keeps it 10 dB under the limit.
     - typical bench at tt. Covered; -10.46 MHz/V in the CI run of revision 65d0499.
   * - V10
     - In a clone under a folder named with capitals, ngspice lowercased d_cosim's path to the
       compiled logic and the band-select bench failed.
     - serious
     - Each search deck gets the compiled logic beside it and names it by a lowercase relative path;
       the deck refuses any other.
     - pytest runs the d_cosim smoke deck from a folder named with capitals, and a case that refuses
       an absolute or capitalised path. Covered.
   * - V11
     - After PD fell OUT rose close to VDD for about 12 ns, then rested near VDD/2 and crossed it 36 to
       53 times before the tank's swing reached half of its final value.
     - medium
     - A timer in the buffer (180 kOhm into 0.8 pF) holds the output inverter's gate at its supply and
       OUT at ground until after the swing is there at every corner (doc/failures/out_at_wake.md).
     - wake bench prints OUT's edges and level while it waits; quiet_start row (no edge) at every
       corner. Covered; 0 edges at every corner in the CI run of revision 65d0499.
   * - W1
     - The OUT hold's timer (192 um of R3) ended 82.8 ns after PD with slow devices and low
       passives at 0 C, before the tank's swing reaches half of its final value there (80.5 to
       87.5 ns at ss_cold, later at bias code 0 and VTUNE 1.5 V), so V11 came back at that crossing.
     - serious
     - R3 lengthened to 250 um: the hold ends 106.6 ns after PD at that crossing and 178.6 ns at
       ss_cold; the wake run lasts 320 ns so its last 50 ns stay clear of the hold.
     - a deck of the buffer alone at the corners and that crossing, by hand
       (doc/failures/out_at_wake.md); quiet_start row at the sign-off corners. Covered; 0 edges at every corner in the CI run of revision 65d0499.
   * - W2
     - The varactor's channel resistance is fixed at its value at VTUNE 1.5 V (32.6 Ohm). Put at
       its triode value at 1.2 V or 1.1 V (291 or 2536 Ohm at ss_cold) in series with the whole
       varactor, the loop gain at rest at code 0 and bank 15 falls from 1.54 to 1.16 or 1.31.
     - serious
     - None in this revision. A fixed resistor in series with the whole varactor overstates the loss
       at the step, where the channel feeds only the inversion charge, and the right element is a
       bias-dependent one. Listed in signoff/pending as varactor-channel-resistance.
     - none yet; doc/failures/series_resistance.md gives the channel's resistance over VTUNE.
   * - W3
     - For about 15 ns after the hold ends OUT gives 29 to 35 pulses that do not reach full swing
       (ss_cold), which a prescaler may or may not count, and no row sees them.
     - medium
     - None in this revision: releasing the output gate before OUT's clamp, or a hold released by
       the swing, is listed in signoff/pending as out-hold-release.
     - none yet.
   * - W4
     - The start-up rows are judged at VTUNE 0.9 V only; at code 0, bank 15 and VTUNE 1.5 V the
       loop gain at rest is 1.34 at ss_cold, and the off device's VGS there is not measured.
     - medium
     - None in this revision; listed in signoff/pending as start-up-at-vtune-edges. The core still
       starts there (core_amplitude row).
     - core_oscillation bench prints the loop gain at VTUNE 0.3, 0.9 and 1.5 V. Partly covered.
   * - W5
     - The trim's reading at code 8 lies 12 to 21 uA under code 7's, because the carry into the top
       bit has not settled in 12.5 ns, and at tt the dip makes the trim write code 8.
     - minor
     - Repaired with W7.
     - trim_nearest_code row, as W7.
   * - W6
     - The pending row of trimmed_current quoted the second cut's best figure, and its out_of_reach
       records predate the coupling of 0.34.
     - minor
     - signoff/pending quotes this revision's trimmed current and the trade made for phase noise;
       out_of_reach keeps the four attempts at the trim target.
     - typical bench at tt. Covered; 1.292 mA at code 8 in the CI run of revision 65d0499.
   * - W7
     - The trim wrote codes 8, 1 and 1 where code 0 settles nearest 1.0 mA: each 12.5 ns reading
       held part of a 2f0 cycle.
     - minor
     - Codes held alone from PD until settled, read over whole cycles.
     - trim_nearest_code row.
   * - W8
     - Wake-up was quoted at VTUNE 0.9 V as worst, its stretch met; it is 109.8 ns at bank 15, VTUNE
       1.5 V, ss_cold. The 200 ns advice for counting OUT fails slow, hot, low-supply.
     - minor
     - Documents corrected; listed in signoff/pending.
     - none.
