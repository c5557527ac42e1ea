================================================
olobias-trim design failures
================================================

Each entry gives what failed, its cause and the fix.

1  Mirror ratio off by 80%
==========================

A W=3 unit read 3.7 nA against the 2.0 nA that a W=150 master device set. The
kit bins pfet_01v8 by width, and the two widths fell in different bins with
different thresholds. Every mirror device is now drawn as fingers of the unit
width (nf), so all of them share one bin.

2  Master current followed the supply
=====================================

The uncascoded beta multiplier moved 2.7% over 1.62 to 1.98 V, mostly from
DIBL in MN2 whose drain followed vdd. The PMOS pair now has cascodes on pcasc
and the NMOS pair a stacked cascode, so the current moves 0.03%.

3  NaN at zero supply in the ss corner
======================================

Every power-up failed at ss with 'timestep too small' at the first time point.
The kit's ss model of a W=0.42 L=20 nfet evaluates to NaN at zero bias. The
start-up pull devices now use L=15.

4  Output currents rang by 1.5%
===============================

With trapezoidal integration the currents in the output sources rang from
step to step. The benches run with Gear integration.

5  Slow settling of pbias
=========================

With a W=3 L=10 unit the master was still 0.7% off at the reset release,
because the bases load pbias with four times the trim units' gate. The unit
is now W=2 L=8.

6  Held codes missed the calibrated currents by 0.1%
====================================================

Gating the copy off at done kicks pbias and the outputs dip by 1.3%, which
recovers with a time constant near 40 us. The calibrated currents were read
two cycles after done, before the recovery. The window is now about ten
cycles after done.

7  Reference copy 6% low
========================

The copy's lower device sat at a drain of 0.1 V against the master diode's
0.475 V, and was a single 16 um finger against the diode's 8 um. Its NMOS
cascode bias now carries one master current, which lifts that drain to
0.17 V at typical, and the copy is two fingers of 8.3 um, 4% wider than the
diode, which makes up for the remaining DIBL.

8  Hold sweeps took seven minutes
=================================

Every point of a .dc sweep needed gmin stepping, because the master has a
second, zero-current solution. The sweeps now use 0.03 V and 0.05 V steps.

9  Latch decisions stalled near balance
=======================================

With ngspice's default charge tolerance the latch sat at its balance point for
several microseconds at fast_hot, and inputs within about 6 mV of balance were
decided either way. The default tolerance hides the latch's femtofarad nodes
from step control. Every bench now runs with chgtol=1e-16.

10  Half-step sink rejected at ss
=================================

A single long W=0.42 nfet for the half step failed the kit's ss model check
(Pclm not positive), and one W=1 device would need a length beyond the model's
range. The sink is a stack of four W=1 L=14 devices.

11  Held codes drew other mismatch
==================================

The drift bench's held codes at 27 C missed the calibrated currents by 0.58%
on mismatch seeds. The held decks placed the harness cells ahead of the IP, and
the kit draws mismatch per instance in netlist order, so the IP got other
draws. Every deck now places the IP first.

12  Outputs dipped 4.4% at done
===============================

At the end of calibration copy_en opened the NMOS cascode feed, a 50-finger
PMOS on pbias, at its drain. Its overlap charge moved pbias by 1.9 mV, every
output fell 4.4% and took about 60 us to come back within 1%. The feed now
stays on, the copy is switched at its own gate with a dummy that takes back
the pass device's channel charge, and done rises two cycles after the last
decision. In the CI run of commit 6d94ad4 no output moved more than 0.009%
after done, at any corner.

13  Lone fingers carried less than composites
=============================================

With 85 lone W=2 L=2 fingers in each base, the base read 68 trim steps
instead of 85, and the untrimmed branch at code 15 sat 8% below the copy. In
the kit's model a 4-by-4 composite carries about 25% more than one finger of
the same W/L at the operating current (2-by-2, about 15%), so the ratios
between bases, units and the master do not follow their finger counts. The
bases are now 104 fingers and the master sides 54 units, which puts the
untrimmed code near 15 and the step at 1.02% of the copy at typical.

14  Hold sweeps overflowed the poly model
=========================================

At slow_cold and fast_hot the held-code sweeps stopped with "out of range for
^" in the reference ladder's resistor. With the copy off the ladder is off,
and once the NMOS cascode bias stayed on, the clamp follower joined vref and
cal, both left floating. Pull-downs now hold vref and the top of the ladder
at ground while the copy is off, which also cleared the same overflow in the
loop bench at fast_hot.

The overflow came back in the hold sweep at slow_cold once the drawn blocks
were extracted, and in the loop bench of the master fault. The kit's body
resistance is rbody (1.12 - 0.12 sqrt(1 + (1.3 V Efac)^2)), which turns
negative above about 800 V, and gmin stepping reaches such voltages on weakly
held nodes. Every configuration now sets rshunt=1e12, 1 TOhm from each node
to ground, which is at most 2 pA against a 1.9 nA trim step.

