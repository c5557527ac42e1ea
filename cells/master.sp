* ============================================================================
* master.sp  weak-inversion beta-multiplier master with start-up
* ============================================================================
* The resistor length carries {rtemp}, because ngspice drops the temperature
* coefficient of res_xhigh_po and every corner restores it this way.

.subckt master_core vdd vss pbias nbias gate pcasc

* ----------------------------------------------------------------------------
* Beta multiplier, K = 4
* ----------------------------------------------------------------------------
* PMOS mirror at 50 trim units a side (unit pfet W=2 L=8, 1.9 nA); the
* fingers keep the unit width so that every mirror device shares one model bin
XMP1  p1    pbias vdd   vdd sky130_fd_pr__pfet_01v8 W=100 L=8 nf=50 ad=29 as=29 pd=229 ps=229
XMP2  p2    pbias vdd   vdd sky130_fd_pr__pfet_01v8 W=100 L=8 nf=50 ad=29 as=29 pd=229 ps=229
XMC1  ncas  pcasc p1    vdd sky130_fd_pr__pfet_01v8 W=50  L=1  nf=50 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMC2  pbias pcasc p2    vdd sky130_fd_pr__pfet_01v8 W=50  L=1  nf=50 ad=14.5 as=14.5 pd=100.58 ps=100.58

* NMOS pair under a stacked cascode, so that neither drain follows vdd
XMN3  ncas  ncas  nbias vss sky130_fd_pr__nfet_01v8 W=16  L=1  nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN4  pbias ncas  m2    vss sky130_fd_pr__nfet_01v8 W=16  L=1  nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN1  nbias nbias vss   vss sky130_fd_pr__nfet_01v8 W=8   L=4  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2  m2    gate  rsrc  vss sky130_fd_pr__nfet_01v8 W=32  L=4  nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
* n UT ln(K) / R sets 95 nA
XR1   rsrc  vss   vss  sky130_fd_pr__res_xhigh_po w=0.69 l={150*rtemp}

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* sense rises once the master conducts; until then start pulls pbias and
* pcasc towards ground with about 1 uA each.
XMPS  sense pbias vdd   vdd sky130_fd_pr__pfet_01v8 W=2    L=8    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNK  sense vss   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XCS   sense vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10

XMPI  start sense vdd   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMNI  start sense vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* long channels hold the pull near 1 uA at full gate drive; the kit's ss
* model of a W=0.42 L=20 nfet gives NaN at zero bias, so L stops at 15
XMSP  pbias start vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=15   nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMSC  pcasc start vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=15   nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CWN   nbias vss 20f
.ends master_core

* ----------------------------------------------------------------------------
* Closed loop
* ----------------------------------------------------------------------------
* The loop bench drives gate on its own to open the loop at nbias.
.subckt master vdd vss pbias nbias pcasc
Xcore vdd vss pbias nbias nbias pcasc master_core
.ends master
