# olobias-trim

olobias-trim is a self-calibrating nanoamp bias generator for the SKY130 PDK. It
gives four outputs of about 188 nA at typical that match one another to 1.5%
after a calibration at every power-up, for the always-on side of a low-power
sub-GHz radio. The supply is 1.62 to 1.98 V over 0 to 70 C.

A weak-inversion beta multiplier sets the master current, and four branches
copy it. Each branch is a base source at 85% of nominal and a 5-bit binary
trim array of 1% steps, so a branch spans 85% to 116%. The base and the
steps that are on sum at a node that one of two small PMOS cascodes holds a
fixed drop under vdd: the out cascode to the branch's pin, or the cal
cascode to the comparison node. Each step's steering pair is its unit's
cascode and sends it to the summing node or to a dump, so the supply current
does not depend on the code. Every steering and select gate has its own
driver, fed from the code or its complement through equal paths, whose
pull-down sits in a deep n-well pocket on its rail. Calibration is
current-mode successive approximation with addition-only trim. The branch
under test drives the comparison node against one cascoded NMOS copy of the
master current and a half step for the part of each half clock period that
follows a short reset hold after the code changes, and a StrongARM latch
resolves the sign.
The copy, the latch clock and the reference are switched off once
calibration is done.

```
              pbias                                  iout0 .. iout3
  +--------+    +--------------+  sum0..3   +--------------+ x4  (0.2 to 1.1 V)
  | master |--->| dist_mirror  |----------->|  trim_array  |------>
  | start  |    | 4 x 85%      |            | 5 bits, sel  |------+ cal bus
  +--------+    +--------------+            +--------------+      |
     |  nbias   +--------------+ pon, pout     ^  code, sel       v
     +--------->| cascode_bias |---------------+  +------------+  +--------------+
     |          +--------------+  ncasc           | sequencer  |<-| compare      |
     +------------------------------------------->| (Icarus)   |  | copy, latch  |
                                                  +------------+  +--------------+
                                                    clk, rst_n, done
```

## 1  Results

The table below gives the worst figure of each row over the corners and seeds
that the row names, and its margin to the limit. Every figure is from
`signoff run` of each configuration in the CI run (`.ci/run`) on a clean
clone of commit 841a2e8 with ../shared beside it and an empty HOME, run
side by side as `make test` runs them, in which every configuration ended
with SIGNOFF PASS. The
distribution mirror and the trim arrays are simulated from their extracted
layouts (parallel fingers merged, every extracted capacitor kept), and the
master, cascode bias, comparison and top from their schematics with
junction areas and estimated wire loads. signoff labels these rows "on the
schematic", because the whole-circuit configuration is of kind models. The
[olobias-trim datasheet](doc/datasheet.rst) gives the typical figures and the
runs behind them.

| Row | Limit | Worst | Margin | Where |
|---|---|---|---|---|
| Output error against the copy, typical | at most 1.5% | 0.05% | 1.45 points | typical |
| Output error against the copy | at most 1.5% | 0.47% | 1.03 points | slow_cold |
| Spread, each corner, 3 seeds | at most 1.5% | 0.98% | 0.52 points | slow_cold seed 3 |
| Spread, ten seeds at typical | at most 1.5% | 0.85% | 0.65 points | typical seed 7 |
| Spread at 0 and 70 C, codes held | at most 3% | 0.92% | 2.08 points | typical seed 9 |
| Spread before calibration | reported | 0.70% to 2.27% | | ten seeds at typical |
| Least output | at least 130 nA | 137.3 nA | 5.6% | slow_cold seed 2 |
| Greatest output | at most 300 nA | 281.0 nA | 6.3% | fast_hot seed 3 |
| Quiescent current | at most 1.2 uA (0.7 uA stretch) | 0.53 uA | 0.67 uA | typical |
| Master started at reset release | 1 | 1 | | all corners, both ramps |
| Cycles from reset release to done | at most 32 | 26.73 | 5.3 cycles | 1 ms ramp, every corner |
| Master loop gain, 1 Hz to 100 MHz | at most -3 dB | -7.24 dB | 4.2 dB | slow_cold |
| Output change over supply, codes held | at most 2% | 0.145% | | slow_cold |
| Output change over 0.2 to 1.1 V, codes held | at most 1% | 0.050% | | slow_cold |
| Model codes against transistor codes | at most 1 LSB | 1 LSB | | typical seed 1 |
| Calibrated spread over 4,000 model draws (stretch, reported) | 99.865th percentile | 1.12% | | typical |
| Spread before calibration, model draws (stretch, reported) | 99.865th percentile | 4.56% | | typical |
| Logic bench failures, unknown outputs after reset | 0 | 0 and 0 | | Icarus |
| Sequencer router violations | 0 | 0 | | OpenROAD |
| Sequencer setup and hold slack, 5% derate | at least 0 ns | 10.05 and 0.16 ns | | slow and fast corners |
| Supply rejection at 100 kHz (stretch) | at least 40 dB | 35.4 dB (missed) | | slow_cold |
| Output change after done (own row) | at most 0.5% | 0.0053% | | slow_cold |
| Trial charge error, every calibration (own row) | at most 0.05 LSB | 0.012 LSB | 0.038 LSB | slow_cold seed 3 |
| Gate settling, drivers 4 sigma slow (own row) | at most 100 ns | 4.2 ns | 95.8 ns | slow_cold |
| Half step against a trim step (own row) | 0.45 to 0.55 LSB | 0.498 to 0.537 LSB | | slow_cold, fast_hot |
| Drop from vdd to a summing node (own row) | at least 200 mV | 304 mV | 104 mV | slow_cold |
| Model codes at typical, nominal run (own row) | at most 1 LSB | 0 LSB | | typical |
| Stable low states (own row) | 0 | 0 | | every corner |
| Comparison noise, .noise estimate (own stretch row) | at most 0.17 LSB | 0.106 LSB | | typical |

