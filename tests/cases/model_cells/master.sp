XMP2a p2a pbias vdd vdd sky130_fd_pr__pfet_01v8 W=216 L=2 nf=108 ad=62.64 as=62.64 pd=494.64 ps=494.64
XMP2b p2 pbias p2a vdd sky130_fd_pr__pfet_01v8 W=216 L=2 nf=108 ad=62.64 as=62.64 pd=494.64 ps=494.64
XMN2 m2 gate rsrc vss sky130_fd_pr__nfet_01v8 W=64 L=8 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
XR1 rsrc vss vss sky130_fd_pr__res_xhigh_po w=0.5 l={100*rtemp}
