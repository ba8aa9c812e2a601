* RUN-STATE CONTROLS
* The logic's pins of odila_analog, held through kit buffers as the logic drives them. The
* parameters b0..b4 set the trim bits, r0..r3 the release step and cal_level, on_level and
* ss_level the states. vsel sets lvl as the logic does in run: 0 for 1.2 V, 1 for 1.0 V.
.subckt run_controls vin gnd t0 t1 t2 t3 t4 cal calb on ss strobe rel0 rel1 rel2 rel3 lvl
Vb0 s0 gnd {b0*vdd}
Vb1 s1 gnd {b1*vdd}
Vb2 s2 gnd {b2*vdd}
Vb3 s3 gnd {b3*vdd}
Vb4 s4 gnd {b4*vdd}
Vcal scal gnd {cal_level*vdd}
Von son gnd {on_level*vdd}
Vss sss gnd {ss_level*vdd}
Vstrobe sstrobe gnd 0
Vrel0 srel0 gnd {r0*vdd}
Vrel1 srel1 gnd {r1*vdd}
Vrel2 srel2 gnd {r2*vdd}
Vrel3 srel3 gnd {r3*vdd}
Vlvl slvl gnd {vsel*vdd}
Rb0 s0 a0 1k
Rb1 s1 a1 1k
Rb2 s2 a2 1k
Rb3 s3 a3 1k
Rb4 s4 a4 1k
Rcal scal acal 1k
Ron son aon 1k
Rss sss ass 1k
Rstrobe sstrobe astrobe 1k
Rrel0 srel0 arel0 1k
Rrel1 srel1 arel1 1k
Rrel2 srel2 arel2 1k
Rrel3 srel3 arel3 1k
Rlvl slvl alvl 1k
Xb0 a0 gnd gnd vin vin t0 sky130_fd_sc_hd__buf_2
Xb1 a1 gnd gnd vin vin t1 sky130_fd_sc_hd__buf_2
Xb2 a2 gnd gnd vin vin t2 sky130_fd_sc_hd__buf_2
Xb3 a3 gnd gnd vin vin t3 sky130_fd_sc_hd__buf_2
Xb4 a4 gnd gnd vin vin t4 sky130_fd_sc_hd__buf_2
Xbcal acal gnd gnd vin vin cal sky130_fd_sc_hd__buf_2
Xbcalb cal gnd gnd vin vin calb sky130_fd_sc_hd__inv_2
Xbon aon gnd gnd vin vin on sky130_fd_sc_hd__buf_2
Xbss ass gnd gnd vin vin ss sky130_fd_sc_hd__buf_2
Xbstrobe astrobe gnd gnd vin vin strobe sky130_fd_sc_hd__buf_2
Xbrel0 arel0 gnd gnd vin vin rel0 sky130_fd_sc_hd__buf_2
Xbrel1 arel1 gnd gnd vin vin rel1 sky130_fd_sc_hd__buf_2
Xbrel2 arel2 gnd gnd vin vin rel2 sky130_fd_sc_hd__buf_2
Xbrel3 arel3 gnd gnd vin vin rel3 sky130_fd_sc_hd__buf_2
Xblvl alvl gnd gnd vin vin lvl sky130_fd_sc_hd__buf_2
.ends run_controls
.param b0=0 b1=0 b2=0 b3=0 b4=1 r0=1 r1=1 r2=1 r3=1 cal_level=0 on_level=1 ss_level=0 vsel=0
