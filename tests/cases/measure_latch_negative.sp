Latch bench case: behavioural comparator with -11.6 mV offset at 1 V common mode, -8 mV/V of common-mode slope and 1 mV hysteresis

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* BEHAVIOURAL LATCH
* While strobe is high, cmp follows vin when inp - inn exceeds -11.1 mV from a low state
* or -12.1 mV from a high one, less 8 mV for each volt of common mode above 1 V, so the
* planted offsets are -7.6, -9.2, -11.6 and -14.0 mV at 0.5, 0.7, 1.0 and 1.3 V. cmp
* holds while strobe is low and falls to 0 V while pwr_n is high.
.subckt odila_latch vin gnd inp inn strobe pwr_n cmp
Bdecision decision gnd v=v(vin,gnd)*u(0.9 - v(pwr_n,gnd))
+ *u(v(inp,inn) + 11.1m + 8m*(0.5*(v(inp,gnd) + v(inn,gnd)) - 1) + 1m*u(v(held,gnd) - 0.5*v(vin,gnd)))
Strack decision held strobe gnd latch_switch
Sclear held gnd pwr_n gnd latch_switch
Chold held gnd 10f
Eoutput cmp gnd held gnd 1
.model latch_switch sw vt=0.9 vh=0.05 ron=1k roff=1e12
.ends odila_latch
