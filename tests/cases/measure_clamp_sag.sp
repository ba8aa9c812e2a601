Clamp measurement case: the clamp sags from 7.5 mA at 0 V to 6 mA at 1.2 V, limits drift up

* PASS DEVICE AND LIMIT OUTPUT
* free = 1 stands for the loop holding vout at 1.2 V
.param free=0
Vforce vout 0 {1.2*free}
Bpass 0 vout I=7.5m - 1.25m*v(vout)
Blimit level 0 V=(1 - {free})*(1.8 - 0.1*v(vout)) + {free}*(0.01 + 0.02*v(vout))
Vlimit limit level 0
