ODILA dropout at 2 mA
.include ../cells/odila_analog.spice
.include include/run_controls.sp
.include include/supply.sp
.param vdd=1.8 esr=0.1 iload=2m

Xdut vin 0 vout fb fb vref ibias t0 t1 t2 t3 t4 cal calb on ss strobe cmp limit rel0 rel1 rel2 rel3 odila_analog
Xcontrols vin 0 t0 t1 t2 t3 t4 cal calb on ss strobe rel0 rel1 rel2 rel3 run_controls

* OUTPUT
Cout vout vesr 1u
Resr vesr 0 {esr}
Iload vout 0 {iload}

.control
* The sweep starts at 1.8 V whatever the corner's supply, as the dropout is defined there.
dc Vsupply 1.8 1.0 -0.002
let vout_nominal = v(vout)[0]
let vout_edge = 0.99*vout_nominal
meas dc vin_edge when v(vout)=vout_edge fall=1
meas dc vout_at_edge find v(vout) at=vin_edge
let dropout_mv = 1000*(vin_edge-vout_at_edge)
print vout_nominal dropout_mv
.endc
.end
