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
Mbmcc vbc ib nbc vss nmos_slvt l=20n nfin=24 $ wide for a low gate drive, so that Mbmc keeps its vdssat at 0.635 V
Rpc vdd sc {2k*rscale}
Mpc vbc vbc sc vdd pmos_slvt l=20n nfin=10 $ sets vbc so that both source devices keep about 35 mV over vdssat at 0.635 V
Cvbc vdd vbc {10p*cscale}

* photodiode source into padp
* The gate follows padp through the divider and is held to vdd by Csp above a few hundred Hz, so the
* source carries the mean photocurrent and stays a cascoded current source in the signal band. The
* stack then takes 1.14 times Mspb's gate drive, about 0.30 V at slow and 0.37 V at fast. An rvt
* device has a large gate drive at a low vdssat, so that the stack tracks the pads' levels over the
* corners and the photodiode keeps 0.11 V.
Mspc padp vbc xsp vdd pmos_slvt l=20n nfin=384 $ cascode, 0.2 uA per fin for a low vdssat
Mspb xsp gsp vdd vdd pmos_rvt l=20n nfin=192 $ 0.45 uA per fin, weak inversion for a low vdssat
Rsp1 padp gsp {20meg*rscale}
Rsp2 gsp vdd {140meg*rscale}
Csp gsp vdd {25p*cscale} $ modulus margin of 0.92 at slow, the source's weak-inversion gm is high

* photodiode sink from padn
* The sink carries the photocurrent and the supply copy's current. Its cascode takes its gate from the
* bias line through a low-pass, because the bias block's output current follows the die supply, and
* the ripple on v(ib) moved xkn and so the sink's current in padn alone: -40 dB from the die supply to
* the slicer input near 10 MHz at slow without mismatch, -58 dB with the filter.
Rkg ib gknc {1meg*rscale} $ with Ckg, a corner near 80 kHz; the gate draws only leakage
Ckg gknc vss {2p*cscale}
Mknc padn gknc xkn vss nmos_slvt l=20n nfin=80 $ cascode, sized to share the sink's headroom with Mkn
Mkn xkn gkn vss vss nmos_slvt l=20n nfin=64 $ padn near 0.25 V at twice the mean photocurrent
Rkn1 padn gkn {20meg*rscale}
Ckn gkn vss {4p*cscale}

* supply balance of the pads
* The source's ripple current, about 4 to 5 uA a volt, reaches padp through its cascode. A copy of the
* source feeds the same into padn from the same gates, so that the pads carry it in common mode at
* every corner. Rdrop takes the photodiode's reverse bias off the copy's cascode, so that Mcpc sees
* the same vds as Mspc. Cdrop shorts Rdrop above a few hundred MHz, where it would turn the cascode's
* capacitive current into a real one.
Mcpc ycp vbc xcp vdd pmos_slvt l=20n nfin=384 $ copy of Mspc
Mcpb xcp gsp vdd vdd pmos_rvt l=20n nfin=192 $ copy of Mspb
Rdrop ycp padn {1.2k*rscale}
Cdrop ycp padn {600f*cscale}

* capacitance and sink balance
* Mdkp gives padp the capacitance of the sink's cascode. The sink's output conductance, 20 to 40 uS,
* turns the pads' common-mode ripple into a current in padn alone, so Rbal puts about 30 uS on padp
* above about 200 kHz. The bias block's ripple moves the pads' common mode down to a few hundred kHz,
* where a 2 pF Cbal left the TIA's own conversion at -64.9 dB (seed 9, 430 kHz) against its -69 dB share.
Mdkp padp vss vss vss nmos_slvt l=20n nfin=80 $ off copy of Mknc
Rbal padp xbal {29k*rscale}
Cbal xbal vss {30p*cscale} $ with Rbal, a corner near 180 kHz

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
Cw_gknc gknc vss {0.15f*cscale}
Cw_xcp xcp vss {0.15f*cscale}
Cw_ycp ycp vss {0.15f*cscale}
Cw_xbal xbal vss {0.15f*cscale}
Cw_gkn gkn vss {0.15f*cscale}
Cw_nrm nrm vss {0.15f*cscale}
Cw_vrep vrep vss {0.15f*cscale}
Cw_cms cms vss {0.15f*cscale}
Cw_tc tc vss {0.15f*cscale}
Cw_oa oa vss {0.15f*cscale}
Cw_gl gl vss {0.15f*cscale}
Cw_sl sl vss {0.15f*cscale}
.ends tia
