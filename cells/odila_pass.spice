.subckt odila_pass vin gnd vout out nbias ss cal calb limit rel0 rel1 rel2 rel3

* PASS DEVICE
* 420 units of 3.5/0.25, the OTA load unit, so 1 mA at 2.4 uA a unit. The short unit sets
* the dropout, 159 mV at ss_cold.
XMpass vout gate vin vin sky130_fd_pr__pfet_01v8 w=1470 l=0.25 nf=420 ad=213.2 as=214.3 pd=1592 ps=1599

* ISOLATION GATE
* Closed in run; about 3 kOhm puts its pole far above the loop crossing. The lvt nfet passes
* the 0.5 to 0.9 V gate levels of a loaded regulator at 1.62 V and ss_cold. The pfet is a
* standard one: an lvt pfet at VGS = 0 leaked from the held gate into out during calibration
* at ff and 85 C, and the search trimmed that in as three codes.
XMtgn out calb gate gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtgp out cal gate vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PULL-UP
* holds the gate at vin while cal is high
XMpu gate calb vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CURRENT CLAMP
* The replica is 1/980 of the pass device and runs at 6.7 uA, which sets about 5.5 mA in the
* pass device once the follower's offset is counted. The follower sits one VGS above the
* replica gate and sources current into the gate whenever the OTA pulls it below that level.
XMr gr gr vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
* diode and follower deep in weak inversion (0.3 uA/um), so that the follower is off by a
* factor of 40 once the loop holds the gate 130 mV above the replica
XMd2 vf vf gr gnd sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=22.3 ps=33.5
* 2 diode widths: it carries the 13 uA that the OTA sinks with its input low, at the
* diode's VGS, so the gate settles on the replica level
XMf vin vf gate gnd sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=44.6 ps=55.8
* 13.4 uA out of gr, less 6.7 uA through the diode from the PMOS mirror, leaves 6.7 uA in the
* replica. The switches sit at the sources. At the drains they would share the wide sinks'
* discharged drain capacitance with gr when ss rises, which pulled the gate to ground.
XMca gr nbias gra gnd sky130_fd_pr__nfet_01v8 w=84 l=2 nf=12 ad=12.2 as=14.2 pd=94.4 ps=110
XMsa gra ss gnd gnd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcb pd nbias pdb gnd sky130_fd_pr__nfet_01v8 w=42 l=2 nf=6 ad=6.1 as=7.1 pd=47.2 ps=55
XMsb pdb ss gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpd pd pd vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpm vf pd vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* with ss low the follower gate is grounded, so no current reaches the pass gate in run
XMvfoff vf ssb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMssp ssb ss vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMssn ssb ss gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads
Cwire_gate gate gnd 30f
Cwire_gr gr gnd 5f
Cwire_vf vf gnd 5f
.ends odila_pass
