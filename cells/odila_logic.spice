.subckt odila_logic vin gnd clk en cal_en vsel cmp limit t0 t1 t2 t3 t4 cal calb on ss strobe ready rel0 rel1 rel2 rel3 lvl

* INPUT BUFFERS
* cmp and limit come from the latch and the clamp comparator, which must
* drive a real gate. The bench pins go straight to the bridge, since a
* buffer on clk costs about three times the CPU time of the whole wrapper.
Xin_cmp cmp gnd gnd vin vin cmp_b sky130_fd_sc_hd__buf_1
Xin_limit limit gnd gnd vin vin limit_b sky130_fd_sc_hd__buf_1

* INPUT BRIDGES
* No hysteresis band: adc_bridge gives an unknown inside the band, and
* Icarus takes 0 to x on clk as a rising edge.
Ain [%vd(clk gnd) %vd(en gnd) %vd(cal_en gnd) %vd(vsel gnd) %vd(cmp_b gnd) %vd(limit_b gnd)]
+ [dclk den dcal_en dvsel dcmp dlimit] odila_logic_in
.model odila_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* SEQUENCER IN ICARUS
* t4 and cal come out inverted, so that the operating point, taken before
* Icarus runs and with every bridge low, sees the reset state.
Actrl [dclk den dcal_en dvsel dcmp dlimit]
+ [dt0 dt1 dt2 dt3 dt4_n dcal_n don dss dstrobe dready drel0 drel1 drel2 drel3 dlvl] odila_logic_ctrl
.model odila_logic_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/odila_ctrl.vvp"]

* OUTPUT BRIDGES
Aout [dt0 dt1 dt2 dt3 dt4_n dcal_n don dss dstrobe dready drel0 drel1 drel2 drel3 dlvl]
+ [%vd(t0_s gnd) %vd(t1_s gnd) %vd(t2_s gnd) %vd(t3_s gnd) %vd(t4_ns gnd)
+ %vd(cal_ns gnd) %vd(on_s gnd) %vd(ss_s gnd) %vd(strobe_s gnd) %vd(ready_s gnd)
+ %vd(rel0_s gnd) %vd(rel1_s gnd) %vd(rel2_s gnd) %vd(rel3_s gnd) %vd(lvl_s gnd)] odila_logic_out
.model odila_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* SOURCE IMPEDANCE
Rt0 t0_s t0_r 300
Rt1 t1_s t1_r 300
Rt2 t2_s t2_r 300
Rt3 t3_s t3_r 300
Rt4 t4_ns t4_nr 300
Rcal cal_ns cal_nr 300
Ron on_s on_r 300
Rss ss_s ss_r 300
Rstrobe strobe_s strobe_r 300
Rready ready_s ready_r 300
Rrel0 rel0_s rel0_r 300
Rrel1 rel1_s rel1_r 300
Rrel2 rel2_s rel2_r 300
Rrel3 rel3_s rel3_r 300
Rlvl lvl_s lvl_r 300

* OUTPUT BUFFERS
Xout_t0 t0_r gnd gnd vin vin t0 sky130_fd_sc_hd__buf_2
Xout_t1 t1_r gnd gnd vin vin t1 sky130_fd_sc_hd__buf_2
Xout_t2 t2_r gnd gnd vin vin t2 sky130_fd_sc_hd__buf_2
Xout_t3 t3_r gnd gnd vin vin t3 sky130_fd_sc_hd__buf_2
Xout_t4 t4_nr gnd gnd vin vin t4 sky130_fd_sc_hd__inv_2
Xout_cal cal_nr gnd gnd vin vin cal sky130_fd_sc_hd__inv_2
Xout_calb cal gnd gnd vin vin calb sky130_fd_sc_hd__inv_2
Xout_on on_r gnd gnd vin vin on sky130_fd_sc_hd__buf_2
Xout_ss ss_r gnd gnd vin vin ss sky130_fd_sc_hd__buf_2
Xout_strobe strobe_r gnd gnd vin vin strobe sky130_fd_sc_hd__buf_2
Xout_ready ready_r gnd gnd vin vin ready sky130_fd_sc_hd__buf_2
Xout_rel0 rel0_r gnd gnd vin vin rel0 sky130_fd_sc_hd__buf_2
Xout_rel1 rel1_r gnd gnd vin vin rel1 sky130_fd_sc_hd__buf_2
Xout_rel2 rel2_r gnd gnd vin vin rel2 sky130_fd_sc_hd__buf_2
Xout_rel3 rel3_r gnd gnd vin vin rel3 sky130_fd_sc_hd__buf_2
Xout_lvl lvl_r gnd gnd vin vin lvl sky130_fd_sc_hd__buf_2

.ends odila_logic
