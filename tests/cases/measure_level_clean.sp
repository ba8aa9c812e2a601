Level measurement case: a clean level up and level down

* SUPPLY CURRENT
* 9 mA at 100 us, before the level change, and 6 mA at 340 us, during it
Vsupply vin 0 1.8
Iload vin 0 pwl(0 2m 99u 2m 100u 9m 101u 2m 339u 2m 340u 6m 341u 2m)

* OUTPUT
* Up: 1.0 V to 1.206 V from 320 to 370 us, into the 1.2 V band at 365.63 us. Down: 1.2 V to
* 1.0 V from 520 to 620 us, into the 1.0 V band at 615 us, with an undershoot to 0.995 V.
Vout vout 0 pwl(0 1.0 320u 1.0 370u 1.206 400u 1.2 520u 1.2 620u 1.0 630u 0.995 650u 1.0 740u 1.0)

* READY
Vready ready 0 pwl(0 0 250u 0 250.1u 1.8 322.5u 1.8 322.6u 0 430u 0 430.1u 1.8)
