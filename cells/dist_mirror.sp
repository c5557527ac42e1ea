* ============================================================================
* dist_mirror.sp  four cascoded 85% base sources
* ============================================================================
* Each base is 85 trim units (unit pfet W=2 L=8 with a W=1 L=1 cascode), drawn
* as fingers of the unit width so that base and trim share one model bin.

.subckt dist_mirror vdd pbias pcasc base0 base1 base2 base3

* ----------------------------------------------------------------------------
* Branch 0
* ----------------------------------------------------------------------------
XMS0  src0  pbias vdd   vdd sky130_fd_pr__pfet_01v8 W=170 L=8  nf=85 ad=49.3 as=49.3 pd=389.3 ps=389.3
XMC0  base0 pcasc src0  vdd sky130_fd_pr__pfet_01v8 W=85  L=1  nf=85 ad=24.65 as=24.65 pd=170.58 ps=170.58

* ----------------------------------------------------------------------------
* Branch 1
* ----------------------------------------------------------------------------
XMS1  src1  pbias vdd   vdd sky130_fd_pr__pfet_01v8 W=170 L=8  nf=85 ad=49.3 as=49.3 pd=389.3 ps=389.3
XMC1  base1 pcasc src1  vdd sky130_fd_pr__pfet_01v8 W=85  L=1  nf=85 ad=24.65 as=24.65 pd=170.58 ps=170.58

* ----------------------------------------------------------------------------
* Branch 2
* ----------------------------------------------------------------------------
XMS2  src2  pbias vdd   vdd sky130_fd_pr__pfet_01v8 W=170 L=8  nf=85 ad=49.3 as=49.3 pd=389.3 ps=389.3
XMC2  base2 pcasc src2  vdd sky130_fd_pr__pfet_01v8 W=85  L=1  nf=85 ad=24.65 as=24.65 pd=170.58 ps=170.58

* ----------------------------------------------------------------------------
* Branch 3
* ----------------------------------------------------------------------------
XMS3  src3  pbias vdd   vdd sky130_fd_pr__pfet_01v8 W=170 L=8  nf=85 ad=49.3 as=49.3 pd=389.3 ps=389.3
XMC3  base3 pcasc src3  vdd sky130_fd_pr__pfet_01v8 W=85  L=1  nf=85 ad=24.65 as=24.65 pd=170.58 ps=170.58

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CWB   pbias vdd 200f
CWC   pcasc vdd 200f
.ends dist_mirror
