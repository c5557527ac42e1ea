# olobias-trim

olobias-trim is a self-calibrating nanoamp bias generator for the SKY130 PDK. It
gives four outputs of about 188 nA at typical that match one another to 1.5%
after a calibration at every power-up, for the always-on side of a low-power
sub-GHz radio. The supply is 1.62 to 1.98 V over 0 to 70 C.

A weak-inversion beta multiplier feeds a cascoded PMOS mirror with four
branches. Each branch is a base source at 85% of nominal and a 5-bit binary trim
array of 1% steps, so a branch spans 85% to 116%. Calibration is current-mode
successive approximation with addition-only trim. The branch under test drives
a comparison node against one cascoded NMOS copy of the master current for half
a clock period, and a StrongARM latch resolves the sign. Each trim step is
steered by a PMOS pair into the output or into a dump, so the supply current
does not depend on the code. The copy, the latch clock and the reference are
switched off once calibration is done.

```
              pbias, pcasc                          iout0 .. iout3
  +--------+    +--------------+  base0..3  +--------------+ x4  (0.2 to 1.1 V)
  | master |--->| dist_mirror  |----------->|  trim_array  |------>
  | start  |    | 4 x 85%, cas |            | 5 bits, sel  |------+ cal bus
  +--------+    +--------------+            +--------------+      |
     |  nbias   +--------------+    code, sel      ^              v
     +--------->| cascode_bias |            +------------+  +--------------+
     |          +--------------+  ncasc     | sequencer  |<-| compare      |
     +------------------------------------->| (Icarus)   |  | copy, latch  |
                                            +------------+  +--------------+
                                              clk, rst_n, done
```

## 1  Results

The table below gives the worst figure of each row over the corners and seeds
that the row names, and its margin to the limit. Every figure is from the
`signoff run` that `.ci/run` made on a clean clone of commit 6d94ad4. The
distribution mirror and the trim array are simulated from their extracted
layouts (parallel fingers merged, every extracted capacitor kept), and the
master, cascode bias, comparison and top from their schematics with junction
areas and estimated wire loads. signoff labels these rows "on the schematic",
because the whole-circuit configuration is of kind models.

| Row | Limit | Worst | Margin | Where |
|---|---|---|---|---|
| Output error against the copy, typical | at most 1.5% | 0.54% | 0.96 points | typical |
| Output error against the copy | at most 1.5% | 0.60% | 0.90 points | fast_hot |
| Spread, each corner, 3 seeds | at most 1.5% | 0.63% | 0.87 points | slow_cold seed 1 |
| Spread, ten seeds at typical | at most 1.5% | 0.97% | 0.53 points | typical seed 10 |
| Spread at 0 and 70 C, codes held | at most 3% | 1.00% | 2.00 points | typical seed 10 |
| Spread before calibration | reported | 0.30% to 1.67% | | ten seeds at typical |
| Least output | at least 130 nA | 138.3 nA | 6.4% | slow_cold seed 1 |
| Greatest output | at most 300 nA | 281.8 nA | 6.1% | fast_hot seed 3 |
| Quiescent current | at most 1.2 uA (0.7 uA stretch) | 0.42 uA | 0.78 uA | typical |
| Master started at reset release | 1 | 1 | | all corners, both ramps |
| Cycles from reset release to done | at most 32 | 30.7 | 1.3 cycles | typical, 1 ms ramp |
| Master loop gain, 1 Hz to 100 MHz | at most -3 dB | -7.24 dB | 4.2 dB | slow_cold |
| Output change over supply, codes held | at most 2% | 0.038% | | slow_cold |
| Output change over 0.2 to 1.1 V, codes held | at most 1% | 0.031% | | slow_cold |
| Output change after done (own row) | at most 0.5% | 0.009% | | slow_cold |
| Comparison noise, .noise estimate (own stretch row) | at most 0.17 LSB | 0.11 LSB | | typical |
| Supply rejection at 100 kHz (stretch) | at least 40 dB | -4.8 dB (missed) | | slow_cold |

The drawn blocks' own configurations, in the same run, hold the spread with
each block extracted. Both sign off (SIGNOFF PASS), with their rows listed in
the following table.

| Configuration | Row | Limit | Worst | Where |
|---|---|---|---|---|
| dist_mirror | spread, 3 corners by 3 seeds | at most 1.5% | 0.69% | slow_cold seed 2 |
| trim_array | spread, 3 corners by 3 seeds | at most 1.5% | 0.90% | typical seed 1 |
| trim_array | spread, ten seeds at typical | at most 1.5% | 0.90% | typical seed 1 |
| trim_array | error against the copy, each corner | at most 1.5% | 0.54% | typical |

