================================================
olobias-trim recorded runs
================================================

1  Scope
========

These runs are too long for CI and are made by make targets. Each section
gives the command, the netlists that it simulated and the result, misses
included. The seed bases differ from the ones that CI draws. Section 8
gives the population run of the present revision, with the rail drivers in
deep n-well pockets and the held node reset, which is not recorded yet. The
first parts of sections 2 and 3 and sections 6
and 7 were made on the revision before it, with the vdd-referred output
stage, and the second parts of sections 2 and 3 and sections 4 and 5 on the
revision before that. None of them was run again. Adding the drivers
changed the order of the kit's mismatch draws, so a seed no longer draws
what it drew in those runs.

2  Mismatch at typical, 50 draws
================================

The run was made with ``make mismatch-typical JOBS=8`` on commit ab36dda, the
present revision, that is ``signoff sim signoff/olobias_trim.toml cal
--corner typical --samples 50 --seed 7``, with both drawn blocks extracted
(samples 70001 to 70050). The spread of the four outputs and the output
range are summarised in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Median
     - Mean
     - 90th percentile
     - Worst
   * - Calibrated spread
     - 0.21%
     - 0.70%
     - 0.69%
     - 1.01%
     - 1.17%
   * - Untrimmed spread
     - 0.19%
     - 1.73%
     - 1.85%
     - 2.93%
     - 4.06%
   * - Output, least of the four
     - 184.8 nA
     - 187.5 nA
     - 187.5 nA
     -
     -
   * - Output, greatest of the four
     -
     - 188.8 nA
     - 188.8 nA
     - 191.0 nA
     - 191.6 nA

The worst calibrated spread, 1.17% (sample 70013), meets the specification's
1.5%. The calibrated spreads fall into 0.2% bins as follows: 4 from 0.2% to
0.4%, 13 from 0.4% to 0.6%, 22 from 0.6% to 0.8%, 5 from 0.8% to 1.0% and 6
above 1.0%. Calibration lowered the spread in 45 of the 50 draws. The
untrimmed spread exceeds 3% in 3 of the 50 draws (4.06%, 3.38% and 3.22%),
with the bases at 118 um2, against at most 1.84% with the revision before's
416 um2. The model's 4,000 draws at typical put the untrimmed median at
1.82% and the calibrated median at 0.63%.

The rest of this section is the run of the revision before. It was made
with ``make mismatch-typical`` on commit 275235b, that is
``signoff sim signoff/olobias_trim.toml cal --corner typical --samples 50
--seed 7``, with both drawn blocks extracted (samples 70001 to 70050). The
spread of the four outputs and the output range are summarised in the
following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Median
     - Mean
     - 90th percentile
     - Worst
   * - Calibrated spread
     - 0.21%
     - 0.63%
     - 0.63%
     - 0.86%
     - 1.06%
   * - Untrimmed spread
     - 0.25%
     - 0.84%
     - 0.94%
     - 1.58%
     - 1.84%
   * - Output, least of the four
     - 184.3 nA
     - 187.7 nA
     - 187.7 nA
     -
     -
   * - Output, greatest of the four
     -
     - 188.9 nA
     - 188.9 nA
     - 190.7 nA
     - 193.4 nA

The worst calibrated spread, 1.06% (sample 70022), meets the 1.3% target and
the specification's 1.5%. The calibrated spreads fall into 0.2% bins as
follows: 6 from 0.2% to 0.4%, 17 from 0.4% to 0.6%, 16 from 0.6% to 0.8%, 10
from 0.8% to 1.0% and 1 above 1.0%. Calibration lowered the spread in 34 of
the 50 draws. In the other 16 the bases happened to match within about one
trim step, which the calibration cannot improve on. The copy current has a
sigma of 0.65% over these draws (188.5 nA mean), against 2.4% in the first
cut. The cal bench's post script, run on each draw's results, gives a
ready_error below 0.004% in every draw.

The target was run again on commit a3fcc8c, whose circuits are those of
commit 275235b, for the datasheet's spread plot, and gave the same figures.

