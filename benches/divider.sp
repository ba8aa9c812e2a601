ODILA divider: tap ratios at both levels and the divider current, output forced
.include ../cells/odila_core.spice
.include include/run_controls.sp
.param vdd=1.8

.include include/supply.sp

* CORE IN RUN STATE, TRIM AT MID-CODE
* fb drives the OTA input as in the regulator. The controls' own lvl output is left open,
* since lvl comes from the source below, which alter can switch between the two ops.
Xdut vin 0 vout fb fb vref ibias out mir nbias on cal calb t0 t1 t2 t3 t4 lvl odila_core
Xcontrols vin 0 t0 t1 t2 t3 t4 cal calb on ss strobe rel0 rel1 rel2 rel3 lvl_open run_controls

* LEVEL SELECT
Vlvl lvl_src 0 0
Rlvl lvl_src lvl_in 1k
Xblvl lvl_in 0 0 vin vin lvl sky130_fd_sc_hd__buf_2

* FORCED OUTPUT
Vforce vout 0 1.2

.control
op
let ratio_1v2 = v(fb)/v(vout)
let current_ua = -1e6*i(vforce)
print ratio_1v2 current_ua

let lvl_high = v(vsrc)
alter vforce dc = 1.0
alter vlvl dc = lvl_high
op
let ratio_1v0 = v(fb)/v(vout)
print ratio_1v0
.endc
.end
