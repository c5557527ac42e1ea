================================================
olobias-trim design review
================================================

1  Scope
========

The plan was reviewed against the requirements before any circuit was drawn,
by readers who had no part in it and worked concrete cases by hand. A second
reading of the plan added case S1. The first landing was then read as a design
review, with CI rerun and wider mismatch draws, which gave findings F1 to F6,
and the plan's change for them was reviewed again (C1 to C4). The second
landing was read again as a design review, with CI rerun, which gave F7 to
F11, and the plan for the whole IP that followed was reviewed (W1 to W5). The
third landing was read as a design review with wider draws, which gave G1 to
G4, and the plan after it was reviewed (H1 to H5).
Each table gives
the failing case, its severity, the fix that the design carries, and the test
or run that covers it now. A case whose part is not built yet is listed in
signoff/pending under the part's key.

2  Findings
===========

The findings and their status are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 10 us supply ramp at slow_cold leaves pbias far from final when the
       reset is released one period after the supply, so master_ok is 0.
     - serious
     - Reset is released 8 periods (244 us) after the supply is final, which
       the datasheet states. A start-up branch pulls pbias and pcasc with about
       1 uA until the master conducts.
     - master_starts and done_cycles at both ramps and every corner
       (startup bench)
   * - R2
     - ngspice drops the temperature coefficient of res_xhigh_po, so fast_hot
       reads about 269 nA where the kit's coefficient gives about 301 nA.
     - serious
     - The resistor length is scaled by rtemp, R(T)/R(25 C) from the kit's tc1
       and tc2, which the corners carry. The drift bench sets it for 0 and
       70 C. The nominal output is centred near 190 nA.
     - output_low and output_high at every corner (cal bench)
   * - R3
     - The spread budget left out settling between branch 0 and branch 3 and
       the channel noise of branch and copy (1.58% against 1.5%).
     - serious
     - pbias settles to 0.02% before branch 0's first decision. The noise is
       kept as a .noise estimate.
     - spread and spread_mismatch (cal bench), and the noise bench's
       noise_lsb, a .noise estimate held by the stretch row noise_budget
   * - R4
     - A model fitted to a deck with other instances draws other mismatch, so
       the model's codes differ from the transistors' by about 4 LSB.
     - serious
     - The model takes its parameters from held-code points of the same top
       and harness with the same seed, and checks that it reproduces the
       calibrated currents.
     - model_codes at three corners with two seeds each (model bench, which
       fails when the model's currents at the transistor codes miss the
       calibrated outputs by more than 0.1%). The drift bench follows the
       same rule for its held codes at 27 C.
   * - R5
     - A cal bench that starts from settled bias would pass while a real
       power-up trims branches 0 to 2 with starved cascodes.
     - moderate
     - The cal bench starts from a 10 us supply ramp with the reset timing of
       the startup bench. The start-up branch also pulls pcasc.
     - every cal row
   * - R6
     - A one-sided search leaves a branch up to one step below the copy, which
       leaves almost nothing of error_pct for common errors.
     - moderate
     - A half-step sink on the comparison node, active with the copy, makes the
       search round to the nearest code.
     - calibrates_typical and calibrates (cal bench)
   * - R7
     - ngspice keeps the last plot after a failed sweep and the old value after
       a failed measure, so a short sweep reports an earlier case.
     - moderate
     - Every sweep is its own analysis with cleared vectors, and the
       measurement code checks that each vector covers its whole sweep.
     - tests/test_measure.tcl (truncated sweep, gap, nan) and
       tests/test_figures.tcl (short compliance sweep)
   * - R8
     - About 86 calibrations at 2 minutes each did not fit CI's time.
     - moderate
     - A calibration run is budgeted at 1.5 CPU minutes.
     - The README records the CPU time of one calibration run and of the
       whole CI run.
   * - S1
     - The extracted trim array is judged only by a spread on nominal runs,
       where all four branches share one extracted array and end at the same
       code, so a spread near zero hides a common error. A 10 fF coupling from
       the 16-unit control line to the summing node moves a branch near the
       15/16 boundary by 0.76% at slow_cold.
     - serious
     - The trim array's layout configuration must run its spread row over the
       ten typical mismatch seeds and the corner seeds, and add cal.error_pct
       at 1.5%. These runs join the compute budget.
     - spread_extracted, spread_mismatch_extracted and calibrates_extracted
       in signoff/trim_array.toml
   * - S2
     - The plan puts about 35 pF on pbias, counting the trim units only. The
       four 85% bases share the trim units' length and add about four times
       that gate area, so at the plan's unit size pbias settles in hundreds of
       microseconds and branch 0 is trimmed before the master has settled.
     - serious
     - The first cut's unit was W=2 L=8 (16 um2) for this reason. After F1
       the area moved from the bases into the units (section 3), and pbias
       carries about 11,500 um2 of gate against about 9,800 um2 in the first
       cut. The master current was kept, because master_starts still holds at
       every corner and both ramps.
     - master_starts (startup bench), spread_mismatch (cal bench)

