.subckt odila_divider vout fb gnd lvl vin
* 15 equal units from vout to ground. The tap 10 units above ground gives VOUT = 1.5 VREF
* (1.2 V), the tap 12 units above ground VOUT = 1.25 VREF (1.0 V), so each ratio rests on
* unit matching alone. A unit is 40 um of 0.35 um high-po, about 45 kOhm: the 15 units have the
* area and the 676 kOhm of the three 200 um units before them, so the 1.2 V tap keeps its
* matching, its 1.8 uA and its 150 kOhm Thevenin resistance (its noise).
XR1 n1 gnd gnd sky130_fd_pr__res_high_po_0p35 l=40
XR2 n2 n1 gnd sky130_fd_pr__res_high_po_0p35 l=40
XR3 n3 n2 gnd sky130_fd_pr__res_high_po_0p35 l=40
XR4 n4 n3 gnd sky130_fd_pr__res_high_po_0p35 l=40
XR5 n5 n4 gnd sky130_fd_pr__res_high_po_0p35 l=40
XR6 n6 n5 gnd sky130_fd_pr__res_high_po_0p35 l=40
XR7 n7 n6 gnd sky130_fd_pr__res_high_po_0p35 l=40
XR8 n8 n7 gnd sky130_fd_pr__res_high_po_0p35 l=40
XR9 n9 n8 gnd sky130_fd_pr__res_high_po_0p35 l=40
XR10 tap_1v2 n9 gnd sky130_fd_pr__res_high_po_0p35 l=40
XR11 n11 tap_1v2 gnd sky130_fd_pr__res_high_po_0p35 l=40
XR12 tap_1v0 n11 gnd sky130_fd_pr__res_high_po_0p35 l=40
XR13 n13 tap_1v0 gnd sky130_fd_pr__res_high_po_0p35 l=40
XR14 n14 n13 gnd sky130_fd_pr__res_high_po_0p35 l=40
XR15 vout n14 gnd sky130_fd_pr__res_high_po_0p35 l=40

* end dummies of the interdigitated row
XRdummy1 gnd gnd gnd sky130_fd_pr__res_high_po_0p35 l=40
XRdummy2 gnd gnd gnd sky130_fd_pr__res_high_po_0p35 l=40

* TAP SWITCHES
* fb drives only the OTA's input gate, so neither switch carries divider current and the
* trim, input-referred, holds at both levels. lvt, since the taps sit at VREF (0.8 V) with
* the body at ground: at ss_cold and VIN 1.62 V the gate has about 0.2 V over threshold.
* The on switch's gate sits at vin, and the size moves the PSRR at trim code 0 near 170 kHz:
* 0.84/0.15 gave the most of the sizes tried (1/0.5, 0.42/0.15, 2/0.15). The off switch's gate
* is 0.67 to 0.8 V below its source, so its leakage needs no longer channel.
XMsel_1v2 tap_1v2 lvlb fb gnd sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsel_1v0 tap_1v0 lvl fb gnd sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* lvl low picks the 1.2 V tap; the inverter drives nothing but one switch gate
XMinvp lvlb lvl vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMinvn lvlb lvl gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends odila_divider
