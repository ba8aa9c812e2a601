ODILA supply rejection at 2 mA
.include ../cells/odila_analog.spice
.include include/run_controls.sp
.param vdd=1.62 esr=0.1 iload=2m

* SUPPLY WITH AC, REFERENCE AND BIAS
Vsupply vsrc 0 dc {vdd} ac 1
Rsupply vsrc vin 0.05
Vreference vref_src 0 0.8
Rreference vref_src vref 1k
Ibias vin ibias 400n
Rbias vin ibias 100Meg

Xdut vin 0 vout fb fb vref ibias t0 t1 t2 t3 t4 cal calb on ss strobe cmp limit rel0 rel1 rel2 rel3 lvl odila_analog
Xcontrols vin 0 t0 t1 t2 t3 t4 cal calb on ss strobe rel0 rel1 rel2 rel3 lvl run_controls

* OUTPUT
Cout vout vesr 1u
Resr vesr 0 {esr}
Iload vout 0 {iload}

.control
op
ac dec 20 10 10Meg
let psrr = -db(v(vout)/v(vsrc))
meas ac psrr_min_db min psrr from=10 to=10Meg
meas ac psrr_min_hz when psrr=psrr_min_db
meas ac psrr_100k_db find psrr at=100k
wrdata psrr.txt psrr
.endc
.end
