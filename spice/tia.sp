* Differential shunt-feedback TIA
.subckt tia padp padn outp outn vdd vss ib

* photodiode bias
* Keep the coupling time constant near 11 ns so that PRBS7 runs droop by a few percent only.
Rbiasp padp vdd {2.2k*rscale}
Rbiasn padn vss {2.2k*rscale}

* coupling into the halves
Ccoupp padp gatep {5p*cscale}
Ccoupn padn gaten {5p*cscale}

* half driven from padp
* The PMOS is six times wider so that the trip point, which is also the output common mode,
* sits near 0.43 V at every corner and the first Cherry-Hooper tail keeps its headroom.
Mnp outp gatep vss vss nmos_slvt l=20n nfin=120 $ 2.4 mA per half at typ
Mpp outp gatep vdd vdd pmos_slvt l=20n nfin=720 $ trip point near 0.43 V
Rfp outp gatep {180*rscale}

* half driven from padn
Mnn outn gaten vss vss nmos_slvt l=20n nfin=120 $ 2.4 mA per half at typ
Mpn outn gaten vdd vdd pmos_slvt l=20n nfin=720 $ trip point near 0.43 V
Rfn outn gaten {180*rscale}

* bias line termination
* The inverters set their own current, so the bias line only ends in its diode.
Mbias ib ib vss vss nmos_slvt l=20n nfin=4 $ keeps v(ib) near 0.28 V at 20 uA

* wire loads
Cw_gatep gatep vss {0.15f*cscale}
Cw_gaten gaten vss {0.15f*cscale}
.ends tia
