ODILA output error at 1 mA and VIN 1.8 V, untrimmed and after calibration
.include ../cells/odila.spice
.include include/supply.sp
.param vdd=1.8 esr=0.1

* PINS
* One transient holds both starts, so both see this sample's mismatch (reset would reload
* the co-simulation). The first start keeps the trim at mid-code; en then falls for 10 us
* and the second start calibrates.
Ven en_src 0 pwl(0 0 10u 0 10.005u {vdd} 490u {vdd} 490.005u 0 500u 0 500.005u {vdd})
Ren en_src en 1k
Vcal_en cal_en_src 0 pwl(0 0 490u 0 490.005u {vdd})
Rcal_en cal_en_src cal_en 1k
.include include/clock.sp

Xdut vin 0 vout vref ibias clk en cal_en ready odila
Cready ready 0 5f

* OUTPUT
Cout vout vesr 1u
Resr vesr 0 {esr}
* 1.2 kOhm draws 1 mA at 1.2 V and lets the output rest at 0 V while disabled
Rload vout 0 1.2k

.control
tran 50n 980u
meas tran vout_precal avg v(vout) from=460u to=480u
meas tran vout_cal avg v(vout) from=960u to=980u
let error_precal_mv = 1000*abs(vout_precal-1.2)
let error_mv = 1000*abs(vout_cal-1.2)
let error_signed_mv = 1000*(vout_cal-1.2)
meas tran t0_v find v(xdut.t0) at=970u
meas tran t1_v find v(xdut.t1) at=970u
meas tran t2_v find v(xdut.t2) at=970u
meas tran t3_v find v(xdut.t3) at=970u
meas tran t4_v find v(xdut.t4) at=970u
let trim_code = 16*(t4_v gt 0.9) + 8*(t3_v gt 0.9) + 4*(t2_v gt 0.9) + 2*(t1_v gt 0.9) + (t0_v gt 0.9)
print error_mv error_precal_mv trim_code error_signed_mv
.endc
.end
