.subckt odila_trim_dac vin gnd out mir nbias ibias gmref t0 t1 t2 t3 t4 cal

* UNIT SINKS
* Bit k has 2^k units. Each unit is an instance of its own, as drawn: one instance of nf
* narrow fingers simulates 21 % more current at ss_cold. The unit current comes from the
* replica below, 77 nA at tt and 91 nA at ss_cold.
XMs0 c0 dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs1a c1 dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs1b c1 dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs2a c2 dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs2b c2 dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs2c c2 dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs2d c2 dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs3a c3 dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs3b c3 dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs3c c3 dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs3d c3 dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs3e c3 dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs3f c3 dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs3g c3 dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs3h c3 dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs4a c4 dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs4b c4 dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs4c c4 dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs4d c4 dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs4e c4 dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs4f c4 dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs4g c4 dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs4h c4 dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs4i c4 dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs4j c4 dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs4k c4 dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs4l c4 dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs4m c4 dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs4n c4 dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs4o c4 dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs4p c4 dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83

* end dummies of the unit row, held off
XMsd1 c0 gnd c0 gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.155 as=0.083 pd=1.62 ps=0.83
XMsd2 ch gnd ch gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.155 as=0.083 pd=1.62 ps=0.83

* CASCODES
* One a bit, gate on nbias, so each sink's drain sits at 0.13 to 0.17 V over the corners and
* does not follow out or mir, and so vin. lvt at 0.035 uA/um: nbias less its VGS.
XMc0 s0 nbias c0 gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc1 s1 nbias c1 gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2a s2 nbias c2 gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2b s2 nbias c2 gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc3a s3 nbias c3 gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc3b s3 nbias c3 gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc3c s3 nbias c3 gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc3d s3 nbias c3 gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc4a s4 nbias c4 gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc4b s4 nbias c4 gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc4c s4 nbias c4 gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc4d s4 nbias c4 gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc4e s4 nbias c4 gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc4f s4 nbias c4 gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc4g s4 nbias c4 gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc4h s4 nbias c4 gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMch sh nbias ch gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STEERING
* a set bit sinks from out, a clear bit from mir
XMo0 out t0 s0 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMm0 mir t0b s0 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMo1 out t1 s1 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMm1 mir t1b s1 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMo2 out t2 s2 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMm2 mir t2b s2 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMo3 out t3 s3 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMm3 mir t3b s3 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMo4 out t4 s4 gnd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMm4 mir t4b s4 gnd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* HALF STEP
* One unit sinks from mir during calibration only. The search then lands on the nearest
* code instead of the one below, so the run-mode residual is within half a step.
XMsh ch dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMmh mir cal sh gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* UNIT REFERENCE
* A replica of the input pair at its current density (0.6 uA per square, 0.2 uA a side)
* amplifies the 40 mV from gmref to ibias. Its output, I_B - I_A, is gm times 40 mV, so a
* unit's input-referred value, 2 I_unit / gm1, holds over temperature as gm1 moves. At 21 mV
* the subtraction below doubled the mirrors' mismatch, and the span spread 18 % over samples.
XMrt rt nbias gnd gnd sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMra ra gmref rt gnd sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMrb rx ibias rt gnd sky130_fd_pr__nfet_01v8_lvt w=2.5 l=7.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* I_A copied onto the B side; the diode there takes the difference. All five at one size,
* 0.2 to 0.4 uA per square, so VSG stays near 0.73 V at 1.62 V and ss_cold and the replica
* keeps 0.25 V of VDS. At L = 16 it fell into triode and its split followed vin.
XMpa ra ra vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpac rx ra vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpx rx rx vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpxa dbias rx vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpxb dbias rx vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* four units as the diode, behind cascodes like the bits', so its drain sits where theirs do
XMdca dbias nbias cd gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdcb dbias nbias cd gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMda cd dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMdb cd dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMdc cd dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMdd cd dbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83

* BIT INVERTERS
XMi0p t0b t0 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMi0n t0b t0 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMi1p t1b t1 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMi1n t1b t1 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMi2p t2b t2 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMi2n t2b t2 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMi3p t3b t3 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMi3n t3b t3 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMi4p t4b t4 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMi4n t4b t4 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends odila_trim_dac
