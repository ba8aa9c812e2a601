.subckt odila_ota vin gnd vref vfb out mir ibias gmref nbias on cal calb

* BIAS
* 400 nA diode at 0.16 uA/um, gm/ID near 21; the tail and the DAC's replica tail mirror it
* at L = 2 um
XMbias ibd ibd gnd gnd sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
* nbias follows the diode while on is high and is grounded otherwise
XMon ibd on nbias gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMoff nbias onb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMinvp onb on vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMinvn onb on gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DAC REFERENCE LEVELS
* The bias current also flows through a stacked lvt diode and a resistor above the diode, so
* it costs no current of its own. The stack lifts gmref one lvt VGS above the diode, so the
* replica's tail keeps about 0.5 V of VDS (0.12 V without it at ss_cold, and 8 % less unit
* current), and the resistor puts 40 mV from gmref up to the ibias pin, which the DAC's
* replica pair amplifies.
XMstacka gmref gmref ibd gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=0.66 as=0.66 pd=4.33 ps=4.33
XMstackb gmref gmref ibd gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=0.66 as=0.66 pd=4.33 ps=4.33
XRstep ibias gmref gnd sky130_fd_pr__res_high_po_0p35 l=99

* TAIL
* 12 uA, 30 diode widths in 15 fingers. The fingers are instances of their own, as they are
* drawn: one instance of nf fingers simulates up to 2 % more current at ss.
XMtaila tail nbias gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=0.825 as=0.825 pd=5.33 ps=5.33
XMtailb tail nbias gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=0.825 as=0.825 pd=5.33 ps=5.33
XMtailc tail nbias gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=0.825 as=0.825 pd=5.33 ps=5.33
XMtaild tail nbias gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=0.825 as=0.825 pd=5.33 ps=5.33
XMtaile tail nbias gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=0.825 as=0.825 pd=5.33 ps=5.33
XMtailf tail nbias gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=0.825 as=0.825 pd=5.33 ps=5.33
XMtailg tail nbias gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=0.825 as=0.825 pd=5.33 ps=5.33
XMtailh tail nbias gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=0.825 as=0.825 pd=5.33 ps=5.33
XMtaili tail nbias gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=0.825 as=0.825 pd=5.33 ps=5.33
XMtailj tail nbias gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=0.825 as=0.825 pd=5.33 ps=5.33
XMtailk tail nbias gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=0.825 as=0.825 pd=5.33 ps=5.33
XMtaill tail nbias gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=0.825 as=0.825 pd=5.33 ps=5.33
XMtailm tail nbias gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=0.825 as=0.825 pd=5.33 ps=5.33
XMtailn tail nbias gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=0.825 as=0.825 pd=5.33 ps=5.33
XMtailo tail nbias gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=0.825 as=0.825 pd=5.33 ps=5.33

* end dummies of the tail row, held off
XMtaild1 tail gnd tail gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.55 as=0.825 pd=10.62 ps=5.33
XMtaild2 gnd gnd gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.55 as=0.825 pd=10.62 ps=5.33

* INPUT MUX
* vfb in run, vref in calibration; lvt so that 0.8 V passes at 1.62 V and ss_cold
XMmuxfb vfb calb g1 gnd sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMmuxref vref cal g1 gnd sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* INPUT PAIR
* lvt, 6 uA in 10/1 is 0.6 uA/um, gm/ID near 19 and gm/gds near 82 at tt;
* 10 um2 each for about 1.5 mV of Vt spread
XM1a mir g1 tail gnd sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM1b mir g1 tail gnd sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM2a out vref tail gnd sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=0.825 as=0.825 pd=5.33 ps=5.33
XM2b out vref tail gnd sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=0.825 as=0.825 pd=5.33 ps=5.33

* end dummies of the pair row (common centroid, mir tail out tail mir), held off
XMpaird1 mir gnd mir gnd sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.55 as=0.825 pd=10.62 ps=5.33
XMpaird2 mir gnd mir gnd sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.55 as=0.825 pd=10.62 ps=5.33

* LOAD
* three pass units each side, so the balanced output sits at the pass gate level of 1 mA;
* 2.4 uA in each 3.5/0.25 unit, 0.69 uA/um, gm/ID near 15 and gm/gds near 37. Three units
* rather than two give the loads half as much area again against offset and bring the output
* noise under 50 uV, for 0.4 dB of gain.
XM3a mir mir vin vin sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM3b mir mir vin vin sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM3c mir mir vin vin sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM4a out mir vin vin sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM4b out mir vin vin sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM4c out mir vin vin sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 ad=1.015 as=1.015 pd=7.58 ps=7.58

* end dummies of the load row, held off
XMloadd1 mir vin mir vin sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 ad=1.085 as=0.578 pd=7.62 ps=4.16
XMloadd2 out vin out vin sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 ad=1.085 as=0.578 pd=7.62 ps=4.16

.ends odila_ota
