================================================
olobias-trim datasheet
================================================

1  Description
==============

olobias-trim is a self-calibrating nanoamp bias generator for the SKY130 PDK.
It gives four bias currents of about 188 nA at typical, which match one
another to 1.5% after a calibration at every power-up. It is meant for the
always-on side of a low-power sub-GHz radio, where the wake-up receiver, the
LNA and the baseband filters each take their own bias line.

A weak-inversion beta multiplier with a res_xhigh_po resistor sets the master
current. A cascoded PMOS mirror copies it into four base sources at 85% of
nominal, and each branch adds a 5-bit binary array of 1% steps, so a branch
spans 85% to 116%. Each step is steered by a PMOS pair into the output or into
a dump, so the supply current does not depend on the code. At power-up the
sequencer runs a current-mode successive approximation on each branch in turn.
The branch under test drives a comparison node against one cascoded NMOS copy
of the master current and a half step, and a StrongARM latch resolves the
sign. The copy, the latch clock and the reference ladder are switched off once
calibration is done.

The blocks are connected as the following diagram shows.

::

                pbias, pcasc                          iout0 .. iout3
    +--------+    +--------------+  base0..3  +--------------+ x4  (0.2 to 1.1 V)
    | master |--->| dist_mirror  |----------->|  trim_array  |------>
    | start  |    | 4 x 85%, cas |            | 5 bits, sel  |------+ cal bus
    +--------+    +--------------+            +--------------+      |
       |  nbias   +--------------+    code, sel      ^              v
       +--------->| cascode_bias |            +------------+  +--------------+
       |          +--------------+  ncasc     | sequencer  |<-| compare      |
       +------------------------------------->|            |  | copy, latch  |
                                              +------------+  +--------------+
                                                clk, rst_n, done

The search with addition-only current comparison follows A. S. C. de Menezes,
*Ultra-fast analog-to-digital conversion in current, in bipolar technology: a
new proposal* (doctoral thesis, State University of Campinas, 1990, in
Portuguese), sections 2.2 and 2.3.

2  Pins
=======

The IP's pins are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - iout0 to iout3
     - output
     - bias currents, sourced into 0.2 to 1.1 V
   * - clk
     - input
     - 32.768 kHz, rising edge
   * - rst_n
     - input
     - power-on reset, active low
   * - done
     - output
     - high once calibration is complete and the outputs are final

The analog top ``olobias_trim`` also has the sequencer's ports, which are
internal to the IP and listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - code0 to code19
     - to analog
     - trim words, five bits a branch, branch 0 in code0 to code4, LSB first
   * - sel0 to sel3
     - to analog
     - steers one branch onto the cal bus during its search
   * - copy_en
     - to analog
     - enables the reference copy, high from reset to the last decision
   * - sa_clk
     - to analog
     - latch clock, the inverted clk gated by an enable register
   * - cmp
     - from analog
     - latch result, high when the branch is above the copy and half step

3  Operating conditions
=======================

The IP is specified over the conditions in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Least
     - Nominal
     - Greatest
   * - Supply vdd
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - 0 C
     - 27 C
     - 70 C
   * - Supply ramp, 0 to final
     - 10 us
     -
     - 1 ms
   * - rst_n low after the supply is final
     - 8 periods (244 us)
     -
     -
   * - Clock frequency
     -
     - 32.768 kHz
     -
   * - Output voltage
     - 0.2 V
     - 0.6 V
     - 1.1 V

rst_n must stay low for at least 8 clock periods after the supply is final,
because the master and its bias lines settle to 0.02% in that time at
slow_cold with a 10 us ramp. The supply must then stay within its range
through the calibration. The codes are held after done and are not refreshed
over temperature.

4  Electrical characteristics
=============================

The rows of the specification and the design's own rows are listed in the
following table, with the worst figure over the corners and seeds that each
row names and the typical figure, which is the median over the seeds at
typical where seeds are drawn. Every figure comes from ``signoff run
signoff/olobias_trim.toml`` on commit a3fcc8c, and the CI run on a clean
clone of commit 9dd4c1b gave the same figures. Rows marked extracted are
simulated with the distribution mirror and the four trim arrays from their
extracted layouts, and the master, cascode bias, comparison and top from
their schematics with junction areas and estimated wire loads. signoff prints
these rows as met "on the schematic", because the whole-circuit
configuration is of kind models. The corners are typical (tt, 1.8 V, 27 C),
slow_cold (ss, 1.62 V, 0 C, passives high) and fast_hot (ff, 1.98 V, 70 C,
passives low).

