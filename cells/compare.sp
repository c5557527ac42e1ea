* ============================================================================
* compare.sp  current comparison against the reference copy
* ============================================================================

.subckt compare vdd vss nbias ncasc pon copy_en sa_clk cal cmp

* ----------------------------------------------------------------------------
* Copy gate
* ----------------------------------------------------------------------------
* The copy is switched at its gate, so that no drain on nbias swings when
* calibration ends. The dummy takes back the pass device's channel charge.
Xgate_pass   nbias      copy_en     copy_gate  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xgate_dummy  nbias      enable_bar  nbias      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xgate_off    copy_gate  enable_bar  vss        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Reference copy and half-step sink
* ----------------------------------------------------------------------------
* The copy is two replicas of the master's MN2 and its resistor, so it
* carries twice the resistor leg's current, the current that pbias (and so
* every branch) follows. A mirror of MN1 would instead carry MP1's current and
* add the master's PMOS mismatch to the copy. The degeneration also divides
* the replica's own offset by 1 + ln K.
Xcopy_low   copy_mid  copy_gate  copy_src  vss  sky130_fd_pr__nfet_01v8  w=128  l=8  nf=16  ad=37.12  as=37.12  pd=265.28  ps=265.28
Xcopy_ra    copy_src  vss        vss  sky130_fd_pr__res_xhigh_po  w=0.69  l={149*rtemp}
Xcopy_rb    copy_src  vss        vss  sky130_fd_pr__res_xhigh_po  w=0.69  l={149*rtemp}
Xcopy_casc  cal       ncasc      copy_mid  vss  sky130_fd_pr__nfet_01v8  w=16  l=1  nf=2  ad=4.64  as=4.64  pd=33.16  ps=33.16

* The half step shares the copy's source, so it sees the copy's own gate drive
* and degeneration and follows it over process and temperature. Seven W=7
* L=15 fingers in series, in the copy fingers' model bin, carry about 1/195
* of the copy, half a trim step. A series stack carries about a quarter more
* than its W/L of 1/15 predicts.
Xhalf_1     half_1    copy_gate  copy_src  vss  sky130_fd_pr__nfet_01v8  w=7  l=15  ad=2.03  as=2.03  pd=14.58  ps=14.58
Xhalf_2     half_2    copy_gate  half_1    vss  sky130_fd_pr__nfet_01v8  w=7  l=15  ad=2.03  as=2.03  pd=14.58  ps=14.58
Xhalf_3     half_3    copy_gate  half_2    vss  sky130_fd_pr__nfet_01v8  w=7  l=15  ad=2.03  as=2.03  pd=14.58  ps=14.58
Xhalf_4     half_4    copy_gate  half_3    vss  sky130_fd_pr__nfet_01v8  w=7  l=15  ad=2.03  as=2.03  pd=14.58  ps=14.58
Xhalf_5     half_5    copy_gate  half_4    vss  sky130_fd_pr__nfet_01v8  w=7  l=15  ad=2.03  as=2.03  pd=14.58  ps=14.58
Xhalf_6     half_6    copy_gate  half_5    vss  sky130_fd_pr__nfet_01v8  w=7  l=15  ad=2.03  as=2.03  pd=14.58  ps=14.58
Xhalf_7     half_mid  copy_gate  half_6    vss  sky130_fd_pr__nfet_01v8  w=7  l=15  ad=2.03  as=2.03  pd=14.58  ps=14.58
Xhalf_casc  cal       ncasc      half_mid  vss  sky130_fd_pr__nfet_01v8  w=1  l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Reference ladder
* ----------------------------------------------------------------------------
* Enable switch
Xladder_en  ladder_top  enable_bar  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

* Idle pull-downs. With the ladder off, its nodes, vref and cal would
* otherwise float, and DC solutions at the corners met voltages that overflow
* the poly model.
Xladder_off  vref        enable_bar  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xtop_off     ladder_top  enable_bar  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* Two units above vref and one below put vref at a third of vdd.
Xladder_top  ladder_top  ladder_mid  vss  sky130_fd_pr__res_xhigh_po  w=0.35  l=114
Xladder_mid  ladder_mid  vref        vss  sky130_fd_pr__res_xhigh_po  w=0.35  l=114
Xladder_bot  vref        vss         vss  sky130_fd_pr__res_xhigh_po  w=0.35  l=114

