* On-die decoupling
.subckt decap vdd vss

* damped bulk
* The bulk sits in series with about sqrt(L/C) of the 1 nH package loop, which holds the
* board-to-die gain below 1.5 at the 500 MHz package resonance. Alone, 100 pF gives a Q near 16.
Cbulk vdd mid {94p*cscale}
Rbulk mid vss {3.3*rscale}

* undamped local charge
* Keep a few pF without series resistance for the clock buffer edges. More than about 10 pF
* brings the peak gain back above 1.5 at fast.
Clocal vdd vss {6p*cscale}

* wire loads
Cw_mid mid vss {0.15f*cscale}
.ends decap