.. list-table::
   :header-rows: 1
   :widths: 34 16 22 14 14

   * - Parameter
     - Limit
     - Worst
     - Typical
     - Source
   * - Output error against the copy, typical
     - at most 1.5%
     - 0.54%
     - 0.54%
     - extracted
   * - Output error against the copy, each corner
     - at most 1.5%
     - 0.60%, fast_hot
     - 0.54%
     - extracted
   * - Spread of the four outputs, 3 corners by 3 seeds
     - at most 1.5%
     - 0.63%, slow_cold seed 1
     - 0.54%
     - extracted
   * - Spread, ten seeds at typical
     - at most 1.5%
     - 0.97%, seed 10
     - 0.58%
     - extracted
   * - Spread at 0 and 70 C, codes from 27 C held, ten seeds
     - at most 3%
     - 1.00%, seed 10
     - 0.59%
     - extracted
   * - Spread before calibration, ten seeds
     - reported
     - 1.67%, seed 8
     - 0.99%
     - extracted
   * - Least output
     - at least 130 nA
     - 138.3 nA, slow_cold seed 1
     - 187.9 nA
     - extracted
   * - Greatest output
     - at most 300 nA
     - 281.8 nA, fast_hot seed 3
     - 189.0 nA
     - extracted
   * - Quiescent current, typical
     - at most 1.2 uA, stretch 0.7 uA
     - 0.42 uA
     - 0.42 uA
     - extracted
   * - Master started at reset release, 10 us and 1 ms ramps
     - 1
     - 1
     - 1
     - extracted
   * - Cycles from reset release to done
     - at most 32
     - 30.73, 1 ms ramp
     - 30.17
     - extracted
   * - Master loop gain, 1 Hz to 100 MHz
     - at most -3 dB
     - -7.24 dB, slow_cold
     - -7.25 dB
     - extracted
   * - Output change over supply, codes 0, 15 and 31 held
     - at most 2%
     - 0.038%, slow_cold
     - 0.031%
     - extracted
   * - Output change over 0.2 to 1.1 V, codes held
     - at most 1%
     - 0.031%, slow_cold
     - 0.022%
     - extracted
   * - Output change after done (design row)
     - at most 0.5%
     - 0.0087%, slow_cold
     - 0.0004%
     - extracted
   * - Supply rejection at 100 kHz (stretch)
     - at least 40 dB
     - -4.8 dB, slow_cold, missed
     - -2.8 dB
     - extracted
   * - Comparison noise over the window, 3 sigma (design stretch row)
     - at most 0.17 LSB
     - 0.106 LSB
     - 0.106 LSB
     - .noise estimate, extracted
   * - Model codes against transistor codes, 3 corners by 2 seeds
     - at most 1 LSB
     - 1 LSB
     - 0 and 1 LSB
     - model
   * - Calibrated spread over 4,000 model draws, 99.865th percentile
     - reported
     - 1.09%
     - 0.64% median
     - model
   * - Spread before calibration over 4,000 model draws, 99.865th percentile
     - reported
     - 2.45%
     - 0.97% median
     - model
   * - Failed checks of the logic bench
     - 0
     - 0
     -
     - RTL in Icarus
   * - Outputs unknown after reset, 72 release phases
     - 0
     - 0
     -
     - RTL in Icarus
   * - Router violations
     - 0
     - 0
     -
     - routed sequencer
   * - Setup slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 10.05 ns
     -
     - routed sequencer
   * - Hold slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 0.16 ns, fast
     -
     - routed sequencer

The following plot shows branch 0's output at codes 0, 15 and 31 over its
output voltage, and the four outputs at code 15 over the supply, with the
codes held at typical. It is made by ``make plots`` from a nominal run of
the hold bench on commit a3fcc8c, with both drawn blocks extracted.

.. image:: plots/held_outputs.png

The two drawn blocks have their own configurations, in which the block is
simulated from its extracted layout and every other block from its
schematic. Their rows are listed in the following table, from the CI run on
a clean clone of commit 9dd4c1b.

