Load step measurement case: the deeper dip comes late, after a smaller first one

* OUTPUT
* A source behind 5 Ohm, as in the other load step cases. The operating point takes the DC
* value of 1.207 V.
Vsource vsource 0 dc 1.207 pwl(0 1.0 5u 1.1 10u 1.205 20u 1.205 21u 1.175 25u 1.19 60u 1.16
+ 70u 1.2 110u 1.2 120u 1.2)
Rsource vsource vout 5

* LOAD
Iload vout 0 dc 10u pwl(0 10u 20u 10u 20.1u 2m)
