Clamp measurement case: the pass current line is garbled, so the bench must fail

* PASS DEVICE AND LIMIT OUTPUTS
Vforce vout 0 0
Bpass 0 vout
Blimit_clamped limit_clamped 0 V=1.8
Blimit_free limit_free 0 V=0