.. list-table::
   :header-rows: 1
   :widths: 18 42 16 24

   * - Configuration
     - Row
     - Limit
     - Worst
   * - dist_mirror
     - spread, 3 corners by 3 seeds
     - at most 1.5%
     - 0.69%, slow_cold seed 2
   * - trim_array
     - spread, 3 corners by 3 seeds
     - at most 1.5%
     - 0.90%, typical seed 1
   * - trim_array
     - spread, ten seeds at typical
     - at most 1.5%
     - 0.90%, typical seed 1
   * - trim_array
     - error against the copy, each corner
     - at most 1.5%
     - 0.54%, typical

The recorded runs outside CI widen the mismatch study on transistors, with
both drawn blocks extracted. Their figures are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - Calibrated spread, median and worst
     - Untrimmed spread, median and worst
     - Output range
   * - 50 draws at typical (``make mismatch-typical``)
     - 0.63%, 1.06%
     - 0.84%, 1.84%
     - 184.3 to 193.4 nA
   * - 16 draws at slow_cold (``make mismatch-corners``)
     - 0.72%, 0.98%
     - 1.11%, 1.74%
     - 135.7 to 142.0 nA
   * - 16 draws at fast_hot (``make mismatch-corners``)
     - 0.68%, 0.95%
     - 1.05%, 1.63%
     - 275.0 to 285.7 nA

Both ends of the output range keep between 4% and 5% of margin in the worst
of these draws. The shortest bench of each block was also run at the crossing
corners (fast and hot at low supply, and passives against transistors), and
every gating row was met there.

5  Calibration sequence
=======================

The sequencer samples cmp on the rising edge of clk. The latch clock is the
inverted clock gated by an enable register, so the latch evaluates on the
falling edge and its SR latch holds the result for the next rising edge.
While clk is high the comparison node integrates the branch current less the
copy and a half step for 15.26 us, and while clk is low it is held at vref, a
third of vdd from a switched poly ladder.

After a two-flop reset synchroniser and two wait cycles, each branch takes one
settling cycle and five decisions, most significant bit first, starting from
code 16. A trial bit is cleared when cmp is 1, and the half step makes the
search round towards the nearest code. Branches hold code 15 until they are
calibrated. The edge that resolves branch 3's last bit holds the codes, clears
sel and drops copy_en and the latch enable, so every branch drives its own
pin. done rises two cycles later, so that a consumer which starts on done
finds every output at its final value. The copy is switched off at its own
gate and the NMOS cascode feed stays on, so no drain on pbias or nbias moves
at that change.

The sequence is shown in the following timing diagram, in which R marks the
release of rst_n and each number is a rising edge of clk after it. Branches 1
and 2 follow branch 0's pattern, and decisions are taken at edges 7 to 11 for
branch 0.

::

    edge      R   1   2   3   4   5   6   7   8   9   10  11  12   ... 26  27  28  29  30  31
    clk       /‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_ ... /‾\_/‾\_/‾\_/‾\_/‾\_/‾\_
    rst_n     /‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    sa_clk    _______________‾___‾___‾___‾___‾___‾___‾___‾___‾___‾ ... ___‾___‾___‾____________
    sel0      ____________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______ ... ________________________
    sel1      ____________________________________________/‾‾‾‾‾‾‾ ... ________________________
    sel3      ____________________________________________________ ... ‾‾‾‾‾‾‾‾‾‾‾‾\___________
    copy_en   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾‾‾‾\___________
    done      ____________________________________________________ ... ____________________/‾‾‾

done rises 31 rising edges after the release, between 30 and 31 periods
after it depending on the phase of the release. The following plot shows
branch 0's search at typical from the nominal cal run of ``make plots`` on
commit a3fcc8c, with both drawn blocks extracted. The comparison node and
vref are above, and the latch clock, cmp and sel0 below.

.. image:: plots/calibration_transient.png

6  Quiescent current
====================

The quiescent current is taken in the last two cycles of the cal run, after
done, with the copy, the latch and the sequencer idle. It excludes the
delivered outputs and includes the dumped trim current. Its parts are
estimated in the following table.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Part
     - Typical, code 15
     - Code 0
   * - master, two branches of 95 nA
     - 190 nA
     - 190 nA
   * - PMOS cascode bias
     - 24 nA
     - 24 nA
   * - start-up branch after start
     - 5 nA
     - 5 nA
   * - dumped trim current, 4 x 1.9 nA x (31 - code)
     - 122 nA
     - 236 nA
   * - NMOS cascode feed, left on after done
     - 95 nA
     - 95 nA
   * - copy, half step, vref and latch
     - 0, gated
     - 0, gated
   * - total
     - 436 nA
     - 550 nA

