XMS0 sum0 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4u L=1.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
