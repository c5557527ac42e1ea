* ============================================================================
* dist_mirror.sp  four 85% base sources
* ============================================================================
* Each base drains straight into its branch's summing node, which the out or
* cal cascode holds a fixed drop under vdd, so a base needs no cascode. A
* base is 49 fingers of W=2 L=1.2 (118 um2, 1.1% current sigma), a thirtieth of
* the gate that a mirror matching 1.5% without trim would need. The finger is
* shorter than the units' W=2 L=2, so its ratio to a unit moves with process
* and temperature (by -8% to +6% from typical to slow_cold and fast_hot), and
* the trim range takes that up.

.subckt dist_mirror vdd pbias sum0 sum1 sum2 sum3
XMS0  sum0  pbias  vdd  vdd  sky130_fd_pr__pfet_01v8  W=98   L=1.2  nf=49  ad=28.42  as=28.42  pd=224.42  ps=224.42
XMS1  sum1  pbias  vdd  vdd  sky130_fd_pr__pfet_01v8  W=98   L=1.2  nf=49  ad=28.42  as=28.42  pd=224.42  ps=224.42
XMS2  sum2  pbias  vdd  vdd  sky130_fd_pr__pfet_01v8  W=98   L=1.2  nf=49  ad=28.42  as=28.42  pd=224.42  ps=224.42
XMS3  sum3  pbias  vdd  vdd  sky130_fd_pr__pfet_01v8  W=98   L=1.2  nf=49  ad=28.42  as=28.42  pd=224.42  ps=224.42
.ends dist_mirror
