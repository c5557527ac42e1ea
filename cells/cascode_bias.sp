* ============================================================================
* cascode_bias.sp  cascode, steering and select gate rails
* ============================================================================
* pcasc, pon and pout are diodes from vdd fed by cascoded NMOS sinks on nbias,
* so each rail sits a fixed drop under vdd and follows its ripple. The sinks
* are cascoded so that no rail's drain hangs on nbias.

.subckt cascode_bias vdd vss pbias nbias pcasc ncasc pon pout

* ----------------------------------------------------------------------------
* PMOS cascode gate
* ----------------------------------------------------------------------------
* 19 nA (a fifth of nbias) into a long diode whose extra gate drive sets the
* master's mirror drains about 0.15 V under vdd
XMNP   pcasc_sink  nbias  vss         vss  sky130_fd_pr__nfet_01v8  W=3.2   L=8     nf=1  ad=0.928   as=0.928   pd=7.04   ps=7.04
XMNPC  pcasc       ncasc  pcasc_sink  vss  sky130_fd_pr__nfet_01v8  W=0.42  L=1     nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMPD   pcasc       pcasc  vdd         vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=10    nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
* NMOS cascode gate
* ----------------------------------------------------------------------------
* The feed stays on after calibration. Switching it at its drain kicked
* pbias through the feed's overlap charge and dipped every output, so only
* the copy's own gate is switched (see compare). Its cascode is small because
* its drain junction puts supply ripple on ncasc.
XMPN   feed   pbias  vdd   vdd  sky130_fd_pr__pfet_01v8  W=100   L=2    nf=50  ad=29     as=29     pd=229    ps=229
XMPC   ncasc  pcasc  feed  vdd  sky130_fd_pr__pfet_01v8  W=8     L=0.5  nf=4   ad=2.32   as=2.32   pd=18.32  ps=18.32
XMND   ncasc  ncasc  vss   vss  sky130_fd_pr__nfet_01v8  W=0.42  L=8    nf=1   ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
* Steering on level
* ----------------------------------------------------------------------------
* 24 nA (two of MN1's fingers in series) into a W=0.42 L=1 diode. A steering
* finger carries one unit, about 1.9 nA, so the tails sit n UT ln(25) or so,
* 0.15 to 0.2 V, under vdd, enough to keep the unit stacks saturated.
XMNN1  pon_low   nbias  vss       vss  sky130_fd_pr__nfet_01v8  W=8     L=8  nf=1  ad=2.32    as=2.32    pd=16.58  ps=16.58
XMNN2  pon_sink  nbias  pon_low   vss  sky130_fd_pr__nfet_01v8  W=8     L=8  nf=1  ad=2.32    as=2.32    pd=16.58  ps=16.58
XMNNC  pon       ncasc  pon_sink  vss  sky130_fd_pr__nfet_01v8  W=0.42  L=1  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMPNR  pon       pon    vdd       vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=1  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
* Out cascode replica
* ----------------------------------------------------------------------------
* One current defines the replica: 96 nA (MN1's size) through a copy of the
* out cascode under a resistor. The resistor carries a copy of the master
* current, so its drop is a fixed multiple of n UT ln K and rises with
* temperature, as the bases' saturation need does. 1,800 squares put every
* summing node 0.31 to 0.42 V under vdd from slow_cold to fast_hot. Its
* body is the vdd well, so its capacitance follows vdd.
XMNO   pout_sink  nbias  vss        vss  sky130_fd_pr__nfet_01v8  W=16    L=8    nf=2  ad=4.64    as=4.64    pd=33.16  ps=33.16
XMNOC  pout       ncasc  pout_sink  vss  sky130_fd_pr__nfet_01v8  W=0.42  L=1    nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMPOR  pout       pout   replica    vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=0.5  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XRO    vdd        replica  vdd      sky130_fd_pr__res_xhigh_po  w=0.35  l={630*rtemp}

* ----------------------------------------------------------------------------
* Decoupling to vdd
* ----------------------------------------------------------------------------
* A MOS capacitor in the vdd well, gate on the rail. pon and pout are
* decoupled by the MIM plates over the trim arrays.
XCP    vdd  pcasc  vdd  vdd  sky130_fd_pr__pfet_01v8  W=10  L=10  nf=1  ad=2.9  as=2.9  pd=20.58  ps=20.58

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* The rails run over vdd-tied well, so most of their wire capacitance is to
* vdd.
CWP    pcasc  vdd  45f
CWPG   pcasc  vss  5f
CWN    ncasc  vss  20f
CWON   pon    vdd  45f
CWONG  pon    vss  5f
CWOU   pout   vdd  45f
CWOUG  pout   vss  5f
.ends cascode_bias
