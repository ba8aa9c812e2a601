Start-up measurement case: an overshoot, then a late dip that decides the settling time

* SUPPLY CURRENT
* 25 mA at 31 us, then the larger 40 mA at 201 us
Vsupply vin 0 1.8
Iload vin 0 pwl(0 0.1m 30u 0.1m 31u 25m 32u 2m 200u 2m 201u 40m 202u 2m)

* OUTPUT AND READY
* Back inside 1.2 V +/- 12 mV at 138 us after the overshoot, and at 316 us after the dip
Vout vout 0 pwl(0 0 10u 0 100u 1.25 150u 1.2 300u 1.2 310u 1.17 320u 1.2 500u 1.198 520u 1.206)
Vready ready 0 pwl(0 0 240u 0 240.1u 1.8)

* LEVEL
Vnominal nominal 0 1.2
