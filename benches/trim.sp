ODILA output error at 1 mA and VIN 1.8 V, untrimmed and after calibration, at both levels
.include ../cells/odila.spice
.include include/supply.sp
.param vdd=1.8 esr=0.1

* PINS
* One transient holds both starts, so both see this sample's mismatch (reset would reload
* the co-simulation). The first start keeps the trim at mid-code; en then falls for 10 us
* and the second start calibrates at 1.2 V. vsel then rises at 980 us, and the same
* calibration serves the 1.0 V level once the load has discharged the output.
Ven en_src 0 pwl(0 0 10u 0 10.005u {vdd} 490u {vdd} 490.005u 0 500u 0 500.005u {vdd})
Ren en_src en 1k
Vcal_en cal_en_src 0 pwl(0 0 490u 0 490.005u {vdd})
Rcal_en cal_en_src cal_en 1k
Vvsel vsel_src 0 pwl(0 0 980u 0 980.005u {vdd})
Rvsel vsel_src vsel 1k
.include include/clock.sp

Xdut vin 0 vout vref ibias clk en cal_en vsel ready odila
Cready ready 0 5f

* OUTPUT
Cout vout vesr 1u
Resr vesr 0 {esr}
* 1.2 kOhm draws 1 mA at 1.2 V and lets the output rest at 0 V while disabled
Rload vout 0 1.2k
* 6 kOhm more while vsel is high, so 1 mA at 1.0 V too
Bload_1v0 vout 0 i=v(vout)*v(vsel)/(6k*{vdd})
* 3.5 mA more for 40 us once lvl has moved, so the output reaches 1.0 V in 40 us instead of
* 200 us, which shortens every run by 160 us
Ifall vout 0 pwl(0 0 982u 0 982.1u 3.5m 1022u 3.5m 1022.1u 0)

.control
tran 50n 1120u
meas tran vout_precal avg v(vout) from=460u to=480u
meas tran vout_cal avg v(vout) from=960u to=980u
let error_precal_mv = 1000*abs(vout_precal-1.2)
let error_mv = 1000*abs(vout_cal-1.2)
let error_signed_mv = 1000*(vout_cal-1.2)
meas tran vout_1v0 avg v(vout) from=1100u to=1120u
let error_1v0_mv = 1000*abs(vout_1v0-1.0)
let error_1v0_signed_mv = 1000*(vout_1v0-1.0)
meas tran t0_v find v(xdut.t0) at=970u
meas tran t1_v find v(xdut.t1) at=970u
meas tran t2_v find v(xdut.t2) at=970u
meas tran t3_v find v(xdut.t3) at=970u
meas tran t4_v find v(xdut.t4) at=970u
let trim_code = 16*(t4_v gt 0.9) + 8*(t3_v gt 0.9) + 4*(t2_v gt 0.9) + 2*(t1_v gt 0.9) + (t0_v gt 0.9)
print error_mv error_precal_mv trim_code error_signed_mv error_1v0_mv error_1v0_signed_mv
.endc
.end