* ----------------------------------------------------------------------------
* Node clamp and capacitors
* ----------------------------------------------------------------------------
* The lower clamp is a follower on ncasc rather than a diode from vref. A
* diode would need 20 nA at a Vgs near 0.25 V, which the ss corner cannot
* give, while the follower tracks the copy cascode and holds cal above about
* 0.22 V at every corner.
Xclamp_low   vref  ncasc  cal  vss  sky130_fd_pr__nfet_01v8  w=32  l=1     ad=9.28  as=9.28  pd=64.58  ps=64.58
Xclamp_high  vref  vref   cal  vdd  sky130_fd_pr__pfet_01v8  w=4   l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58

* vref carries the same capacitor as cal, so the latch's clock kickback moves
* both inputs alike.
Xcal_cap   cal   vss  sky130_fd_pr__cap_mim_m3_1  w=5  l=5
Xvref_cap  vref  vss  sky130_fd_pr__cap_mim_m3_1  w=5  l=5

* ----------------------------------------------------------------------------
* Reset switch
* ----------------------------------------------------------------------------
Xreset_n  cal  reset      vref  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xreset_p  cal  reset_bar  vref  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------
* Tail and input pair
Xsa_tail  tail     sa_clk  vss   vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
Xsa_in_a  drain_a  cal     tail  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xsa_in_b  drain_b  vref    tail  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* Cross-coupled pairs
Xsa_cross_a  out_a  out_b  drain_a  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xsa_cross_b  out_b  out_a  drain_b  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xsa_load_a   out_a  out_b  vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xsa_load_b   out_b  out_a  vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* Precharge
Xsa_pre_a   out_a    sa_clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xsa_pre_b   out_b    sa_clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xsa_pre_da  drain_a  sa_clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xsa_pre_db  drain_b  sa_clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
* Each latch output drives one inverter and nothing else. With the SR latch
* on them directly, the load followed the previous result and gave about 10 mV
* of hysteresis. Logic PMOS use L=0.25 to keep the ff leakage down.
Xflag_pa  flag_a  out_a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.25  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xflag_na  flag_a  out_a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xflag_pb  flag_b  out_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.25  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xflag_nb  flag_b  out_b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* Active-low set and clear
Xset_bar_p    set_bar    flag_a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.25  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xset_bar_n    set_bar    flag_a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xclear_bar_p  clear_bar  flag_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.25  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xclear_bar_n  clear_bar  flag_b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Result latch
* ----------------------------------------------------------------------------
* out_a falls when cal was above vref, which sets cmp.
Xset_pa  cmp      set_bar  vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.25  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xset_pb  cmp      cmp_bar  vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.25  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xset_na  cmp      set_bar  set_mid  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xset_nb  set_mid  cmp_bar  vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* Clear gate
Xclear_pa  cmp_bar    clear_bar  vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.25  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xclear_pb  cmp_bar    cmp        vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.25  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xclear_na  cmp_bar    clear_bar  clear_mid  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xclear_nb  clear_mid  cmp        vss        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Reset and enable logic
* ----------------------------------------------------------------------------
* valid is high once the latch has decided.
Xvalid_pa  valid    set_bar    vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.25  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xvalid_pb  valid    clear_bar  vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.25  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xvalid_na  valid    set_bar    valid_1  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xvalid_nb  valid_1  clear_bar  vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* Reset hold. The code and select change on the clock edge that precharges the
* latch, so the node stays in reset until ready has charged to the NAND's
* threshold, 1.0 to 2.5 us over the corners, by when the drivers and rails have
* settled. A copy of the pon diode charges it, so the hold follows the master
* current as the rails' recovery does. While the latch holds a decision the
* pull-down takes that current, which stops once calibration ends and the
* latch stays precharged. The decision's sign does not depend on the
* window's length, so the hold needs no accuracy.
Xready_p   ready      pon      vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xready_n   ready      valid    vss        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xready_cap ready      vss      sky130_fd_pr__cap_mim_m3_1  w=5  l=5

* reset is high until ready rises, and while the copy is disabled. ready's
* slow ramp spreads the NAND's edge over about 0.5 us, but the inverter that
* drives the PMOS switch squares it.
Xreset_pa  reset    ready      vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.25  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xreset_pc  reset    copy_en    vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.25  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xreset_na  reset    ready      reset_2  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xreset_nc  reset_2  copy_en    vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* Inverters
Xreset_bar_p   reset_bar   reset    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.25  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xreset_bar_n   reset_bar   reset    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xenable_bar_p  enable_bar  copy_en  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.25  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xenable_bar_n  enable_bar  copy_en  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

.ends compare
