Level measurement case: no output node, so the bench must fail

Vsupply vin 0 1.8
Iload vin 0 2m
Vready ready 0 1.8
