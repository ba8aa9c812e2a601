Clamp measurement case: the pass current line is garbled, so the bench must fail

* PASS DEVICE AND LIMIT OUTPUT
* free = 1 stands for the loop holding vout at 1.2 V
.param free=0
Vforce vout 0 {1.2*free}
Bpass 0 vout
Blimit level 0 V=(1 - {free})*1.8
Vlimit limit level 0
