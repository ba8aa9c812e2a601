Trim measurement case: output below 1.2 V, calibrated code 00011

* OUTPUT
* 1.1862 V on average from 460 to 480 us, 1.1993 V from 960 to 980 us, and at 1.0 V
* 0.9955 V from 1100 to 1120 us
Vout vout 0 pwl(0 0 20u 1.18 460u 1.1855 480u 1.1869 490u 1.1869 500u 0 520u 1.2 960u 1.199
+ 980u 1.1996 1000u 1.2 1040u 1.0 1100u 0.9952 1120u 0.9958)

* TRIM BITS
* mid-code 10000 until 600 us, then 00011
Xdut 0 trim_bits
.subckt trim_bits gnd
Vt4 t4 gnd pwl(0 1.8 600u 1.8 600.1u 0)
Vt3 t3 gnd 0
Vt2 t2 gnd 0
Vt1 t1 gnd pwl(0 0 600u 0 600.1u 1.8)
Vt0 t0 gnd pwl(0 0 600u 0 600.1u 1.8)
.ends trim_bits