An earlier run of the same target with the schematics of every block, on
commit a9f8e1c before the outputs were centred, gave a worst calibrated
spread of 1.03% and an untrimmed spread of 0.25% to 1.74%.

3  Mismatch at slow_cold and fast_hot, 16 draws
===============================================

The run was made with ``make mismatch-corners JOBS=8`` on commit ab36dda,
the present revision, that is ``signoff sim signoff/olobias_trim.toml cal
--corner slow_cold,fast_hot --samples 16 --seed 11``, with both drawn blocks
extracted (samples 110001 to 110016). Its results are listed in the
following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot
   * - Calibrated spread, median and worst
     - 0.67%, 1.02%
     - 0.68%, 1.09%
   * - Untrimmed spread, median and worst
     - 2.12%, 2.94%
     - 1.98%, 2.78%
   * - Least output
     - 136.0 nA (4.6% above 130 nA)
     - 276.0 nA
   * - Greatest output
     - 141.2 nA
     - 284.6 nA (5.1% below 300 nA)
   * - Error against the copy, nominal run
     - 0.47%
     - 0.10%
   * - Quiescent current, nominal run
     - 0.37 uA
     - 0.83 uA

The rest of this section is the run of the revision before. It was made
with ``make mismatch-corners`` on commit 275235b, that is
``signoff sim signoff/olobias_trim.toml cal --corner slow_cold,fast_hot
--samples 16 --seed 11``, with both drawn blocks extracted (samples 110001 to
110016). Its results are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot
   * - Calibrated spread, median and worst
     - 0.72%, 0.98%
     - 0.68%, 0.95%
   * - Untrimmed spread, median and worst
     - 1.11%, 1.74%
     - 1.05%, 1.63%
   * - Least output
     - 135.7 nA (4.4% above 130 nA)
     - 275.0 nA
   * - Greatest output
     - 142.0 nA
     - 285.7 nA (4.8% below 300 nA)
   * - Output sigma of a branch
     - 1.2 nA (0.9%)
     - 2.1 nA (0.7%)

Both ends of the output range keep between 4% and 5% of margin in the worst
of these draws, against 0.1% in the first cut's 16 draws at fast_hot
(299.8 nA). The nominal runs give 138.8 nA at slow_cold and 281.9 nA at fast_hot.

4  Crossing corners
===================

The run was made with ``make crossings`` on commit 275235b, that is ``signoff
sim benches/crossings.toml loop psrr hold cal --samples 0`` at the corners
below, with both drawn blocks extracted. The crossing corners are defined in
benches/crossings.toml, and slow_cold is the locked corner (ss, 0 C, 1.62 V,
passives high). Every gating row is met at every crossing, as the following
table shows, and the supply rejection stretch row is missed at all of them.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low (ff, 70 C, 1.62 V, passives low)
     - slow_passives_low (ss, 0 C, 1.62 V, passives low)
     - fast_passives_high (ff, 70 C, 1.98 V, passives high)
   * - Output after calibration
     - 138.8 nA
     - 281.9 nA
     - 191.1 nA
     - 205.4 nA
   * - Error against the copy
     - 0.32%
     - 0.40%
     - 0.09%
     - 0.12%
   * - ready_error
     - 0.009%
     - 0.001%
     - 0.003%
     - 0.005%
   * - Quiescent current
     - 0.31 uA
     - 0.65 uA
     - 0.41 uA
     - 0.50 uA
   * - Master loop gain
     - -7.24 dB
     - -7.27 dB
     - -7.23 dB
     - -7.27 dB
   * - Output change over supply
     - 0.038%
     - 0.026%
     - 0.036%
     - 0.028%
   * - Output change over 0.2 to 1.1 V
     - 0.031%
     - 0.021%
     - 0.025%
     - 0.024%
   * - Supply rejection at 100 kHz
     - -4.8 dB
     - 1.6 dB
     - -2.2 dB
     - -2.5 dB

