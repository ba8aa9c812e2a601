ODILA start-up from enable into 2 mA, through calibration, soft-start and release
.include ../cells/odila.spice
.include include/supply.sp
.include include/pins.sp
.param vdd=1.8 esr=0.1 sink=0
.param vnom={vsel > 0.5 ? 1.0 : 1.2}

Xdut vin 0 vout vref ibias clk en cal_en vsel ready odila
Cready ready 0 5f

* OUTPUT
* With sink=0, a resistor stands for the digital logic on vout, which draws 2 mA at the
* level that vsel selects (600 Ohm at 1.2 V, 500 Ohm at 1.0 V). With sink=1, a 2 mA sink
* that holds its current down to about 0.1 V stands for a load whose current does not fall
* with the output.
Cout vout vesr 1u
Resr vesr 0 {esr}
Rload vout 0 {sink > 0.5 ? 1e12 : vnom/2m}
Bsink vout 0 i={sink > 0.5 ? 2m*tanh(v(vout)/0.05) : 0}
Vnominal nominal 0 {vnom}

.control
tran 50n 520u
meas tran vout_v avg v(vout) from=510u to=520u
let nominal_v = v(nominal)[0]
let inrush_ma = -1000*vecmin(i(Vsupply))
let outside = abs(v(vout)-nominal_v) gt 0.01*nominal_v
let settle_us = 1e6*(vecmax(time*outside)-10u)
meas tran ready_time when v(ready)=0.8 rise=1
let ready_us = 1e6*ready_time
meas tran vout_ready find v(vout) at=ready_time
let ready_error_pct = 100*abs(vout_ready-vout_v)/vout_v
print nominal_v inrush_ma settle_us ready_us ready_error_pct
let supply_ma = -1000*i(Vsupply)
wrdata startup.txt v(vout) supply_ma v(ready)
.endc
.end
