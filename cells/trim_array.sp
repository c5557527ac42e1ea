* ============================================================================
* trim_array.sp  5-bit addition-only trim, steering and output select
* ============================================================================
* A trim unit is a 4-by-4 composite of the W=2 L=2 mirror finger: four strings
* of four fingers in series carry one finger's current on 64 um2 of gate
* (2.15% sigma, a carry step of 0.12 LSB). The series positions are strapped
* across the strings of a bit, so bit k is four series devices of 4 x 2^k
* fingers each, in the schematic and in the layout alike.
*
* Every node of the current path sits a fixed drop under vdd. Each unit's
* steering pair is its cascode: the on gate sits at pon and the off gate at
* vdd, so the tail does not move with the code. The base and the on steps sum
* at node sum, which the out cascode (to the pin) or the cal cascode (to the
* comparison node) holds at pout plus a gate drive. Their gates, switched
* between pout and vdd, are the select.

.subckt trim_array vdd vss pbias pon pout sum dump out cal sel code0 code1 code2 code3 code4

* ----------------------------------------------------------------------------
* Bit 0, 1 unit
* ----------------------------------------------------------------------------
XMS0a  s0a    pbias  vdd    vdd  sky130_fd_pr__pfet_01v8  W=8     L=2    nf=4   ad=2.32    as=2.32    pd=18.32   ps=18.32
XMS0b  s0b    pbias  s0a    vdd  sky130_fd_pr__pfet_01v8  W=8     L=2    nf=4   ad=2.32    as=2.32    pd=18.32   ps=18.32
XMS0c  s0c    pbias  s0b    vdd  sky130_fd_pr__pfet_01v8  W=8     L=2    nf=4   ad=2.32    as=2.32    pd=18.32   ps=18.32
XMS0d  tail0  pbias  s0c    vdd  sky130_fd_pr__pfet_01v8  W=8     L=2    nf=4   ad=2.32    as=2.32    pd=18.32   ps=18.32
* one W=0.42 L=0.5 finger a unit, so every tail sits at the same drop
XMB0   sum    on0    tail0  vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=0.5  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMD0   dump   off0   tail0  vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=0.5  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
* The code and its complement reach the two drivers with equal delays: the
* true side passes an always-on transmission gate sized like the inverter.
XTN0   true0  vdd    code0  vss  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XTP0   true0  vss    code0  vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XIP0   comp0  code0  vdd    vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=0.25 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XIN0   comp0  code0  vss    vss  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
* Drivers between vdd and pon. Each pull-down sits in a deep n-well pocket
* whose p-well is pon, so it has no body effect and drives 0.86 V against a
* threshold near 0.5 V at every corner, and its junctions face pon and vdd
* rather than ground. The long pull-ups release a gate later than the short
* pull-downs take the other one, so the pair makes before it breaks.
XPA0   on0    true0  vdd    vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=0.5  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XNA0   on0    true0  pon    pon  sky130_fd_pr__nfet_01v8  W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
XPB0   off0   comp0  vdd    vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=0.5  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XNB0   off0   comp0  pon    pon  sky130_fd_pr__nfet_01v8  W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58

* ----------------------------------------------------------------------------
* Bit 1, 2 units
* ----------------------------------------------------------------------------
XMS1a  s1a    pbias  vdd    vdd  sky130_fd_pr__pfet_01v8  W=16    L=2    nf=8   ad=4.64    as=4.64    pd=36.64   ps=36.64
XMS1b  s1b    pbias  s1a    vdd  sky130_fd_pr__pfet_01v8  W=16    L=2    nf=8   ad=4.64    as=4.64    pd=36.64   ps=36.64
XMS1c  s1c    pbias  s1b    vdd  sky130_fd_pr__pfet_01v8  W=16    L=2    nf=8   ad=4.64    as=4.64    pd=36.64   ps=36.64
XMS1d  tail1  pbias  s1c    vdd  sky130_fd_pr__pfet_01v8  W=16    L=2    nf=8   ad=4.64    as=4.64    pd=36.64   ps=36.64
XMB1   sum    on1    tail1  vdd  sky130_fd_pr__pfet_01v8  W=0.84  L=0.5  nf=2   ad=0.2436  as=0.2436  pd=2.84    ps=2.84
XMD1   dump   off1   tail1  vdd  sky130_fd_pr__pfet_01v8  W=0.84  L=0.5  nf=2   ad=0.2436  as=0.2436  pd=2.84    ps=2.84
XTN1   true1  vdd    code1  vss  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XTP1   true1  vss    code1  vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XIP1   comp1  code1  vdd    vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=0.25 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XIN1   comp1  code1  vss    vss  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XPA1   on1    true1  vdd    vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=0.5  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XNA1   on1    true1  pon    pon  sky130_fd_pr__nfet_01v8  W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
XPB1   off1   comp1  vdd    vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=0.5  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XNB1   off1   comp1  pon    pon  sky130_fd_pr__nfet_01v8  W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58