done rose 30.17 cycles after the reset at every crossing. The first run of
this target, on commit a9f8e1c, failed the hold bench at slow_cold with an
overflow of the poly resistor model in the DC sweep, and its cal run at
fast_hot_low ended with branch 3 one code above the others on a nominal run
(1.0% spread), because that corner's untrimmed current sat on a decision
boundary. The overflow is mended by a 1 TOhm shunt on every node (design
failure 14); the rerun above ended with all four codes equal.

5  Supply rejection attempts
============================

Three changes to the circuit were tried against the 40 dB stretch row of
supply rejection at 100 kHz, each on a copy of the project with every block
as a schematic and ``signoff sim signoff/olobias_trim.toml psrr --schematic
--samples 0``. None was taken. The design as built gives 6.4, 4.0 and 9.7 dB
on the schematic at typical, slow_cold and fast_hot, and -2.8, -4.8 and
0.1 dB with both drawn blocks extracted. The attempts are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Change
     - typical
     - slow_cold
     - fast_hot
     - Cost
   * - Narrower cascodes, 3.9 pF from pcasc to vdd
     - 16.7 dB
     - not run
     - not run
     - mirror 0.105 V short of saturation at slow_cold
   * - 3.9 pF MIM from pcasc to vdd and 9.8 pF MIM from pbias to vdd, sizes
       kept
     - 8.2 dB
     - 5.8 dB
     - 11.4 dB
     - 6,800 um2 of MIM
   * - The IP's whole supply through 100 kOhm of res_xhigh_po, with 40 pF of
       MIM to vss
     - 16.6 dB
     - 15.0 dB
     - 19.8 dB
     - 19,900 um2 of MIM, 124 mV drop at slow_cold

The first attempt was made in an earlier revision and only typical was
recorded. In the second, an AC probe at typical showed the ripple on the
branches' source-gate voltage falling from 2.2 to 1.4 mV per volt and on
pcasc from 86 to 20 mV per volt, while the output ripple fell only from 27%
to 22% per volt. The rest is capacitive current from vdd into the base node
and the output, about 54 fF at 100 kHz, through the drain junctions of the
cascodes and steering devices in n-wells on vdd. In the third, the hold bench
at slow_cold gave a supply change of 0.043% and a compliance of 0.03%, apart
from one DC point at 0.4 V that converged to a false solution. 40 dB needs
about 25 dB more than that filter gives, which takes a corner 18 times lower,
about 720 pF at 100 kOhm, or a regulator of its own for the IP.

6  Supply rejection of the output stage
=======================================

The output stage holds every node of the current path a fixed drop under
vdd, so supply ripple reaches an output only through capacitance from a node
that misses vdd's ripple, as j w C times the miss. Three attempts were made
against the 40 dB stretch row at 100 kHz, each run with ``signoff sim
signoff/olobias_trim.toml psrr --samples 0`` at the three corners, and they
are listed in the following table. The psrr bench prints each rail's and
summing node's miss of vdd's ripple in mV/V beside psrr_db.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Design
     - typical
     - slow_cold
     - fast_hot
     - Misses, mV/V, slow_cold
   * - pcasc, pon and pout decoupled by 100 um2 PMOS capacitors, the first
       cut's start-up, schematic (a trial deck of the whole IP with ideal code
       levels, typical only)
     - 23.1 dB
     - not run
     - not run
     - pcasc 81, pon 67, pout 47 at typical
   * - pon and pout decoupled by 1.8 pF of MIM over each trim array, the
       first cut's start-up, schematic
     - 27.6 dB
     - 28.3 dB
     - not run
     - pbias 1.15, pon 4.8, pout 2.4
   * - the present design, with the start-up's sense device kept off
       ground-referenced nodes, schematic
     - 41.1 dB
     - 39.9 dB
     - 42.0 dB
     - pbias 0.22, pon 4.8, pout 2.5
   * - the present design, both drawn blocks extracted
     - 36.8 dB
     - 36.1 dB
     - 37.1 dB
     - pon 7.9 on the extracted array

