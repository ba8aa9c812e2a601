Clamp measurement case: the clamp sags from 7.5 mA at 0 V to 6 mA at 1.2 V, limits drift up

* PASS DEVICE AND LIMIT OUTPUTS
Vforce vout 0 0
Bpass 0 vout I=7.5m - 1.25m*v(vout)
Blimit_clamped limit_clamped 0 V=1.8 - 0.1*v(vout)
Blimit_free limit_free 0 V=0.01 + 0.02*v(vout)
