# olobias-trim

olobias-trim is a self-calibrating nanoamp bias generator for the SKY130 PDK. It
gives four outputs of about 190 nA at typical that match one another to 1.5%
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
that the row names. Every figure is from the transistor-level schematic, with
junction areas and estimated wire loads, in the `signoff run` of
signoff/olobias_trim.toml that `.ci/run` made on a clean clone of commit
a77b48b. No block is drawn yet, so no figure is from an extracted layout.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Output error against the copy, typical | at most 1.5% | 0.46% | typical |
| Output error against the copy | at most 1.5% | 0.46% | typical |
| Spread, each corner, 3 seeds | at most 1.5% | 0.99% | typical seed 3 |
| Spread, ten seeds at typical | at most 1.5% | 0.99% | typical seed 3 |
| Spread at 0 and 70 C, codes held | at most 3% | 0.99% | typical seed 3 |
| Spread before calibration | reported | 0.82% | typical |
| Least output | at least 130 nA | 137.8 nA | slow_cold seed 2 |
| Greatest output | at most 300 nA | 288.4 nA | fast_hot seed 3 |
| Quiescent current | at most 1.2 uA (0.7 uA stretch) | 0.33 uA | typical |
| Master started at reset release | 1 | 1 | all corners, both ramps |
| Cycles from reset release to done | at most 32 | 28.7 | typical, 1 ms ramp |
| Master loop gain | at most -3 dB | -7.3 dB | fast_hot |
| Output change over supply, codes held | at most 2% | 0.035% | slow_cold |
| Output change over 0.2 to 1.1 V, codes held | at most 1% | 0.018% | slow_cold |
| Supply rejection at 100 kHz (stretch) | at least 40 dB | 6.4 dB (missed) | slow_cold |

The model, the logic bench, the sequencer's flow and the layouts are not built
yet. Their rows and the stretch row that is missed are listed with their
reasons in signoff/pending, which CI prints.

## 2  Set-up

Two commands do all the set-up and checking, from the repository's root:

| Command | What it does |
|---|---|
| `make cal` | builds the sequencer and runs the calibration bench at typical (the main job) |
| `make test` | runs the project's own tests, then `signoff run signoff/olobias_trim.toml` |

The project needs the `signoff` command, ngspice 45 with its Icarus shim
(ivlng), Icarus Verilog, Tcl 8.6, GNU make and the sky130A PDK under
`$PDK_ROOT`. `signoff` is the project's sign-off. Only a last line of
`SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failure is on
signoff/pending. CI runs `.ci/run`, which installs the Debian packages it uses
and fails when `signoff` prints `SIGNOFF FAIL`.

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
the nearest code. done rises 28 cycles after the reset is released, and codes
then hold while the copy, the reference ladder and the latch clock are off.
Branches hold code 15 until they are calibrated.

The search with addition-only current comparison follows A. S. C. de Menezes,
*Ultra-fast analog-to-digital conversion in current, in bipolar technology: a
new proposal* (doctoral thesis, State University of Campinas, 1990, in
Portuguese), sections 2.2 and 2.3.

## 5  Benches

Every deck is a plain ngspice deck in benches/ and holds the same top and
harness, with the IP first, so that one seed draws the same mismatch in every
deck. The harness drives the IP through kit buffer cells on their own supply,
either from the sequencer in d_cosim (cal) or from static levels (held.sp).

| Bench | Does | Figures |
|---|---|---|
| cal | 10 us supply ramp, reset at 8 periods, whole calibration, outputs into 0.6 V | error_pct, spread_pct, pretrim_spread_pct, iout_min_na, iout_max_na, iq_ua, done_cycles |
| startup | the cal deck at a ramp of 10 us and 1 ms | master_ok, done_cycles |
| hold | codes 0, 15 and 31 held, supply and output voltage swept | supply_pct, compliance_pct |
| psrr | codes held, .ac on vdd at 100 kHz | psrr_db |
| loop | a second master opened at nbias | gain_db |
| drift | Tcl command: calibrates at 27 C, holds the codes at 0 and 70 C | spread_pct, consistency_pct |

ngspice drops the temperature coefficient of res_xhigh_po, so every corner
carries `rtemp`, R(T)/R(25 C) from the kit's tc1 and tc2, which scales the
resistor's length. The drift bench computes it for 0 and 70 C and fails when
the codes held at 27 C miss the calibrated currents by more than 0.1%. The
benches use Gear integration and a charge tolerance of 1e-16 C (see
doc/failures.rst).

## 6  Compute time

One calibration run at typical takes about 63 CPU seconds on one thread
(`signoff sim signoff/olobias_trim.toml cal --corner typical --samples 0`),
against a budget of 90 s. The whole CI run (`.ci/run` on a clean clone of
commit a77b48b, tests and `signoff run`) took 7 minutes 21 seconds on 8
cores and 51 CPU minutes. The sign-off makes 35 calibrations (19 cal, 6
startup and 10 in the drift bench), 3 hold runs of about 1.6 minutes each, and
short psrr and loop runs.

## 7  Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | ngspice decks and the bench harness |
| scripts/ | Tcl measurement code and the drift command |
| tests/ | tests of the measurement code and the sequencer, with their cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the design failures |
