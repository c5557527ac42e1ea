olobias-trim held codes over supply and output voltage
* ============================================================================
* hold.sp  held-code outputs over supply and output voltage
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

.control
set wr_singlescale
set wr_vecnames
save i(vout0) i(vout1) i(vout2) i(vout3)

* Every sweep is its own analysis, written and cleared before the next. Each
* point needs gmin stepping (the master has a second, zero-current solution),
* so the steps are coarse.
foreach word 0 15 31
  alterparam word0 = $word
  alterparam word1 = $word
  alterparam word2 = $word
  alterparam word3 = $word
  reset

  dc vvdd 1.62 1.98 0.03
  wrdata supply_$word i(vout0) i(vout1) i(vout2) i(vout3)
  destroy all

  dc vout0 0.2 1.1 0.05
  wrdata compliance0_$word i(vout0)
  destroy all
  dc vout1 0.2 1.1 0.05
  wrdata compliance1_$word i(vout1)
  destroy all
  dc vout2 0.2 1.1 0.05
  wrdata compliance2_$word i(vout2)
  destroy all
  dc vout3 0.2 1.1 0.05
  wrdata compliance3_$word i(vout3)
  destroy all
end
.endc
.end