The drawn blocks' own configurations simulate each block from its extracted
layout and every other block from its schematic. Both ended with SIGNOFF
PASS in the same runs, with the rows of the following table.

| Configuration | Row | Limit | Worst | Where |
|---|---|---|---|---|
| dist_mirror | spread, 3 corners by 3 seeds | at most 1.5% | 0.90% | typical seed 1 |
| dist_mirror | trial charge, 3 corners by 3 seeds (own row) | at most 0.05 LSB | 0.013 LSB | fast_hot seed 1 |
| trim_array | spread, 3 corners by 3 seeds | at most 1.5% | 1.10% | slow_cold seed 3 |
| trim_array | spread, ten seeds at typical | at most 1.5% | 0.76% | typical seed 6 |
| trim_array | error against the copy, each corner | at most 1.5% | 0.47% | slow_cold |
| trim_array | trial charge, every calibration (own rows) | at most 0.05 LSB | 0.012 LSB | slow_cold seed 3 |

Eight planted faults, each a patch that signoff applies to a copy, are
listed in the following table. All eight were caught in the same runs.

| Fault | Slip | Caught by |
|---|---|---|
| master_k_ratio | MN2 drawn at MN1's size | half_step |
| trim3_pins_swapped | branch 3's trim array with its dump and cal pins swapped | calibrates_typical |
| trim3_select_from_branch2 | branch 3's trim array on branch 2's select | model_codes_typical |
| replica_drop_bypassed | the out cascode replica's source tied to vdd | headroom |
| sequencer_copy_early | copy_en dropped one decision early | logic_bench |
| startup_linear_restored | the first cut's start-up, whose inverter can sit in its linear region | low_states |
| driver_restored | the earlier drivers, with pull-downs on the substrate and off gates following the on gates | driver_settle |
| dist_mirror_pbias_contact | a missing pbias contact in the mirror layout | LVS |

A ninth patch, tests/faults/pocket_taps_before_wells.patch, paints the trim
array's pocket taps before the wells, so that Magic writes them as n-tap.
No check that signoff makes sees it, so it is not a signoff fault. The
implant check's own test draws the array from a patched copy and expects
psd.5a on 24 edges.

The supply rejection stretch row is the only figure not met, and the
untrimmed spread misses the aim of 3% at the worst seed (2.21%). The first
is listed with its reason, its best figure and its three recorded attempts
in signoff/pending, which CI prints. The second is an aim of the base
sizing, not a row; the base sizing document gives its reason.

## 2  Sizes

The bases are sized by the calibration rather than by the spread: the
calibration removes their mismatch at power-up, so only the drift of the
held codes over temperature and the trim range set them
([base sizing](doc/base_sizing.rst), `make base-sweep`). The following table
gives the PMOS gate area of one branch and the drawn area of each block
before this revision and now, with a static mirror beside them. The areas
are W times L summed over the devices of cells/, and the drawn areas are
the bounding boxes of the GDS that `make layout` draws.

| Figure | Before | Now | Static mirror |
|---|---|---|---|
| base, a branch | 416 um2, with a 104 um2 cascode | 118 um2, no cascode | 1,660 to 3,500 um2 |
| trim units, a branch | 1,984 um2, with 31 um2 of unit cascodes | 1,984 um2, the steering pairs as cascodes | none |
| steering, drivers, select and cascodes, a branch | 3 um2 | 15 um2 | none |
| PMOS gate area, a branch | 2,538 um2 | 2,117 um2 | 1,660 to 3,500 um2 |
| dist_mirror, drawn | 15,299 um2 | 1,074.5 um2 (51.7 x 20.8 um, 44% gate density) | about 15,200 to 32,000 um2 |
| trim_array, drawn, one of four | 9,883 um2 | 4,826.8 um2 (81.0 x 59.6 um, 42% gate density) | none |
| mirror and four trim arrays, drawn | 54,831 um2 | 20,382 um2 | about 15,200 to 32,000 um2 |

A static mirror meets 1.5% without trim when the 99.865th percentile of the
four outputs' spread is 1.5%, which is 5.21 sigma of one base for the range
of four normal draws, so each base needs a current sigma of 0.288%. From the
kit's matching coefficient of 5.856 mV um for pfet_01v8, that takes 1,660
um2 of gate a base at the gm/Id of 20 /V that the model bench reads for the
present base, and about 3,500 um2 at the weak-inversion limit of about
29 /V. The drawn figures scale those by the mirror's gate density of 44%.

