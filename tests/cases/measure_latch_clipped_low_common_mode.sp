Latch bench case: behavioural comparator at +80 mV offset below 0.6 V common mode only, past the first window of 64 mV

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* BEHAVIOURAL LATCH
* While strobe is high, cmp follows vin when inp - inn exceeds 0 V, or 80 mV while the
* common mode is below 0.6 V, whatever its state; it holds while strobe is low and falls
* to 0 V while pwr_n is high.
.subckt odila_latch vin gnd inp inn strobe pwr_n cmp
Bdecision decision gnd v=v(vin,gnd)*u(0.9 - v(pwr_n,gnd))
+ *u(v(inp,inn) - 80m*u(0.6 - 0.5*(v(inp,gnd) + v(inn,gnd))))
Strack decision held strobe gnd latch_switch
Sclear held gnd pwr_n gnd latch_switch
Chold held gnd 10f
Eoutput cmp gnd held gnd 1
.model latch_switch sw vt=0.9 vh=0.05 ron=1k roff=1e12
.ends odila_latch