The whole-circuit configuration is SIGNOFF OPEN. Its open rows are those of
the model, the logic bench and the sequencer's flow, which are not built yet.
They, the supply rejection stretch row and the parts still to build are
listed with their reasons in signoff/pending, which CI prints. The planted
circuit fault (MN2 drawn at MN1's size, caught by the master loop row) and
the planted layout fault (a missing pcasc contact in the mirror, caught by
LVS) were both caught in that run.

## 2  Set-up

Two commands do all the set-up and checking, from the repository's root:

| Command | What it does |
|---|---|
| `make cal` | builds the sequencer, draws and extracts the layouts, and runs the calibration bench at typical (the main job) |
| `make test` | runs the project's own tests, then `signoff run` on every configuration in signoff/ |

The project needs the `signoff` command, ngspice 45 with its Icarus shim
(ivlng), Icarus Verilog, Magic 8.3 with the kit's device generators, netgen,
Tcl 8.6, GNU make and the sky130A PDK under `$PDK_ROOT`. KLayout makes the
layout pictures (`make pictures`). `signoff` is the project's sign-off. Only a
last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every
failure is on signoff/pending. CI runs `.ci/run`, which installs the Debian
packages it uses and fails when `signoff` prints `SIGNOFF FAIL`.

## 3  Pins

The IP's pins are listed in the following table.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iout0 to iout3 | output | bias currents, 0.2 to 1.1 V compliance |
| clk | input | 32.768 kHz, rising edge |
| rst_n | input | power-on reset, active low |
| done | output | high once calibration is complete |

rst_n must stay low for at least 8 clock periods (244 us) after the supply is
final, because the master and its bias lines settle to 0.02% in that time. The
analog top `olobias_trim` also has the sequencer's ports (sel0 to sel3,
code0 to code19, copy_en, sa_clk and cmp), which the sequencer drives.

## 4  Calibration

The sequencer samples cmp on the rising edge of clk. The latch clock is the
inverted clock gated by an enable register, so the latch evaluates on the
falling edge and its SR latch holds the result for the next rising edge. While
clk is high the comparison node integrates the branch current less the copy and
a half step for 15.26 us, and while clk is low it is held at vref. After a
two-flop reset synchroniser and two wait cycles, each branch takes one settling
cycle and five decisions, most significant bit first, starting from code 16. A
trial bit is cleared when cmp is 1, and the half step makes the search round to
the nearest code. Branches hold code 15 until they are calibrated.

The edge that resolves branch 3's last bit holds the codes, clears sel and
drops copy_en and the latch enable, so every branch drives its pin. done rises
two cycles later, 30 cycles after the reset is released, so that a consumer
which starts on done finds every output at its final value. The copy is
switched off at its own gate and the NMOS cascode feed stays on, so no drain
on pbias or nbias moves at that change.

The search with addition-only current comparison follows A. S. C. de Menezes,
*Ultra-fast analog-to-digital conversion in current, in bipolar technology: a
new proposal* (doctoral thesis, State University of Campinas, 1990, in
Portuguese), sections 2.2 and 2.3.

## 5  Sizing

Every PMOS mirror device is built from one W=2 L=2 finger, so every ratio
stays in one model bin. The sizes and their matching are listed in the
following table, with the first cut's for comparison.

| Device | First cut | Now |
|---|---|---|
| base, a branch | 85 fingers of W=2 L=8, 1,360 um2, 0.47% sigma | 104 fingers, 416 um2, 0.84% sigma |
| trim unit | one W=2 L=8 finger, 16 um2, 4.3% sigma | 4-by-4 composite, 64 um2, 2.15% sigma |
| carry step sigma | 0.24 LSB | 0.12 LSB |
| PMOS gate area of a branch (base and trim) | 1,856 um2 | 2,400 um2 |
| master PMOS sides | 800 um2 each | 2-by-2 composites, 864 um2 each |
| master NMOS pair | 32 and 128 um2 | 128 and 512 um2 |
| copy | mirror of MN1, 66 um2 | two replicas of MN2 and its resistor, 1,024 um2 |

A lone finger carries about 20% less than a unit composite of the same W/L in
the kit's model, so 85 units take 104 lone fingers and each master side is 54
units. The copy carries the resistor leg's current, which pbias and so every
branch follows, and the degeneration divides its own offset by 1 + ln K. The
bits are strapped, so a bit is four series devices of 4 x 2^k fingers.

The untrimmed and calibrated spreads are compared in the following table,
for the first cut and now, over the ten locked seeds at typical (CI runs) and
over 50 draws from another seed base (doc/runs.rst).

| Spread | First cut, ten seeds | Now, ten seeds | Now, 50 draws |
|---|---|---|---|
| untrimmed | 0.20% to 0.82% | 0.30% to 1.67% | 0.25% to 1.84% |
| calibrated | 0.27% to 0.99% | 0.33% to 0.97% | 0.21% to 1.06% |

The copy current has a sigma of 0.65% over the 50 draws, against 2.4% in the
first cut.

## 6  Layout

Magic Tcl scripts in layout/ draw the distribution mirror and one trim array
from the kit's device generators. `make layout` writes their GDS under
build/layout, and `make extracted` writes their extracted netlists.

