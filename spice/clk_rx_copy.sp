* Second bench clock receiver
.subckt clk_rx_copy inp inn outp outn vdd vss ib

* Each interpolator has its own receivers, because an axis that changes sign while it carries no cell
* still swaps its pair gates between the receiver's outputs, and the charge moved there displaced the
* other interpolator's clock by up to 8 ps at slow when both shared one receiver.

* tail mirrored from the first receiver's reference diode
Mtail tail ib vss vss nmos_slvt l=20n nfin=40 $ 400 uA, as in clk_rx

* input pair
Minp outn inp tail vss nmos_slvt l=20n nfin=24 $ as in clk_rx
Minn outp inn tail vss nmos_slvt l=20n nfin=24 $ matches Minp

* loads and edge capacitors
Rlp vdd outp {600*rscale}
Rln vdd outn {600*rscale}
Csp outp vss {50f*cscale}
Csn outn vss {50f*cscale}

* wire loads
Cw_tail tail vss {0.15f*cscale}
.ends clk_rx_copy
