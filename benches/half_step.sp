olobias-trim half step in trim steps
* ============================================================================
* half_step.sp  half-step sink against a trim step, codes held
* ============================================================================

.include ../cells/olobias_trim.sp
.include harness.sp

* ----------------------------------------------------------------------------
* Circuit under test
* ----------------------------------------------------------------------------
xdut vdd 0 iout0 iout1 iout2 iout3 sel0 sel1 sel2 sel3
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
+ copy_en sa_clk cmp olobias_trim

* The harness follows the IP, so the IP's mismatch draws come first.
.include held.sp

* Copy enabled, comparison node held at the output voltage
.param copy = 1

vvdd   vdd      0 {vdd}
vout0  iout0    0 0.6
vout1  iout1    0 0.6
vout2  iout2    0 0.6
vout3  iout3    0 0.6
vnode  xdut.cal 0 0.6
ccmp   cmp      0 5f

.control
* One operating point a code of branch 0, each in its own plot
alterparam word0 = 0
reset
op
let base = i(vout0)
let half = @m.xdut.xcompare.xhalf_casc.msky130_fd_pr__nfet_01v8[id]
let copy = @m.xdut.xcompare.xcopy_casc.msky130_fd_pr__nfet_01v8[id]

alterparam word0 = 1
reset
op
let step = i(vout0) - op1.base

let half_step_lsb = op1.half / step
let step_na = step * 1e9
let copy_na = op1.copy * 1e9
print step_na copy_na
print half_step_lsb
.endc
.end
