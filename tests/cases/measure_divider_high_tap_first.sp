Divider measurement case: 0.9 of the output at lvl low, 0.6 at lvl high, 400 kOhm

* SUPPLY, LEVEL SELECT AND FORCED OUTPUT
Vsupply vsrc 0 1.8
Vlvl lvl_src 0 0
Vforce vout 0 1.2

* DIVIDER
* lvl above half the supply picks the 0.6 tap
Rdivider vout 0 400k
Bfeedback fb 0 v=v(vout)*(v(lvl_src) > 0.9 ? 0.6 : 0.9)
