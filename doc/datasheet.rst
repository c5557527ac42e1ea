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
current. A PMOS mirror copies it into four base sources at 85% of nominal,
and each branch adds a 5-bit binary array of 1% steps, so a branch spans 85%
to 116%. At power-up the sequencer runs a current-mode successive
approximation on each branch in turn. The branch under test drives a
comparison node against one cascoded NMOS copy of the master current and a
half step, and a StrongARM latch resolves the sign. The copy, the latch
clock and the reference ladder are switched off once calibration is done.

Every node of a branch's current path sits a fixed drop under vdd, so that
supply ripple reaches an output only through the capacitance of a node that
misses vdd's ripple. The base and the steps that are on sum at a node S,
which one of two small PMOS cascodes holds: the out cascode to the branch's
pin, or the cal cascode to the comparison node. Their gates, switched
between a rail pout and vdd, are the select, so the output needs no
transmission gate. Each trim unit's steering pair is its cascode: the on
gate sits at a vdd-referred rail pon and the off gate at vdd, and the unit's
current goes to S or to a dump, so the supply current does not depend on the
code. pout comes from a replica that one current defines: an NMOS sink
feeds a diode-connected copy of the out cascode under a resistor, so S sits
0.30 to 0.44 V under vdd and the base needs no cascode of its own. pcasc,
pon and pout are diodes from vdd, decoupled to vdd by capacitors and run
over vdd-tied well.

The blocks are connected as the following diagram shows.

::

                pbias                                  iout0 .. iout3
    +--------+    +--------------+  sum0..3   +--------------+ x4  (0.2 to 1.1 V)
    | master |--->| dist_mirror  |----------->|  trim_array  |------>
    | start  |    | 4 x 85%      |            | 5 bits, sel  |------+ cal bus
    +--------+    +--------------+            +--------------+      |
       |  nbias   +--------------+ pon, pout     ^  code, sel       v
       +--------->| cascode_bias |---------------+  +------------+  +--------------+
       |          +--------------+  ncasc           | sequencer  |<-| compare      |
       +------------------------------------------->|            |  | copy, latch  |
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
internal to the IP and listed in the following table. Every input of the
analog top is a logic level that swings from vss to vdd, because the trim
arrays' drivers switch the steering gates between pon and vdd and the select
gates between pout and vdd.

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
     - high for the branch whose cal cascode is on, so that it drives the
       comparison node; low for the out cascode, so that it drives its pin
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
so that the start-up has released and the master and its rails have settled
at reset release: the startup bench finds the master within 1% of its final
current then, at every corner and both ramps. The supply must stay within
its range through the calibration. The codes are held after done and are not
refreshed over temperature.

4  Electrical characteristics
=============================

