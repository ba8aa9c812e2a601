Divider measurement case: the feedback line is garbled, so the bench must fail

* SUPPLY, LEVEL SELECT AND FORCED OUTPUT
Vsupply vsrc 0 1.8
Vlvl lvl_src 0 0
Vforce vout 0 1.2

* DIVIDER
Rdivider vout 0 600k
Bfeedback fb
