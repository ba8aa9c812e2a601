Clamp measurement case: vout stays forced when free is set, so the loop never holds it and the bench must fail

* PASS DEVICE AND LIMIT OUTPUT
.param free=0
Vforce vout 0 0
Bpass 0 vout I=7m
Blimit level 0 V=1.8 - 1.5*v(vout)
Vlimit limit level 0
