* mirror, extracted by Magic
.subckt mirror vdd pbias out0 out1
X0 out0 pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X1 vdd pbias out0 vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.5 as=0.6 ps=4.6 w=2 l=2
X2 out1 pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X3 out0 pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=9.16 as=1.16 ps=9.16
+ w=4 l=2 nf=2
X4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=286.5 ps=2.2776k w=2 l=2
X5 out0 pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X6 out0 pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4
X7 out1 out1 out1 vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=15.08 ps=119.08 w=2 l=1.2
Cw0 out0 out1 1.4707e-13
Cw1 pbias vdd 2.5f
.ends mirror
