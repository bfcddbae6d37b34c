* Cherry-Hooper gain stage
.subckt ch_stage inp inn outp outn vdd vss ib

* bias reference
* Rref adds a current that follows (vdd - v(ib))/R to the 20 uA of the bias line. The load drops
* then follow the supply and cancel rscale, which holds the output common mode between 0.40 and 0.50 V.
Rref vdd ib {5.2k*rscale}
Mref ib ib vss vss nmos_slvt l=20n nfin=20 $ about 100 uA at 5 uA per fin
Mtaila taila ib vss vss nmos_slvt l=20n nfin=160 $ 0.8 mA, eight times the reference
Mtailb tailb ib vss vss nmos_slvt l=20n nfin=240 $ 1.2 mA, twelve times the reference

* transconductance stage
M1 midn inp taila vss nmos_slvt l=20n nfin=80 $ 5 uA per fin leaves about 0.19 V on the tail
M2 midp inn taila vss nmos_slvt l=20n nfin=80 $ 5 uA per fin leaves about 0.19 V on the tail
R1p midp vdd {600*rscale}
R1n midn vdd {600*rscale}

* active inductors
Maip vdd gatep midp vss nmos_slvt l=20n nfin=16 $ about 30 uA, light peaking only
Rgp gatep vdd {10k*rscale}
Main vdd gaten midn vss nmos_slvt l=20n nfin=16 $ about 30 uA, light peaking only
Rgn gaten vdd {10k*rscale}

* transimpedance stage
M3 outn midp tailb vss nmos_slvt l=20n nfin=120 $ same density as the input pair
M4 outp midn tailb vss nmos_slvt l=20n nfin=120 $ same density as the input pair
R2p outp vdd {420*rscale}
R2n outn vdd {420*rscale}
Rfp outp midn {1600*rscale}
Rfn outn midp {1600*rscale}

* wire loads
Cw_taila taila vss {0.15f*cscale*chwire}
Cw_tailb tailb vss {0.15f*cscale*chwire}
Cw_midp midp vss {0.15f*cscale*chwire}
Cw_midn midn vss {0.15f*cscale*chwire}
Cw_gatep gatep vss {0.15f*cscale*chwire}
Cw_gaten gaten vss {0.15f*cscale*chwire}
.ends ch_stage
