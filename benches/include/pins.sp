* PINS
* Enable, calibration enable and the level select come from vin-level sources through
* 1 kOhm with 5 ns edges; en rises at 10 us.
Ven en_src 0 pwl(0 0 10u 0 10.005u {vdd})
Ren en_src en 1k
Vcal_en cal_en_src 0 {cal_enable*vdd}
Rcal_en cal_en_src cal_en 1k
.param cal_enable=1
Vvsel vsel_src 0 {vsel*vdd}
Rvsel vsel_src vsel 1k
.param vsel=0
.include clock.sp
