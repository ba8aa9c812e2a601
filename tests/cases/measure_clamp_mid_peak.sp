Clamp measurement case: the clamp peaks at 7.44 mA at 0.6 V, 6 mA at both ends

* PASS DEVICE AND LIMIT OUTPUTS
Vforce vout 0 0
Bpass 0 vout I=6m + 4m*v(vout)*(1.2 - v(vout))
Blimit_clamped limit_clamped 0 V=1.0 + (v(vout) - 0.6)*(v(vout) - 0.6)
Blimit_free limit_free 0 V=0.3 - (v(vout) - 0.6)*(v(vout) - 0.6)
