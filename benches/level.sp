ODILA level changes in run at 2 mA: 1.0 V to 1.2 V and back
.include ../cells/odila.spice
.include include/supply.sp
.param vdd=1.8 esr=0.1

* PINS
* en rises at 10 us with vsel high, so the regulator starts at 1.0 V. vsel falls at 320 us
* (level up, 1.2 V) and rises again at 520 us (level down).
Ven en_src 0 pwl(0 0 10u 0 10.005u {vdd})
Ren en_src en 1k
Vcal_en cal_en_src 0 {vdd}
Rcal_en cal_en_src cal_en 1k
Vvsel vsel_src 0 pwl(0 {vdd} 320u {vdd} 320.005u 0 520u 0 520.005u {vdd})
Rvsel vsel_src vsel 1k
.include include/clock.sp

Xdut vin 0 vout vref ibias clk en cal_en vsel ready odila
Cready ready 0 5f

* OUTPUT
* A 2 mA sink that holds its current down to about 0.1 V, as in the start-up bench
Cout vout vesr 1u
Resr vesr 0 {esr}
Bsink vout 0 i=2m*tanh(v(vout)/0.05)

.control
tran 50n 740u

* LEVEL UP
* Settling is the last moment outside 1 % of 1.2 V in the 200 us after the vsel edge.
meas tran ready_before_up find v(ready) at=319u
let window_up = (time gt 320u) and (time lt 520u)
let outside_up = window_up and (abs(v(vout)-1.2) gt 0.012)
let settle_up_us = 1e6*(vecmax(time*outside_up)-320u)
let inrush_up_ma = -1000*vecmin(i(Vsupply)*window_up)
meas tran vout_up_max max v(vout) from=320u to=520u
let overshoot_up_pct = 100*(vout_up_max-1.2)/1.2
meas tran ready_up_fall when v(ready)=0.8 fall=1 from=320u
let ready_up_fall_us = 1e6*(ready_up_fall-320u)
meas tran ready_up_rise when v(ready)=0.8 rise=1 from=320u
let ready_up_us = 1e6*(ready_up_rise-320u)
let ready_after_settle_up_us = ready_up_us-settle_up_us
meas tran ready_up_end find v(ready) at=518u
let ready_up_end_frac = ready_up_end/v(vin)[0]
print ready_before_up settle_up_us inrush_up_ma overshoot_up_pct ready_up_fall_us ready_up_us ready_after_settle_up_us ready_up_end_frac

* LEVEL DOWN
* ready stays high, since only the tap moves and the load discharges the output.
let window_down = time gt 520u
let outside_down = window_down and (abs(v(vout)-1.0) gt 0.01)
let settle_down_us = 1e6*(vecmax(time*outside_down)-520u)
meas tran vout_down_min min v(vout) from=520u to=740u
let undershoot_down_pct = 100*(1.0-vout_down_min)/1.0
meas tran vout_down_end avg v(vout) from=730u to=740u
meas tran ready_down_min min v(ready) from=520u to=740u
let ready_down_min_frac = ready_down_min/v(vin)[0]
print settle_down_us undershoot_down_pct vout_down_end ready_down_min_frac

let supply_ma = -1000*i(Vsupply)
wrdata level.txt v(vout) supply_ma v(ready)
.endc
.end
