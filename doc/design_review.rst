================================================
olobias-trim design review
================================================

1  Scope
========

The plan was reviewed against the requirements before any circuit was drawn,
by readers who had no part in it and worked concrete cases by hand. A second
reading of the plan added case S1. Each finding below holds for the plan, and
the table gives its severity, the fix that the design carries, and the test or
run that covers it now. A case whose part is not built yet is listed in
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
     - spread and spread_mismatch (cal bench). The .noise estimate is not
       run yet and stands in signoff/pending.
   * - R4
     - A model fitted to a deck with other instances draws other mismatch, so
       the model's codes differ from the transistors' by about 4 LSB.
     - serious
     - The model takes its parameters from held-code points of the same top
       and harness with the same seed, and checks that it reproduces the
       calibrated currents.
     - Not built yet (model bench, signoff/pending). The drift bench already
       follows the rule and fails when held codes at 27 C miss the calibrated
       currents by more than 0.1%.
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
     - Not built yet (trim_array layout, signoff/pending)
   * - S2
     - The plan puts about 35 pF on pbias, counting the trim units only. The
       four 85% bases share the trim units' length and add about four times
       that gate area, so at the plan's unit size pbias settles in hundreds of
       microseconds and branch 0 is trimmed before the master has settled.
     - serious
     - The unit is W=2 L=8 (16 um2, about 4.3% sigma) instead of 135 um2, so
       the whole mirror is about 9,000 um2 and pbias settles within 0.02% by
       the reset release at typical. The carry step's 3-sigma error grows from
       0.25% to about 0.7%, which the mismatch rows measure.
     - master_starts (startup bench), spread_mismatch (cal bench)