The rows of the specification and the design's own rows are listed in the
following table, with the worst figure over the corners and seeds that each
row names and the typical figure, which is the median over the seeds at
typical where seeds are drawn. Every figure comes from ``signoff run`` of
each configuration in the CI run on a clean clone of commit 841a2e8, run
side by side as ``make test`` runs them, in which every configuration ended
with SIGNOFF PASS. Rows marked extracted are simulated
with the distribution mirror and the four trim arrays from their extracted
layouts, and the master, cascode bias, comparison and top from their
schematics with junction areas and estimated wire loads. signoff prints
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
     - 0.05%
     - 0.05%
     - extracted
   * - Output error against the copy, each corner
     - at most 1.5%
     - 0.47%, slow_cold
     - 0.05%
     - extracted
   * - Spread of the four outputs, 3 corners by 3 seeds
     - at most 1.5%
     - 0.98%, slow_cold seed 3
     - 0.42%
     - extracted
   * - Spread, ten seeds at typical
     - at most 1.5%
     - 0.85%, seed 7
     - 0.62%
     - extracted
   * - Spread at 0 and 70 C, codes from 27 C held, ten seeds
     - at most 3%
     - 0.92%, seed 9
     - 0.63%
     - extracted
   * - Spread before calibration, ten seeds
     - reported
     - 2.27%, seed 1
     - 1.53%
     - extracted
   * - Least output
     - at least 130 nA
     - 137.3 nA, slow_cold seed 2
     - 186.8 nA
     - extracted
   * - Greatest output
     - at most 300 nA
     - 281.0 nA, fast_hot seed 3
     - 188.1 nA
     - extracted
   * - Quiescent current, typical
     - at most 1.2 uA, stretch 0.7 uA
     - 0.53 uA
     - 0.53 uA
     - extracted
   * - Master started at reset release, 10 us and 1 ms ramps
     - 1
     - 1
     - 1
     - extracted
   * - Cycles from reset release to done
     - at most 32
     - 26.73, 1 ms ramp
     - 26.17, 10 us ramp
     - extracted
   * - Master loop gain, 1 Hz to 100 MHz
     - at most -3 dB
     - -7.24 dB, slow_cold
     - -7.25 dB
     - extracted
   * - Output change over supply, codes 0, 15 and 31 held
     - at most 2%
     - 0.145%, slow_cold
     - 0.090%
     - extracted
   * - Output change over 0.2 to 1.1 V, codes held
     - at most 1%
     - 0.050%, slow_cold
     - 0.039%
     - extracted
   * - Supply rejection at 100 kHz (stretch)
     - at least 40 dB
     - 35.4 dB, slow_cold, missed
     - 35.5 dB
     - extracted
   * - Model codes against transistor codes, 3 corners by 2 seeds
     - at most 1 LSB
     - 1 LSB, typical seed 1
     - 0 LSB
     - model
   * - Calibrated spread over 4,000 model draws, 99.865th percentile
     - reported
     - 1.12%
     - 0.63% median
     - model
   * - Spread before calibration over 4,000 model draws, 99.865th percentile
     - reported
     - 4.56%
     - 1.82% median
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
   * - Output change after done (design row)
     - at most 0.5%
     - 0.0053%, slow_cold
     - 0.0027%
     - extracted
   * - Charge error of any trial, nominal and seeds at every corner (design
       row)
     - at most 0.05 LSB
     - 0.012 LSB, slow_cold seed 3
     - 0.0085 LSB
     - extracted
   * - Steering and select gates within 10 mV of their rails, drivers 4
       sigma slow (design row)
     - at most 100 ns
     - 4.2 ns, slow_cold
     - 2.8 ns
     - extracted
   * - pon, pout and pcasc at branch 0's first evaluation, less their final
       values (printed by the startup bench)
     - none
     - +3.0 mV (pon, slow_cold, ramp 1e-05)
     - pon +2.6 mV, pout -0.5 mV, pcasc +0.0 mV
     - extracted
   * - Half step against branch 0's trim step (design row)
     - 0.45 to 0.55 LSB
     - 0.498 LSB at slow_cold, 0.537 LSB at fast_hot
     - 0.517 LSB
     - extracted
   * - Least drop from vdd to a summing node after power-up, supply ramped
       from 1.62 to 1.98 V, codes 0, 15 and 31 (design row)
     - at least 200 mV
     - 304 mV, slow_cold
     - 345 mV
     - extracted
   * - Model codes against transistor codes, nominal run at typical (design
       row)
     - at most 1 LSB
     - 0 LSB
     - 0 LSB
     - model
   * - Runs that end in a low state (design row)
     - 0
     - 0
     - 0
     - extracted
   * - Comparison noise over the window, 3 sigma (design stretch row)
     - at most 0.17 LSB
     - 0.106 LSB
     - 0.106 LSB
     - .noise estimate, extracted

The untrimmed spread of the ten seeds reaches 2.27%, short of the aim of 3%
at the worst seed that the base sizing set; section 7 gives the reason. The
model's codes equal the transistors' in 26 of the 28 branches of the
seven model runs (nominal at typical and two seeds at each corner).

The following plot shows branch 0's output at codes 0, 15 and 31 over its
output voltage, and the four outputs at code 15 over the supply, with the
codes held at typical. Each curve is a slow ramp after a power-up transient.
It is made by ``make plots`` from a nominal run of the hold bench on commit
ab36dda, with both drawn blocks extracted.

.. image:: plots/held_outputs.png

The following plot shows the output's ripple current per volt of supply
ripple over frequency at typical, codes held, beside the current that the
40 dB stretch goal allows. It is made by ``make plots`` from a nominal run
of the psrr bench on commit ab36dda, with both drawn blocks extracted. The
psrr bench also prints how much each rail and summing node misses of vdd's
ripple at 100 kHz, which is listed in the following table in mV/V, from the
CI run of commit 841a2e8 with both drawn blocks extracted.

