Divider measurement case: 0.6 of the output at lvl low, 0.9 at lvl high, 600 kOhm

* SUPPLY, LEVEL SELECT AND FORCED OUTPUT
Vsupply vsrc 0 1.8
Vlvl lvl_src 0 0
Vforce vout 0 1.2

* DIVIDER
* lvl above half the supply picks the 0.9 tap
Rdivider vout 0 600k
Bfeedback fb 0 v=v(vout)*(v(lvl_src) > 0.9 ? 0.9 : 0.6)
