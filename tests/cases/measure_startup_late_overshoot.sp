Start-up measurement case: a dip, then a late overshoot that decides the settling time

* SUPPLY CURRENT
* 40 mA at 31 us, then the smaller 25 mA at 201 us
Vsupply vin 0 1.8
Iload vin 0 pwl(0 0.1m 30u 0.1m 31u 40m 32u 2m 200u 2m 201u 25m 202u 2m)

* OUTPUT AND READY
* Back inside 1.2 V +/- 12 mV at 136 us after the dip, and at 361 us after the overshoot
Vout vout 0 pwl(0 0 10u 0 100u 1.2 120u 1.2 130u 1.15 140u 1.2 350u 1.2 355u 1.23 365u 1.2
+ 500u 1.2 520u 1.19)
Vready ready 0 pwl(0 0 180u 0 180.1u 1.8)

* LEVEL
Vnominal nominal 0 1.2
