Xcopy_low copy_mid copy_gate copy_src vss sky130_fd_pr__nfet_01v8 w=128 l=8 nf=16 ad=37.12 as=37.12 pd=265.28 ps=265.28
Xcopy_ra copy_src vss vss sky130_fd_pr__res_xhigh_po w=0.5 l={100*rtemp}
Xcopy_rb copy_src vss vss sky130_fd_pr__res_xhigh_po w=0.5 l={100*rtemp}
Xhalf_1 half_1 copy_gate copy_src vss sky130_fd_pr__nfet_01v8 w=7 l=15 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xhalf_2 half_2 copy_gate half_1 vss sky130_fd_pr__nfet_01v8 w=7 l=15 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xhalf_3 half_3 copy_gate half_2 vss sky130_fd_pr__nfet_01v8 w=7 l=15 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xhalf_4 half_4 copy_gate half_3 vss sky130_fd_pr__nfet_01v8 w=7 l=15 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xhalf_5 half_5 copy_gate half_4 vss sky130_fd_pr__nfet_01v8 w=7 l=15 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xhalf_6 half_6 copy_gate half_5 vss sky130_fd_pr__nfet_01v8 w=7 l=15 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xhalf_7 half_mid copy_gate half_6 vss sky130_fd_pr__nfet_01v8 w=7 l=15 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xhalf_casc cal ncasc half_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