The best figure is the present design's, 36.1 dB at slow_cold on the
extracted blocks. It misses the budget line of 0.3 fF of ripple-following
capacitance a node in two places. The drawn mirror puts 2.5 fF of pbias poly
over the substrate within about 5 um of its well edge, and with that
capacitor removed by hand the mirror's extraction alone gave 39.8 dB at
slow_cold instead of 37.9 dB. On the extracted trim array pon misses vdd's
ripple by 7.9 mV/V against 4.8 mV/V on the schematic, from 3.5 fF of wiring
from pon to vss. A wider well margin around the mirror would cost its 40% gate
density.

7  Saturation margins
=====================

``make saturation`` runs benches/saturation.sp at typical, slow_cold and
fast_hot with the schematics of every block (``signoff sim
benches/crossings.toml saturation --schematic``), on commit 363c424. Each case
powers up the IP with the supply at 1.62 or 1.98 V, the outputs at 0.2 or
1.1 V and every code at 0 or 31, and reads each listed device's drain to
source voltage less the model's saturation voltage, both as magnitudes, at
the end. The least margin of each device over the
eight cases is listed in the following table, in mV.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Device
     - typical
     - slow_cold
     - fast_hot
   * - base
     - 296
     - 260
     - 349
   * - unit stack, bit 0 and bit 4
     - 101
     - 90
     - 101
   * - steering, bit 0 and bit 4
     - 109
     - 84
     - 146
   * - out cascode
     - 70
     - 123
     - -14
   * - master pair
     - 94
     - 53
     - 134
   * - NMOS cascode feed
     - 127
     - 85
     - 168
   * - summing node under vdd
     - 340 to 371
     - 300 to 337
     - 399 to 436

Every device keeps a positive margin at every locked corner. The one
negative figure is the out cascode at fast_hot's process and temperature
with the supply at 1.62 V and the output at 1.1 V, a crossing of the
specification's ranges rather than a locked corner: the summing node sits
0.43 V under vdd there, which leaves the cascode 0.1 V against a vdsat of
0.12 V. A first version of this check used .op, which at slow_cold landed on
a state with the master resistor's node at hundreds of megavolts, so every
case now starts from a power-up transient.

8  Transistors against the model over populations
==================================================

``make -j2 population JOBS=3`` runs the model bench of ``signoff sim
signoff/olobias_trim.toml model`` over 50 mismatch draws at typical and 16
each at slow_cold and fast_hot from seed base 31 (samples 310001 to
310050), with both drawn blocks extracted, and then ``tclsh
scripts/population.tcl``, which prints per corner the median, 90th
percentile and worst calibrated spread of the transistors and of the model
fitted to each draw, the branches whose codes agree exactly and within one
step, the worst difference in spread for one draw, and a row for every
draw, failed ones included. Seed base 31 was named before the run and is
none of CI's seeds, nor the bases of sections 2 and 3, nor one used while
designing.

The run has not been recorded on this revision. Two attempts on the same
circuit (commits 042b1de and 841a2e8) ran beside the sign-off runs on the
same machine and were stopped. The first lost most of its draws to the
model bench's time limit of the day (the design failures, note 41), and the
second was stopped after 15 minutes to leave the cores to the sign-off. No
draw failed in simulation. The draws that completed are listed in the
following table, only as what those attempts gave and not as the
population's result.

.. list-table::
   :header-rows: 1
   :widths: 22 16 30 16 16

   * - Draws completed
     - Attempt
     - Codes equal, within one step
     - Worst spread, transistors and model
     - Worst difference in spread
   * - 11 at fast_hot
     - first
     - 42 and 44 of 44 branches
     - 0.75% and 0.75%
     - 0.21 points (sample 310009, 0.49% for the model against 0.70%)
   * - 3 at typical
     - second
     - 12 and 12 of 12 branches
     - 0.79% and 0.79%
     - 0.006 points
   * - 3 at slow_cold
     - second
     - 8 and 12 of 12 branches
     - 0.99% and 1.02%
     - 0.18 points (sample 310002, 0.60% for the model against 0.77%)

In every completed draw the model's codes lie within one step of the
transistors', and of the 6 branches where they differ the model's code is one
step lower in 5.