3  Findings after the first landing
===================================

The findings of the review of the first landing, of the review of its change,
and the cases found while building the change are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The calibration corrected nothing. Bases of 1,360 um2 gave an untrimmed
       spread of 0.20% to 0.82% over the ten locked seeds, below the
       calibrated spread of up to 0.99%, which the trim steps set (unit sigma
       4.3%, carry step 0.24 LSB).
     - serious
     - Every PMOS mirror device is built from one W=2 L=2 finger. Bases of
       104 fingers (416 um2, 0.84% sigma), units as strapped 4-by-4
       composites (64 um2, 2.15% sigma, carry step 0.12 LSB), master sides of
       2-by-2 composites (864 um2). The PMOS gate area of a branch is
       2,400 um2 against 1,856 um2 in the first cut.
     - pretrim_spread (reported) and spread_mismatch (cal bench); the 50-draw
       run at typical (the recorded runs)
   * - F2
     - Opening the NMOS cascode feed at its drain when copy_en fell kicked
       pbias by 1.9 mV, and all four outputs fell 4.4% at the done edge.
     - serious
     - The feed stays on and is cascoded. The copy is switched at its own
       gate, with a dummy for the pass device's charge, and a pull-down holds
       the idle reference at ground. done follows the mode change (C1).
     - ready_error, a row of the design's own at 0.5% at every corner (cal
       bench)
   * - F3
     - The loop bench read the loop gain at 10 Hz only, so a peak above DC
       would have passed master_loop.
     - moderate
     - gain_db is the largest magnitude from 1 Hz to 100 MHz, idle and during
       calibration, with the opened side loaded as in the closed circuit.
     - master_loop (loop bench)
   * - F4
     - Supply rejection of 6.4 dB at slow_cold against the 40 dB stretch, not
       analysed.
     - moderate
     - The dominant path is capacitive current from vdd into the output node
       through the output devices' drain junctions and overlap. 40 dB needs
       under about 1.6 fF from vdd to an output, which a PMOS output in an
       n-well on vdd cannot give. Three mends were measured (the recorded
       runs, section 5). The best, an RC filter on the IP's supply, gave
       15.0 dB at slow_cold for 19,900 um2 of MIM, so none was taken.
     - psrr_stretch (printed, gates nothing), listed in signoff/pending
   * - F5
     - The noise line of the spread budget had no bench.
     - moderate
     - The noise bench takes .noise of the net current into the comparison
       node at the calibration's operating point, weights it by the 15.26 us
       window and prints noise_lsb, an estimate.
     - noise_budget (stretch row at 0.17 LSB)
   * - F6
     - The calibrated outputs follow the copy, whose absolute sigma was 2.4%,
       and 16 draws at fast_hot reached 299.8 nA against 300 nA.
     - serious
     - The copy is two replicas of MN2 and its resistor, so it carries the
       resistor leg's current that pbias follows, and its own offset is
       divided by 1 + ln K. MN1 and MN2 are 128 and 512 um2.
     - output_low and output_high at every corner; the 16-draw runs at
       slow_cold and fast_hot (the recorded runs)
   * - C1
     - sel, copy_en and done changed on one edge, and branch 3 was still
       reconnecting to its pin at done.
     - serious
     - The edge that resolves branch 3's last bit clears sel and drops copy_en
       and the latch enable. done rises two cycles later, at cycle 30.
     - ready_error and done_cycles; tests/sequencer_tb.sv checks that code,
       sel, copy_en and sa_clk are steady from the cycle before done
   * - C2
     - With a 0.24 LSB carry step and the noise of MP1 and MN1 counted twice,
       the spread budget came to 1.55% at code 10.
     - serious
     - Units of 64 um2 (carry step 0.12 LSB), and the noise line from .noise
       with the master included.
     - spread and spread_mismatch; noise_budget; the 50-draw run
   * - C3
     - A resized feed switched at its drain still moves pbias through its
       overlap charge.
     - moderate
     - No drain on pbias or nbias moves at the mode change (F2).
     - ready_error at every corner
   * - C4
     - Composite units as separate instances would multiply the simulated
       devices and the run time.
     - moderate
     - The series positions of a bit are strapped, so a bit is four devices in
       the schematic.
     - The README's CPU time of one calibration and of the whole CI run
   * - S3
     - In the kit's model a 4-by-4 composite carries about 25% more than a
       lone finger of the same W/L, so bases of 85 lone fingers sat at 68
       steps and the untrimmed code 15 sat 8% below the copy.
     - serious
     - Bases of 104 fingers and master sides of 54 units, which put the
       untrimmed code near 15 and the step at 1.02% of the copy at typical.
     - pretrim_spread and the codes printed by the cal bench
   * - S4
     - Magic extracts every finger as its own device (884 in the distribution
       mirror), and a calibration with the extracted mirror took 7.7 CPU
       minutes, which would take CI far past its time.
     - serious
     - The drawn blocks are simulated from their extraction with parallel
       fingers merged and every capacitor kept (scripts/merge_fingers.tcl),
       which the pex check matches against the schematic.
     - tests/test_merge.tcl; pex in signoff/dist_mirror.toml and
       signoff/trim_array.toml

