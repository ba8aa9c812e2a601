.subckt odila_core vin gnd vout fb vfb vref ibias out mir nbias on cal calb t0 t1 t2 t3 t4 lvl
* fb (divider) and vfb (OTA input) are separate pins, joined one level up, so that the
* loop can be broken between them on the extracted core
Xota vin gnd vref vfb out mir ibias gmref nbias on cal calb odila_ota
Xdac vin gnd out mir nbias ibias gmref t0 t1 t2 t3 t4 cal odila_trim_dac
* lvl picks the divider's tap: low 1.2 V, high 1.0 V
Xdivider vout fb gnd lvl vin odila_divider
.ends odila_core
