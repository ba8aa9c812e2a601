.subckt odila_pass vin gnd vout out nbias ss cal calb limit rel0 rel1 rel2 rel3

* PASS DEVICE
* 420 units of 3.5/0.25, the OTA load unit, so 1 mA at 2.4 uA a unit. At 2 mA it runs at
* 1.4 uA/um, gm/ID near 13.5, with about 2.1 pF of gate. The short unit sets the dropout,
* 159 mV at ss_cold.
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
* One pass unit at 15.4 uA, so 6.5 mA in the pass device where both see the same VSD. The
* replica drain cannot go below its own gate, so at low vout the pass device sees up to
* 1.1 V more VSD and carries up to 21 % more.
XMr replica_drain replica_gate vin vin sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 ad=1.015 as=1.015 pd=7.58 ps=7.58
* lvt cascode and level shifter at 0.5 uA/um, so their VSGs cancel and the replica drain
* follows vout down to about 0.8 V
XMcas replica_gate cascode_gate replica_drain vin sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
* 1.6 uA drawn from vout
XMlevel cascode_gate cascode_gate vout vin sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Diode and follower at 0.3 uA/um, deep in weak inversion, so the follower sources under
* 1.1 uA at the running gate level of 2 mA, 80 to 116 mV above the clamp level. The follower
* is 4.5 diode widths for the 12 to 14 uA that the OTA sinks with its input low.
XMd follower_gate follower_gate replica_gate gnd sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMf follower_drain follower_gate gate gnd sky130_fd_pr__nfet_01v8_lvt w=45 l=0.5 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9

* CLAMP BIAS
* Every sink mirrors the 2.5/2 bias diode of the OTA at 0.16 uA/um. The ss switches sit at
* the sink sources. At the drains they would share the sinks' discharged drain capacitance
* with the replica gate when ss rises, which pulled the pass gate to ground in the first cut.
* 38 diode units in 2.5 um fingers, as the diode's; 5 um fingers gave 11 % more current
XMrs replica_gate nbias replica_tail gnd sky130_fd_pr__nfet_01v8 w=95 l=2 nf=38 ad=13.775 as=14.5 pd=106.02 ps=111.6
* wide, so its drop takes little off the replica current
XMrss replica_tail ss_slow gnd gnd sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* 4 diode units
XMls cascode_gate nbias level_tail gnd sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMlss level_tail ss_slow gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RELEASE STEPS
* The diode current is 15 units of 0.2 uA, and bit k of the release code takes 2^k units out
* of it. Each bit has a matched sink on the replica gate, which takes the diode current back
* out there, so the replica keeps its current at every code.
XMda0 mirror_gate nbias step0 gnd sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.362 as=0.362 pd=3.08 ps=3.08
XMdb0 replica_gate nbias step0 gnd sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.362 as=0.362 pd=3.08 ps=3.08
XMds0 step0 enable0 gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMda1 mirror_gate nbias step1 gnd sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMdb1 replica_gate nbias step1 gnd sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMds1 step1 enable1 gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMda2 mirror_gate nbias step2 gnd sky130_fd_pr__nfet_01v8 w=5 l=2 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XMdb2 replica_gate nbias step2 gnd sky130_fd_pr__nfet_01v8 w=5 l=2 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XMds2 step2 enable2 gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMda3 mirror_gate nbias step3 gnd sky130_fd_pr__nfet_01v8 w=10 l=2 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
XMdb3 replica_gate nbias step3 gnd sky130_fd_pr__nfet_01v8 w=10 l=2 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
XMds3 step3 enable3 gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt mirror at L = 1, 0.4 uA/um, gm/ID near 12; its low VSG leaves the unit sinks
* saturated at 1.62 V and ss_cold
XMmd mirror_gate mirror_gate vin vin sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMmo follower_gate mirror_gate vin vin sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* STEP ENABLES
* enable k is high while ss is high and rel k is low. The pull-ups take their source from ss,
* since ss and the release code fall on one clock edge at the end of the release, and from vin
* the enables pulsed while ssb still lagged ss.
XMe0p enable0_mid ssb ss vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMe0q enable0 rel0 enable0_mid vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMe0n enable0 ssb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe0m enable0 rel0 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe1p enable1_mid ssb ss vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMe1q enable1 rel1 enable1_mid vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMe1n enable1 ssb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe1m enable1 rel1 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe2p enable2_mid ssb ss vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMe2q enable2 rel2 enable2_mid vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMe2n enable2 ssb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe2m enable2 rel2 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe3p enable3_mid ssb ss vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMe3q enable3 rel3 enable3_mid vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMe3n enable3 ssb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe3m enable3 rel3 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CLAMP OFF
* With ss low the follower gate is grounded, so no current reaches the pass gate in run. A
* 20 nA sink pulls it down over about 3 us, since a hard switch coupled its 1.1 V fall into
* the pass gate through the follower and gave a small step of pass current.
XMvfoff follower_gate ssb follower_off gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMvfs follower_off nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMssp ssb ss vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMssn ssb ss gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SLOW DISABLE
* The sink switches open some 8 us after ss falls, slowly. Opened at once they let the sink
* sources rise and lifted nbias by 50 mV through the sinks' gate capacitance, which raised
* the OTA tail current and gave a 1.5 mA spike of pass current when ss fell.
XMslp ss_slow ssb vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsln ss_slow ssb slow_tail gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsls slow_tail nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMslc gnd ss_slow gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* LIMIT COMPARATOR
* lvt diode at 0.8 uA/um in the follower drain; its VSG of 0.44 to 0.8 V leaves the
* follower 0.37 V or more of VDS at the clamp level. At L = 0.35 the mirror's DIBL at 85 C
* put 1.1 uA into the comparator from a 1 uA follower current, and limit stayed high.
XMsd follower_drain follower_drain vin vin sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* a quarter of the follower current against 3 diode units (1.2 uA), so limit trips near
* 4.8 uA, between the 12 to 14 uA of the clamped state and the 1 uA left in run
XMsm limit_sense follower_drain vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMts limit_sense nbias limit_tail gnd sky130_fd_pr__nfet_01v8 w=7.5 l=2 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XMtss limit_tail ss_slow gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* holds limit low with ss low, when both sides of the comparator are off
XMtoff limit_sense ssb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMl1p limit_bar limit_sense vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMl1n limit_bar limit_sense gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMl2p limit limit_bar vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMl2n limit limit_bar gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads
Cwire_gate gate gnd 30f
Cwire_replica_gate replica_gate gnd 5f
Cwire_follower_gate follower_gate gnd 5f
Cwire_mirror_gate mirror_gate gnd 3f
Cwire_limit limit gnd 3f
.ends odila_pass
