Start-up measurement case: the output stops at 1.17 V and never settles

Vsupply vin 0 1.8
Iload vin 0 pwl(0 0.1m 30u 0.1m 31u 10m 32u 2m)
Vout vout 0 pwl(0 0 10u 0 100u 1.17)
Vready ready 0 pwl(0 0 240u 0 240.1u 1.8)

* LEVEL
Vnominal nominal 0 1.2
