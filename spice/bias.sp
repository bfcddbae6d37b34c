* Bias current mirrors
.subckt bias iref vdd vss ib_tia ib_ch1 ib_ch2 ib_ch3 ib_s0 ib_s1 ib_s2 ib_s3 ib_se ib_rxi ib_rxq ib_pii ib_piq
+ ib_d90 ib_d180 ib_d270

* Every mirror device is a self-cascode pair, which needs about 0.1 V less headroom than a
* separately biased cascode. The narrow source-side device runs 40 to 80 mV below its vdssat
* (headroom bench), so the pair's output resistance is mostly the drain-side device's. The outputs have only 0.185 V at 0.635 V and
* V(ib) = 0.45 V.

* sink the reference
Mnrb nrb iref vss vss nmos_rvt l=20n nfin=10 $ rvt under slvt holds nrb near 0.2 V
Mnrt iref iref nrb vss nmos_slvt l=20n nfin=40 $ 4x wide, weak inversion
Cref iref vss {500f*cscale}

* turn it into the pmos gate
Mnmb nmb iref vss vss nmos_rvt l=20n nfin=10 $ copy of mnrb
Mnmt vbp iref nmb vss nmos_slvt l=20n nfin=40 $ copy of mnrt
Mprb prb vbp vdd vdd pmos_slvt l=20n nfin=10 $ prb about 0.1 V below vdd
Mprt vbp vbp prb vdd pmos_slvt l=20n nfin=40 $ 4x wide, saturates with 0.1 V
* Tie vbp to vdd so that a supply step moves the mirror gates with their sources.
Cvbp vdd vbp {500f*cscale}

* source the block currents
Mptiab ptia vbp vdd vdd pmos_slvt l=20n nfin=10 $ copy of mprb
Mptiat ib_tia vbp ptia vdd pmos_slvt l=20n nfin=40 $ copy of mprt
Mpch1b pch1 vbp vdd vdd pmos_slvt l=20n nfin=10 $ copy of mprb
Mpch1t ib_ch1 vbp pch1 vdd pmos_slvt l=20n nfin=40 $ copy of mprt
Mpch2b pch2 vbp vdd vdd pmos_slvt l=20n nfin=10 $ copy of mprb
Mpch2t ib_ch2 vbp pch2 vdd pmos_slvt l=20n nfin=40 $ copy of mprt
Mpch3b pch3 vbp vdd vdd pmos_slvt l=20n nfin=10 $ copy of mprb
Mpch3t ib_ch3 vbp pch3 vdd pmos_slvt l=20n nfin=40 $ copy of mprt
Mps0b ps0 vbp vdd vdd pmos_slvt l=20n nfin=10 $ copy of mprb
Mps0t ib_s0 vbp ps0 vdd pmos_slvt l=20n nfin=40 $ copy of mprt
Mps1b ps1 vbp vdd vdd pmos_slvt l=20n nfin=10 $ copy of mprb
Mps1t ib_s1 vbp ps1 vdd pmos_slvt l=20n nfin=40 $ copy of mprt
Mps2b ps2 vbp vdd vdd pmos_slvt l=20n nfin=10 $ copy of mprb
Mps2t ib_s2 vbp ps2 vdd pmos_slvt l=20n nfin=40 $ copy of mprt
Mps3b ps3 vbp vdd vdd pmos_slvt l=20n nfin=10 $ copy of mprb
Mps3t ib_s3 vbp ps3 vdd pmos_slvt l=20n nfin=40 $ copy of mprt
Mpseb pse vbp vdd vdd pmos_slvt l=20n nfin=10 $ copy of mprb
Mpset ib_se vbp pse vdd pmos_slvt l=20n nfin=40 $ copy of mprt
Mprxib prxi vbp vdd vdd pmos_slvt l=20n nfin=10 $ copy of mprb
Mprxit ib_rxi vbp prxi vdd pmos_slvt l=20n nfin=40 $ copy of mprt
Mprxqb prxq vbp vdd vdd pmos_slvt l=20n nfin=10 $ copy of mprb
Mprxqt ib_rxq vbp prxq vdd pmos_slvt l=20n nfin=40 $ copy of mprt
Mppiib ppii vbp vdd vdd pmos_slvt l=20n nfin=10 $ copy of mprb
Mppiit ib_pii vbp ppii vdd pmos_slvt l=20n nfin=40 $ copy of mprt
Mppiqb ppiq vbp vdd vdd pmos_slvt l=20n nfin=10 $ copy of mprb
Mppiqt ib_piq vbp ppiq vdd pmos_slvt l=20n nfin=40 $ copy of mprt
Mpd90b pd90 vbp vdd vdd pmos_slvt l=20n nfin=10 $ copy of mprb
Mpd90t ib_d90 vbp pd90 vdd pmos_slvt l=20n nfin=40 $ copy of mprt
Mpd180b pd180 vbp vdd vdd pmos_slvt l=20n nfin=10 $ copy of mprb
Mpd180t ib_d180 vbp pd180 vdd pmos_slvt l=20n nfin=40 $ copy of mprt
Mpd270b pd270 vbp vdd vdd pmos_slvt l=20n nfin=10 $ copy of mprb
Mpd270t ib_d270 vbp pd270 vdd pmos_slvt l=20n nfin=40 $ copy of mprt

* add wire loads
Cw_nrb nrb vss {0.15f*cscale}
Cw_nmb nmb vss {0.15f*cscale}
Cw_vbp vbp vss {0.15f*cscale}
Cw_prb prb vss {0.15f*cscale}
Cw_ptia ptia vss {0.15f*cscale}
Cw_pch1 pch1 vss {0.15f*cscale}
Cw_pch2 pch2 vss {0.15f*cscale}
Cw_pch3 pch3 vss {0.15f*cscale}
Cw_ps0 ps0 vss {0.15f*cscale}
Cw_ps1 ps1 vss {0.15f*cscale}
Cw_ps2 ps2 vss {0.15f*cscale}
Cw_ps3 ps3 vss {0.15f*cscale}
Cw_pse pse vss {0.15f*cscale}
Cw_prxi prxi vss {0.15f*cscale}
Cw_prxq prxq vss {0.15f*cscale}
Cw_ppii ppii vss {0.15f*cscale}
Cw_ppiq ppiq vss {0.15f*cscale}
Cw_pd90 pd90 vss {0.15f*cscale}
Cw_pd180 pd180 vss {0.15f*cscale}
Cw_pd270 pd270 vss {0.15f*cscale}
.ends bias
