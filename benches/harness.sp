* ============================================================================
* harness.sp  digital harness for the trim sequencer
* ============================================================================

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------
* One kit inverter per sequencer output, on the harness supply, so the IP sees
* the edges and drive of a real standard cell. Each drive level is turned
* over against the harness supply first, so d_NAME keeps the output's own
* polarity. An inverter has a third of a buffer's devices, which cuts a
* calibration run by about a third. The sign-off tool supplies the kit cell
* definitions.
.subckt harness_cells vdd_h vss
+ d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9
+ d_code10 d_code11 d_code12 d_code13 d_code14 d_code15 d_code16 d_code17 d_code18 d_code19
+ d_sel0 d_sel1 d_sel2 d_sel3 d_copy_en d_sa_clk d_done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
+ sel0 sel1 sel2 sel3 copy_en sa_clk done
eturn_code0    turned_code0    vss vdd_h d_code0    1
eturn_code1    turned_code1    vss vdd_h d_code1    1
eturn_code2    turned_code2    vss vdd_h d_code2    1
eturn_code3    turned_code3    vss vdd_h d_code3    1
eturn_code4    turned_code4    vss vdd_h d_code4    1
eturn_code5    turned_code5    vss vdd_h d_code5    1
eturn_code6    turned_code6    vss vdd_h d_code6    1
eturn_code7    turned_code7    vss vdd_h d_code7    1
eturn_code8    turned_code8    vss vdd_h d_code8    1
eturn_code9    turned_code9    vss vdd_h d_code9    1
eturn_code10   turned_code10   vss vdd_h d_code10   1
eturn_code11   turned_code11   vss vdd_h d_code11   1
eturn_code12   turned_code12   vss vdd_h d_code12   1
eturn_code13   turned_code13   vss vdd_h d_code13   1
eturn_code14   turned_code14   vss vdd_h d_code14   1
eturn_code15   turned_code15   vss vdd_h d_code15   1
eturn_code16   turned_code16   vss vdd_h d_code16   1
eturn_code17   turned_code17   vss vdd_h d_code17   1
eturn_code18   turned_code18   vss vdd_h d_code18   1
eturn_code19   turned_code19   vss vdd_h d_code19   1
eturn_sel0     turned_sel0     vss vdd_h d_sel0     1
eturn_sel1     turned_sel1     vss vdd_h d_sel1     1
eturn_sel2     turned_sel2     vss vdd_h d_sel2     1
eturn_sel3     turned_sel3     vss vdd_h d_sel3     1
eturn_copy_en  turned_copy_en  vss vdd_h d_copy_en  1
eturn_sa_clk   turned_sa_clk   vss vdd_h d_sa_clk   1
eturn_done     turned_done     vss vdd_h d_done     1

xinv_code0     turned_code0    vss vss vdd_h vdd_h code0    sky130_fd_sc_hd__inv_1
xinv_code1     turned_code1    vss vss vdd_h vdd_h code1    sky130_fd_sc_hd__inv_1
xinv_code2     turned_code2    vss vss vdd_h vdd_h code2    sky130_fd_sc_hd__inv_1
xinv_code3     turned_code3    vss vss vdd_h vdd_h code3    sky130_fd_sc_hd__inv_1
xinv_code4     turned_code4    vss vss vdd_h vdd_h code4    sky130_fd_sc_hd__inv_1
xinv_code5     turned_code5    vss vss vdd_h vdd_h code5    sky130_fd_sc_hd__inv_1
xinv_code6     turned_code6    vss vss vdd_h vdd_h code6    sky130_fd_sc_hd__inv_1
xinv_code7     turned_code7    vss vss vdd_h vdd_h code7    sky130_fd_sc_hd__inv_1
xinv_code8     turned_code8    vss vss vdd_h vdd_h code8    sky130_fd_sc_hd__inv_1
xinv_code9     turned_code9    vss vss vdd_h vdd_h code9    sky130_fd_sc_hd__inv_1
xinv_code10    turned_code10   vss vss vdd_h vdd_h code10   sky130_fd_sc_hd__inv_1
xinv_code11    turned_code11   vss vss vdd_h vdd_h code11   sky130_fd_sc_hd__inv_1
xinv_code12    turned_code12   vss vss vdd_h vdd_h code12   sky130_fd_sc_hd__inv_1
xinv_code13    turned_code13   vss vss vdd_h vdd_h code13   sky130_fd_sc_hd__inv_1
xinv_code14    turned_code14   vss vss vdd_h vdd_h code14   sky130_fd_sc_hd__inv_1
xinv_code15    turned_code15   vss vss vdd_h vdd_h code15   sky130_fd_sc_hd__inv_1
xinv_code16    turned_code16   vss vss vdd_h vdd_h code16   sky130_fd_sc_hd__inv_1
xinv_code17    turned_code17   vss vss vdd_h vdd_h code17   sky130_fd_sc_hd__inv_1
xinv_code18    turned_code18   vss vss vdd_h vdd_h code18   sky130_fd_sc_hd__inv_1
xinv_code19    turned_code19   vss vss vdd_h vdd_h code19   sky130_fd_sc_hd__inv_1
xinv_sel0      turned_sel0     vss vss vdd_h vdd_h sel0     sky130_fd_sc_hd__inv_1
xinv_sel1      turned_sel1     vss vss vdd_h vdd_h sel1     sky130_fd_sc_hd__inv_1
xinv_sel2      turned_sel2     vss vss vdd_h vdd_h sel2     sky130_fd_sc_hd__inv_1
xinv_sel3      turned_sel3     vss vss vdd_h vdd_h sel3     sky130_fd_sc_hd__inv_1
xinv_copy_en   turned_copy_en  vss vss vdd_h vdd_h copy_en  sky130_fd_sc_hd__inv_1
xinv_sa_clk    turned_sa_clk   vss vss vdd_h vdd_h sa_clk   sky130_fd_sc_hd__inv_1
xinv_done      turned_done     vss vss vdd_h vdd_h done     sky130_fd_sc_hd__inv_1
.ends harness_cells

