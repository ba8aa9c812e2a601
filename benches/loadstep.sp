ODILA load step from 10 uA to 2 mA with 100 ns edges
.include ../cells/odila_analog.spice
.include include/run_controls.sp
.include include/supply.sp
.param vdd=1.8 esr=0.1

Xdut vin 0 vout fb fb vref ibias t0 t1 t2 t3 t4 cal calb on ss strobe cmp limit rel0 rel1 rel2 rel3 lvl odila_analog
Xcontrols vin 0 t0 t1 t2 t3 t4 cal calb on ss strobe rel0 rel1 rel2 rel3 lvl run_controls

* OUTPUT
Cout vout vesr 1u
Resr vesr 0 {esr}
Iload vout 0 dc 10u pwl(0 10u 20u 10u 20.1u 2m)

.control
save all @iload[current]
tran 20n 120u
meas tran vout_light avg v(vout) from=15u to=20u
meas tran vout_low min v(vout) from=20u to=120u
meas tran vout_heavy avg v(vout) from=110u to=120u
let undershoot_mv = 1000*(vout_light-vout_low)
let shift_mv = 1000*(vout_light-vout_heavy)
meas tran t_low min_at v(vout) from=20u to=120u
print undershoot_mv shift_mv
wrdata loadstep.txt v(vout) @iload[current]

* OUTPUT AT 1 MA
* Taken from an operating point, which costs far less than a third level in the transient.
alter iload dc = 1m
op
let vout_mid = v(vout)
print vout_mid
.endc
.end