.. image:: plots/supply_ripple.png

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Node
     - typical
     - slow_cold
     - fast_hot
     - Schematic, slow_cold
   * - pbias
     - 0.39
     - 0.41
     - 0.38
     - 0.22
   * - pcasc
     - 13.3
     - 15.5
     - 11.4
     -
   * - pon
     - 10.6
     - 9.1
     - 12.0
     - 4.8
   * - pout
     - 2.9
     - 2.8
     - 3.3
     - 2.5
   * - summing node, branches 0 and 3
     - 7.9
     - 7.8
     - 8.5
     -

pcasc now biases only the master's cascodes and the NMOS cascode feed, so
its miss does not reach an output directly. The schematic figures are from
the third attempt of the recorded runs, section 6, on the revision before.
pon's miss rose from 7.9 to 9.1 mV/V at slow_cold with the rebuilt drivers.

The two drawn blocks have their own configurations, in which the block is
simulated from its extracted layout and every other block from its
schematic. Their rows are listed in the following table, from the same
CI run.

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
     - 0.90%, typical seed 1
   * - trim_array
     - spread, 3 corners by 3 seeds
     - at most 1.5%
     - 1.10%, slow_cold seed 3
   * - trim_array
     - spread, ten seeds at typical
     - at most 1.5%
     - 0.76%, typical seed 6
   * - trim_array
     - error against the copy, each corner
     - at most 1.5%
     - 0.47%, slow_cold

The recorded runs outside CI widen the mismatch study on transistors, with
both drawn blocks extracted, on commit ab36dda. Their figures are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - Calibrated spread, median and worst
     - Untrimmed spread, median and worst
     - Output range
   * - 50 draws at typical (``make mismatch-typical``)
     - 0.70%, 1.17%
     - 1.73%, 4.06%
     - 184.8 to 191.6 nA
   * - 16 draws at slow_cold (``make mismatch-corners``)
     - 0.67%, 1.02%
     - 2.12%, 2.94%
     - 136.0 to 141.2 nA
   * - 16 draws at fast_hot (``make mismatch-corners``)
     - 0.68%, 1.09%
     - 1.98%, 2.78%
     - 276.0 to 284.6 nA

Every device of the current path keeps a positive margin to saturation at
every locked corner with the supply at 1.62 and 1.98 V, the outputs at 0.2
and 1.1 V and the codes at 0 and 31 (``make saturation``, the recorded runs,
section 7). The least margins are 260 mV for the bases, 90 mV for the unit
stacks, 84 mV for the steering pairs and 70 mV for the out cascode.

5  Calibration sequence
=======================

The sequencer samples cmp on the rising edge of clk. The latch clock is the
inverted clock gated by an enable register, so the latch evaluates on the
falling edge and its SR latch holds the result for the next rising edge.
The code and select change on the rising edge, so the comparison node stays
at vref, a third of vdd from a switched poly ladder, for a hold after it,
and then integrates the branch current less the copy and a half step until
the falling edge. The hold is a 50 fF capacitor charged by a copy of pon's
diode, so it follows the master current: 1.68 us at typical, 2.55 us at
slow_cold and 1.00 us at fast_hot (nominal cal runs of the CI run of commit
841a2e8, both drawn blocks extracted), which leaves a window of 12.7 to
14.3 us. By then every steering and select gate
has reached its rail within a few ns and the rails have recovered from the
gates' charge, so a trial's charge error stays under 0.05 of a step (section
4). The decision's sign does not depend on the window's length.

After a two-flop reset synchroniser, the sequencer waits two cycles with
branch 0 already on the comparison node, so that the copy does not draw its
whole current through the node's reset from vref. Each branch then takes
five decisions, most significant bit first, starting from code 16. Its
summing node stays put when its select moves between the out and the cal
cascode, so a branch is decided from its first cycle, with no settling
cycle. A trial bit is cleared when cmp is 1, and the half step makes the
search round towards the nearest code. Branches hold code 15 until they are
calibrated. The edge that resolves branch 3's last bit holds the codes,
clears sel and drops copy_en and the latch enable, so every branch drives
its own pin. done rises two cycles later, so that a consumer which starts on
done finds every output at its final value. The copy is switched off at its
own gate and the NMOS cascode feed stays on, so no drain on pbias or nbias
moves at that change.

The sequence is shown in the following timing diagram, in which R marks the
release of rst_n and each number is a rising edge of clk after it. Branch 0
is decided at edges 6 to 10, branch 1 at 11 to 15, branch 2 at 16 to 20 and
branch 3 at 21 to 25.