* ----------------------------------------------------------------------------
* Sequencer in Icarus through d_cosim
* ----------------------------------------------------------------------------
* The bridges switch at half of the global parameter vdd, which the deck sets
* to the corner supply. The ivlng shim takes the first node of each d_cosim
* list as the MSB of the wrapper's vector, so the lists run from the top bit
* down (d_in is clk, rst_n, cmp and d_out is code19 first, done last).
.subckt harness_cosim vdd_h vss clk rst_n cmp
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
+ sel0 sel1 sel2 sel3 copy_en sa_clk done

.model hc_adc       adc_bridge in_low={vdd/2} in_high={vdd/2}
.model hc_dac       dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
.model hc_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]

ain   [%vd(clk vss) %vd(rst_n vss) %vd(cmp vss)] [q_clk q_rst_n q_cmp] hc_adc

aseq  [q_clk q_rst_n q_cmp]
+     [q_code19 q_code18 q_code17 q_code16 q_code15 q_code14 q_code13 q_code12 q_code11 q_code10
+      q_code9 q_code8 q_code7 q_code6 q_code5 q_code4 q_code3 q_code2 q_code1 q_code0
+      q_sel3 q_sel2 q_sel1 q_sel0 q_copy_en q_sa_clk q_done] hc_sequencer

aout  [q_code0 q_code1 q_code2 q_code3 q_code4 q_code5 q_code6 q_code7 q_code8 q_code9
+      q_code10 q_code11 q_code12 q_code13 q_code14 q_code15 q_code16 q_code17 q_code18 q_code19
+      q_sel0 q_sel1 q_sel2 q_sel3 q_copy_en q_sa_clk q_done]
+     [%vd(d_code0 vss) %vd(d_code1 vss) %vd(d_code2 vss) %vd(d_code3 vss) %vd(d_code4 vss)
+      %vd(d_code5 vss) %vd(d_code6 vss) %vd(d_code7 vss) %vd(d_code8 vss) %vd(d_code9 vss)
+      %vd(d_code10 vss) %vd(d_code11 vss) %vd(d_code12 vss) %vd(d_code13 vss) %vd(d_code14 vss)
+      %vd(d_code15 vss) %vd(d_code16 vss) %vd(d_code17 vss) %vd(d_code18 vss) %vd(d_code19 vss)
+      %vd(d_sel0 vss) %vd(d_sel1 vss) %vd(d_sel2 vss) %vd(d_sel3 vss)
+      %vd(d_copy_en vss) %vd(d_sa_clk vss) %vd(d_done vss)] hc_dac

xcells vdd_h vss
+ d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9
+ d_code10 d_code11 d_code12 d_code13 d_code14 d_code15 d_code16 d_code17 d_code18 d_code19
+ d_sel0 d_sel1 d_sel2 d_sel3 d_copy_en d_sa_clk d_done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
+ sel0 sel1 sel2 sel3 copy_en sa_clk done
+ harness_cells
.ends harness_cosim
