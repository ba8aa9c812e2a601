ODILA quiescent current at no load after calibration and soft-start, logic as kit cells
.include ../cells/odila_analog.spice
.include ../cells/odila_logic_gates.spice
.include include/supply.sp
.param vdd=1.8 esr=0.1

* REGULATOR
* The top of cells/odila.spice with the gate-level logic, fed through a meter of its own
Xanalog vin 0 vout fb fb vref ibias t0 t1 t2 t3 t4 cal calb on ss strobe cmp limit rel0 rel1 rel2 rel3 lvl
+ odila_analog
Vlogic vin vlogic 0
Xlogic vlogic 0 clk en cal_en vsel cmp limit t0 t1 t2 t3 t4 cal calb on ss strobe ready rel0 rel1 rel2 rel3
+ lvl odila_logic_gates
Cready ready 0 5f

* PINS
* As include/pins.sp, whose clock cannot pause
Ven en_src 0 pwl(0 0 10u 0 10.005u {vdd})
Ren en_src en 1k
Vcal_en cal_en_src 0 {vdd}
Rcal_en cal_en_src cal_en 1k
Vvsel vsel_src 0 0
Rvsel vsel_src vsel 1k

* CLOCK
* As include/clock.sp for 120 cycles and again from 2.79 ms, through both current
* windows. In run only the clock gate and the vsel synchroniser see the clock, so it
* pauses while the loop settles.
Vclk clk_src clk_late pulse(0 {vdd} 0.5u 5n 5n 495n 1u 120)
Vclk_late clk_late 0 pulse(0 {vdd} 2790.5u 5n 5n 495n 1u)
Rclk clk_src clk 1k

* STEP MARKS
* Breakpoints 2.25 to 3 ns into every clock edge while the sequencer runs. On the
* solver's own step the kit flops race through at an edge and the sequence goes
* wrong. The source drives nothing.
Vedge edge 0 pulse(0 1 0.50225u 0.25n 0.25n 0.25n 0.5u 240)
Redge edge 0 1Meg

* OUTPUT, NO LOAD
* The capacitor starts charged to 1.2 V, so soft-start ends on its eight low samples of
* limit and ready rises near 70 us instead of 250 us. The gate-level sequence costs most of
* the bench's time, and the current is read in run, long after.
Cout vout vesr 1u
Resr vesr 0 {esr}
.ic v(vout)=1.2 v(vesr)=0

* KLU factors the gate-level logic's matrix in a third of the time of Sparse
.option klu

.control
* Taken from a transient, since an operating point would leave the latch undecided.
* With no load the loop crosses near 200 Hz, so the output creeps up for about a
* millisecond after ready; the window sits at the end of 3 ms. ready must rise
* while the step marks still run.
save v(ready) v(cmp) v(edge) i(vsupply) i(vlogic)
tran 200n 3m 0 2u
meas tran marks_end when v(edge)=0.5 fall=last
meas tran ready_time when v(ready)=0.8 rise=1 to=$&marks_end
let ready_us = 1e6*ready_time
meas tran iq_early avg i(vsupply) from=2.8m to=2.9m
meas tran iq_avg avg i(vsupply) from=2.9m to=3m
meas tran iq_logic avg i(vlogic) from=2.9m to=3m
let iq_ua = -1e6*iq_avg
let iq_logic_ua = 1e6*iq_logic
let iq_drift_ua = -1e6*(iq_avg-iq_early)
meas tran cmp_v avg v(cmp) from=2.8m to=3m
print ready_us iq_ua iq_logic_ua iq_drift_ua
.endc
.end