The cal run measured 0.42 uA at typical, against the specification's 1.2 uA
and the stretch goal of 0.7 uA. The crossing-corner run of the recorded runs
gave 0.31 uA at slow_cold and 0.65 uA at fast, hot and low supply with
passives low. The sequencer's leakage is not in these figures, because the
sequencer runs in Icarus through d_cosim.

7  Device sizes
===============

Every PMOS mirror device is built from one W=2 L=2 finger, so every ratio
stays in one model bin. The main sizes are listed in the following table, and
their current sigmas in section 9.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Device
     - Size
   * - base, a branch
     - 104 fingers, 416 um2
   * - trim unit
     - 4-by-4 composite, 64 um2
   * - trim bit k
     - four series devices of 4 x 2^k fingers
   * - master PMOS sides
     - 2-by-2 composites, 864 um2 each
   * - master NMOS pair, MN1 and MN2
     - 128 and 512 um2
   * - copy
     - two replicas of MN2 and its resistor, 1,024 um2

A lone finger carries about 20% less than a unit composite of the same W/L in
the kit's model, so 85 units take 104 lone fingers and each master side is 54
units. The copy carries the resistor leg's current, which pbias and so every
branch follows, and the degeneration divides its own offset by 1 + ln K. Over
the 50 transistor draws of the recorded runs the copy has a sigma of 0.65%.

8  Area and layout
==================

Magic Tcl scripts draw the distribution mirror and one trim array from the
kit's device generators, and the sequencer is placed and routed by the kit's
stock OpenROAD flow on sky130_fd_sc_hd. Their sizes are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 16 22 14 48

   * - Block
     - Size
     - Area
     - Matching or flow
   * - dist_mirror
     - 115.9 x 132.0 um
     - 15,299 um2
     - 13 rows of 32 fingers in ABCD DCBA order, relabelled from row to row,
       so every base visits every column and all four centroids sit on the
       array centre, with dummy fingers at the row ends
   * - trim_array, one of four
     - 165.0 x 59.9 um
     - 9,883 um2
     - 8 rows of 8 slots, each slot two 4-finger strings back to back, on a
       point-symmetric plan, so every series position of every bit has its
       centroid on the array centre, with dummy rows and slots
   * - sequencer
     - 65.3 x 65.3 um
     - 4,264 um2
     - 42 flip-flops and 265 cells (2,069 um2) after synthesis, 66% utilisation after routing, no router violation

The master, cascode bias and comparison blocks are not drawn, and the top is
not assembled, so the IP has no total area yet. The drawn blocks and the four
trim arrays cover 54,831 um2. Both drawn blocks pass the kit's KLayout DRC deck
and Magic's full rules with no error, and netgen matches them to their
schematics. Magic extracts every finger as its own device, which made a
calibration about four times slower for the mirror alone, so the blocks are
simulated from their extraction with parallel fingers of the same nets,
length and width merged and every extracted capacitor kept. The layouts are
shown in the following pictures, the mirror first.

.. image:: plots/dist_mirror_layout.png

.. image:: plots/trim_array_layout.png

9  Model and mismatch study
===========================

The model is a real-number SystemVerilog description of the analog blocks,
driven by the sequencer's own RTL in Icarus. Each branch gives its base
current plus the steps of its set code bits, to its output or, while it is
selected, to the comparison node. The node obeys

::

    C dv/dt = I_branch - (I_copy + I_half + I_leak)

while the latch clock is low and the copy is on, is held at vref otherwise,
and is bounded by the clamps of the comparison block. cmp is the sign of
v - vref on the rising edge of sa_clk. The node capacitance (130 fF, the
design figure) and the latch offset (zero) are not fitted, because a
decision depends on the capacitance only through the offset.

