.subckt odila_trim_dac vin gnd out mir nbias t0 t1 t2 t3 t4 cal

* UNIT SINKS
* unit 80 nA, one fifth of the bias diode; bit k has 2^k units. Each unit is an instance of
* its own, as drawn: one instance of nf narrow fingers simulates 21 % more current at ss_cold.
XMs0 s0 nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs1a s1 nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs1b s1 nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs2a s2 nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs2b s2 nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs2c s2 nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs2d s2 nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs3a s3 nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs3b s3 nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs3c s3 nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs3d s3 nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs3e s3 nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs3f s3 nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs3g s3 nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs3h s3 nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs4a s4 nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs4b s4 nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs4c s4 nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs4d s4 nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs4e s4 nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs4f s4 nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs4g s4 nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs4h s4 nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs4i s4 nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs4j s4 nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs4k s4 nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs4l s4 nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs4m s4 nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs4n s4 nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs4o s4 nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83
XMs4p s4 nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.0825 as=0.0825 pd=0.83 ps=0.83

* end dummies of the unit row, held off
XMsd1 s0 gnd s0 gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.155 as=0.083 pd=1.62 ps=0.83
XMsd2 sh gnd sh gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.155 as=0.083 pd=1.62 ps=0.83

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
XMsh sh nbias gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMmh mir cal sh gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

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
