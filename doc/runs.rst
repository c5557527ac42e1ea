================================================
olobias-trim recorded runs
================================================

1  Scope
========

These runs are too long for CI and are made by make targets. Each section
gives the command, the netlists that it simulated and the result, misses
included. The seed bases differ from the ones that CI draws.

2  Mismatch at typical, 50 draws
================================

The run was made with ``make mismatch-typical VIEW=--schematic``, that is
``signoff sim signoff/olobias_trim.toml cal --schematic --corner typical
--samples 50 --seed 7``, on the schematics of every block (samples 70001 to
70050). The spread of the four outputs is summarised in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Median
     - Mean
     - 90th percentile
     - Worst
   * - Calibrated spread
     - 0.14%
     - 0.64%
     - 0.61%
     - 0.89%
     - 1.03%
   * - Untrimmed spread
     - 0.25%
     - 0.90%
     - 0.95%
     - 1.66%
     - 1.74%
   * - Output, least of the four
     - 183.3 nA
     - 186.4 nA
     - 186.5 nA
     -
     -
   * - Output, greatest of the four
     -
     - 187.8 nA
     - 187.6 nA
     - 189.2 nA
     - 191.0 nA

The worst calibrated spread, 1.03% (sample 70024), meets the 1.3% target and
the specification's 1.5%. The calibrated spreads fall into 0.2% bins as
follows: 2 below 0.2%, 9 from 0.2% to 0.4%, 11 from 0.4% to 0.6%, 18 from
0.6% to 0.8%, 9 from 0.8% to 1.0% and 1 above 1.0%. The copy current has a
sigma of 0.65% (1.22 nA at 187 nA) over these draws, against 2.4% in the
first cut. The cal bench's post script, run on each draw's results, gives a
ready_error below 0.0014% in every draw.
