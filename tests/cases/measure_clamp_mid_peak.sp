Clamp measurement case: the clamp peaks at 7.44 mA at 0.6 V, 6 mA at both ends

* PASS DEVICE AND LIMIT OUTPUT
* free = 1 stands for the loop holding vout at 1.2 V
.param free=0
Vforce vout 0 {1.2*free}
Bpass 0 vout I=6m + 4m*v(vout)*(1.2 - v(vout))
Blimit level 0 V=(1 - {free})*(1.0 + (v(vout) - 0.6)*(v(vout) - 0.6)) + {free}*(0.3 - 0.5*(v(vout) - 0.6)*(v(vout) - 0.6))
Vlimit limit level 0