15  Extracted mirror simulated four times slower
================================================

Magic extracts every finger of the common-centroid array as its own device,
884 in the distribution mirror, and a calibration with it took 7.7 CPU
minutes against 1.5 for the schematic. The configurations now name a netlist
in which parallel fingers of the same nets, length and width are merged
(scripts/merge_fingers.tcl), with every extracted capacitor kept.

16  Poly resistors were silent in .noise
========================================

The body of res_xhigh_po is a voltage-dependent resistor, which ngspice
treats as behavioural and leaves without noise, so a one-resistor .noise run
listed only its two end resistances. The noise bench gives each body a noisy
twin of its operating resistance that carries no signal current.

17  Trim array failed the tap distance rule
===========================================

Magic's full rules gave 114 LU.3 errors (p-diffusion more than 15 um from an
n-tap), because the trim array's 152 um rows had taps only in the ring around
them. Local-interconnect n-tap strips now run between the row pairs and join
the ring.

18  Metal 2 did not enclose via 2
=================================

A 0.26 um metal 2 track does not enclose a 0.28 um via 2 (via2.4a). Every
via 2 in the trim array now sits on its own 0.28 by 0.38 um metal 2 pad, at a
0.5 um track pitch in the periphery.

19  Shared diffusion paired the bases
=====================================

Multi-finger devices share each drain between two fingers, so neighbouring
fingers had to belong to one base, and a dummy beside a lone drain could not
be tied to vdd. The distribution mirror is drawn from single-finger devices,
each with its own diffusion, placed by the script.

20  Layout coordinates in lambda
================================

Magic reads bare box values in lambda, and getcell places a cell by its origin
only with child and parent coordinates, so the first placements landed off
grid. Every coordinate in the layout scripts carries an explicit um.

21  Bench device moved the fitted currents
==========================================

The model's held-code deck first carried a replica of one base source on
pbias, to read the PMOS gm/Id at the branches' current density. With it, the
held outputs of one mismatch draw (typical, sample 30002) came out 0.65% below
the calibration's, all four alike, while the draw without it agreed within
0.03%. The replica followed the IP in the deck, so its own draw should not have
moved the IP's. The cause was not found. The replica was removed, and the
PMOS gm/Id is read on the master's own MP2a, which is in the schematic.

22  Model node integrated through its reset
===========================================

The first model held the comparison node at vref only at the events that
reset it, and went on integrating the branch current while sa_clk was high.
The next window then started from far off vref, and a branch 0.5 nA above the
threshold was judged low. The model now sets the node current to zero while
the node is held, and a hand trace of every decision gave the expected codes.

23  Figure names read as numbers
================================

The model read its figures file with $sscanf and "step%d_%d", and Verilog's
%d takes underscores as digit separators, so step0_0 was read as one number
and rejected. The indices are now read by hand. A figure given twice was also
counted as two required figures, so a file that repeated base0 and lacked
base1 was accepted. Each required figure now has its own flag, and a repeat
or a gap stops the run.

24  Logic bench passed on a VVP error
=====================================

A string case statement made vvp print "VVP ERROR" on stderr and still exit
with status 0, and the bench reported no failure. The case statement was
replaced by an if chain, and the logic command now fails a run that writes
anything to stderr. An exact decision boundary also needs exact arithmetic,
so the bench rounds every current to a multiple of 2^-40 A.

25  Flow timing traps
=====================

With its output delay counted from the registers' mean clock arrival, sa_clk
showed a hold slack of -0.3 ns and a setup slack of -15.2 us, because sa_clk
is clk gated at the root of the tree. It is now timed against the falling
edge of clk from the clock port. With a 0.1 ns hold margin the flow left a
removal slack of 0.06 ns at the fast corner once the 5% derate was applied,
so the derates are now in the SDC and the flow repairs against them (0.16 ns).
The flow's port buffering chose a clock delay cell for every port, so
buffer_ports is given buf_2. Synthesis read the clock period from the SDC's
text as picoseconds and got the literal "$period", so the period is given to
synthesis in picoseconds. The route's DRC report is empty when routing is
clean, so the violation count is read from the router's last count and a
completed detail route.

26  CI over its time
====================

With the model, logic and flow benches in, ``.ci/run`` took 39 minutes 43
seconds and 216.5 CPU minutes, against the 30 minutes that CI aims at. The
configurations ran one after another, and the whole-circuit configuration's
fault runs, two cores each, left six cores idle for 8 minutes while the model
fault's six runs went through three at a time. The configurations now run
side by side (24 minutes 3 seconds and 173.4 CPU minutes). The side-by-side
script first started its runs with exec and never waited for them, so the
shell's timer left out their CPU time. It now opens each run as a pipeline
and closes it at the end.

