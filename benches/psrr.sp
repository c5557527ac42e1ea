olobias-trim supply rejection at 100 kHz
* ============================================================================
* psrr.sp  output current rejection of supply ripple, codes held
* ============================================================================

.include ../cells/olobias_trim.sp
.include harness.sp

.csparam vsupply = {vdd}

* ----------------------------------------------------------------------------
* Circuit under test
* ----------------------------------------------------------------------------
xdut vdd 0 iout0 iout1 iout2 iout3 sel0 sel1 sel2 sel3
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
+ copy_en sa_clk cmp olobias_trim

* The harness follows the IP, so the IP's mismatch draws come first.
.include held.sp

vvdd   vdd   0 dc {vdd} ac 1
vout0  iout0 0 0.6
vout1  iout1 0 0.6
vout2  iout2 0 0.6
vout3  iout3 0 0.6
ccmp   cmp   0 5f

.control
op
let bias0 = i(vout0)
let bias1 = i(vout1)
let bias2 = i(vout2)
let bias3 = i(vout3)
ac lin 1 100k 100k

* 20 log10 of relative supply ripple over relative output ripple, worst output
let rejection0 = 20*log10((1/vsupply)/(abs(i(vout0))/op1.bias0))
let rejection1 = 20*log10((1/vsupply)/(abs(i(vout1))/op1.bias1))
let rejection2 = 20*log10((1/vsupply)/(abs(i(vout2))/op1.bias2))
let rejection3 = 20*log10((1/vsupply)/(abs(i(vout3))/op1.bias3))
let psrr_db = rejection0
if rejection1 < psrr_db
  let psrr_db = rejection1
end
if rejection2 < psrr_db
  let psrr_db = rejection2
end
if rejection3 < psrr_db
  let psrr_db = rejection3
end

* Ripple that each rail and summing node misses against vdd, mV/V
let pbias_mv  = 1000*abs(v(xdut.pbias) - v(vdd))
let pcasc_mv  = 1000*abs(v(xdut.pcasc) - v(vdd))
let pon_mv    = 1000*abs(v(xdut.pon) - v(vdd))
let pout_mv   = 1000*abs(v(xdut.pout) - v(vdd))
let sum0_mv   = 1000*abs(v(xdut.sum0) - v(vdd))
let sum3_mv   = 1000*abs(v(xdut.sum3) - v(vdd))
print op1.bias0 rejection0 rejection1 rejection2 rejection3
print pbias_mv pcasc_mv pon_mv pout_mv sum0_mv sum3_mv
print psrr_db

* Output level and supply for the datasheet's plot
let bias_na = 1e9*op1.bias0
let supply_v = vsupply
print bias_na supply_v > psrr_figures.txt

* Output ripple current over frequency, nA per volt of supply, for the
* datasheet's plot
ac dec 10 10 10meg
let ripple_na = 1e9*abs(i(vout0))
set wr_singlescale
set wr_vecnames
wrdata psrr_sweep ripple_na
.endc
.end
