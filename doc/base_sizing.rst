================================================
olobias-trim base sizing
================================================

1  Design
=========

Each branch of olobias-trim is a base source at 85% of nominal and a 5-bit
trim array of 1% steps. The calibration at power-up removes the bases'
mismatch at the temperature where it runs, so the base's gate area is not set
by the calibrated spread. Two limits remain. The first is the drift of the
held codes. A threshold-set current error in weak inversion is dVT / (n UT),
so it scales as 1/T, and with the codes held from 27 C each branch's error
changes by about 10% of itself at 0 C and 12.5% at 70 C. The second is the
trim range. The base's finger (W=2 L=1.2) lies in another model bin than the
trim unit's (W=2 L=2), so the ratio of base to unit current moves with
process and temperature, and every code moves with it. A branch whose search
ends at code 0 or 31 is out of range.

The base is 49 fingers of W=2 L=1.2 (118 um2) and the trim unit a 4-by-4
composite of the W=2 L=2 finger (64 um2).

2  Method
=========

The real-number model of the analog blocks runs the sequencer's own search
in Icarus. Its figures come from a nominal model run at typical, which fits
them to held-code operating points of the transistors and to a short run of
the comparison node. For each mismatch draw the model draws the threshold of
every base, every trim bit, the master's diode side, the copy and the half
step from the kit's matching coefficients at their gate areas (5.856 mV um
for pfet_01v8, 3.356 mV um for nfet_01v8, 4.64% um for res_xhigh_po), with the
gm/Id that the held deck reads. The areas other than the base's are read from
the cells, and the sizes used are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Part
     - Gate area
     - Current sigma at typical
   * - base, a branch
     - swept, 118 um2 today
     - 1.08% at 118 um2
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

Each draw is calibrated at 27 C. The untrimmed spread is read at code 15 and
the calibrated spread after done. With the codes held, every drawn error is
then scaled by 300.15 K / T for 0 C and 70 C, and the bases' ratio to the
units is changed by what the held deck of the transistors gives at those
temperatures at typical process (-4.69% at 0 C and +5.48% at 70 C). The two
changes partly cancel, because the bases gain on the units where their
relative error shrinks and lose where it grows.

For the trim range, the calibration is run again with every base moved
together against the units by -8% and by +6%. The nominal model runs at
slow_cold and fast_hot (``signoff sim signoff/olobias_trim.toml model
--corner slow_cold --samples 0 --schematic``, and the same at fast_hot) end
at codes 18 and 12 on the transistors, where typical ends at 15. A shift of
three codes is the same as a common offset of about 3.6% of a base, so the
swept offsets hold about a factor of two of margin.