27  Start-up sense carried supply ripple into pbias
===================================================

With every rail of the new output stage ideal, pbias still missed vdd's ripple
by 1.0 mV/V at 100 kHz, which limits the supply rejection to about 27 dB. The
start-up's sense device had its 16 um2 gate on pbias and sat in triode with
its drain on the ground-referenced sense node, so its channel coupled pbias to
ground. With that gate taken off pbias the miss fell to 0.15 to 0.19 mV/V.
The start-up was redrawn around a small saturated sense device (note 33).

28  Master's cascodes put ripple on the NMOS side
=================================================

The master's PMOS cascodes were 50 fingers wide. MC1's drain junction, in the
vdd well, injected supply ripple into ncas, and the loop passed it on to
pbias (0.43 mV/V against 0.16 mV/V with small cascodes). The cascodes and the
feed's cascode are now W=8 L=0.5. At W=4 L=1 the mirror drains had only 29 mV
at slow_cold, so L=0.5 keeps them 0.11 to 0.2 V under vdd. MN3 and MN4 are
W=2, because MN4's drain is a ground-referred junction on pbias.

29  Rails decoupled to vdd missed its ripple by 5%
==================================================

With W=10 L=10 MOS capacitors on pcasc, pon and pout, the rails missed vdd's
ripple by 8.8%, 6.4% and 5.4% at typical. The wire estimates put 50 fF of each
rail to ground, and a PMOS capacitor at pon's 0.8 V of gate drive gives only
2.5 fF/um2. pon and pout now have 1.8 pF MIM capacitors over each trim array,
bottom plate on vdd, the rails' wire estimates are 5 fF to ground and 45 fF to
vdd as the rails run over vdd-tied well, and the misses are 0.5% and 0.25%.

30  Half step 0.64 of a trim step
=================================

The replica half step first had six W=7 L=14 fingers in series, whose W/L of
1/12 against the copy's 16 predicts 0.52 of a step. It measured 0.62 to 0.66,
because a series stack carries about a quarter more than its summed length
predicts. Seven fingers of L=15 measure 0.50 to 0.54.

31  First decision of branch 0 a tenth of a volt low
====================================================

Without the settling cycle, branch 0 ended one code high at typical in a
nominal run, where the other branches agreed. During the wait no branch was on
the comparison node, so the copy drew its whole current through the node
reset from vref, which sagged by 0.1 V through the ladder's resistance. The
node was reset to the sagged level and vref recovered at the start of the
first decision. Branch 0 is now put on the node for the wait, so the reset
carries only the branch's difference from the copy.

32  Short base fingers left the trim range
==========================================

Shrunk to the held-code spread's limit alone, a base of W/L near 85 would have
fingers near L=0.5. Such a base moved against the units' W=2 L=2 fingers by
-20% at slow_cold and +25% at fast_hot relative to typical, because the two
lie in different model bins, which is beyond the trim range of 85% to 116%.
The ratio moves by -10% and +8% at L=1 and by -8% and +6% at L=1.2, so the
bases are 49 fingers of W=2 L=1.2 and the codes sit at 18, 15 and 12 at
slow_cold, typical and fast_hot in nominal runs.

33  Start-up redrawn, then released too early
=============================================

The start-up now compares a plain copy of the master current with a
source-degenerated one, so it stays armed below about a fifth of the operating
current and lets go above it, with no partial pull that can hold a trickle.
A first version pulled pbias with a low-threshold PMOS, a device outside the
IP's set of nfet_01v8, pfet_01v8 and res_xhigh_po, and held the release for
130 us with a chain of 40 long devices, because pon and pout took some 200 us
to slew after power-up. pon and pout now have pulls of their own while armed,
and the chain is four devices. With a chain of one device a 10 us ramp lifted
sense through the P side's junctions and released the start-up before the
master conducted, so the master was still off at reset release at typical and
slow_cold. The four-device delay of about 40 us holds it until the master
runs at every corner and both ramps.

34  Supply sweep found a false pout state
=========================================

The first headroom bench swept vdd with .dc. At slow_cold, code 31, its first
point landed with pout at 0.58 V instead of 0.28 V and reported a summing node
only 127 mV under vdd. The drop is now read from the hold bench's slow supply
ramps, which start from a power-up transient.

The first saturation check used .op, and at slow_cold it landed on a state
with the master resistor's top node at about 3.7e8 V, which looked like a
start-up that had stuck. Hysteresis was added to the start-up for it, and
then broke the DC convergence of other benches, so it was taken out again.
The saturation check now reads its margins at the end of a power-up
transient (the recorded runs, section 7).

35  Opened master off its point in the loop bench
=================================================

