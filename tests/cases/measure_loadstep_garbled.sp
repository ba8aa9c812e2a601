Load step measurement case: the output source's line has lost its pwl keyword, so the bench must fail

* OUTPUT
Vsource vsource 0 dc 1.2 (0 1.0 5u 1.1 10u 1.202 20u 1.202 21u 1.153 120u 1.194)
Rsource vsource vout 5

* LOAD
Iload vout 0 dc 10u pwl(0 10u 20u 10u 20.1u 2m)
