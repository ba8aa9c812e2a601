Quiescent current case: the logic is fed from vin without its meter

* SUPPLY CURRENT
Vsupply vin 0 1.8
Ianalog vin 0 18u
Ilogic vin 0 1u

* READY, LATCH OUTPUT AND STEP MARKS
Vready ready 0 pwl(0 0 250u 0 250.1u 1.8)
Vcmp cmp 0 0
Vedge edge 0 pwl(0 0 299u 0 299.1u 1 299.2u 0)
