Fall measurement case: the output never falls, so the bench must fail

Vout vout 0 1.2