::

    edge      R   1   2   3   4   5   6   7   8   9   10  11  12   ... 24  25  26  27  28
    clk       /‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_ ... /‾\_/‾\_/‾\_/‾\_/‾\_
    rst_n     /‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    sa_clk    _______________‾___‾___‾___‾___‾___‾___‾___‾___‾___‾ ... ___‾________________
    sel0      ____________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________ ... ____________________
    sel1      ________________________________________/‾‾‾‾‾‾‾‾‾‾‾ ... ____________________
    sel3      ____________________________________________________ ... ‾‾‾‾\_______________
    copy_en   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾\_______________
    done      ____________________________________________________ ... ____________/‾‾‾‾‾‾‾

done rises 27 rising edges after the release, between 26.2 and 26.7
periods after it depending on the phase of the release, against the
specification's 32. The following plot shows branch 0's wait and search at
typical from the nominal cal run of ``make plots`` on commit ab36dda, with
both drawn blocks extracted. That revision had no reset hold, so each of its
windows starts at the clock's rising edge, and the plot was not made again. The comparison node and vref are above, and
the latch clock, cmp and sel0 below.

.. image:: plots/calibration_transient.png

``make cal`` runs the same calibration on mismatch sample 1 of the
sign-off's seeds, the one of the ten at typical with the widest untrimmed
spread, and prints the following table, here from that run of the CI run on
a clean clone of commit 841a2e8, both drawn blocks extracted (``tclsh
scripts/cal_table.tcl`` on its results). Before is the outputs at code 15
during the wait, and after is the outputs after done. ``make cal
CAL_DRAW=0`` runs the nominal draw, whose four branches agree.

::

    branch   code  before (nA)   after (nA)      error (%)
    0          16       184.54       186.79          +0.10
    1          16       185.44       187.47          +0.47
    2          15       187.92       188.06          +0.78
    3          17       183.70       187.54          +0.51

    copy                    186.59 nA
    spread before             2.27 %
    spread after              0.68 %
    worst error               0.78 %
    done after               26.17 cycles

6  Quiescent current
====================

The quiescent current is taken in the last two cycles of the cal run, after
done, with the copy, the latch and the sequencer idle. It excludes the
delivered outputs and includes the dumped trim current. Its parts are
estimated from the cells' ratios in the following table.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Part
     - Typical, code 15
     - Code 0
   * - master, two branches of 94 nA
     - 188 nA
     - 188 nA
   * - out cascode replica, a copy of MN1's current
     - 94 nA
     - 94 nA
   * - NMOS cascode feed, left on after done
     - 87 nA
     - 87 nA
   * - pon's diode
     - 24 nA
     - 24 nA
   * - PMOS cascode bias
     - 19 nA
     - 19 nA
   * - start-up sense copies
     - 9 nA
     - 9 nA
   * - dumped trim current, 4 x 1.92 nA x (31 - code)
     - 123 nA
     - 238 nA
   * - copy, half step, vref and latch
     - 0, gated
     - 0, gated
   * - total
     - 544 nA
     - 659 nA

The cal run measured 0.53 uA at typical, against the specification's 1.2 uA
and the stretch goal of 0.7 uA, which the specification sets at typical.
The nominal runs of the recorded runs gave 0.37 uA at slow_cold and 0.83 uA
at fast_hot, where the master current and the dumped steps are larger. The
out cascode replica, pon's diode and the
start-up's sense are new in this revision and add about 0.12 uA. The
sequencer's leakage is not in these figures, because the sequencer runs in
Icarus through d_cosim.

7  Device sizes
===============