| Block | Size | Area | Devices extracted | Matching |
|---|---|---|---|---|
| dist_mirror | 115.9 x 132.0 um | 15,299 um2 | 884 | 13 rows of 32 fingers in ABCD DCBA order, relabelled from row to row, so every base visits every column and all four centroids sit on the array centre; dummy fingers at the row ends |
| trim_array | 165.0 x 59.9 um | 9,883 um2 | 727 | 8 rows of 8 slots, each slot two 4-finger strings back to back; the slot plan is point-symmetric, so every series position of every bit has its centroid on the array centre; dummy rows and slots |

Both pass the kit's KLayout DRC deck and Magic's full rules with no error, and
netgen matches them to their schematics. Magic extracts every finger as its
own device, which made a calibration about four times slower for the mirror
alone, so the blocks are simulated from their extraction with parallel
fingers of the same nets, length and width merged and every extracted
capacitor kept (scripts/merge_fingers.tcl). signoff's pex check matches that
netlist against the schematic. Each drawn block has its own configuration
(signoff/dist_mirror.toml, signoff/trim_array.toml), whose rows run the
whole-circuit calibration with that block extracted, and the whole-circuit
configuration runs with both blocks extracted.

![distribution mirror](doc/plots/dist_mirror_layout.png)

![trim array](doc/plots/trim_array_layout.png)

The pictures are made by `make pictures` (scripts/layout_png.py) from the GDS
that `make layout` writes.

## 7  Benches

Every deck is a plain ngspice deck in benches/ and holds the same top and
harness, with the IP first, so that one seed draws the same mismatch in every
deck. The harness drives the IP through kit buffer cells on their own supply,
either from the sequencer in d_cosim (cal) or from static levels (held.sp).

| Bench | Does | Figures |
|---|---|---|
| cal | 10 us supply ramp, reset at 8 periods, whole calibration, outputs into 0.6 V | error_pct, spread_pct, pretrim_spread_pct, iout_min_na, iout_max_na, iq_ua, done_cycles, ready_error_pct |
| startup | the cal deck at a ramp of 10 us and 1 ms | master_ok, done_cycles |
| hold | codes 0, 15 and 31 held, supply and output voltage swept | supply_pct, compliance_pct |
| psrr | codes held, .ac on vdd at 100 kHz | psrr_db |
| loop | a second top with its master opened at MN2's gate, idle and calibrating, 1 Hz to 100 MHz | gain_db, the largest |
| noise | .noise of the net current into the comparison node at the calibration's operating point, weighted by the 15.26 us window | noise_lsb, an estimate |
| drift | Tcl command: calibrates at 27 C, holds the codes at 0 and 70 C | spread_pct, consistency_pct |

ready_error_pct is the worst change of any output from the done edge to the
end of the run, against its final value, and is held at 0.5% by a row of the
design's own. ngspice drops the temperature coefficient of res_xhigh_po, so
every corner carries `rtemp`, R(T)/R(25 C) from the kit's tc1 and tc2, which
scales the resistor's length. The drift bench computes it for 0 and 70 C and
fails when the codes held at 27 C miss the calibrated currents by more than
0.1%. The benches use Gear integration, a charge tolerance of 1e-16 C and a
1 TOhm shunt from every node to ground (see doc/failures.rst). The loop bench
holds its own copy of the top's netlist with the master opened, which must
follow the top when that changes. ngspice devices are silent in transient
and ngspice has no periodic noise analysis, so noise_lsb is an estimate from
.noise.

Longer runs are make targets whose results are kept in doc/runs.rst: `make
mismatch-typical` (50 draws at typical), `make mismatch-corners` (16 draws at
slow_cold and fast_hot) and `make crossings` (the shortest bench of each block
at the crossing corners of benches/crossings.toml).

## 8  Compute time

One calibration run at typical takes about 2.0 CPU minutes on one thread
with both drawn blocks extracted (`signoff sim signoff/olobias_trim.toml cal
--corner typical --samples 0`, 119 s), and 1.6 minutes with every block as a
schematic, against a budget of 1.5 minutes, so the extracted run is over it
by a third. The first cut's run took 63 s. The whole CI run
(`.ci/run` on a clean clone of commit 6d94ad4, with the specification's
shared folder beside it and an empty HOME) took 23 minutes 29 seconds on 8
cores and 134.5 CPU minutes. The sign-off makes 35 whole-circuit calibrations
in signoff/olobias_trim.toml (19 cal, 6 startup and 10 in the drift bench), 9
in signoff/dist_mirror.toml and about 19 in signoff/trim_array.toml, 3 hold
runs of about 6 CPU minutes each, and short psrr, loop and noise runs.

## 9  Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top |
| layout/ | Magic Tcl scripts of the drawn blocks |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | ngspice decks, the bench harness and the crossing corners |
| scripts/ | Tcl measurement code, the drift command, the finger merge and the layout picture script |
| tests/ | tests of the measurement code, the finger merge and the sequencer, with their cases, and the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the design review table, the design failures, the recorded runs and the layout pictures |
