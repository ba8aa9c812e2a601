Start-up measurement case: the 1.0 V level, which a 1.2 V band would never call settled

* SUPPLY CURRENT
Vsupply vin 0 1.8
Iload vin 0 pwl(0 0.1m 30u 0.1m 31u 6m 32u 2m)

* OUTPUT AND READY
* Back under 1.01 V at 200 us after an overshoot to 1.03 V
Vout vout 0 pwl(0 0 10u 0 100u 1.03 200u 1.01 300u 1.004 520u 1.004)
Vready ready 0 pwl(0 0 260u 0 260.1u 1.8)

* LEVEL
Vnominal nominal 0 1.0
