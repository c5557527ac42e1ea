* ============================================================================
* trim_array.sp  5-bit addition-only trim, steering and select
* ============================================================================
* A trim unit is a 4-by-4 composite of the W=2 L=2 mirror finger: four strings
* of four fingers in series carry one finger's current on 64 um2 of gate
* (2.15% sigma, a carry step of 0.12 LSB). The series positions are strapped
* across the strings of a bit, so bit k is four series devices of 4 x 2^k
* fingers each, in the schematic and in the layout alike.

.subckt trim_array vdd vss pbias pcasc base dump out cal sel code0 code1 code2 code3 code4

* ----------------------------------------------------------------------------
* Bit 0, 1 unit
* ----------------------------------------------------------------------------
XMS0a s0a    pbias  vdd    vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XMS0b s0b    pbias  s0a    vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XMS0c s0c    pbias  s0b    vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XMS0d src0   pbias  s0c    vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XMC0  tail0  pcasc  src0   vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB0  base   on0    tail0  vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD0  dump   off0   tail0  vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA0  on0    code0  vdd    vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA0  on0    code0  vss    vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB0  off0   on0    vdd    vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB0  off0   on0    vss    vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Bit 1, 2 units
* ----------------------------------------------------------------------------
XMS1a s1a    pbias  vdd    vdd sky130_fd_pr__pfet_01v8 W=16 L=2 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
XMS1b s1b    pbias  s1a    vdd sky130_fd_pr__pfet_01v8 W=16 L=2 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
XMS1c s1c    pbias  s1b    vdd sky130_fd_pr__pfet_01v8 W=16 L=2 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
XMS1d src1   pbias  s1c    vdd sky130_fd_pr__pfet_01v8 W=16 L=2 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
XMC1  tail1  pcasc  src1   vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMB1  base   on1    tail1  vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD1  dump   off1   tail1  vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA1  on1    code1  vdd    vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA1  on1    code1  vss    vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB1  off1   on1    vdd    vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB1  off1   on1    vss    vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Bit 2, 4 units
* ----------------------------------------------------------------------------
XMS2a s2a    pbias  vdd    vdd sky130_fd_pr__pfet_01v8 W=32 L=2 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
XMS2b s2b    pbias  s2a    vdd sky130_fd_pr__pfet_01v8 W=32 L=2 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
XMS2c s2c    pbias  s2b    vdd sky130_fd_pr__pfet_01v8 W=32 L=2 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
XMS2d src2   pbias  s2c    vdd sky130_fd_pr__pfet_01v8 W=32 L=2 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
XMC2  tail2  pcasc  src2   vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
XMB2  base   on2    tail2  vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2  dump   off2   tail2  vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA2  on2    code2  vdd    vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA2  on2    code2  vss    vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB2  off2   on2    vdd    vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB2  off2   on2    vss    vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Bit 3, 8 units
* ----------------------------------------------------------------------------
XMS3a s3a    pbias  vdd    vdd sky130_fd_pr__pfet_01v8 W=64 L=2 nf=32 ad=18.56 as=18.56 pd=146.56 ps=146.56
XMS3b s3b    pbias  s3a    vdd sky130_fd_pr__pfet_01v8 W=64 L=2 nf=32 ad=18.56 as=18.56 pd=146.56 ps=146.56
XMS3c s3c    pbias  s3b    vdd sky130_fd_pr__pfet_01v8 W=64 L=2 nf=32 ad=18.56 as=18.56 pd=146.56 ps=146.56
XMS3d src3   pbias  s3c    vdd sky130_fd_pr__pfet_01v8 W=64 L=2 nf=32 ad=18.56 as=18.56 pd=146.56 ps=146.56
XMC3  tail3  pcasc  src3   vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64
XMB3  base   on3    tail3  vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD3  dump   off3   tail3  vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA3  on3    code3  vdd    vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA3  on3    code3  vss    vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB3  off3   on3    vdd    vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB3  off3   on3    vss    vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Bit 4, 16 units
* ----------------------------------------------------------------------------
XMS4a s4a    pbias  vdd    vdd sky130_fd_pr__pfet_01v8 W=128 L=2 nf=64 ad=37.12 as=37.12 pd=293.12 ps=293.12
XMS4b s4b    pbias  s4a    vdd sky130_fd_pr__pfet_01v8 W=128 L=2 nf=64 ad=37.12 as=37.12 pd=293.12 ps=293.12
XMS4c s4c    pbias  s4b    vdd sky130_fd_pr__pfet_01v8 W=128 L=2 nf=64 ad=37.12 as=37.12 pd=293.12 ps=293.12
XMS4d src4   pbias  s4c    vdd sky130_fd_pr__pfet_01v8 W=128 L=2 nf=64 ad=37.12 as=37.12 pd=293.12 ps=293.12
XMC4  tail4  pcasc  src4   vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=16 ad=4.64 as=4.64 pd=41.28 ps=41.28
XMB4  base   on4    tail4  vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD4  dump   off4   tail4  vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA4  on4    code4  vdd    vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA4  on4    code4  vss    vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB4  off4   on4    vdd    vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB4  off4   on4    vss    vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Select to the pin or the cal bus
* ----------------------------------------------------------------------------
* Transmission gates, because a lone PMOS is off at 0.2 V and a lone NMOS is
* weak at 1.1 V on a 1.62 V supply
XPS   selb   sel    vdd    vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS   selb   sel    vss    vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO   out    sel    base   vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO   out    selb   base   vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPK   cal    selb   base   vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNK   cal    sel    base   vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends trim_array
