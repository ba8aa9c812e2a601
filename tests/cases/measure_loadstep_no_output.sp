Load step measurement case: the output node is named vo, so there is no vout and the bench must fail

* OUTPUT
Vsource vsource 0 dc 1.2 pwl(0 1.0 5u 1.1 10u 1.202 20u 1.202 21u 1.153 120u 1.194)
Rsource vsource vo 5

* LOAD
Iload vo 0 dc 10u pwl(0 10u 20u 10u 20.1u 2m)
