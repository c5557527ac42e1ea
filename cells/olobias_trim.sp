* ============================================================================
* olobias_trim.sp  calibrated four-output nanoamp bias, analog top
* ============================================================================

.include master.sp
.include cascode_bias.sp
.include dist_mirror.sp
.include trim_array.sp
.include compare.sp

.subckt olobias_trim vdd vss iout0 iout1 iout2 iout3 sel0 sel1 sel2 sel3
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
+ copy_en sa_clk cmp

* ----------------------------------------------------------------------------
* Bias core
* ----------------------------------------------------------------------------
Xmaster   vdd vss pbias nbias pcasc pon pout master
Xcascode  vdd vss pbias nbias pcasc ncasc pon pout cascode_bias
Xmirror   vdd pbias sum0 sum1 sum2 sum3 dist_mirror

* ----------------------------------------------------------------------------
* Trim arrays
* ----------------------------------------------------------------------------
Xtrim0    vdd vss pbias pon pout sum0 dump iout0 cal sel0 code0  code1  code2  code3  code4  trim_array
Xtrim1    vdd vss pbias pon pout sum1 dump iout1 cal sel1 code5  code6  code7  code8  code9  trim_array
Xtrim2    vdd vss pbias pon pout sum2 dump iout2 cal sel2 code10 code11 code12 code13 code14 trim_array
Xtrim3    vdd vss pbias pon pout sum3 dump iout3 cal sel3 code15 code16 code17 code18 code19 trim_array

* ----------------------------------------------------------------------------
* Comparison
* ----------------------------------------------------------------------------
Xcompare  vdd vss nbias ncasc pon copy_en sa_clk cal cmp compare

* ----------------------------------------------------------------------------
* Dump sink
* ----------------------------------------------------------------------------
* A diode holds dump near the comparison voltage (0.5 to 0.6 V over the code
* range), so a steering tail barely moves when its bit changes.
XMDUMP    dump dump vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* pbias and the summing nodes run over vdd-tied well under vdd metal, so
* their wires see vdd and hardly any ground.
CWCAL     cal   vss 60f
CWDUMP    dump  vss 80f
CWPB      pbias vdd 300f
CWS0      sum0  vdd 20f
CWS1      sum1  vdd 20f
CWS2      sum2  vdd 20f
CWS3      sum3  vdd 20f
.ends olobias_trim
