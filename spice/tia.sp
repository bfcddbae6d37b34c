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
* Rpc at 2 kohm sets vbc high enough that Mspc stays in saturation and Mspb runs in triode. With 4 kohm
* the source's ripple current moved with the bias line's offsets, and the bias line's 4-fin devices
* alone gave -68 dB at 6 GHz on the worst seeds.
Mbmc nbc nb vss vss nmos_slvt l=20n nfin=4 $ 20 uA, copy of the bias line
Mbmcc vbc ib nbc vss nmos_slvt l=20n nfin=8 $ cascode on the bias line
Rpc vdd sc {2k*rscale}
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
* TIA inputs carry in common mode meets the same capacitance on both pads. Mdsn's fin count sets the
* balance at 6 GHz together with Rcancel.
Mdkp padp vss vss vss nmos_slvt l=20n nfin=48 $ off copy of Mknc
Mdsn padn vdd vdd vdd pmos_slvt l=20n nfin=44 $ off copy of Mspc, sized for the balance at 6 GHz

* supply balance of the pads
* The halves hold the pads nearly still, so the source's cascode passes about a tenth of the ripple to
* Mspb's drain, which feeds roughly 8 uA a volt into padp. Rcancel feeds the same into padn, so the
* pads carry it in common mode. The sink takes its 8 to 13 uA of DC.
Rcancel padn vdd {45.7k*rscale}

* differential termination
* Rterm damps the slow loops against the coupling capacitors and draws no supply current.
Rterm padp padn {100k*rscale}

* coupling into the halves
Ccoupp padp gatep {5p*cscale}
Ccoupn padn gaten {5p*cscale}

* common-mode reference
* The replica is an sram-flavour device at the halves' current density, so the output common mode is
* its gate voltage, 0.40 to 0.42 V over the corners, and each half draws 1.6 mA at every corner. Crep
* holds vrep to vss above about 3 MHz, because the pmos copy that feeds it carries the supply ripple.
Mrm nrm nb vss vss nmos_slvt l=20n nfin=2 $ 10 uA, copy of the bias line
Mrp nrm nrm vdd vdd pmos_slvt l=20n nfin=4 $ mirror
Mrq vrep nrm vdd vdd pmos_slvt l=20n nfin=4 $ 10 uA into the replica
Mrep vrep vrep vss vss nmos_sram l=20n nfin=10 $ 1 uA per fin, as the halves
Crep vrep vss {10p*cscale}

* common-mode loop
* The loop sets the loads' gate so that the mean of the outputs equals vrep. Cgl holds that gate to the
* load rail where the loop runs out of gain, so the loads stay current sources against their supply.
Rcp outp cms {5k*rscale}
Rcn outn cms {5k*rscale}
Mtc tc nb vss vss nmos_slvt l=20n nfin=40 $ 200 uA
Mca oa cms tc vss nmos_slvt l=20n nfin=50 $ sense side, 2 uA per fin
Mcb gl vrep tc vss nmos_slvt l=20n nfin=50 $ reference side, 2 uA per fin
Mpa oa oa vdd vdd pmos_slvt l=20n nfin=192 $ wide for a low vdssat, gl sits 0.13 V under vdd at 0.635 V
Mpb gl oa vdd vdd pmos_slvt l=20n nfin=192 $ wide for a low vdssat, gl sits 0.13 V under vdd at 0.635 V
Cgl gl sl {4p*cscale}

* load rail
* Each load turns its own threshold offset and the ripple across it into a differential current, which
* the TIA's output impedance, three times higher at 6 GHz, turns into about -60 dB. Rsl and Csl take
* the ripple off the loads above about 600 MHz. The 22 mV drop leaves the loads 109 mV above vdssat at 0.635 V.
Rsl vdd sl {6*rscale}
Csl sl vss {33p*cscale}

* half driven from padp
* The sram flavour runs in weak inversion at the 0.40 V common mode, with nearly four times the
* transconductance per ampere of an slvt device there.
Mnp outp gatep vss vss nmos_sram l=20n nfin=1400 $ 1.1 uA per fin, 29 mS at slow
Mlp outp gl sl sl pmos_slvt l=20n nfin=6000 $ load, 0.27 uA per fin, wide for a small threshold offset
Rfp outp gatep {130*rscale}

* half driven from padn
Mnn outn gaten vss vss nmos_sram l=20n nfin=1400 $ 1.1 uA per fin, 29 mS at slow
Mln outn gl sl sl pmos_slvt l=20n nfin=6000 $ load, 0.27 uA per fin, wide for a small threshold offset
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
Cw_nrm nrm vss {0.15f*cscale}
Cw_vrep vrep vss {0.15f*cscale}
Cw_cms cms vss {0.15f*cscale}
Cw_tc tc vss {0.15f*cscale}
Cw_oa oa vss {0.15f*cscale}
Cw_gl gl vss {0.15f*cscale}
Cw_sl sl vss {0.15f*cscale}
.ends tia
