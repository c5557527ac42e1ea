* ============================================================================
* dist_mirror.sp  four cascoded 85% base sources
* ============================================================================
* Every PMOS mirror device of the IP is built from one W=2 L=2 finger, so that
* all ratios stay in one model bin. A trim unit is 1% of the nominal output,
* 1.9 nA at typical. Cascodes are W=1 L=1 a finger, to keep the gate load on
* pcasc small.

.subckt dist_mirror vdd pbias pcasc base0 base1 base2 base3

* ----------------------------------------------------------------------------
* Base sources
* ----------------------------------------------------------------------------
* 85 trim units. A lone finger carries about 20% less than a unit composite
* of the same W/L in the kit's model, so 85 units take 104 fingers (416 um2,
* 0.84% sigma, large enough an untrimmed spread for the trim to correct).
XMS0  src0  pbias vdd   vdd sky130_fd_pr__pfet_01v8 W=208 L=2 nf=104 ad=60.32 as=60.32 pd=476.32 ps=476.32
XMS1  src1  pbias vdd   vdd sky130_fd_pr__pfet_01v8 W=208 L=2 nf=104 ad=60.32 as=60.32 pd=476.32 ps=476.32
XMS2  src2  pbias vdd   vdd sky130_fd_pr__pfet_01v8 W=208 L=2 nf=104 ad=60.32 as=60.32 pd=476.32 ps=476.32
XMS3  src3  pbias vdd   vdd sky130_fd_pr__pfet_01v8 W=208 L=2 nf=104 ad=60.32 as=60.32 pd=476.32 ps=476.32

* ----------------------------------------------------------------------------
* Cascodes
* ----------------------------------------------------------------------------
XMC0  base0 pcasc src0  vdd sky130_fd_pr__pfet_01v8 W=104 L=1 nf=104 ad=30.16 as=30.16 pd=268.32 ps=268.32
XMC1  base1 pcasc src1  vdd sky130_fd_pr__pfet_01v8 W=104 L=1 nf=104 ad=30.16 as=30.16 pd=268.32 ps=268.32
XMC2  base2 pcasc src2  vdd sky130_fd_pr__pfet_01v8 W=104 L=1 nf=104 ad=30.16 as=30.16 pd=268.32 ps=268.32
XMC3  base3 pcasc src3  vdd sky130_fd_pr__pfet_01v8 W=104 L=1 nf=104 ad=30.16 as=30.16 pd=268.32 ps=268.32

.ends dist_mirror
