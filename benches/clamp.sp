ODILA current clamp: pass current over the ramp and the limit level, clamped and free
.include ../cells/odila_analog.spice
.include include/run_controls.sp
.include include/supply.sp
.param vdd=1.8

* SOFT-START STATE
* ss high and release code 0, trim at mid-code
.param ss_level=1 r0=0 r1=0 r2=0 r3=0 cal_level=0
Xcontrols vin 0 t0 t1 t2 t3 t4 cal calb on ss strobe rel0 rel1 rel2 rel3 run_controls

* CLAMPED
* vfb sits 0.3 V under vref, so the OTA sinks its whole tail and the clamp alone holds the
* pass gate. The pass current is read from the source that forces vout.
Xclamped vin 0 vout fb_open vfb_low vref ibias t0 t1 t2 t3 t4 cal calb on ss strobe cmp_clamped limit_clamped rel0 rel1 rel2 rel3 odila_analog
Vfb vfb_low 0 0.5
Vforce vout 0 0
Xload_clamped limit_clamped 0 0 vin vin limit_clamped_buffered sky130_fd_sc_hd__buf_1

* FREE
* The same state with the loop closed at 2 mA, so the loop holds the gate. It has its own
* bias source and sees the clamped copy's sweep only through the supply's 50 mOhm.
Xfree vin 0 vout_free fb_free fb_free vref ibias_free t0 t1 t2 t3 t4 cal calb on ss strobe cmp_free limit_free rel0 rel1 rel2 rel3 odila_analog
Ibias_free vin ibias_free 400n
Iload vout_free 0 2m
Xload_free limit_free 0 0 vin vin limit_free_buffered sky130_fd_sc_hd__buf_1

.control
dc Vforce 0 1.2 0.01
let pass_ma = 1000*i(Vforce)
let clamp_min_ma = vecmin(pass_ma)
let clamp_max_ma = vecmax(pass_ma)
let limit_clamped_v = vecmin(v(limit_clamped))
let limit_free_v = vecmax(v(limit_free))
print clamp_min_ma clamp_max_ma limit_clamped_v limit_free_v
.endc
.end
