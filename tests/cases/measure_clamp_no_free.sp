Clamp measurement case: the free copy's limit output is missing, so the bench must fail

* PASS DEVICE AND LIMIT OUTPUT
Vforce vout 0 0
Bpass 0 vout I=7m
Blimit_clamped limit_clamped 0 V=1.8
