Trim measurement case: output above 1.2 V, calibrated code 10110

* OUTPUT
* 1.2123 V on average from 460 to 480 us, 1.2008 V from 960 to 980 us, and at 1.0 V
* 1.0033 V from 1100 to 1120 us
Vout vout 0 pwl(0 0 20u 1.2 460u 1.211 480u 1.2136 490u 1.2136 500u 0 520u 1.2 960u 1.2004
+ 980u 1.2012 1000u 1.2 1040u 1.0 1100u 1.0031 1120u 1.0035)

* TRIM BITS
* mid-code 10000 until 600 us, then 10110
Xdut 0 trim_bits
.subckt trim_bits gnd
Vt4 t4 gnd 1.8
Vt3 t3 gnd 0
Vt2 t2 gnd pwl(0 0 600u 0 600.1u 1.8)
Vt1 t1 gnd pwl(0 0 600u 0 600.1u 1.8)
Vt0 t0 gnd 0
.ends trim_bits
