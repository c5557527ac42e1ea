* ============================================================================
* cascode_bias.sp  PMOS and gated NMOS cascode gate bias
* ============================================================================

.subckt cascode_bias vdd vss pbias nbias copy_en pcasc ncasc

* ----------------------------------------------------------------------------
* PMOS cascode gate
* ----------------------------------------------------------------------------
* 19 nA (a fifth of nbias) into a long diode whose extra gate drive sets the
* mirror drains about 0.2 V under vdd
XMNP  pcasc nbias vss   vss sky130_fd_pr__nfet_01v8 W=1.6  L=4  nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMPD  pcasc pcasc vdd   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* NMOS cascode gate, off after calibration
* ----------------------------------------------------------------------------
* one master current (50 units) keeps the copy's lower drain above 0.15 V
XMPN  feed  pbias vdd   vdd sky130_fd_pr__pfet_01v8 W=100  L=8  nf=50 ad=29 as=29 pd=229 ps=229
XMPG  ncasc off   feed  vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMND  ncasc ncasc vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=8  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNO  ncasc off   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

XMPI  off   copy_en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNI  off   copy_en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CWP   pcasc vss 50f
CWN   ncasc vss 20f
.ends cascode_bias
