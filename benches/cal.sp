olobias-trim power-up calibration
* ============================================================================
* cal.sp  power-up calibration of the whole circuit
* ============================================================================

.include ../cells/olobias_trim.sp
.include harness.sp

.param ramp    = 10u
.param period  = {1/32768}
.param release = {ramp + 8*period}
.param finish  = {release + 40*period}
.csparam ramp    = {ramp}
.csparam period  = {period}
.csparam release = {release}
.csparam finish  = {finish}
.csparam vsupply = {vdd}

* ----------------------------------------------------------------------------
* Circuit under test
* ----------------------------------------------------------------------------
* The IP comes first in every deck, so one seed draws the same mismatch in
* each of them.
xdut vdd 0 iout0 iout1 iout2 iout3 sel0 sel1 sel2 sel3
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
+ copy_en sa_clk cmp olobias_trim

xharness vdd_h 0 clk rst_n cmp
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
+ sel0 sel1 sel2 sel3 copy_en sa_clk done harness_cosim

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vvdd   vdd   0 pwl(0 0 {ramp} {vdd})
vvdh   vdd_h 0 pwl(0 0 {ramp} {vdd})

* ----------------------------------------------------------------------------
* Clock and reset
* ----------------------------------------------------------------------------
* 10 ns edges through 1 kOhm into a pin load of 100 fF
vclk   clk_src 0 pulse(0 {vdd} {period/2} 10n 10n {period/2-10n} {period})
rclk   clk_src clk 1k
cclk   clk 0 100f
vrst   rst_src 0 pwl(0 0 {release} 0 {release+10n} {vdd})
rrst   rst_src rst_n 1k
crst   rst_n 0 100f

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* The consumers' 0.6 V rises with the supply.
vout0  iout0 0 pwl(0 0 {ramp} 0.6)
vout1  iout1 0 pwl(0 0 {ramp} 0.6)
vout2  iout2 0 pwl(0 0 {ramp} 0.6)
vout3  iout3 0 pwl(0 0 {ramp} 0.6)
cdone  done  0 20f

.control
save i(vvdd) i(vout0) i(vout1) i(vout2) i(vout3) done
+ @m.xdut.xmaster.xcore.xmp2b.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcompare.xcopy_casc.msky130_fd_pr__nfet_01v8[id]
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
+ xdut.cal xdut.xcompare.vref xdut.xcompare.reset sa_clk cmp sel0 sel1 sel2 sel3
+ xdut.pon xdut.pout xdut.pcasc
tran 100n $&finish 0 1u uic

* The comparison node, its reset, the decisions and the trial codes, for the
* trial charge and the datasheet's transient plot
set wr_singlescale
set wr_vecnames
wrdata cal_wave v(xdut.cal) v(xdut.xcompare.vref) v(xdut.xcompare.reset) sa_clk cmp
+ sel0 sel1 sel2 sel3 code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19

* ----------------------------------------------------------------------------
* Events
* ----------------------------------------------------------------------------
let half = vsupply/2
meas tran t_done when v(done)=$&half rise=1
let done_cycles = (t_done - release)/period

* ----------------------------------------------------------------------------
* Windows
* ----------------------------------------------------------------------------
* Untrimmed outputs are read just before the reset is released, calibrated
* ones in the last two cycles, where the copy, latch and logic are idle. The
* copy is read during the last decision, which ends two cycles before done.
let pre_from   = release - 2*period
let pre_to     = release - 2u
let post_from  = finish - 2*period
let post_to    = finish
let copy_from  = t_done - 3*period
let copy_to    = t_done - 2*period - 1u
let ready_from = t_done
let end_from   = finish - 2u

let i_out0 = i(vout0)
let i_out1 = i(vout1)
let i_out2 = i(vout2)
let i_out3 = i(vout3)
let i_supply = -i(vvdd)
let i_copy = @m.xdut.xcompare.xcopy_casc.msky130_fd_pr__nfet_01v8[id]
let i_master = @m.xdut.xmaster.xcore.xmp2b.msky130_fd_pr__pfet_01v8[id]

meas tran pre0  avg i_out0 from=$&pre_from to=$&pre_to
meas tran pre1  avg i_out1 from=$&pre_from to=$&pre_to
meas tran pre2  avg i_out2 from=$&pre_from to=$&pre_to
meas tran pre3  avg i_out3 from=$&pre_from to=$&pre_to
meas tran post0 avg i_out0 from=$&post_from to=$&post_to
meas tran post1 avg i_out1 from=$&post_from to=$&post_to
meas tran post2 avg i_out2 from=$&post_from to=$&post_to
meas tran post3 avg i_out3 from=$&post_from to=$&post_to

* outputs from the done edge on
meas tran high0 max i_out0 from=$&ready_from to=$&finish
meas tran high1 max i_out1 from=$&ready_from to=$&finish
meas tran high2 max i_out2 from=$&ready_from to=$&finish
meas tran high3 max i_out3 from=$&ready_from to=$&finish
meas tran low0  min i_out0 from=$&ready_from to=$&finish
meas tran low1  min i_out1 from=$&ready_from to=$&finish
meas tran low2  min i_out2 from=$&ready_from to=$&finish
meas tran low3  min i_out3 from=$&ready_from to=$&finish
meas tran end0  avg i_out0 from=$&end_from to=$&finish
meas tran end1  avg i_out1 from=$&end_from to=$&finish
meas tran end2  avg i_out2 from=$&end_from to=$&finish
meas tran end3  avg i_out3 from=$&end_from to=$&finish

meas tran supply avg i_supply from=$&post_from to=$&post_to
meas tran copy avg i_copy from=$&copy_from to=$&copy_to
meas tran master_release find i_master at=$&release
meas tran master_end avg i_master from=$&post_from to=$&post_to

* Rails at branch 0's first evaluation, half a period after its MSB trial is
* set, against their final values
meas tran t_first_trial when v(code4)=$&half rise=1
let first_eval = t_first_trial + period/2
meas tran pon_first find v(xdut.pon) at=$&first_eval
meas tran pout_first find v(xdut.pout) at=$&first_eval
meas tran pcasc_first find v(xdut.pcasc) at=$&first_eval
meas tran pon_end avg v(xdut.pon) from=$&post_from to=$&post_to
meas tran pout_end avg v(xdut.pout) from=$&post_from to=$&post_to
meas tran pcasc_end avg v(xdut.pcasc) from=$&post_from to=$&post_to

* ----------------------------------------------------------------------------
* Final codes
* ----------------------------------------------------------------------------
let last = length(time) - 1
let word0 = (code0[last] gt half) + 2*(code1[last] gt half) + 4*(code2[last] gt half) + 8*(code3[last] gt half) + 16*(code4[last] gt half)
let word1 = (code5[last] gt half) + 2*(code6[last] gt half) + 4*(code7[last] gt half) + 8*(code8[last] gt half) + 16*(code9[last] gt half)
let word2 = (code10[last] gt half) + 2*(code11[last] gt half) + 4*(code12[last] gt half) + 8*(code13[last] gt half) + 16*(code14[last] gt half)
let word3 = (code15[last] gt half) + 2*(code16[last] gt half) + 4*(code17[last] gt half) + 8*(code18[last] gt half) + 16*(code19[last] gt half)

print done_cycles pre0 pre1 pre2 pre3 post0 post1 post2 post3 high0 high1 high2 high3 low0 low1 low2 low3 end0 end1 end2 end3 supply copy master_release master_end
+ pon_first pout_first pcasc_first pon_end pout_end pcasc_end word0 word1 word2 word3 > cal_raw.txt
.endc
.end
