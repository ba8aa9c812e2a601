ODILA loop: phase margin with the loop broken at the OTA feedback input
.include ../cells/odila_analog.spice
.include include/run_controls.sp
.include include/supply.sp
.param vdd=1.8 esr=0.1 iload=2m

Xdut vin 0 vout fb vfb vref ibias t0 t1 t2 t3 t4 cal calb on ss strobe cmp limit rel0 rel1 rel2 rel3 lvl odila_analog
Xcontrols vin 0 t0 t1 t2 t3 t4 cal calb on ss strobe rel0 rel1 rel2 rel3 lvl run_controls

* LOOP BREAK
* 1 GOhm and 1 F: closed at DC, so the operating point is the regulating one, and open
* above a fraction of a nanohertz
Rbreak fb vfb 1G
Cbreak vfb vac 1
Vac vac 0 dc 0 ac 1

* OUTPUT
Cout vout vesr 1u
Resr vesr 0 {esr}
Iload vout 0 {iload}

.control
op
ac dec 20 1 100Meg
* The OTA is non-inverting from vfb to the pass gate, so fb/vfb starts at 180 degrees
* and the margin is its phase where the gain crosses 0 dB.
let returned = v(fb)/v(vac)
let loop_db = db(returned)
let loop_phase = 180/pi*cph(returned)
let loop_phase = loop_phase - 360*floor((loop_phase[0]+180)/360)
meas ac ugf_hz when loop_db=0 fall=last
meas ac pm_deg find loop_phase at=ugf_hz
let ota_db = db(v(xdut.out)/v(vac))
let ota_corner_db = ota_db[0]-3
meas ac ota_pole_hz when ota_db=ota_corner_db fall=1
meas ac dc_loop_db find loop_db at=1
let pole_ratio = ota_pole_hz/ugf_hz
print pole_ratio
wrdata loop.txt loop_db loop_phase
.endc
.end