4  Findings for the whole IP
============================

The findings of the review of the second landing and of the review of the
plan for the whole IP are listed in the following table. W1 and W2 belong to
the background recalibration and to the eight-output variant, which are not
built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F7
     - The codes of every CI run lay between 13 and 17. The bases were about
       six times larger than the calibration needs, and the untrimmed spread
       stayed under 1.9% over 50 draws.
     - serious
     - Bases of 49 fingers of W=2 L=1.2 (118 um2, 1.1% sigma). The model's
       held-code spread stays within 2.4% at every area down to 5 um2, so the
       trim range sets the floor: a shorter finger moves against the units
       by more over the corners than the range holds (failure note 32). The
       mirror and trim array are drawn at 44% and 43% gate density.
     - pretrim_spread and drift (ten seeds), the base sweep of the base
       sizing document (``make base-sweep``), gate density in the layout
       table of the datasheet
   * - F8
     - The undegenerated half-step stack measured 0.38 of a step.
     - moderate
     - The half step shares the copy's source and its degeneration, seven
       W=7 L=15 fingers in series.
     - half_step, a row of the design's own at 0.45 to 0.55 LSB at every
       corner (half_step bench)
   * - F9
     - done came at 30.7 cycles against 32.
     - moderate
     - The summing node stays put when the select moves, so the settling
       cycle is gone, and branch 0 sits on the comparison node during the
       wait (failure note 31). done comes at 26.2 to 26.7 cycles.
     - done_cycles (startup bench); tests/sequencer_tb.sv and the logic bench
   * - F10
     - The main job ran fourteen calibrations and printed no codes.
     - moderate
     - ``make cal`` runs one nominal calibration at typical and prints each
       branch's code and its current before and after, the spread and the
       error against the copy (scripts/cal_table.tcl).
     - tests/test_cal_table.tcl
   * - F11
     - A .dc sweep of vdd found a state with every output near 1 nA, which a
       30 ms transient held, because the start-up inverter sat in its linear
       region and its weak pull kept a trickle of master current.
     - serious
     - The start-up compares a plain copy of the master current with a
       degenerated one and is fully on below about a fifth of the operating
       current and off above it (failure note 33). The hold bench takes its
       figures from slow ramps after a power-up transient.
     - low_states, a row of the design's own at 0 at every corner (states
       bench: fine .dc sweeps at codes 0 and 31, 30 ms runs from every low
       point, a 10 ms ramp and six dips); the fault startup_linear_restored;
       supply and compliance (hold bench)
   * - W1
     - Re-enabling the copy's gate for a background check would pull nbias
       down by about 0.25 V and collapse every output.
     - serious
     - Belongs to the background recalibration, not built yet: the copy will
       stay on and be steered at its cascode's drain.
     - not built
   * - W2
     - Eight outputs with one decision a period would put done near 47
       cycles.
     - serious
     - Belongs to the eight-output variant, not built yet: two comparison
       nodes will share the copy in alternate half periods.
     - not built
   * - W3
     - On real rails the new output stage would stop near 20 dB, because a
       rail that misses vdd's ripple by a fraction d passes j w C d from
       every node that it biases.
     - serious
     - pon and pout are decoupled to vdd by 1.8 pF of MIM over each trim
       array, whose bottom plate is a vdd shield over the stacks and tails.
       The start-up's sense device no longer couples pbias to ground (failure
       note 27) and the master's cascodes are small (note 28). The psrr bench
       prints each rail's and summing node's miss in mV/V.
     - psrr_stretch, printed and listed in signoff/pending with its three
       recorded attempts (39.9 dB at slow_cold on the schematic, 36.1 dB
       extracted)
   * - W4
     - 146 of 150 CPU-minutes were already spent before the new blocks.
     - serious
     - The harness drives through kit inverters, the drawn blocks are
       judged by their own calibrations only, and the README keeps a table of
       runs and CPU-seconds for each configuration.
     - the README's compute table, measured on a clean clone
   * - W5
     - A diode stacked on a pbias-gated copy of the base leaves the out
       cascode replica without an operating point.
     - serious
     - One current defines the replica: 96 nA from a sink on nbias through a
       copy of the out cascode under 1,800 squares of res_xhigh_po, which
       sets the summing nodes 0.30 to 0.44 V under vdd.
     - headroom, a row of the design's own at 200 mV (hold bench); the
       fault replica_drop_bypassed; the saturation margins of the recorded
       runs

