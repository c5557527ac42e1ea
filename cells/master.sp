* ============================================================================
* master.sp  weak-inversion beta-multiplier master with start-up
* ============================================================================
* The resistor length carries {rtemp}, because ngspice drops the temperature
* coefficient of res_xhigh_po and every corner restores it this way.

.subckt master_core vdd vss pbias nbias gate pcasc pon pout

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

* Small cascodes. MC1's drain junction sits in the vdd well and feeds supply
* ripple into ncas, which the loop hands on to pbias, so it is kept to a few
* fF. L=0.5 keeps the mirror drains near 0.15 V under vdd.
XMC1  ncas  pcasc p1    vdd sky130_fd_pr__pfet_01v8 W=8   L=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XMC2  pbias pcasc p2    vdd sky130_fd_pr__pfet_01v8 W=8   L=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32

* NMOS pair under a stacked cascode, so that neither drain follows vdd. The
* pair's offset sits against n UT ln K (about 47 mV): 128 and 512 um2 hold it
* to 0.33 mV sigma, 0.5% of the current. MN4's drain is the only
* ground-referred junction on pbias, so it is narrow.
XMN3  ncas  ncas  nbias vss sky130_fd_pr__nfet_01v8 W=2   L=1 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4  pbias ncas  m2    vss sky130_fd_pr__nfet_01v8 W=2   L=1 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1  nbias nbias vss   vss sky130_fd_pr__nfet_01v8 W=16  L=8 nf=2  ad=4.64 as=4.64 pd=33.16 ps=33.16
XMN2  m2    gate  rsrc  vss sky130_fd_pr__nfet_01v8 W=64  L=8 nf=8  ad=18.56 as=18.56 pd=132.64 ps=132.64
* n UT ln(K) / R sets 96 nA, which centres the outputs in 130 to 300 nA
* between slow_cold and fast_hot
XR1   rsrc  vss   vss  sky130_fd_pr__res_xhigh_po w=0.69 l={149*rtemp}

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* sense is pulled up by a plain PMOS copy of the master current and down by
* a mirrored, source-degenerated one. The degeneration follows the master's
* own law, so the degenerated copy wins below about a fifth of the operating
* current at every corner: sense is low and the start-up pulls pbias and
* pcasc down with full drive. Above it sense is high and both pulls are off.
* A partial pull could only hold the master where it does not regenerate,
* which is either far below the crossing (full pull there) or above the
* operating point (no pull there). With the master dead, pcasc sits near vdd
* and closes both copies' cascodes, so sense falls and the start-up arms.

* Sense
* 13.3 times R1 against a quarter of MP2's undegenerated current sets the
* crossing, and the two copies draw 9.3 nA at typical. The resistor's body
* is the vdd well.
XRK    vdd     ksrc   vdd     sky130_fd_pr__res_xhigh_po w=0.35 l={1000*rtemp}
XMPK   kdrn    pbias  ksrc    vdd sky130_fd_pr__pfet_01v8     W=5    L=0.5 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58
* at MC2's current density, so that both copies' cascodes close alike as
* pcasc rises
XMPKC  kmir    pcasc  kdrn    vdd sky130_fd_pr__pfet_01v8     W=4    L=0.5 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
* mirror of about 0.3
XMNKD  kmir    kmir   vss     vss sky130_fd_pr__nfet_01v8     W=1.68 L=4   nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMNKM  sense   kmir   vss     vss sky130_fd_pr__nfet_01v8     W=0.42 L=4   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* L=2 like MP2's fingers, because a short copy gains on MP2 at low current.
* Its drain and sense sit near vdd once released, so no channel on pbias
* ends at a grounded node.
XMPP   pdrn    pbias  vdd     vdd sky130_fd_pr__pfet_01v8     W=8.4  L=2   nf=2 ad=2.436  as=2.436  pd=17.96 ps=17.96
XMPPC  sense   pcasc  pdrn    vdd sky130_fd_pr__pfet_01v8     W=0.42 L=1   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* Leak towards the armed side. With the master dead, at 70 C the junction
* leakage of the closed P side would otherwise hold sense near its
* threshold.
XMNL   sense   vss    vss     vss sky130_fd_pr__nfet_01v8     W=0.42 L=1   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* Buffer
* sense drives only one small inverter, because a larger gate load on sense
* puts its ripple onto the copies and from them onto pbias.
XMPA   armed   sense  vdd     vdd sky130_fd_pr__pfet_01v8     W=0.42 L=1   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMNA   armed   sense  vss     vss sky130_fd_pr__nfet_01v8     W=0.42 L=1   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* Release delay
* Arming is immediate, and the release waits some 40 us while four long
* devices charge the capacitor, a PMOS in accumulation over a grounded well.
* A fast supply ramp lifts sense through the P side's junctions, which would
* otherwise release the start-up before the master conducts. start_n stays
* low (armed) during the ramp.
XMPD0  delay1  armed  vdd     vdd sky130_fd_pr__pfet_01v8     W=0.42 L=15  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPD1  delay2  armed  delay1  vdd sky130_fd_pr__pfet_01v8     W=0.42 L=15  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPD2  delay3  armed  delay2  vdd sky130_fd_pr__pfet_01v8     W=0.42 L=15  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPD3  start_n armed  delay3  vdd sky130_fd_pr__pfet_01v8     W=0.42 L=15  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMNR   start_n armed  vss     vss sky130_fd_pr__nfet_01v8     W=0.42 L=1   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XCR    vss     start_n vss    vss sky130_fd_pr__pfet_01v8     W=20   L=20  nf=2 ad=5.8    as=5.8    pd=41.16 ps=41.16
XMPS   start   start_n vdd    vdd sky130_fd_pr__pfet_01v8     W=0.42 L=1   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMNS   start   start_n vss    vss sky130_fd_pr__nfet_01v8     W=0.42 L=1   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* Pulls
* Every vdd-referred rail is pulled down while armed. pon and pout carry
* several pF of MIM that their nanoamp sinks would take hundreds of
* microseconds to move, and their slewing would pull the master at reset
* release. Long channels hold each pull near 1 uA at full gate drive; the
* kit's ss model of a W=0.42 L=20 nfet gives NaN at zero bias, so L stops at
* 15. The pull's drain is the only grounded junction on pbias besides MN4's
* and adds about 0.2 fF.
XMSP   pbias   start  vss     vss sky130_fd_pr__nfet_01v8     W=0.42 L=15  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSC   pcasc   start  vss     vss sky130_fd_pr__nfet_01v8     W=0.42 L=15  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSN   pon     start  vss     vss sky130_fd_pr__nfet_01v8     W=0.42 L=15  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSO   pout    start  vss     vss sky130_fd_pr__nfet_01v8     W=0.42 L=15  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CWN   nbias vss 20f
.ends master_core

* ----------------------------------------------------------------------------
* Closed loop
* ----------------------------------------------------------------------------
* The loop bench drives gate on its own to open the loop at nbias.
.subckt master vdd vss pbias nbias pcasc pon pout
Xcore vdd vss pbias nbias nbias pcasc pon pout master_core
.ends master
