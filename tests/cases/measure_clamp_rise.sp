Clamp measurement case: the clamp rises from 5.6 mA at 0 V to 7.9 mA at 1.2 V, limits drift down

* PASS DEVICE AND LIMIT OUTPUTS
Vforce vout 0 0
Bpass 0 vout I=5.6m + 2.3m/1.2*v(vout)
Blimit_clamped limit_clamped 0 V=1.5 + 0.2*v(vout)
Blimit_free limit_free 0 V=0.05 - 0.03*v(vout)