5  Findings on the output stage
===============================

The review of the output-stage landing ran wider mismatch draws, the
crossing corners and a fresh-clone ``make cal``, and then read the plan for
the rest of the IP against the requirements (G1 to G4, H1 to H5). H1, H4 and
H5 belong to the drawn macro and to the background recalibration, which are
not built yet, and G4 to the supply rejection of the drawn macro. Their
parts are listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - In one held-out draw at typical, bit 4's on gate took 1.5 us to fall
       to pon through an NMOS whose source sat on pon with a raised
       threshold, and the code changed on the edge that released the node.
       About 24 fC missed the node (0.9 LSB) and the spread reached 1.48%.
     - serious
     - The node reset is held 1.0 to 2.5 us past the latch's precharge,
       which is the code's edge, so no code or select change lands in a
       window. Every steering and select gate has its own driver from the
       code or its complement through equal paths, and each pull-down sits
       in a deep n-well pocket whose p-well is its rail.
     - trial_charge, trial_charge_corners and trial_charge_mismatch (cal
       bench, at most 0.05 LSB at every corner and seed); driver_settle
       (drivers bench, 100 ns with the drivers 4 sigma slow); the fault
       driver_restored
   * - G2
     - The model's 4,000 draws put the spread at 1.12% at the 99.865th
       percentile while one transistor draw in 30 reached 1.48% through G1,
       which the model lacked.
     - serious
     - After G1's repair, a population of draws compares the transistors
       with the model fitted to each draw. The model carries the latch
       offset, the reset charge and the reset hold. The remaining trial
       charge is held under half a tenth of a step by its row, so the model
       leaves it out.
     - the population run (``make population``, the recorded runs, section
       8), built but not recorded yet, listed in signoff/pending
   * - G3
     - ``make cal`` ran the nominal draw, whose four branches read the same
       before and after, so its table showed nothing of the calibration.
     - moderate
     - ``make cal`` runs mismatch sample 1 of the sign-off's seeds, and
       CAL_DRAW=0 the nominal run.
     - the README's set-up table
   * - G4
     - The drawn mirror and trim array lose 3 to 4 dB of supply rejection
       against the schematic, through 2.5 fF of pbias poly over the
       substrate and 3.5 fF of pon wiring to ground.
     - moderate
     - Belongs to the drawn macro: rails over vdd-tied well for their whole
       length and decoupling sized from the extracted ground capacitance.
     - psrr_stretch, printed and listed in signoff/pending
   * - H1
     - A calibration of the whole extracted macro with the sequencer as
       transistors costs several ordinary calibrations.
     - serious
     - Belongs to the drawn macro, not built yet: its row runs at typical
       only, and the CPU table is redone before it lands.
     - not built (macro in signoff/pending)
   * - H2
     - pon and pout start at vdd with nanoamp sinks and pF plates, so
       larger plates could leave them short of final at branch 0's first
       evaluation.
     - moderate
     - The startup bench prints pon, pout and pcasc against their final
       values at that evaluation (pon_first_mv, pout_first_mv,
       pcasc_first_mv).
     - startup bench, printed at every corner and ramp
   * - H3
     - A PMOS pull-down with its gate at ground stops 0.2 V above pon at
       slow_cold, and a wide NMOS on the substrate puts its junction on the
       rail.
     - serious
     - NMOS pull-downs in deep n-well pockets, p-well on the rail and deep
       n-well on vdd.
     - driver_settle at every corner; LVS of the drawn trim array
   * - H4
     - A live hand-over between two select pairs would move a pin by the
       skew of their drivers.
     - serious
     - Belongs to the background recalibration, not built yet. The select
       drivers are already fed from sel and its complement through equal
       paths.
     - not built (background-recalibration in signoff/pending)
   * - H5
     - The reference ladder, on with the copy, would hold the background
       mode near 1.8 uA.
     - serious
     - Belongs to the background recalibration, not built yet: the ladder
       gets its own enable.
     - not built (background-recalibration in signoff/pending)
