.include odila_core.spice
.include odila_pass.spice
.include odila_latch.spice
.subckt odila_analog vin gnd vout fb vfb vref ibias t0 t1 t2 t3 t4 cal calb on ss strobe cmp limit rel0 rel1 rel2 rel3 lvl
Xcore vin gnd vout fb vfb vref ibias out mir nbias on cal calb t0 t1 t2 t3 t4 lvl odila_core
Xpass vin gnd vout out nbias ss cal calb limit rel0 rel1 rel2 rel3 odila_pass
* powered while cal is high
Xlatch vin gnd out mir strobe calb cmp odila_latch
.ends odila_analog