## 3  Set-up

Two commands do all the set-up and checking, from the repository's root:

| Command | What it does |
|---|---|
| `make cal` | builds the sequencer and the model, draws and extracts the layouts, runs the calibration bench at typical on mismatch sample 1 of the sign-off's seeds (the main job, beside the nominal run that the bench's other rows ask for), and prints each branch's code and its current before and after calibration, the spread before and after, and the error against the copy; `make cal CAL_DRAW=0` runs the nominal draw alone |
| `make test` | runs the project's own tests and the implant check of the drawn blocks, then `signoff run` on every configuration in signoff/, side by side |

The project needs the `signoff` command, ngspice 45 with its Icarus shim
(ivlng), Icarus Verilog, Magic 8.3 with the kit's device generators, netgen,
OpenROAD with its flow scripts in `$FLOW_HOME`, Tcl 8.6, GNU make and the
sky130A PDK under `$PDK_ROOT`. KLayout's Python module (in `$PYTHON_EXE`,
or else `python3`) checks the implants' enclosure of diffusion and tap in
the drawn blocks (psd.5a and nsd.5a), which the kit's KLayout deck that
`signoff` runs has no rule for. KLayout makes the layout pictures (`make
pictures`), and gnuplot the datasheet's plots (`make plots`, after `make
mismatch-typical`). `signoff` is the project's sign-off. Only a last line of
`SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failure is
on signoff/pending. CI runs `.ci/run`, which installs the Debian packages it
uses and KLayout's Python module where it is missing, and fails when `signoff` prints `SIGNOFF FAIL`.

## 4  Compute time

`make test` runs the three configurations side by side
(scripts/signoff_all.tcl): the whole-circuit one on 8 cores with the
mirror's beside it on 2, and the trim array's on 7 once the whole-circuit
spec check has ended. Every run uses KLU and a relative tolerance of 2e-3.
The runs of each configuration and their CPU time are listed in the
following table. The CPU seconds (user and system) of each configuration
are the ones that scripts/signoff_all.tcl prints from the shell's times
around its `signoff run`, and the whole CI's were measured with
/usr/bin/time around `.ci/run`, all in the CI run on a clean clone of
commit 4d5f208 with ../shared beside it and an empty HOME, with nothing
else running on the machine.

| Configuration | Runs | CPU seconds |
|---|---|---|
| olobias_trim | 19 cal (4 nominal, 15 seeds), 6 startup, 10 drift (a calibration and held decks at 0 and 70 C each), 7 model (a calibration, a held deck, a node run and 4,000 draws each), 3 hold, 3 states, 3 half_step, 3 psrr, 3 loop, 1 noise, 3 drivers, the logic benches and one OpenROAD flow; 7 faults (3 half_step, 1 cal, 1 model, 3 hold, 3 states, 1 logic, 3 drivers) | 13,694 |
| dist_mirror | 9 cal (3 corners by 3 seeds) with the mirror extracted, DRC, LVS, extraction, 1 fault (LVS) | 1,497 |
| trim_array | 19 cal (3 nominal corners, 3 corners by 3 seeds, seven more seeds at typical) with the array extracted, DRC, LVS, extraction | 4,303 |
| whole CI | `.ci/run`, with the build, the project's own tests and the implant check, 46 minutes 6 seconds of wall time | 19,524 (325.4 CPU minutes) |

The whole CI is over the budget of 150 CPU minutes. One nominal calibration
at typical with both drawn blocks extracted took 175 CPU seconds on one
thread on this machine with nothing else running (`signoff sim
signoff/olobias_trim.toml cal --corner typical --samples 0 -j 1` on a clone
of commit 841a2e8), against 97 before the drivers and the reset hold; on the schematic
the same run took 116 against 97, so most of the growth comes with the
extracted trim array's new driver region, which was not analysed further.
On two cores the whole CI would take about 163 minutes of wall time, over
the 120 minutes that CI allows. The budget is listed in signoff/pending.

## 5  Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top |
| layout/ | Magic Tcl scripts of the drawn blocks |
| rtl/ | the sequencer and its d_cosim wrapper |
| model/ | the real-number model, its pairing with the sequencer and its two Icarus benches |
| flow/ | the sequencer's OpenROAD flow script, its SDC and its timing and report scripts |
| benches/ | ngspice decks (cal, hold, held, half_step, psrr, loop, noise, saturation), the bench harness and the crossing corners |
| scripts/ | Tcl measurement code (the trial charge among it), the drift, model, state, driver and logic commands, the population table, the calibration table, the finger merge, the implant check (Python, for KLayout's module), the plot scripts and the side-by-side sign-off runs |
| tests/ | tests of the measurement code, the trial charge, the finger merge, the implant check, the model, the population table, the states, the calibration table, the logic and the flow, with their cases, the logic benches, the planted faults and the step that puts a faulty driver into the extracted trim array |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet, the base sizing, the design review table, the design failures, the recorded runs and the plots |
