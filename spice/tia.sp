* Differential shunt-feedback TIA
.subckt tia padp padn outp outn vdd vss ib

* bias line termination
* Rib lifts the bias line above the diode, so that v(ib) can serve as the sink cascode gate.
Rib ib nb {3k*rscale}
Mbias nb nb vss vss nmos_slvt l=20n nfin=4 $ 5 uA per fin
Cib ib vss {1p*cscale}

* cascode gate of the photodiode source
* The sink is cascoded and Cvbc is 10 pF, so that vbc keeps about -50 dB of the ripple at 10 MHz.
* With a plain sink and 1 pF, vbc kept 8% of the ripple, which reached padp through the source.
Mbmc nbc nb vss vss nmos_slvt l=20n nfin=4 $ 20 uA, copy of the bias line
Mbmcc vbc ib nbc vss nmos_slvt l=20n nfin=8 $ cascode on the bias line
Rpc vdd sc {4k*rscale}
Mpc vbc vbc sc vdd pmos_slvt l=20n nfin=4 $ splits the 0.25 V left at 0.635 V between the two source devices
Cvbc vdd vbc {10p*cscale}

* photodiode source into padp
* The gate follows padp through 20 Mohm and is held to vdd by Csp above about 1 kHz, so the
* source carries the mean photocurrent and stays a cascoded current source in the signal band.
Mspc padp vbc xsp vdd pmos_slvt l=20n nfin=48 $ cascode, 2 uA per fin at the mean photocurrent
Mspb xsp gsp vdd vdd pmos_slvt l=20n nfin=48 $ weak inversion keeps the stack within 0.3 V
Rsp1 padp gsp {20meg*rscale}
Rsp2 gsp vdd {60meg*rscale}
Csp gsp vdd {8p*cscale} $ 4 pF left a modulus margin of 0.75 at cold fast with high R and C

* photodiode sink from padn
Mknc padn ib xkn vss nmos_slvt l=20n nfin=48 $ cascode
Mkn xkn gkn vss vss nmos_slvt l=20n nfin=32 $ padn near 0.25 V at the mean photocurrent
Rkn1 padn gkn {20meg*rscale}
Ckn gkn vss {4p*cscale}

* capacitance balance
* Each pad carries an off copy of the other pad's cascode, so that the supply ripple that the
* TIA inputs carry in common mode meets the same capacitance on both pads.
Mdkp padp vss vss vss nmos_slvt l=20n nfin=48 $ off copy of Mknc
Mdsn padn vdd vdd vdd pmos_slvt l=20n nfin=48 $ off copy of Mspc

* supply balance of the pads
* The photodiode source and sink carry different supply ripple currents, which the TIA would amplify
* as signal. Rcancel feeds ripple into padn, so the pads carry it mostly in common mode. The sink
* takes its 14 to 22 uA of DC, and its noise adds under 0.01 uA rms to the input noise.
Rcancel padn vdd {25k*rscale}

* differential termination
* Rterm damps the slow loops against the coupling capacitors and draws no supply current.
Rterm padp padn {100k*rscale}

* coupling into the halves
Ccoupp padp gatep {5p*cscale}
Ccoupn padn gaten {5p*cscale}

* half driven from padp
* The PMOS is six times wider so that the trip point, which is also the output common mode,
* sits near 0.43 V at every corner, as the first Cherry-Hooper tail needs. At slow that tail is still
* short of saturation.
Mnp outp gatep vss vss nmos_slvt l=20n nfin=120 $ 2.4 mA per half at typ
Mpp outp gatep vdd vdd pmos_slvt l=20n nfin=720 $ trip point near 0.43 V
Rfp outp gatep {130*rscale}

* half driven from padn
Mnn outn gaten vss vss nmos_slvt l=20n nfin=120 $ 2.4 mA per half at typ
Mpn outn gaten vdd vdd pmos_slvt l=20n nfin=720 $ trip point near 0.43 V
Rfn outn gaten {130*rscale}

* wire loads
Cw_gatep gatep vss {0.15f*cscale}
Cw_gaten gaten vss {0.15f*cscale}
Cw_nb nb vss {0.15f*cscale}
Cw_vbc vbc vss {0.15f*cscale}
Cw_nbc nbc vss {0.15f*cscale}
Cw_sc sc vss {0.15f*cscale}
Cw_xsp xsp vss {0.15f*cscale}
Cw_gsp gsp vss {0.15f*cscale}
Cw_xkn xkn vss {0.15f*cscale}
Cw_gkn gkn vss {0.15f*cscale}
.ends tia