With both drawn blocks extracted, the loop bench at slow_cold found the
opened top's comparison node on the other clamp from the closed top's in the
calibration state, and the opened master sat 28.6 mV off. A node between the
branch and the copy has no DC level of its own, so each top's node is now held
at its own vref in that state.

36  Model's node run against a clamp at fast_hot
================================================

The model bench's short run of the comparison node holds branch 0 at its
calibrated code, which may lie up to a step under the copy and the half
step. At fast_hot a step ramps the node by about 0.3 V in one window, so in
one mismatch draw the node ran to within 0.25 V of vref's clamps in cycle 3,
and the fit stopped there. An ideal current now takes back the branch's
difference from the node's sink, as the held deck gives it, from cycle 0 on,
so the node stays near vref in every fitted cycle. With it, the model's codes
equal the transistors' in 23 of 24 branches of the model_codes row's runs.

37  Pins-swapped fault left the model with no value
===================================================

The planted fault that swaps branch 3's dump and cal pins was aimed at the
model's code row. With the node run centred on the branch's difference from
the copy as the held deck gives it, the fault's dumped steps, which the held
deck reads at other codes than the node run holds, put the node against a
clamp, and the model bench stopped without a value, which the sign-off does
not count as a catch. That fault is now aimed at the calibration's error
against the copy at typical, which it moves to 16.5%, and a second fault,
branch 3 wired to branch 2's select, is aimed at the model's code row, where
it gives a difference of 16 codes.

38  Slow on-gate pull-down withheld a trial's charge
====================================================

In one held-out mismatch draw at typical, bit 4's on gate took 1.5 us to
fall from vdd to pon. Its NMOS pull-down sat on the substrate with its source
on pon, 0.94 V up, so the body effect raised its threshold to about its 0.86 V
of gate drive, and the off gate, an inverter of the on gate, held the dump
side on for 0.8 us. The code changed on the clock edge that released the
comparison node, so about 24 fC missed the node at branch 0's MSB trial, the
branch kept a bit it should have dropped, and the spread reached 1.48%. Every
gate now has its own driver fed from the code or its complement through
equal paths, the pull-downs sit in deep n-well pockets whose p-well is the
rail, and the node stays in reset for 1.0 to 2.5 us after the code's edge.
The nominal run at typical lost 23 mV, about 0.16 of a step, at branch 0's
first trial, and its worst trial charge error is now under 0.01 of a step.

39  Reset hold from a chain of long PMOS slowed every calibration
================================================================

The first reset hold charged a 162 fF MIM capacitor through four W=0.42 L=15
PMOS in series, a 1 us hold at typical. A nominal calibration then took
14,375 time points against 10,464 without the hold, 37% more, and most of the
new points fell at the latch's decision, where the chain's inner nodes are
left to settle on their own. The hold now charges a 50 fF capacitor from one
copy of the pon diode, which stays on and is taken by the pull-down while
the latch holds a decision: 12,403 points, and a hold that follows the
master current from 1.0 us at fast_hot to 2.5 us at slow_cold.

40  Squaring the hold's ramp cost more than it saved
=====================================================

ready rises at about 0.5 V/us, so the NAND that opens the reset switch moves
over half a microsecond. Two inverters between them sharpened that edge to a
few ns but raised a nominal calibration from 12,403 to 13,633 time points.
They were taken out: the inverter that drives the switch's PMOS squares the
edge anyway, and the switch opens within about 100 ns of the NAND's
crossing, well inside the hold.

41  Bench time limits too short for the longer calibration
=========================================================

The drivers and the reset hold made a nominal calibration about 20% longer
in CPU time. With the sign-off's three configurations side by side and a
recorded run on the same machine, the model and drift benches, which each
calibrate before their own decks, and the sequencer's flow ran past their
limits of 10 and 6 minutes. The sign-off reported them as runs without a
value, and the first attempt at the population run lost 21 of the 32
draws at slow_cold and fast_hot and most of those at typical the same way
before it was stopped, none of them to a failed simulation. Every bench that
calibrates, and the flow, now has 20 minutes. A second attempt at the
population run was stopped to leave the cores to the sign-off, so the run
is not recorded yet.

42  Pocket taps of the rail drivers came out as n-tap
=====================================================

Each driver pair's pocket tap was painted as p-tap before the vdd well was
painted over the block and cleared from the pockets, and Magic turns p-tap
under n-well into n-tap. The GDS then had nsdm over all six taps and psdm
only 0.125 um round each tap's contact, which left the p-well's tap under
both implants with 0 to 0.055 um of psdm enclosure (psd.5a, 24 edges).
Magic's rules, the kit's KLayout deck and LVS all passed it. The pocket taps
are now drawn after the wells, and ``make test`` holds both drawn blocks to
the implant enclosure rules with scripts/implants.py. The array's extracted
netlist is the same before and after, so no simulated figure moves.