The main sizes are listed in the following table, and the current sigmas
that the model draws in section 9.

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - Device
     - Size
     - Reason
   * - base, a branch
     - 49 fingers of W=2 L=1.2, 118 um2
     - the shortest finger whose ratio to the unit stays in the trim range
       over the corners (base sizing)
   * - trim unit
     - 4-by-4 composite of W=2 L=2, 64 um2
     - one finger's current with a carry step of 0.12 LSB sigma
   * - trim bit k
     - four series devices of 4 x 2^k fingers
     - series positions strapped across the bit's strings
   * - steering pair, bit k
     - 2^k fingers of W=0.42 L=0.5 on each side
     - the unit's cascode, one finger a unit so that every tail sits at
       the same drop
   * - out and cal cascodes
     - W=0.42 L=0.5 each, in the vdd well
     - every fF from the pin to a vdd-following node passes ripple
   * - out cascode replica
     - W=0.42 L=0.5 diode under 1,800 squares of res_xhigh_po, fed 94 nA
     - sets S 0.30 to 0.44 V under vdd, rising with temperature as the
       bases' saturation need does
   * - pon diode
     - W=0.42 L=1, fed 24 nA
     - puts the tails 0.15 to 0.2 V under vdd
   * - rail decoupling
     - 30 x 30 um MIM on pon and on pout over each trim array, bottom plate
       on vdd; a W=10 L=10 PMOS capacitor on pcasc
     - a rail that misses vdd's ripple by d passes j w C d from every node
       that it biases
   * - master PMOS sides
     - 2-by-2 composites, 864 um2 each
     - 0.40% of common error
   * - master cascodes
     - W=8 L=0.5
     - small drain junctions in the vdd well, mirror drains 0.11 to 0.2 V
       under vdd
   * - master NMOS pair, MN1 and MN2
     - 128 and 512 um2
     - 0.33 mV of offset against n UT ln K
   * - copy
     - two replicas of MN2 and its resistor, 1,024 um2
     - carries the resistor leg's current, which every branch follows
   * - half step
     - seven W=7 L=15 in series on the copy's source, 735 um2
     - degenerated as the copy is, so it follows it over the corners

A branch has 2,117 um2 of PMOS gate, against 2,538 um2 in the revision
before, whose base was 416 um2 with a 104 um2 cascode. The held-code spread
would allow a base of 5 um2 in the model, and the trim range 20 um2 at the
corner shift of an L=1.2 finger. The base carries about 85 units, so its
gate area is about 85 L squared whatever its width, and a shorter finger
moves against the units by more over the corners than the range holds
(-20% and +25% at L=0.5). L=1.2, with -8% and +6%, is the shortest length
that the base sizing's sweep shows in range, which sets 118 um2. The
resulting codes are 18, 15 and 12 at slow_cold, typical and fast_hot in
nominal runs. A base this large leaves the untrimmed spread under the aim of
3%.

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
     - 51.7 x 20.8 um
     - 1,074.5 um2, 44% gate density
     - pairs of fingers placed so that every base's first moments in x and
       y vanish about the array centre, with dummy fingers at the row ends
       and drain-tied dummies beside each base's lone finger
   * - trim_array, one of four
     - 81.0 x 59.6 um
     - 4,826.8 um2, 42% gate density
     - rows of slots, each slot two strings back to back, on a
       point-symmetric plan, so every series position of every bit has its
       centroid on the array centre, with dummy rows; the pon and pout MIM
       plates over the stacks, bottom plate on vdd; the six driver pairs in
       a row below, their pull-downs in deep n-well pockets whose p-wells
       are pon and pout
   * - sequencer
     - 65.3 x 65.3 um
     - 4,264 um2
     - 42 flip-flops and 265 cells (2,069 um2) after synthesis, 66%
       utilisation after routing, no router violation

