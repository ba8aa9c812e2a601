Quiescent current case: ready rises after the step marks have ended

* SUPPLY CURRENT
Vsupply vin 0 1.8
Ianalog vin 0 18u
Vlogic vin vlogic 0
Ilogic vlogic 0 1u

* READY, LATCH OUTPUT AND STEP MARKS
Vready ready 0 pwl(0 0 320u 0 320.1u 1.8)
Vcmp cmp 0 0
Vedge edge 0 pwl(0 0 299u 0 299.1u 1 299.2u 0)
