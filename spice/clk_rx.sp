* Bench clock receiver
.subckt clk_rx inp inn outp outn vdd vss ib

* bias mirror
Mref ib ib vss vss nmos_slvt l=20n nfin=2 $ 10 uA per fin keeps V(ib) below 0.37 V at every corner
Mtail tail ib vss vss nmos_slvt l=20n nfin=40 $ 400 uA tail, 20 times the reference

* input pair
Minp outn inp tail vss nmos_slvt l=20n nfin=24 $ full steering at 200 mV per side, source above 0.15 V
Minn outp inn tail vss nmos_slvt l=20n nfin=24 $ matches Minp

* loads
Rlp vdd outp {600*rscale}
Rln vdd outn {600*rscale}

* Slow the output edges to about 40 ps, because slewed clocks interpolate far more linearly than square ones.
Csp outp vss {50f*cscale}
Csn outn vss {50f*cscale}

* wire loads
Cw_tail tail vss {0.15f*cscale}
.ends clk_rx