The mirror and the four trim arrays cover 20,382 um2, against 19,669 um2
before the drivers were rebuilt and 54,831 um2 before the output stage
(15,299 um2 for the mirror and 9,883 um2 for each array). The drivers took
the trim array from 57.4 to 59.6 um high. On its extraction pon has 1.8 fF
of wiring to ground, against 3.5 fF before, and the pocket's p-well faces
vdd's deep n-well, which Magic does not extract. A static mirror that met 1.5% without trim would need 1,660 to
3,500 um2 of gate a base (the README's sizing table), about 15,200 to
32,000 um2 drawn at this mirror's density. The master, cascode bias and
comparison blocks are not drawn, and the top is not assembled, so the IP has
no total area yet. Both drawn blocks pass the kit's KLayout DRC deck and
Magic's full rules with no error, and netgen matches them to their
schematics. The kit's KLayout deck has no rule on the enclosure of
diffusion and tap by their implant, so ``make test`` checks psd.5a and
nsd.5a (0.125 um, butting edges excepted) in both GDS files. In the CI run
on a clean clone of commit 4d5f208 it found no edge under the rule in
either block. The blocks are simulated from their extraction with parallel
fingers of the same nets, length and width merged and every extracted
capacitor kept. The layouts are shown in the following pictures, the mirror
first, made by ``make pictures`` from the GDS that ``make layout`` draws.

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

while the reset is open and the copy is on, and is bounded by the clamps of
the comparison block. The reset closes on the rising edge of sa_clk and
opens reset_hold after its falling edge. While closed it holds the node at
vref, less the droop that the net current gives across the ladder, and as it
opens it adds the reset's charge over C. cmp is the sign of v - vref -
V_offset on the rising edge of sa_clk.

The model bench takes its figures from the transistors at the same corner
and seed. It first calibrates the top, as the cal bench does, then runs a
held deck of the same top and harness, with every branch at codes 0, 1, 2,
4, 8, 16 and 31 in turn, the copy on and the comparison node held at vref.
The differences of the held outputs give each branch's base and its five
steps, and the device currents give the copy, the half step and the leakage
at the node. A short run of the comparison node then gives the latch offset
(the node is stepped through vref and the latch strobed every 5 us, long
enough for the reset to open before each strobe, which the deck checks),
the reset hold (from each cycle's latch precharge to the reset's release),
the node's capacitance (from an added current, with each window read 0.5 us
after its release and just before its strobe), the ladder's resistance and
the reset's charge, with branch 0 at its calibrated code and an ideal
current that takes back its difference from the copy. The model then runs a
calibration with those figures, and its codes are compared with the
transistors'. The fitted figures of the nominal run at typical are listed
in the following table, from the sign-off run of commit ab36dda, the
revision before the drivers and the reset hold, and were not listed again.
The CI run of commit 841a2e8 gives a reset hold of 1.72 us, a latch offset
of -2.17 mV, a reset step of -1.04 mV, 166 fF and 561 kOhm at that run.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - In trim steps
   * - base, each branch
     - 158.99 nA
     - 82.8
   * - steps, bit 0 to bit 4
     - 1.921, 3.858, 7.724, 15.450, 30.912 nA
     - 1.00 to 16.09
   * - copy
     - 187.98 nA
     - 97.9
   * - half step
     - 0.991 nA
     - 0.52
   * - leakage at the node
     - 1.8 pA
     - 0.001
   * - vref
     - 0.598 V
     -
   * - node capacitance
     - 164 fF
     -
   * - latch offset
     - -2.29 mV
     -
   * - reset charge
     - 0.18 fC, a step of 1.09 mV
     -
   * - ladder resistance
     - 561 kOhm
     -

The latch offset is -2.17 mV at typical and reaches 32.5 mV at typical seed
1, 25.5 mV at slow_cold seed 1 and 23.4 mV at fast_hot seed 1, and a node
ramp of about 0.17 V over the window is one step at typical, so the offset
moves a decision by up to about 0.2 of a step, alike for every branch of a
draw. The model's currents at the transistors' codes reproduce the
calibrated outputs within 0.035% in every run, against the bench's own
bound of 0.1%. The codes of the model and of the transistors are compared in
the following table, from the seven model runs of the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 12 12

   * - Run
     - Transistor codes
     - Model codes
     - Error
     - Equal
   * - typical, nominal
     - 15 15 15 15
     - 15 15 15 15
     - 0
     - 4
   * - typical seed 1
     - 16 16 15 17
     - 16 16 14 17
     - 1
     - 3
   * - typical seed 2
     - 16 16 15 17
     - 16 16 15 17
     - 0
     - 4
   * - slow_cold seed 1
     - 19 18 17 19
     - 19 18 17 19
     - 0
     - 4
   * - slow_cold seed 2
     - 18 18 18 19
     - 18 18 18 19
     - 0
     - 4
   * - fast_hot seed 1
     - 13 13 11 13
     - 13 12 11 13
     - 1
     - 3
   * - fast_hot seed 2
     - 13 13 12 14
     - 13 13 12 14
     - 0
     - 4

27 of the 28 branches agree exactly, against 20 of 28 in the revision
before, whose model had no latch offset and no reset charge.

For the mismatch study the model draws every device's error from the kit's
matching coefficients at its area (5.856 mV um for pfet_01v8, 3.356 mV um for
nfet_01v8, 4.64% um for res_xhigh_po), with the gm/Id that the held deck reads
at the corner. A threshold-set error in weak inversion is dVT / (n UT), so
with the codes held from 27 C every drawn error is scaled by 300.15 K / T at
0 C and 70 C. The resulting current sigmas at typical are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Device
     - Gate area
     - Current sigma
   * - base, a branch
     - 118 um2
     - 1.08%
   * - trim unit, 4-by-4 composite
     - 64 um2
     - 1.47%
   * - master PMOS, common to every branch
     - 864 um2 a side
     - 0.40%
   * - copy, against MN2, with the resistor
     - 1,024 and 512 um2
     - 0.37%
   * - half step, seven in series
     - 735 um2
     - 0.31%

