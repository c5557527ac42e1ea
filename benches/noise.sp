olobias-trim comparison noise estimate over the integration window
* ============================================================================
* noise.sp  .noise estimate of the comparison current
* ============================================================================
* This is an estimate from a small-signal .noise run at a held operating
* point. ngspice has no periodic noise analysis and its devices are silent in
* transient, so no calibration run ever sees this noise.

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

* Calibration of branch 0 at mid code, latch precharged
.param word0    = 16
.param selected = 1
.param copy     = 1

vvdd   vdd   0 {vdd}
vout0  iout0 0 0.6
vout1  iout1 0 0.6
vout2  iout2 0 0.6
vout3  iout3 0 0.6
ccmp   cmp   0 5f

* KLU gives wrong .noise results
.option sparse

* ----------------------------------------------------------------------------
* Comparison node held and sensed
* ----------------------------------------------------------------------------
* vcal is set to vref after the first operating point. Its current is the net
* current into cal, read out as a voltage at 1 V/A.
vcal    xdut.cal  0  dc 0.6 ac 1
hsense  sense     0  vcal 1

* ----------------------------------------------------------------------------
* Poly resistor noise
* ----------------------------------------------------------------------------
* The body of res_xhigh_po is a voltage-dependent resistor, which ngspice
* treats as behavioural and leaves silent. Each body gets a noisy twin of
* its operating resistance, tied between its node and a copy of that node's
* own voltage, so the twin carries no signal current and adds only its
* thermal noise. A floating body's noise current leaves its other node
* through a unity current mirror of the twin.
.subckt body_noise a b rbody=1meg
etwin   copy    0       a     0  1
vtwin   copy_r  copy    0
rtwin   a       copy_r  {rbody}
ftwin   0       b       vtwin 1
.ends body_noise

xtwin_master  xdut.xmaster.xcore.rsrc  0                      body_noise
xtwin_copy_a  xdut.xcompare.copy_src   0                      body_noise
xtwin_copy_b  xdut.xcompare.copy_src   0                      body_noise
xtwin_top     xdut.xcompare.ladder_top xdut.xcompare.ladder_mid body_noise
xtwin_mid     xdut.xcompare.ladder_mid xdut.xcompare.vref       body_noise
xtwin_bot     xdut.xcompare.vref       0                      body_noise

.control
* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
* The calibration node sits at vref between decisions, so vcal follows it.
destroy all
op
let hold = v(xdut.xcompare.vref)
set hold = "$&hold"
alter vcal dc = $hold

* Twin resistances from each body's voltage over its head current
destroy all
op
let rb_master = v(xdut.xmaster.xcore.xr1.t1, xdut.xmaster.xcore.xr1.t2)*@r.xdut.xmaster.xcore.xr1.rend1[resistance]/v(xdut.xmaster.xcore.rsrc, xdut.xmaster.xcore.xr1.t1)
let rb_copy_a = v(xdut.xcompare.xcopy_ra.t1, xdut.xcompare.xcopy_ra.t2)*@r.xdut.xcompare.xcopy_ra.rend1[resistance]/v(xdut.xcompare.copy_src, xdut.xcompare.xcopy_ra.t1)
let rb_copy_b = v(xdut.xcompare.xcopy_rb.t1, xdut.xcompare.xcopy_rb.t2)*@r.xdut.xcompare.xcopy_rb.rend1[resistance]/v(xdut.xcompare.copy_src, xdut.xcompare.xcopy_rb.t1)
let rb_top = v(xdut.xcompare.xladder_top.t1, xdut.xcompare.xladder_top.t2)*@r.xdut.xcompare.xladder_top.rend1[resistance]/v(xdut.xcompare.ladder_top, xdut.xcompare.xladder_top.t1)
let rb_mid = v(xdut.xcompare.xladder_mid.t1, xdut.xcompare.xladder_mid.t2)*@r.xdut.xcompare.xladder_mid.rend1[resistance]/v(xdut.xcompare.ladder_mid, xdut.xcompare.xladder_mid.t1)
let rb_bot = v(xdut.xcompare.xladder_bot.t1, xdut.xcompare.xladder_bot.t2)*@r.xdut.xcompare.xladder_bot.rend1[resistance]/v(xdut.xcompare.vref, xdut.xcompare.xladder_bot.t1)
echo cal held at $hold V
echo body resistances $&rb_master $&rb_copy_a $&rb_copy_b $&rb_top $&rb_mid $&rb_bot Ohm
alter r.xtwin_master.rtwin = $&rb_master
alter r.xtwin_copy_a.rtwin = $&rb_copy_a
alter r.xtwin_copy_b.rtwin = $&rb_copy_b
alter r.xtwin_top.rtwin    = $&rb_top
alter r.xtwin_mid.rtwin    = $&rb_mid
alter r.xtwin_bot.rtwin    = $&rb_bot

* Step of branch 0 at the held node, code 16 to 17
let copy_na = 1e9*@m.xdut.xcompare.xcopy_low.msky130_fd_pr__nfet_01v8[id]
let net16 = i(vcal)
set net16 = "$&net16"
echo copy $&copy_na nA, net current at code 16 $net16 A

* ----------------------------------------------------------------------------
* Noise of the net current
* ----------------------------------------------------------------------------
* Half a clock period, 15.26 us
set window = 15.2587890625e-6

* The twins are silenced (raised to 1 TOhm) for a second run, so the first
* run's excess is the resistor bodies' share.
foreach pass 0 1
  if $pass > 0
    alter r.xtwin_master.rtwin = 1e12
    alter r.xtwin_copy_a.rtwin = 1e12
    alter r.xtwin_copy_b.rtwin = 1e12
    alter r.xtwin_top.rtwin    = 1e12
    alter r.xtwin_mid.rtwin    = 1e12
    alter r.xtwin_bot.rtwin    = 1e12
  end
  destroy all
  noise v(sense) vcal dec 200 1 100meg
  setplot noise1

  * Window weight |sin(pi f T)/(pi f)|^2, replaced by its mean above 8/T
  * where the grid no longer resolves its ripple
  let f = real(frequency)
  let n = length(f)
  let x = pi*f*$window
  let near = f lt 8/$window
  let weight = near*(sin(x)/(pi*f))^2 + (1 - near)*0.5/(pi*f)^2
  let g = weight*onoise_spectrum^2
  let area = (g[1,n-1] + g[0,n-2])*(f[1,n-1] - f[0,n-2])/2
  let low = f[1,n-1] le 1000
  let variance = mean(area)*(n-1)
  let variance_low = mean(area*low)*(n-1)
  set variance_$pass = "$&variance"
  set variance_low_$pass = "$&variance_low"
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* One LSB is branch 0's own step from code 16 to 17 into the held node.
alterparam word0 = 17
reset
alter vcal dc = $hold
destroy all
op
let step = abs(i(vcal) - $net16)
let sigma = sqrt($variance_0)/$window
let noise_lsb = 3*sigma/step
let noise_below_1k_pct = 100*$variance_low_0/$variance_0
let noise_resistor_pct = 100*(1 - $variance_1/$variance_0)
echo .noise estimate: step $&step A and sigma $&sigma A over the window
print noise_lsb
print noise_below_1k_pct
print noise_resistor_pct
.endc
.end
