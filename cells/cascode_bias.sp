* ============================================================================
* cascode_bias.sp  PMOS and NMOS cascode gate bias
* ============================================================================

.subckt cascode_bias vdd vss pbias nbias pcasc ncasc

* ----------------------------------------------------------------------------
* PMOS cascode gate
* ----------------------------------------------------------------------------
* 19 nA (a fifth of nbias) into a long diode whose extra gate drive sets the
* mirror drains about 0.2 V under vdd
XMNP  pcasc nbias vss   vss sky130_fd_pr__nfet_01v8 W=3.2  L=8  nf=1 ad=0.928 as=0.928 pd=7.04 ps=7.04
XMPD  pcasc pcasc vdd   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* NMOS cascode gate
* ----------------------------------------------------------------------------
* The feed stays on after calibration. Switching it at its drain kicked
* pbias through the feed's overlap charge and dipped every output, so only
* the copy's own gate is switched (see compare).
XMPN  feed  pbias vdd   vdd sky130_fd_pr__pfet_01v8 W=100  L=2  nf=50 ad=29 as=29 pd=229 ps=229
XMPC  ncasc pcasc feed  vdd sky130_fd_pr__pfet_01v8 W=50   L=1  nf=50 ad=14.5 as=14.5 pd=129 ps=129
XMND  ncasc ncasc vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=8  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CWP   pcasc vss 50f
CWN   ncasc vss 20f
.ends cascode_bias