* ----------------------------------------------------------------------------
* Bit 2, 4 units
* ----------------------------------------------------------------------------
XMS2a  s2a    pbias  vdd    vdd  sky130_fd_pr__pfet_01v8  W=32    L=2    nf=16  ad=9.28    as=9.28    pd=73.28   ps=73.28
XMS2b  s2b    pbias  s2a    vdd  sky130_fd_pr__pfet_01v8  W=32    L=2    nf=16  ad=9.28    as=9.28    pd=73.28   ps=73.28
XMS2c  s2c    pbias  s2b    vdd  sky130_fd_pr__pfet_01v8  W=32    L=2    nf=16  ad=9.28    as=9.28    pd=73.28   ps=73.28
XMS2d  tail2  pbias  s2c    vdd  sky130_fd_pr__pfet_01v8  W=32    L=2    nf=16  ad=9.28    as=9.28    pd=73.28   ps=73.28
XMB2   sum    on2    tail2  vdd  sky130_fd_pr__pfet_01v8  W=1.68  L=0.5  nf=4   ad=0.4872  as=0.4872  pd=5.68    ps=5.68
XMD2   dump   off2   tail2  vdd  sky130_fd_pr__pfet_01v8  W=1.68  L=0.5  nf=4   ad=0.4872  as=0.4872  pd=5.68    ps=5.68
XTN2   true2  vdd    code2  vss  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XTP2   true2  vss    code2  vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XIP2   comp2  code2  vdd    vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=0.25 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XIN2   comp2  code2  vss    vss  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XPA2   on2    true2  vdd    vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=0.5  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XNA2   on2    true2  pon    pon  sky130_fd_pr__nfet_01v8  W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
XPB2   off2   comp2  vdd    vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=0.5  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XNB2   off2   comp2  pon    pon  sky130_fd_pr__nfet_01v8  W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58

* ----------------------------------------------------------------------------
* Bit 3, 8 units
* ----------------------------------------------------------------------------
XMS3a  s3a    pbias  vdd    vdd  sky130_fd_pr__pfet_01v8  W=64    L=2    nf=32  ad=18.56   as=18.56   pd=146.56  ps=146.56
XMS3b  s3b    pbias  s3a    vdd  sky130_fd_pr__pfet_01v8  W=64    L=2    nf=32  ad=18.56   as=18.56   pd=146.56  ps=146.56
XMS3c  s3c    pbias  s3b    vdd  sky130_fd_pr__pfet_01v8  W=64    L=2    nf=32  ad=18.56   as=18.56   pd=146.56  ps=146.56
XMS3d  tail3  pbias  s3c    vdd  sky130_fd_pr__pfet_01v8  W=64    L=2    nf=32  ad=18.56   as=18.56   pd=146.56  ps=146.56
XMB3   sum    on3    tail3  vdd  sky130_fd_pr__pfet_01v8  W=3.36  L=0.5  nf=8   ad=0.9744  as=0.9744  pd=11.36   ps=11.36
XMD3   dump   off3   tail3  vdd  sky130_fd_pr__pfet_01v8  W=3.36  L=0.5  nf=8   ad=0.9744  as=0.9744  pd=11.36   ps=11.36
XTN3   true3  vdd    code3  vss  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XTP3   true3  vss    code3  vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XIP3   comp3  code3  vdd    vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=0.25 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XIN3   comp3  code3  vss    vss  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XPA3   on3    true3  vdd    vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=0.5  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XNA3   on3    true3  pon    pon  sky130_fd_pr__nfet_01v8  W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
XPB3   off3   comp3  vdd    vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=0.5  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XNB3   off3   comp3  pon    pon  sky130_fd_pr__nfet_01v8  W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58

