ODILA output fall after a level change to 1.0 V at 10 uA, control pins held in run
.include ../cells/odila_analog.spice
.include include/run_controls.sp
.include include/supply.sp
.param vdd=1.8 esr=0.1

Xdut vin 0 vout fb fb vref ibias t0 t1 t2 t3 t4 cal calb on ss strobe cmp limit rel0 rel1 rel2 rel3 lvl odila_analog
Xcontrols vin 0 t0 t1 t2 t3 t4 cal calb on ss strobe rel0 rel1 rel2 rel3 lvl_held run_controls

* LEVEL SELECT
* lvl rises at 100 us through a kit buffer, as the logic moves it in run
Vlvl lvl_src 0 pwl(0 0 100u 0 100.005u {vdd})
Rlvl lvl_src lvl_in 1k
Xlvl lvl_in 0 0 vin vin lvl sky130_fd_sc_hd__buf_2

* OUTPUT
* Only the 10 uA load and the divider discharge the 1 uF, since the regulator cannot sink.
Cout vout vesr 1u
Resr vesr 0 {esr}
Iload vout 0 10u

.control
tran 1u 24m
* The fall ends where the output comes within 1 % of 1.0 V above its own resting level,
* which sits some 10 mV high at 10 uA.
meas tran vout_before avg v(vout) from=80u to=100u
meas tran vout_end avg v(vout) from=23.5m to=24m
let fall_target = vout_end+0.01
meas tran fall_time when v(vout)=$&fall_target fall=1 from=100u
let fall_ms = 1e3*(fall_time-100u)
print vout_before fall_ms vout_end
wrdata fall.txt v(vout)
.endc
.end
