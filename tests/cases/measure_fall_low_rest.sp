Fall measurement case: a faster fall to a lower resting level of 1.005 V

* From 100 us to 10.1 ms, so 1.015 V is reached 9.4872 ms after the edge
Vout vout 0 pwl(0 1.2 100u 1.2 10.1m 1.005 24m 1.005)
