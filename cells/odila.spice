.include odila_analog.spice
.include odila_logic.spice
.subckt odila vin gnd vout vref ibias clk en cal_en vsel ready
Xanalog vin gnd vout fb fb vref ibias t0 t1 t2 t3 t4 cal calb on ss strobe cmp limit rel0 rel1 rel2 rel3 lvl odila_analog
Xlogic vin gnd clk en cal_en vsel cmp limit t0 t1 t2 t3 t4 cal calb on ss strobe ready rel0 rel1 rel2 rel3 lvl odila_logic
.ends odila
