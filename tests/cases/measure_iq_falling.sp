Quiescent current measurement case: supply current falling from 40 uA to 37 uA on average

* SUPPLY CURRENT
* 40 uA on average from 2.8 to 2.9 ms, 37 uA from 2.9 to 3 ms
Vsupply vin 0 1.8
Iload vin 0 pwl(0 0 5u 0 5.1u 2m 50u 2m 60u 45u 2.8m 41u 2.9m 39u 3m 35u)

* READY AND LATCH OUTPUT
Vready ready 0 pwl(0 0 420u 0 420.1u 1.8)
Vcmp cmp 0 0

* LOGIC METER AND STEP MARKS
* The logic's meter hangs on a source of its own, so the supply figures stay as above.
* The marks end after ready.
Vlogic_supply vlogic_src 0 1.8
Vlogic vlogic_src vlogic 0
Rlogic vlogic 0 1.8Meg
Vedge edge 0 pwl(0 0 449u 0 449.1u 1 449.2u 0)
