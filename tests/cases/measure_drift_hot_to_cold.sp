Drift measurement case: balance code 20.8 at -40 C and 17.1 at 85 C, so hot to cold is worst

* TRIM AND STATE PARAMETERS
.param b0=0 b1=0 b2=0 b3=0 b4=0 cal_level=0
.param cold_code=20.8 hot_code=17.1
.param code_slope={(hot_code - cold_code)/125} step_tc=0

* OTA AND OUTPUT
* The balance code moves linearly from -40 C to 85 C. In calibration out sits 10 mV a code
* above mir while the code is below the balance; in run the output is 1 mV a code away from
* 1.2 V, above it for a code above the balance. step_tc grows that step with temperature.
Xdut ibias vout drift_model
.subckt drift_model ibias vout
Bmirror mir 0 v=1.0
Boutput out 0 v={1.0 + 0.01*(cold_code - (16*b4 + 8*b3 + 4*b2 + 2*b1 + b0))} + (temper + 40)*{0.01*code_slope}
Bregulated vout 0 v={1.2 - 0.001*cold_code} + {0.001*(16*b4 + 8*b3 + 4*b2 + 2*b1 + b0)}*(1 + {step_tc}*(temper + 40)) - (temper + 40)*{0.001*code_slope}
Bbias ibias 0 v=0.6 - (temper - 27)*0.0008
Rout out 0 1Meg
Rmirror mir 0 1Meg
.ends drift_model
Rload vout 0 1.2k
Rbias ibias 0 1Meg
