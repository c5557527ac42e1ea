olobias-trim master loop gain over frequency
* ============================================================================
* loop.sp  master loop gain from 1 Hz to 100 MHz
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

vvdd   vdd   0 {vdd}
vout0  iout0 0 0.6
vout1  iout1 0 0.6
vout2  iout2 0 0.6
vout3  iout3 0 0.6
ccmp   cmp   0 5f

* ----------------------------------------------------------------------------
* Opened top
* ----------------------------------------------------------------------------
* A second top, netlisted as in the IP's top cell but with the master opened
* at MN2's gate, so that pbias, pcasc and nbias carry every load they carry in
* the closed circuit. It must follow the top cell when that changes. A replica
* of MN2 and its resistor stands in for the gate load that the driven MN2 no
* longer puts on nbias, with its drain held at the closed loop's m2.
.subckt olobias_open vdd vss iout0 iout1 iout2 iout3 sel0 sel1 sel2 sel3
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
+ copy_en sa_clk cmp gate nbias m2_hold
Xmaster   vdd vss pbias nbias gate pcasc pon pout master_core
Xcascode  vdd vss pbias nbias pcasc ncasc pon pout cascode_bias
Xmirror   vdd pbias sum0 sum1 sum2 sum3 dist_mirror
Xtrim0    vdd vss pbias pon pout sum0 dump iout0 cal sel0 code0  code1  code2  code3  code4  trim_array
Xtrim1    vdd vss pbias pon pout sum1 dump iout1 cal sel1 code5  code6  code7  code8  code9  trim_array
Xtrim2    vdd vss pbias pon pout sum2 dump iout2 cal sel2 code10 code11 code12 code13 code14 trim_array
Xtrim3    vdd vss pbias pon pout sum3 dump iout3 cal sel3 code15 code16 code17 code18 code19 trim_array
Xcompare  vdd vss nbias ncasc pon copy_en sa_clk cal cmp compare
XMDUMP    dump dump vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWCAL     cal   vss 60f
CWDUMP    dump  vss 80f
CWPB      pbias vdd 300f
CWS0      sum0  vdd 20f
CWS1      sum1  vdd 20f
CWS2      sum2  vdd 20f
CWS3      sum3  vdd 20f

* MN2 gate load
XMN2L     m2_hold nbias rsrc_load vss sky130_fd_pr__nfet_01v8 W=64 L=8 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
XR1L      rsrc_load vss vss sky130_fd_pr__res_xhigh_po w=0.69 l={149*rtemp}
.ends olobias_open

xopen vdd 0 open0 open1 open2 open3 sel0 sel1 sel2 sel3
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
+ copy_en sa_clk cmp_open gate nbias_open m2_hold olobias_open

vopen0  open0    0 0.6
vopen1  open1    0 0.6
vopen2  open2    0 0.6
vopen3  open3    0 0.6
ccmpo   cmp_open 0 5f
vgate   gate     0 dc 0.45 ac 1

* The comparison node has no DC level of its own while a branch and the copy
* face each other, and the operating point could land on either clamp. Each
* top's node is held at its vref during calibration, as the node reset holds
* it between decisions, and follows the idle vref (ground) otherwise.
ecal    xdut.cal  0 xdut.xcompare.vref  0 {copy}
ecalo   xopen.cal 0 xopen.xcompare.vref 0 {copy}
vm2     m2_hold  0 dc 0.45

.control
* Idle after calibration, then calibration of branch 0, where the copy's
* gates also hang on nbias. Every analysis starts from an empty plot list, so
* a failed one leaves no vector behind for the figures to read.
foreach state 0 1
  set label = idle
  if $state > 0
    set label = calibration
    alterparam selected = 1
    alterparam copy = 1
    alterparam word0 = 16
    reset
  end
  destroy all

  op
  let closed = v(xdut.nbias)
  let drain = v(xdut.xmaster.xcore.m2)
  set closed = "$&closed"
  set drain = "$&drain"
  alter vgate dc = $closed
  alter vm2 dc = $drain
  destroy all

  op
  let offset_mv = 1000*abs(v(nbias_open) - $closed)
  echo $label: opened nbias $&offset_mv mV off the closed nbias
  if offset_mv > 20
    echo the opened master is off its operating point
    quit 1
  end
  destroy all

  ac dec 40 1 100meg
  let magnitude = abs(v(nbias_open))
  let largest = vecmax(magnitude)
  let index = 0
  let peak_hz = real(frequency[0])
  while index < length(magnitude)
    if magnitude[index] >= largest
      let peak_hz = real(frequency[index])
    end
    let index = index + 1
  end
  let peak_db = 20*log10(largest)
  echo $label: largest loop gain $&peak_db dB at $&peak_hz Hz
  set peak_db_$state = "$&peak_db"
  set peak_hz_$state = "$&peak_hz"
end

* Worst state
let gain_db = $peak_db_0
let gain_peak_hz = $peak_hz_0
if $peak_db_1 > $peak_db_0
  let gain_db = $peak_db_1
  let gain_peak_hz = $peak_hz_1
end
print gain_db
print gain_peak_hz
.endc
.end