The model bench takes its figures from the transistors at the same corner
and seed. It first calibrates the top, as the cal bench does, then runs a
held deck of the same top and harness, with every branch at codes 0, 1, 2,
4, 8, 16 and 31 in turn, the copy on and the comparison node held at vref.
The differences of the held outputs give each branch's base and its five
steps, and the device currents give the copy, the half step and the leakage
at the node. The model then runs a calibration with those figures and its
codes are compared with the transistors'. The fitted figures of the nominal
run at typical are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - In trim steps
   * - base, each branch
     - 160.57 nA
     - 83.9
   * - steps, bit 0 to bit 4
     - 1.915, 3.836, 7.682, 15.416, 30.860 nA
     - 1.00 to 16.12
   * - copy
     - 188.56 nA
     - 98.5
   * - half step
     - 0.719 nA
     - 0.38
   * - leakage at the node
     - 6.6 pA
     - 0.003
   * - vref
     - 0.598 V
     -

The model's currents at the transistors' codes reproduce the calibrated
outputs within 0.025% in every run, against the bench's own bound of 0.1%.
The codes of the model and of the transistors are compared in the following
table, from the seven model runs of the sign-off run named in section 4.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 12 12

   * - Run
     - Transistor codes
     - Model codes
     - Error
     - Consistency
   * - typical, nominal
     - 14 14 14 14
     - 14 14 14 14
     - 0
     - 0.024%
   * - typical seed 1
     - 15 15 15 16
     - 15 15 15 15
     - 1
     - 0.023%
   * - typical seed 2
     - 15 15 14 14
     - 15 15 14 14
     - 0
     - 0.025%
   * - slow_cold seed 1
     - 16 16 16 17
     - 16 15 15 16
     - 1
     - 0.003%
   * - slow_cold seed 2
     - 16 16 15 15
     - 16 15 14 14
     - 1
     - 0.007%
   * - fast_hot seed 1
     - 14 14 14 15
     - 14 14 14 14
     - 1
     - 0.004%
   * - fast_hot seed 2
     - 14 14 13 13
     - 14 14 13 13
     - 0
     - 0.007%

Every code that differs is one below the transistors' code, 8 of the 28
branches, 6 of them at slow_cold. The transistors therefore decide as if the
threshold were a fraction of a step lower than the copy and the half step,
and the latch offset, the charge of the node's reset and the settling of the
cal bus, none of which is fitted, are the likely causes.

For the mismatch study the model draws every device's error from the kit's
matching coefficients at its area (5.856 mV um for pfet_01v8, 3.356 mV um for
nfet_01v8, 4.64% um for res_xhigh_po), with the gm/Id that the held deck reads
at the corner. The resulting current sigmas at typical are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Device
     - Gate area
     - Current sigma
   * - base, a branch
     - 416 um2
     - 0.58%
   * - trim unit, 4-by-4 composite
     - 64 um2
     - 1.47%
   * - master PMOS, common to every branch
     - 864 um2 a side
     - 0.40%
   * - copy, against MN2, with the resistor
     - 1,024 and 512 um2
     - 0.37%
   * - half step
     - 4 x 14 um2 in series
     - 1.12%

The carry from code 15 to code 16 then has a step sigma of about 0.08 LSB.
4,000 draws take about 4 s. Their spreads are compared with the 50 transistor
draws of the recorded runs, at typical from another seed base, in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Spread
     - Model, median
     - Transistors, median
     - Model, 90th percentile
     - Transistors, 90th percentile
   * - calibrated
     - 0.64%
     - 0.63%
     - 0.89%
     - 0.86%
   * - before calibration
     - 0.97%
     - 0.84%
     - 1.61%
     - 1.58%

The model's worst calibrated spread over 4,000 draws is 1.13%, and its
99.865th percentile is 1.09%, so every draw meets the specification's 1.5%
(a predicted yield of 100%). Its 99.865th percentile before calibration is
2.45%. The worst of the 50 transistor draws, 1.06% calibrated and 1.84%
untrimmed, lie at the model's 99.8th and 96th percentiles. The following plot
shows the model's draws and the transistor draws, calibrated against
untrimmed spread. The model's draws are those of the nominal model run of
``make plots`` on commit a3fcc8c, and the transistor draws are those of
``make mismatch-typical`` on the same commit.

.. image:: plots/mismatch_spread.png

10  Noise estimate
==================

