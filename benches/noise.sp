ODILA output noise from 10 Hz to 100 kHz, a .noise estimate at 2 mA
.include ../cells/odila_analog.spice
.include include/run_controls.sp
.param vdd=1.8 esr=0.1 iload=2m
.option sparse

* SUPPLY, REFERENCE AND BIAS
* the reference carries the AC unit that .noise refers the output to
Vsupply vsrc 0 {vdd}
Rsupply vsrc vin 0.05
Vreference vref_src 0 dc 0.8 ac 1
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
* KLU gives wrong .noise results here, hence the sparse solver above
noise v(vout) Vreference dec 50 10 100k
setplot noise2
let noise_uvrms = 1e6*onoise_total
print noise_uvrms
.endc
.end
