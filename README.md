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
that the row names, and its margin to the limit. Every figure is from
`signoff run signoff/olobias_trim.toml` on commit a3fcc8c, which ended with
SIGNOFF PASS, and the CI run on a clean clone of commit 9dd4c1b gave the same
figures. The distribution mirror and the trim arrays are simulated from
their extracted layouts (parallel fingers merged, every extracted capacitor
kept), and the master, cascode bias, comparison and top from their schematics
with junction areas and estimated wire loads. signoff labels these rows "on
the schematic", because the whole-circuit configuration is of kind models.
The [olobias-trim datasheet](doc/datasheet.rst) gives the typical figures and the runs
behind them.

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
| Model codes against transistor codes | at most 1 LSB | 1 LSB | | 3 corners, 2 seeds |
| Calibrated spread over 4,000 model draws (stretch, reported) | 99.865th percentile | 1.09% | | typical |
| Spread before calibration, model draws (stretch, reported) | 99.865th percentile | 2.45% | | typical |
| Logic bench failures, unknown outputs after reset | 0 | 0 and 0 | | Icarus |
| Sequencer router violations | 0 | 0 | | OpenROAD |
| Sequencer setup and hold slack, 5% derate | at least 0 ns | 10.05 and 0.16 ns | | slow and fast corners |
| Comparison noise, .noise estimate (own stretch row) | at most 0.17 LSB | 0.11 LSB | | typical |
| Supply rejection at 100 kHz (stretch) | at least 40 dB | -4.8 dB (missed) | | slow_cold |

The drawn blocks' own configurations simulate each block from its extracted
layout, and both signed off (SIGNOFF PASS) in the CI run on a clean clone of
commit 9dd4c1b, with the rows of the following table.

| Configuration | Row | Limit | Worst | Where |
|---|---|---|---|---|
| dist_mirror | spread, 3 corners by 3 seeds | at most 1.5% | 0.69% | slow_cold seed 2 |
| trim_array | spread, 3 corners by 3 seeds | at most 1.5% | 0.90% | typical seed 1 |
| trim_array | spread, ten seeds at typical | at most 1.5% | 0.90% | typical seed 1 |
| trim_array | error against the copy, each corner | at most 1.5% | 0.54% | typical |

Four planted faults, each a patch that signoff applies to a copy, are listed
in the following table. All four were caught in the CI run on commit 9dd4c1b.

| Fault | Slip | Caught by |
|---|---|---|
| master_k_ratio | MN2 drawn at MN1's size | master_loop |
| trim3_pins_swapped | branch 3's trim array with its dump and cal pins swapped | model_codes |
| sequencer_copy_early | copy_en dropped one decision early | logic_bench |
| dist_mirror_pcasc_contact | a missing pcasc contact in the mirror layout | LVS |

The supply rejection stretch row is the only figure not met. It is listed
with its reason and its best figure in signoff/pending, which CI prints.

## 2  Set-up

Two commands do all the set-up and checking, from the repository's root:

| Command | What it does |
|---|---|
| `make cal` | builds the sequencer and the model, draws and extracts the layouts, and runs the calibration bench at typical (the main job) |
| `make test` | runs the project's own tests, then `signoff run` on every configuration in signoff/, side by side |

The project needs the `signoff` command, ngspice 45 with its Icarus shim
(ivlng), Icarus Verilog, Magic 8.3 with the kit's device generators, netgen,
OpenROAD with its flow scripts in `$FLOW_HOME`, Tcl 8.6, GNU make and the
sky130A PDK under `$PDK_ROOT`. KLayout makes the layout pictures (`make
pictures`), and gnuplot the datasheet's plots (`make plots`, after `make
mismatch-typical`). `signoff` is the project's sign-off. Only a last line of
`SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failure is
on signoff/pending. CI runs `.ci/run`, which installs the Debian packages it
uses and fails when `signoff` prints `SIGNOFF FAIL`.

## 3  Compute time

One calibration run at typical takes 1.9 CPU minutes on one thread with both
drawn blocks extracted (`signoff sim signoff/olobias_trim.toml cal --corner
typical --samples 0`, 115 s), against a budget of 1.5 minutes, and about 2.7
minutes when all 8 cores are busy. A model bench run is that calibration, a
held deck of 13 s and 4,000 model draws of 4 s. The sign-off makes 42
whole-circuit calibrations in signoff/olobias_trim.toml (19 cal, 6 startup,
10 in the drift bench and 7 in the model bench), 9 in
signoff/dist_mirror.toml and 19 in signoff/trim_array.toml, 6 more in the
model fault, 3 hold runs of about 6 CPU minutes each, one OpenROAD flow of
about 2 CPU minutes, and short psrr, loop, noise and logic runs.

Run one after another, the three configurations took 39 minutes 43 seconds
and 216.5 CPU minutes in `.ci/run` on a clean clone of commit 5e4d770, with
nothing beside it and an empty HOME. That is over the 30 minutes that CI aims
at, and 216.5 CPU minutes alone take 27 minutes of 8 cores. The whole-circuit
configuration's fault runs also left six cores idle for 8 minutes, so `make
test` now runs the configurations side by side (scripts/signoff_all.tcl).
The whole-circuit configuration starts on all 8 cores with the mirror's
beside it on two, and the trim array's starts on seven once the whole-circuit
spec check has ended. Run that way, `.ci/run` took 24 minutes 3 seconds and
173.4 CPU minutes (with 1.8 minutes of system time) on a clean clone of
commit cbc4264, with nothing beside it and an empty HOME, and 24 minutes 48
seconds on commit 9dd4c1b with the specification's shared folder beside it.
Every configuration ended with SIGNOFF PASS in both. The side-by-side run
took less CPU time than the run one after another, for a cause that was not
measured.

## 4  Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top |
| layout/ | Magic Tcl scripts of the drawn blocks |
| rtl/ | the sequencer and its d_cosim wrapper |
| model/ | the real-number model, its pairing with the sequencer and its two Icarus benches |
| flow/ | the sequencer's OpenROAD flow script, its SDC and its timing and report scripts |
| benches/ | ngspice decks, the bench harness and the crossing corners |
| scripts/ | Tcl measurement code, the drift, model and logic commands, the finger merge, the plot scripts and the side-by-side sign-off runs |
| tests/ | tests of the measurement code, the finger merge, the model, the logic and the flow, with their cases, the logic benches and the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet, the design review table, the design failures, the recorded runs and the plots |