4,000 draws take about 4 s. The model's figures at typical over 4,000 draws
are listed in the following table as the 99.865th percentile with the
median, beside the ten locked seeds on transistors.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Spread
     - Model, 99.865th percentile
     - Model, median
     - Transistors, ten seeds, worst and median
   * - calibrated at 27 C
     - 1.12%
     - 0.63%
     - 1.14%, 0.89%
   * - before calibration
     - 4.56%
     - 1.82%
     - 2.21%, 1.51%
   * - codes held, 0 C
     - 1.30%
     - 0.66%
     - 1.20%, 0.88% (both temperatures)
   * - codes held, 70 C
     - 1.31%
     - 0.66%
     -

Every one of the 4,000 draws meets the specification's 1.5% after
calibration (a predicted yield of 100%), and no draw ends a branch at code 0
or 31. The base sizing document gives the model's sweep of base area against
both spreads. The following plot shows the model's draws and the transistor
draws, calibrated against untrimmed spread. The model's draws are those of
the nominal model run of ``make plots`` on commit ab36dda, and the
transistor draws are those of ``make mismatch-typical`` on the same commit.

.. image:: plots/mismatch_spread.png

The model carries every mechanism that moves a code by a tenth of a step or
more: the latch offset, the reset's charge and droop, and the reset hold.
The charge that a trial's switching withholds or adds is held under 0.05 of
a step at every corner and seed by its own row (section 4), 0.012 of a step
at worst, so the model leaves it out. A comparison of the model with the
transistors draw by draw over populations of 50 draws at typical and 16 at
each extreme corner is built (``make population``, the recorded runs,
section 8) but has not been recorded on this revision, so whether the
model's 99.865th percentile reaches the transistors' worst over such a
population is not yet known.

10  Noise estimate
==================

ngspice devices are silent in transient and ngspice has no periodic noise
analysis, so the comparison noise is an estimate. The noise bench runs
.noise on the net current into the comparison node at the calibration's
operating point, with the master included, and weights it by the 15.26 us
integration window. At typical it gives 0.106 LSB at 3 sigma, against the
0.17 LSB that the spread budget allows. The copy follows MN1, which carries
MP1's current, while a branch follows MP2's gate, so the difference holds
twice the noise of MP1 and MN1. Noise of MP2, MN2, MN4 and the resistor moves
both sides alike and cancels.

11  Benches
===========

Every deck is a plain ngspice deck and holds the same top and harness, with
the IP first, so that one seed draws the same mismatch in every deck. The
harness drives the IP through kit inverters on their own supply, either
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
       0.6 V, ending two cycles after done
     - error_pct, spread_pct, pretrim_spread_pct, iout_min_na, iout_max_na,
       iq_ua, ready_error_pct, trial_charge_lsb, reset_hold_us
   * - startup
     - the cal deck at ramps of 10 us and 1 ms
     - master_ok, done_cycles, pon_first_mv, pout_first_mv, pcasc_first_mv
   * - drivers
     - branch 0's five code bits up and down together, then its select, long
       after power-up, with every driver device of Xtrim0 4 sigma slow
     - settle_ns, and each gate's time for each edge
   * - hold
     - codes 0, 15 and 31 held; after a power-up transient, slow ramps of
       the supply and of the output voltage
     - supply_pct, compliance_pct, sum_drop_min_mv
   * - states
     - fine .dc sweeps of vdd from 1.62 to 1.98 V at codes 0 and 31, a 30 ms
       transient from every low point found, a 10 ms supply ramp and six
       supply dips
     - low_states
   * - half_step
     - codes held, copy on, the half-step sink's current against branch 0's
       bit 0
     - half_step_lsb
   * - psrr
     - codes held, .ac on vdd, with each rail's and summing node's miss of
       vdd's ripple at 100 kHz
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
     - fits the model from held codes and a node run, compares codes, runs
       the draws
     - code_error_lsb, code_exact, consistency_pct, mc_spread_pct,
       mc_pretrim_spread_pct, mc_yield_pct, held-code spreads
   * - logic
     - Icarus bench of the sequencer around the model, and the reset test
     - failures, unknown_outputs
   * - flow
     - the sequencer through OpenROAD, slow and fast corners, 5% derate
     - route_violations, setup_slack_ns, hold_slack_ns
   * - saturation
     - recorded runs only: power-up transients at the supply, output and
       code extremes, each device's margin to saturation
     - margins in mV

