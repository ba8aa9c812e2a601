ODILA core: error-amplifier gain, untrimmed offset and trim span at 1 mA
.include ../cells/odila_analog.spice
.include include/run_controls.sp
.param vdd=1.8 esr=0.1 iload=1m

.include include/supply.sp

* REGULATOR IN RUN STATE, TRIM AT MID-CODE
Xdut vin 0 vout fb vfb vref ibias t0 t1 t2 t3 t4 cal calb on ss strobe cmp limit rel0 rel1 rel2 rel3 lvl odila_analog
Xcontrols vin 0 t0 t1 t2 t3 t4 cal calb on ss strobe rel0 rel1 rel2 rel3 lvl run_controls

* LOOP BREAK
* closed at DC, so the OTA sits at the balance that the loop sets; open in AC
Rbreak fb vfb 1G
Cbreak vfb vac 1
Vac vac 0 dc 0 ac 1

* OUTPUT
Cout vout vesr 1u
Resr vesr 0 {esr}
Iload vout 0 {iload}

.control
op
let offset_mv = 1000*(v(vfb)-v(vref))
print offset_mv
set vfb_mid = $&v(vfb)
ac lin 1 10 10
let gain_db = db(v(xdut.out)/v(vac))
print gain_db

alterparam b4=0
reset
op
set vfb_zero = $&v(vfb)
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
reset
op
let span_down_mv = 1000*($vfb_mid - $vfb_zero)
let span_up_mv = 1000*(v(vfb) - $vfb_mid)
print span_down_mv span_up_mv
.endc
.end
