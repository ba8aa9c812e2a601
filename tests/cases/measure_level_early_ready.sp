Level measurement case: ready rises before the output has settled, and a level down that rings

* SUPPLY CURRENT
* 9 mA at 400 us, during the level up, and 6 mA at 600 us, after it
Vsupply vin 0 1.8
Iload vin 0 pwl(0 2m 399u 2m 400u 9m 401u 2m 599u 2m 600u 6m 601u 2m)

* OUTPUT
* Up: a slow ramp that enters the 1.2 V band at 508.94 us and ends at 1.199 V. Down: a dip to
* 0.98 V at 560 us, back into the 1.0 V band at 580 us.
Vout vout 0 pwl(0 1.0 320u 1.0 520u 1.199 540u 1.0 560u 0.98 600u 1.0 740u 1.0)

* READY
* Up at 400 us during the ramp; a drop to 0 V from 600 to 610 us
Vready ready 0 pwl(0 0 250u 0 250.1u 1.8 322.5u 1.8 322.6u 0 400u 0 400.1u 1.8 600u 1.8 600.1u 0
+ 610u 0 610.1u 1.8)