ready_error_pct is the worst change of any output from the done edge to the
end of the run, against its final value. trial_charge_lsb is the worst charge
error of the 20 trials: each window's node voltage, from the reset's release
to the latch's strobe, is fitted with a line over the part where it stays
within 0.15 V of its start, from 0.5 us after the release or earlier for a
fast node, and the line's value at the release less the node's value 10 ns
before it is the error. It is given in steps of the branch's current over
that window, from the node's slope per code step, which a fit of every
window's slope against its trial code gives, each branch about its own
mean. pon_first_mv and its neighbours are each rail at branch 0's first
evaluation less its final value. The drivers bench finds the driver devices
by their nets, so it works on the schematic and on the extraction, and sets
each one's delvto to 4 times the greater of the kit's two forms of its
threshold sigma (the bin's slope over the square root of W L, and the
combined model's draw, which at W=0.42 L=0.15 is 4.15 times larger): 222 mV
for a W=0.42 L=0.15 nfet, 82 and 45 mV for the W=1 and W=2 pull-downs, and
117, 91 and 51 mV for the L=0.15, 0.25 and 0.5 pfets. Each gate's settle
time runs from its input pin's edge until it stays within 10 mV of its rail
at the same instant. ngspice drops the temperature
coefficient of res_xhigh_po, so every corner carries rtemp, R(T)/R(25 C) from
the kit's tc1 and tc2, which scales the resistor's length. The drift bench
computes it for 0 and 70 C and fails when the codes held at 27 C miss the
calibrated currents by more than 0.1%. The benches use Gear integration, a
charge tolerance of 1e-16 C, a relative tolerance of 2e-3, KLU, and a 1 TOhm
shunt from every node to ground. The hold bench takes every figure from slow
ramps after a power-up transient, so that a DC solution off the operating
point can neither set nor hide its figures.

12  Limitations
===============

The following limitations remain in this revision.

- Supply rejection at 100 kHz is 35.4 dB at slow_cold against the 40 dB
  stretch goal, with both drawn blocks extracted (36.1 dB before the rail
  drivers were rebuilt, 39.9 dB on the schematic of the revision before).
  The drawn mirror puts 2.5 fF of pbias poly over the substrate near its
  well edge, and pon misses vdd's ripple by 9.1 mV/V on the extracted trim
  array, both beyond the budget of 0.3 fF of ripple-following capacitance a
  node. Three attempts are recorded (the recorded runs, section 6).
- The untrimmed spread reaches 2.27% at the worst of the ten locked seeds,
  short of the aim of 3%, because the trim range sets the base at 118 um2
  (section 7). Over the 50 draws of the recorded runs it reaches 4.06%, and
  3 of the 50 exceed 3%.
- At fast_hot's process and temperature with the supply at 1.62 V and an
  output at 1.1 V, a crossing of the specification's ranges rather than a
  locked corner, the out cascode is 14 mV short of saturation (the recorded
  runs, section 7).
- Toggling a branch's MSB still moves the comparison node at the end of the
  window, through the charge that the steering drivers put on pon, but by
  at most 6.6 mV in the seven model runs of the CI run (the model bench's
  code_kick_mv, -4.6 mV at typical nominal, both drawn blocks extracted),
  about 0.04 of a step, against about 40 mV before the reset hold. The
  model leaves it out.
- The codes are found once at power-up and held. Over 0 to 70 C with the
  codes from 27 C, the spread stays within 1.20% in the ten seeds at
  typical.
- The master, cascode bias and comparison block are not drawn, and the top
  is not assembled. Their parasitics are estimates, and the IP has no total
  area yet.
- The comparison noise is a .noise estimate at a held operating point,
  because ngspice devices are silent in transient.
- The loop bench holds its own copy of the top's netlist with the master
  opened at MN2's gate, which must be changed with the top.
- The quiescent current leaves out the sequencer's leakage, because the
  sequencer is simulated in Icarus.
