ODILA current clamp: pass current over the ramp and the limit level, clamped and free
.include ../cells/odila_analog.spice
.include include/run_controls.sp
.include include/supply.sp
.param vdd=1.8

* SOFT-START STATE
* ss high and release code 0, trim at mid-code
.param ss_level=1 r0=0 r1=0 r2=0 r3=0 cal_level=0
Xcontrols vin 0 t0 t1 t2 t3 t4 cal calb on ss strobe rel0 rel1 rel2 rel3 lvl run_controls

Xdut vin 0 vout fb vfb vref ibias t0 t1 t2 t3 t4 cal calb on ss strobe cmp limit rel0 rel1 rel2 rel3 lvl odila_analog
Xload limit 0 0 vin vin limit_buffered sky130_fd_sc_hd__buf_1

* CLAMPED AND FREE
* With free = 0, vfb sits 0.3 V under vref, so the OTA sinks its whole tail and the clamp
* alone holds the pass gate, and vout is forced. The pass current is read from the forcing
* source. With free = 1, vfb follows the divider tap, the forcing source is cut off and vout
* carries 2 mA, so the loop holds the gate with the clamp still armed.
.param free=0
Efb vfb 0 value={free*v(fb) + (1 - free)*0.5}
Vforce force 0 0
Rforce force vout {free ? 1T : 1m}
Iload vout 0 {free*2m}

.control
* SLOW RAMP OF VOUT
* 0 to 1.2 V over 12 ms, so the pass device's drain charge is a few nA. Each point of a
* transient starts from the one before, while signoff's ngspice mode solves each point of a
* DC sweep afresh, with gmin stepping.
alter @vforce[pwl] = [ 0 0 12m 1.2 ]
tran 10u 12m 0 50u
let pass_ma = 1000*i(Vforce)
let clamp_min_ma = vecmin(pass_ma)
let clamp_max_ma = vecmax(pass_ma)
let limit_clamped_v = vecmin(v(limit))
print clamp_min_ma clamp_max_ma limit_clamped_v

alterparam free = 1
reset
op
* The free figure counts only where the loop has taken vout, so a state left clamped or
* forced gives no figure.
let limit_free_v = v(limit)
if abs(v(vout) - 1.2) < 0.1
  print limit_free_v
else
  echo "error: vout is not regulated in the free state"
end
.endc
.end
