Load step measurement case: the deeper dip comes first

* OUTPUT
* A source behind 5 Ohm, so each load leaves its own drop (50 uV at 10 uA, 5 mV at 1 mA, 10 mV
* at 2 mA). The operating point takes the DC value of 1.2 V. A start-up dip to 1 V before 15 us
* lies outside every window.
Vsource vsource 0 dc 1.2 pwl(0 1.0 5u 1.1 10u 1.202 20u 1.202 21u 1.153 25u 1.18 40u 1.196
+ 50u 1.185 60u 1.196 110u 1.196 120u 1.194)
Rsource vsource vout 5

* LOAD
* The bench writes this source's current beside vout and sets its DC value, so the case carries it too.
Iload vout 0 dc 10u pwl(0 10u 20u 10u 20.1u 2m)
