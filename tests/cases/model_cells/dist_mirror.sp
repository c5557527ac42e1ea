* base
.subckt dist_mirror vdd pbias sum0
XMS0  sum0 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMS1  sum1 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=1.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
.ends dist_mirror