ngspice devices are silent in transient and ngspice has no periodic noise
analysis, so the comparison noise is an estimate. The noise bench runs
.noise on the net current into the comparison node at the calibration's
operating point, with the master included, and weights it by the 15.26 us
integration window. At typical it gives 0.106 LSB at 3 sigma, against the 0.17 LSB that the spread budget allows. The copy follows MN1, which carries MP1's
current, while a branch follows MP2's gate, so the difference holds twice the
noise of MP1 and MN1. Noise of MP2, MN2, MN4 and the resistor moves both sides
alike and cancels.

11  Benches
===========

Every deck is a plain ngspice deck and holds the same top and harness, with
the IP first, so that one seed draws the same mismatch in every deck. The
harness drives the IP through kit buffer cells on their own supply, either
from the sequencer in d_cosim or from static levels. The benches are listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - Bench
     - Does
     - Figures
   * - cal
     - 10 us supply ramp, reset at 8 periods, whole calibration, outputs into
       0.6 V
     - error_pct, spread_pct, pretrim_spread_pct, iout_min_na, iout_max_na,
       iq_ua, ready_error_pct
   * - startup
     - the cal deck at ramps of 10 us and 1 ms
     - master_ok, done_cycles
   * - hold
     - codes 0, 15 and 31 held, supply and output voltage swept
     - supply_pct, compliance_pct
   * - psrr
     - codes held, .ac on vdd at 100 kHz
     - psrr_db
   * - loop
     - a second top with its master opened at MN2's gate, idle and
       calibrating, 1 Hz to 100 MHz
     - gain_db, the largest
   * - noise
     - .noise of the net current into the comparison node
     - noise_lsb, an estimate
   * - drift
     - calibrates at 27 C and holds the codes at 0 and 70 C
     - spread_pct, consistency_pct
   * - model
     - fits the model from held codes, compares codes, runs the draws
     - code_error_lsb, consistency_pct, mc_spread_pct,
       mc_pretrim_spread_pct, mc_yield_pct
   * - logic
     - Icarus bench of the sequencer around the model, and the reset test
     - failures, unknown_outputs
   * - flow
     - the sequencer through OpenROAD, slow and fast corners, 5% derate
     - route_violations, setup_slack_ns, hold_slack_ns

ready_error_pct is the worst change of any output from the done edge to the
end of the run, against its final value. ngspice drops the temperature
coefficient of res_xhigh_po, so every corner carries rtemp, R(T)/R(25 C) from
the kit's tc1 and tc2, which scales the resistor's length. The drift bench
computes it for 0 and 70 C and fails when the codes held at 27 C miss the
calibrated currents by more than 0.1%. The benches use Gear integration, a
charge tolerance of 1e-16 C and a 1 TOhm shunt from every node to ground.

12  Limitations
===============

The following limitations remain in this revision.

- Supply rejection at 100 kHz is -4.8 dB at slow_cold against the 40 dB
  stretch goal. The ripple reaches the outputs as capacitive current from
  vdd through the drain junctions of PMOS devices in n-wells on vdd, and 40 dB
  needs less than about 1.6 fF from vdd to an output. Three mends were
  measured and none was taken (the recorded runs, section 5). A consumer
  that needs rejection at 100 kHz must filter the IP's supply.
- The half step is 0.38 of a trim step rather than 0.5, so the search rounds
  at 0.38 of a step and a calibrated output lies between 0.62 of a step below
  and 0.38 above the copy. The error against the copy includes this.
- The codes are found once at power-up and held. Over 0 to 70 C with the
  codes from 27 C, the spread stays within 1.0% in the ten seeds at typical.
- The master, cascode bias and comparison block are not drawn, and the top
  is not assembled. Their parasitics are estimates, and the IP has no total
  area yet.
- Where the model's codes differ from the transistors', they are one code
  lower (section 9). The latch offset, the charge of the node's reset and the
  settling of the cal bus are not in the model.
- The comparison noise is a .noise estimate at a held operating point,
  because ngspice devices are silent in transient.
- The loop bench holds its own copy of the top's netlist with the master
  opened at MN2's gate, which must be changed with the top.
- A replica base source placed in the model's held deck once moved one
  draw's held outputs by 0.65%, all four alike, for a cause that was not
  found. The held deck now holds no device outside the IP and the harness.
- The quiescent current leaves out the sequencer's leakage, because the
  sequencer is simulated in Icarus.
