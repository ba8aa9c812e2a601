Clamp measurement case: the clamp rises from 5.6 mA at 0 V to 7.9 mA at 1.2 V, limits drift down

* PASS DEVICE AND LIMIT OUTPUT
* free = 1 stands for the loop holding vout at 1.2 V
.param free=0
Vforce vout 0 {1.2*free}
Bpass 0 vout I=5.6m + 2.3m/1.2*v(vout)
Blimit level 0 V=(1 - {free})*(1.5 + 0.2*v(vout)) + {free}*(0.05 - 0.03*v(vout))
Vlimit limit level 0
