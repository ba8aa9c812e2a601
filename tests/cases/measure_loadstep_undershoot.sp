Load step measurement case: 49 mV undershoot and 7 mV shift

* OUTPUT
* A start-up dip to 1 V before 15 us lies outside every window.
Vout vout 0 pwl(0 1.0 5u 1.1 10u 1.202 20u 1.202 21u 1.153 25u 1.18 40u 1.196 110u 1.196
+ 120u 1.194)

* LOAD
* The bench writes this source's current beside vout, so the case carries it too.
Iload vout 0 pwl(0 10u 20u 10u 20.1u 2m)
