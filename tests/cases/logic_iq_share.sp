Quiescent current case: the logic's own share of the supply current

* SUPPLY CURRENT
* 20 uA, of which the logic draws 1.5 uA from 2.8 to 2.9 ms and 2.375 uA on average
* from 2.9 to 3 ms, and cmp sits at 50 mV in the last window
Vsupply vin 0 1.8
Ianalog vin 0 pwl(0 0 5u 0 5.1u 1m 50u 18u 3m 18u)
Vlogic vin vlogic 0
Ilogic vlogic 0 pwl(0 0 5u 0 5.1u 3u 2.8m 1.5u 2.9m 1.5u 2.95m 3u 3m 2u)

* READY, LATCH OUTPUT AND STEP MARKS
Vready ready 0 pwl(0 0 250u 0 250.1u 1.8)
Vcmp cmp 0 pwl(0 0 2.799m 1 2.8m 0.05)
Vedge edge 0 pwl(0 0 299u 0 299.1u 1 299.2u 0)
