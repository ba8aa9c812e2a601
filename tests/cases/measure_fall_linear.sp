Fall measurement case: a linear fall from 1.2 V to a resting level of 1.012 V

* From 100 us to 17.1 ms, so 1.022 V is reached 16.0957 ms after the edge
Vout vout 0 pwl(0 1.2 100u 1.2 17.1m 1.012 24m 1.012)