* ----------------------------------------------------------------------------
* Bit 4, 16 units
* ----------------------------------------------------------------------------
XMS4a  s4a    pbias  vdd    vdd  sky130_fd_pr__pfet_01v8  W=128   L=2    nf=64  ad=37.12   as=37.12   pd=293.12  ps=293.12
XMS4b  s4b    pbias  s4a    vdd  sky130_fd_pr__pfet_01v8  W=128   L=2    nf=64  ad=37.12   as=37.12   pd=293.12  ps=293.12
XMS4c  s4c    pbias  s4b    vdd  sky130_fd_pr__pfet_01v8  W=128   L=2    nf=64  ad=37.12   as=37.12   pd=293.12  ps=293.12
XMS4d  tail4  pbias  s4c    vdd  sky130_fd_pr__pfet_01v8  W=128   L=2    nf=64  ad=37.12   as=37.12   pd=293.12  ps=293.12
XMB4   sum    on4    tail4  vdd  sky130_fd_pr__pfet_01v8  W=6.72  L=0.5  nf=16  ad=1.9488  as=1.9488  pd=22.72   ps=22.72
XMD4   dump   off4   tail4  vdd  sky130_fd_pr__pfet_01v8  W=6.72  L=0.5  nf=16  ad=1.9488  as=1.9488  pd=22.72   ps=22.72
XTN4   true4  vdd    code4  vss  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XTP4   true4  vss    code4  vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XIP4   comp4  code4  vdd    vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=0.25 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XIN4   comp4  code4  vss    vss  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XPA4   on4    true4  vdd    vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=0.5  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XNA4   on4    true4  pon    pon  sky130_fd_pr__nfet_01v8  W=2     L=0.15 nf=2   ad=0.58    as=0.58    pd=5       ps=5
XPB4   off4   comp4  vdd    vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=0.5  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XNB4   off4   comp4  pon    pon  sky130_fd_pr__nfet_01v8  W=2     L=0.15 nf=2   ad=0.58    as=0.58    pd=5       ps=5

* ----------------------------------------------------------------------------
* Output select
* ----------------------------------------------------------------------------
* sel high puts gate_cal at pout and gate_out at vdd. Both drivers have their
* own split input and pull-down pocket, on pout, like the steering drivers.
XSTN   sel_true  vdd       sel    vss   sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XSTP   sel_true  vss       sel    vdd   sky130_fd_pr__pfet_01v8  W=0.42  L=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XSIP   sel_comp  sel       vdd    vdd   sky130_fd_pr__pfet_01v8  W=0.42  L=0.25 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XSIN   sel_comp  sel       vss    vss   sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XPSA   gate_cal  sel_true  vdd    vdd   sky130_fd_pr__pfet_01v8  W=0.42  L=0.5  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XNSA   gate_cal  sel_true  pout   pout  sky130_fd_pr__nfet_01v8  W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
XPSB   gate_out  sel_comp  vdd    vdd   sky130_fd_pr__pfet_01v8  W=0.42  L=0.5  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XNSB   gate_out  sel_comp  pout   pout  sky130_fd_pr__nfet_01v8  W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58

* Small cascodes in the vdd well. Every fF between the pin and a node that
* follows vdd passes supply ripple into the output, and a larger device's gate
* charge partitions onto its drain.
XMO    out    gate_out sum    vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=0.5  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMK    cal    gate_cal sum    vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=0.5  nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42

* ----------------------------------------------------------------------------
* Rail decoupling
* ----------------------------------------------------------------------------
* MIM capacitors over the array, bottom plate on vdd. The plate also shields
* the summing node and the tails from ground-referred wiring. A rail that
* misses vdd's ripple by a fraction d passes j w C d of it from every node
* that it biases, so pon and pout must follow vdd within about 0.3%.
XCON   pon    vdd  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XCOU   pout   vdd  sky130_fd_pr__cap_mim_m3_1  w=30  l=30

.ends trim_array
