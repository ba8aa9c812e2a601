ODILA dropout at 2 mA
.include ../cells/odila_analog.spice
.include include/run_controls.sp
.include include/supply.sp
.param vdd=1.8 esr=0.1 iload=2m

Xdut vin 0 vout fb fb vref ibias t0 t1 t2 t3 t4 cal calb on ss strobe cmp limit rel0 rel1 rel2 rel3 lvl odila_analog
Xcontrols vin 0 t0 t1 t2 t3 t4 cal calb on ss strobe rel0 rel1 rel2 rel3 lvl run_controls

* OUTPUT
Cout vout vesr 1u
Resr vesr 0 {esr}
Iload vout 0 {iload}

.control
* SLOW SUPPLY RAMP
* The supply falls from 1.8 V, whatever the corner's own, to 1.0 V over 160 ms. Each point
* of a transient starts from the one before, while signoff's ngspice mode solves each point
* of a DC sweep afresh, with gmin stepping. At 5 mV/ms the output capacitor takes 5 uA,
* a quarter of a percent of the load.
alter @vsupply[pwl] = [ 0 1.8 1m 1.8 161m 1.0 ]
tran 20u 161m 0 100u
meas tran vout_nominal find v(vout) at=0.9m
let vout_edge = 0.99*vout_nominal
meas tran t_edge when v(vout)=vout_edge fall=1
meas tran vin_edge find v(vsrc) at=t_edge
meas tran vout_at_edge find v(vout) at=t_edge
let dropout_mv = 1000*(vin_edge-vout_at_edge)
print vout_nominal dropout_mv
.endc
.end
