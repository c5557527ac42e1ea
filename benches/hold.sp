olobias-trim held codes over supply and output voltage
* ============================================================================
* hold.sp  held-code outputs over supply and output voltage
* ============================================================================

.include ../cells/olobias_trim.sp
.include harness.sp

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* Every run powers up and settles, brings the swept source to the start of
* its range and ramps it across the range. Only the ramp is kept. 500 us for
* the range keeps the displacement current of a few fF under 10 pA.
.param settle = 1m
.param move   = 100u
.param span   = 500u
.param ramp_from = {settle + 2*move}
.param ramp_to   = {ramp_from + span}
.csparam ramp_from = {ramp_from}
.csparam ramp_to   = {ramp_to}

* 1 ramps the supply, 0 the outputs
.param supply_run = 0

* ----------------------------------------------------------------------------
* Circuit under test
* ----------------------------------------------------------------------------
xdut vdd 0 iout0 iout1 iout2 iout3 sel0 sel1 sel2 sel3
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
+ copy_en sa_clk cmp olobias_trim

* The harness follows the IP, so the IP's mismatch draws come first.
.include held.sp

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
vvdd   vdd   0 pwl(0 0 10u {supply_run ? 1.62 : vdd} {ramp_from} {supply_run ? 1.62 : vdd}
+                {ramp_to} {supply_run ? 1.98 : vdd})
vout0  iout0 0 pwl(0 0 10u 0.6 {settle} 0.6 {settle+move} {supply_run ? 0.6 : 0.2}
+                {ramp_from} {supply_run ? 0.6 : 0.2} {ramp_to} {supply_run ? 0.6 : 1.1})
vout1  iout1 0 pwl(0 0 10u 0.6 {settle} 0.6 {settle+move} {supply_run ? 0.6 : 0.2}
+                {ramp_from} {supply_run ? 0.6 : 0.2} {ramp_to} {supply_run ? 0.6 : 1.1})
vout2  iout2 0 pwl(0 0 10u 0.6 {settle} 0.6 {settle+move} {supply_run ? 0.6 : 0.2}
+                {ramp_from} {supply_run ? 0.6 : 0.2} {ramp_to} {supply_run ? 0.6 : 1.1})
vout3  iout3 0 pwl(0 0 10u 0.6 {settle} 0.6 {settle+move} {supply_run ? 0.6 : 0.2}
+                {ramp_from} {supply_run ? 0.6 : 0.2} {ramp_to} {supply_run ? 0.6 : 1.1})
ccmp   cmp   0 5f

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(iout0) v(iout1) v(iout2) v(iout3) i(vout0) i(vout1) i(vout2) i(vout3)
+ v(xdut.sum0) v(xdut.sum1) v(xdut.sum2) v(xdut.sum3) v(xdut.xmaster.xcore.rsrc)

* Every run is its own analysis, written and cleared before the next. The
* master's resistor drop goes with each table, so that the post script can
* tell that the ramp ran on the operating point.
foreach word 0 15 31
  alterparam word0 = $word
  alterparam word1 = $word
  alterparam word2 = $word
  alterparam word3 = $word
  reset
  tran 1u $&ramp_to $&ramp_from 1u uic
  linearize
  wrdata compliance_$word v(iout0) v(iout1) v(iout2) v(iout3) i(vout0) i(vout1) i(vout2) i(vout3)
+ v(xdut.xmaster.xcore.rsrc)
  destroy all
end

* The trim drivers swing between vdd and pon, so a code level under vdd can
* turn a driver half on. The harness runs at the top of the supply range
* while the supply ramps.
alterparam vdd = 1.98
alterparam supply_run = 1
foreach word 0 15 31
  alterparam word0 = $word
  alterparam word1 = $word
  alterparam word2 = $word
  alterparam word3 = $word
  reset
  tran 1u $&ramp_to $&ramp_from 1u uic
  linearize
  wrdata supply_$word v(vdd) i(vout0) i(vout1) i(vout2) i(vout3)
+ v(xdut.sum0) v(xdut.sum1) v(xdut.sum2) v(xdut.sum3) v(xdut.xmaster.xcore.rsrc)
  destroy all
end
.endc
.end