A spread is the largest output less the smallest over their mean. The limits
applied to the 4,000 draws at each area are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Limit
     - Value
   * - held-code spread at 0 C and at 70 C, 99.865th percentile
     - at most 2.4% (20% margin on the specification's 3%)
   * - draws with a branch at code 0 or 31, at each offset
     - at most 0.135%

3  Results
==========

The figures come from the model, fitted to a nominal run at typical with
both drawn blocks simulated from their schematics, made by ``make base-sweep
VIEW=--schematic`` on the sources that followed commit e9b8c3a. That target
runs the model bench at typical, the held deck again at 0 C and 70 C, and
4,000 draws with seed 20261 for each area and offset. It took 292 CPU seconds
and writes build/base_sweep/table.txt. The spreads at the offset of 0 are
listed in the following table as the 99.865th percentile with the median in
parentheses, all in percent.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Base, um2
     - Untrimmed
     - Calibrated
     - Held at 0 C
     - Held at 70 C
   * - 5
     - 22.34 (8.81)
     - 1.09 (0.63)
     - 1.84 (0.77)
     - 2.13 (0.88)
   * - 7
     - 18.80 (7.46)
     - 1.08 (0.63)
     - 1.65 (0.74)
     - 1.99 (0.80)
   * - 10
     - 15.74 (6.23)
     - 1.06 (0.63)
     - 1.50 (0.72)
     - 1.75 (0.74)
   * - 14
     - 13.32 (5.27)
     - 1.05 (0.64)
     - 1.43 (0.71)
     - 1.61 (0.70)
   * - 20
     - 11.16 (4.40)
     - 1.10 (0.64)
     - 1.37 (0.69)
     - 1.47 (0.67)
   * - 28
     - 9.40 (3.73)
     - 1.11 (0.64)
     - 1.33 (0.69)
     - 1.34 (0.66)
   * - 40
     - 7.85 (3.12)
     - 1.14 (0.64)
     - 1.27 (0.68)
     - 1.27 (0.64)
   * - 80
     - 5.53 (2.20)
     - 1.13 (0.64)
     - 1.24 (0.68)
     - 1.18 (0.63)
   * - 118
     - 4.55 (1.82)
     - 1.14 (0.64)
     - 1.25 (0.67)
     - 1.13 (0.61)
   * - 400
     - 2.50 (0.99)
     - 1.14 (0.65)
     - 1.21 (0.67)
     - 1.08 (0.62)

The calibrated spread does not depend on the base, because the trim step and
the half step set it. The share of draws in which a branch ends out of range
is listed in the following table, in percent, for the common offsets of 0,
-8% and +6%. One draw in 4,000 is 0.025%, and no base of 20 um2 or more had
any.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Base, um2
     - Offset 0
     - Offset -8%
     - Offset +6%
   * - 5
     - 0.500
     - 5.525
     - 7.575
   * - 7
     - 0.025
     - 1.700
     - 3.100
   * - 10
     - 0
     - 0.425
     - 0.775
   * - 14
     - 0
     - 0.075
     - 0.175
   * - 20
     - 0
     - 0
     - 0

4  Limits of the base
=====================

Every swept area meets the held-code limit, down to 5 um2, where the spread
at 70 C is 2.13%. The trim range sets the floor. The smallest swept area with
at most 0.135% of draws out of range at every offset is 20 um2, and at 14 um2
the offset of +6% leaves 0.175%. The present 118 um2 is about six times that
floor, with a held-code spread of 1.25% and no draw out of range.

The area is set by the finger's length. A base carries about 85 units, so
its W/L is fixed near 85 times the unit's, and its gate area is that ratio
times L squared, whatever the width. The ratio of base to unit current moves
over the corners by more as the base's finger gets shorter (failure note 32
of the design failures): -20% and +25% at L=0.5, -10% and +8% at L=1, and -8%
and +6% at L=1.2. The swept offsets are those of L=1.2, the shortest length
whose corner shift this sweep shows in range, so 118 um2 is the smallest
base that this sweep supports. A base of 20 um2 would need fingers near
L=0.5, whose shift lies far outside the swept offsets. L=1, about 85 um2,
was not swept at its own offsets.

On the transistors this base gives an untrimmed spread of 0.89% to 2.21%
over the ten locked seeds at typical, both drawn blocks extracted, which
misses the aim of 3% at the worst seed. The model's median of 1.82% at 118
um2 agrees with that range.

5  Limitations
==============

- The figures are the model's. The transistors were simulated for the model
  bench's nominal runs at typical, slow_cold and fast_hot and for the held
  deck at 0 C and 70 C, all on the schematic.
- The ratio of base to unit current at 0 C and 70 C is taken at typical
  process. At slow and fast process it was not measured.
- The draws hold the latch offset, the reset charge and the node's
  capacitance at their nominal figures. The kick that a code change gives the
  steering gates' rail, which moves a decision by up to about 0.1 LSB in the
  nominal model runs, is not in the model.
- The model draws threshold mismatch only, which sets the current error in
  weak inversion. Mismatch of the current factor is not drawn.
- A limit of 0.135% is a resolution of about five draws in 4,000.
