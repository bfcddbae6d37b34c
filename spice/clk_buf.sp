* CML to CMOS clock buffer
.subckt clk_buf inp inn clk clkb vdd vss

* Couple each side onto a self-biased inverter. The coupling settles in about 2 ns (60 kohm with 30 fF),
* so start the clocks from their common mode or discard the first 5 ns.
Ccp inp ap {30f*cscale}
Ccn inn an {30f*cscale}
Rfp xp ap {60k*rscale}
Rfn xn an {60k*rscale}
Mx1pn xp ap vss vss nmos_slvt l=20n nfin=2 $ gain stage at its own trip point
Mx1pp xp ap vdd vdd pmos_slvt l=20n nfin=2 $ balances Mx1pn
Mx1nn xn an vss vss nmos_slvt l=20n nfin=2 $ mirror of the p side
Mx1np xn an vdd vdd pmos_slvt l=20n nfin=2 $ balances Mx1nn

* restore full swing
Mx2pn yp xp vss vss nmos_slvt l=20n nfin=2 $ second gain stage
Mx2pp yp xp vdd vdd pmos_slvt l=20n nfin=2 $ balances Mx2pn
Mx2nn yn xn vss vss nmos_slvt l=20n nfin=2 $ mirror of the p side
Mx2np yn xn vdd vdd pmos_slvt l=20n nfin=2 $ balances Mx2nn
Mx3pn zp yp vss vss nmos_slvt l=20n nfin=4 $ sharpens the edge before the driver
Mx3pp zp yp vdd vdd pmos_slvt l=20n nfin=4 $ balances Mx3pn
Mx3nn zn yn vss vss nmos_slvt l=20n nfin=4 $ mirror of the p side
Mx3np zn yn vdd vdd pmos_slvt l=20n nfin=4 $ balances Mx3nn

* Drive clk from the inp side and clkb from the inn side, so each rising edge comes from its own crossing.
Mdcn clk zp vss vss nmos_slvt l=20n nfin=12 $ 12 fins for a 10 ps edge into 6 fF at slow
Mdcp clk zp vdd vdd pmos_slvt l=20n nfin=12 $ balances Mdcn
Mdbn clkb zn vss vss nmos_slvt l=20n nfin=12 $ mirror of the clk driver
Mdbp clkb zn vdd vdd pmos_slvt l=20n nfin=12 $ balances Mdbn

* wire loads
Cw_ap ap vss {0.15f*cscale}
Cw_an an vss {0.15f*cscale}
Cw_xp xp vss {0.15f*cscale}
Cw_xn xn vss {0.15f*cscale}
Cw_yp yp vss {0.15f*cscale}
Cw_yn yn vss {0.15f*cscale}
Cw_zp zp vss {0.15f*cscale}
Cw_zn zn vss {0.15f*cscale}
.ends clk_buf
