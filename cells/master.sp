* ============================================================================
* master.sp  weak-inversion beta-multiplier master with start-up
* ============================================================================
* The resistor length carries {rtemp}, because ngspice drops the temperature
* coefficient of res_xhigh_po and every corner restores it this way.

.subckt master_core vdd vss pbias nbias gate pcasc

* ----------------------------------------------------------------------------
* Beta multiplier, K = 4
* ----------------------------------------------------------------------------
* Each side is 2-by-2 composites of the W=2 L=2 mirror finger, strapped into
* two series devices of 108 fingers (864 um2, 0.6% sigma a side). 54 of them
* rather than 50 make a trim unit 1% of the copy, because a 4-by-4 unit
* carries about 9% more than a 2-by-2 one in the kit's model. MP2 is the
* diode that every branch mirrors.
XMP1a p1a   pbias vdd   vdd sky130_fd_pr__pfet_01v8 W=216 L=2 nf=108 ad=62.64 as=62.64 pd=494.64 ps=494.64
XMP1b p1    pbias p1a   vdd sky130_fd_pr__pfet_01v8 W=216 L=2 nf=108 ad=62.64 as=62.64 pd=494.64 ps=494.64
XMP2a p2a   pbias vdd   vdd sky130_fd_pr__pfet_01v8 W=216 L=2 nf=108 ad=62.64 as=62.64 pd=494.64 ps=494.64
XMP2b p2    pbias p2a   vdd sky130_fd_pr__pfet_01v8 W=216 L=2 nf=108 ad=62.64 as=62.64 pd=494.64 ps=494.64
XMC1  ncas  pcasc p1    vdd sky130_fd_pr__pfet_01v8 W=50  L=1 nf=50  ad=14.5 as=14.5 pd=129 ps=129
XMC2  pbias pcasc p2    vdd sky130_fd_pr__pfet_01v8 W=50  L=1 nf=50  ad=14.5 as=14.5 pd=129 ps=129

* NMOS pair under a stacked cascode, so that neither drain follows vdd. The
* pair's offset sits against n UT ln K (about 47 mV): 128 and 512 um2 hold it
* to 0.33 mV sigma, 0.5% of the current.
XMN3  ncas  ncas  nbias vss sky130_fd_pr__nfet_01v8 W=16  L=1 nf=1  ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN4  pbias ncas  m2    vss sky130_fd_pr__nfet_01v8 W=16  L=1 nf=1  ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN1  nbias nbias vss   vss sky130_fd_pr__nfet_01v8 W=16  L=8 nf=2  ad=4.64 as=4.64 pd=33.16 ps=33.16
XMN2  m2    gate  rsrc  vss sky130_fd_pr__nfet_01v8 W=64  L=8 nf=8  ad=18.56 as=18.56 pd=132.64 ps=132.64
* n UT ln(K) / R sets 96 nA, which centres the outputs in 130 to 300 nA
* between slow_cold and fast_hot
XR1   rsrc  vss   vss  sky130_fd_pr__res_xhigh_po w=0.69 l={149*rtemp}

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
