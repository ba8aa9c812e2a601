.subckt odila_latch vin gnd inp inn strobe pwr_n cmp

* HEADER AND OFF CLAMP
XMhdr vloc pwr_n vin vin sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ under 30 mV drop at the evaluation peak
XMclamp cmp pwr_n gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds cmp once vloc has collapsed

* TAIL AND INPUT PAIR
XMtail tail strobe gnd gnd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low drop keeps the pair on at 0.7 V common mode
XMinp din inp tail gnd sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 um2 for a pair sigma near 4 mV
XMinn dip inn tail gnd sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 um2 for a pair sigma near 4 mV

* REGENERATIVE PAIRS
XMnn outn outp din gnd sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long to shrink their share of the offset
XMnp outp outn dip gnd sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long to shrink their share of the offset
XMpn outn outp vloc vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos mismatch is the larger, so same area
XMpp outp outn vloc vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos mismatch is the larger, so same area

* PRECHARGE
XMrou outn strobe vloc vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets within 20 ns at ss_cold
XMrop outp strobe vloc vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets within 20 ns at ss_cold
XMrdn din strobe vloc vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the memory on the drain nodes
XMrdp dip strobe vloc vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the memory on the drain nodes

* OUTPUT INVERTERS
* Their threshold sits low so that the common dip of both outputs at a small input does not set both sides.
XMsn setp outn gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-down for a low threshold
XMsp setp outn vloc vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up for a low threshold
XMrn rstp outp gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-down for a low threshold
XMrp rstp outp vloc vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up for a low threshold

* SET-RESET LATCH
XMq1n q rstp gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum nor
XMq2n q qb gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum nor
XMq1p qm rstp vloc vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the nmos
XMq2p q qb qm vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the nmos
XMb1n qb setp gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum nor
XMb2n qb q gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum nor
XMb1p qbm setp vloc vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the nmos
XMb2p qb q qbm vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the nmos

* OUTPUT DRIVER
XMon cmp qb gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sub-ns edges into a gate input
XMop cmp qb vloc vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sub-ns edges into a gate input

* CALIBRATION CAPACITORS
* When strobe rises, each gate of the pair draws near 18 fC from out or mir. out recovers more
* slowly than mir, so the latch read a kickback offset of more than one trim code. While the
* latch is powered, 200 fF on each input takes up that charge. In run the switches are off and
* out sees only their junctions.
XMcalp cal_on pwr_n vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, to add little leakage to the unpowered latch
XMcaln cal_on pwr_n gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, as its pull-up
XMswp inp cal_on capp gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.45 to 1.2 kOhm at the OTA levels of 0.55 to 1.0 V, so 0.1 to 0.25 ns with 200 fF
XMswn inn cal_on capn gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the out side, so both sides see the same charge sharing
XMsqp inp pwr_n capp vin sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ under 1 kOhm at 1.3 V, where the nfet is off at VIN 1.62 V
XMsqn inn pwr_n capn vin sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the out side
XCp capp gnd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, five times the capacitance of out itself
XCn capn gnd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, equal to the out side

* WIRE LOADS
Cwire_vloc vloc gnd 5f
Cwire_tail tail gnd 2f
Cwire_din din gnd 1f
Cwire_dip dip gnd 1f
Cwire_outn outn gnd 2f
Cwire_outp outp gnd 2f
Cwire_setp setp gnd 1f
Cwire_rstp rstp gnd 1f
Cwire_q q gnd 1f
Cwire_qb qb gnd 1f
Cwire_cmp cmp gnd 2f
Cwire_cal_on cal_on gnd 1f

.ends
