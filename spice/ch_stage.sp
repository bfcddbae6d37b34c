* Cherry-Hooper gain stage
.subckt ch_stage inp inn outp outn vdd vss ib feed=1 tail=280 load=420 feedback=1800 pair=80

* feed-forward gate reference and start-up
* The bias line ends in two stacked diodes, whose 0.44 to 0.46 V over the corners stands on vss and
* sets the feed-forward gates. At 10 fins they leave the bias block's output 0.22 V at slow.
Mcm2 ib ib ncm1 vss nmos_slvt l=20n nfin=10 $ 2 uA per fin
Mcm1 ncm1 ncm1 vss vss nmos_slvt l=20n nfin=10 $ 2 uA per fin
Ccm ib vss {1p*cscale}
Mstart vbp ncm1 ng vss nmos_rvt l=20n nfin=1 $ off once ng rises

* constant-gm reference
* Mr1 and Mr2 run in weak inversion, so the current is PTAT over Rs and Rb in series and every gm
* that copies it follows 1/(Rs + Rb), which makes the gain a ratio of resistors. Mr2 takes its gate
* from Mr1's drain, which sits under Mr1's gate by the drop on Rb, about 1/gm of Mr1. A change of the
* loop current then hardly moves vbn, so the loop gain is near zero instead of 0.35 of positive
* feedback. Rx lifts Mrc's gate above ng, which holds Mr2's drain 0.13 to 0.21 V above its source
* over the corners.
Mr1 vbn ng vss vss nmos_slvt l=20n nfin=16 $ 0.6 uA per fin
Mrc vbp dr1 dr2 vss nmos_slvt l=20n nfin=128 $ holds the Mr2 drain low
Mr2 dr2 vbn sr vss nmos_slvt l=20n nfin=384 $ 24 times Mr1, which keeps the current's spread over the corners with Mr1's drain lowered by Rb
Rs sr vss {6.1k*rscale} $ 9.6 kOhm with Rb, the former current within 0.06% at every corner
Rb ng vbn {3.5k*rscale} $ about 1/gm of Mr1, which cancels the loop gain
Cn vbn vss {200f*cscale} $ shunts the return through Mr2's gate-source capacitance, 0.87 of the gate signal at 100 GHz without it
Mr3 p3 vbp vdd vdd pmos_slvt l=20n nfin=8 $ self-cascoded diode
Mr3t vbp vbp p3 vdd pmos_slvt l=20n nfin=64 $ 8x wide
Mr4 p4 vbp vdd vdd pmos_slvt l=20n nfin=8 $ copy of mr3
Mr4t dr1 vbp p4 vdd pmos_slvt l=20n nfin=64 $ copy of mr3t
Rx dr1 ng {16.5k*rscale} $ 20 kOhm with Rb, as before from dr1 to vbn

* tail reference
Mr5 p5 vbp vdd vdd pmos_slvt l=20n nfin=32 $ four times mr3, which halves the tail reference's mismatch
Mr5t dt vbp p5 vdd pmos_slvt l=20n nfin=256 $ four times mr3t
Rxt dt vbt {1.25k*rscale} $ a quarter of 5 kOhm for four times the current
Mr6 n6 vbt vss vss nmos_slvt l=20n nfin=16 $ 2.5 uA per fin, as the tails, four times wide with mr5
Mr6t vbt vbt n6 vss nmos_slvt l=20n nfin=32 $ self-cascode as the tails
Cvbt vbt vss {1p*cscale}

* tail gate filter
* The tail gates take vbt through a low-pass at about 0.7 MHz, so the ripple that the pmos copy
* passes to vbt stays off the tails in the supply band and their gates sit on vss.
Rbtf vbt vbtf {100k*rscale} $ with Cbtf, a corner near 0.7 MHz, far below the 10 MHz band edge
Cbtf vbtf vss {2p*cscale} $ 2 pF lets Rbtf stay at 100 kOhm for that corner

* tails
* The tails run at 2.4 uA per fin, half the density of a 140-fin stack, which nearly halves the
* slope of their current against the drain voltage at the slow corner (1.6 instead of 2.9 A/A per
* volt at 0.15 V). The first tail's stack is still short of saturation there (its drain-side device
* 5 to 25 mV under vdssat at a 0.635 V die, headroom bench), and its drain follows the input common mode.
Mtaila na vbtf vss vss nmos_slvt l=20n nfin={tail} $ 17.5 times the reference, 0.66 mA at typ
Mtailat taila vbtf na vss nmos_slvt l=20n nfin={2*tail} $ self-cascode against the input common mode
Mtailb nb vbtf vss vss nmos_slvt l=20n nfin=340 $ 21 times the reference, 0.8 mA at typ
Mtailbt tailb vbtf nb vss nmos_slvt l=20n nfin=680 $ self-cascode against the mid common mode

* output common mode
* The outputs carry no common-mode loop and sit at vdd less the loads' drop, so they follow the die
* supply at every frequency, as the tail nodes then do. A loop that held them against vss turned the
* supply into a differential current below a few MHz through its bleeds' threshold mismatch. The
* PTAT tails drop the most at the hot slow corner, where the outputs sit lowest.

* supply feed-forward into the first tail
* Mfeed adds a current that rises with vdd and so takes back the rise of the tail current, which the
* pair's offset would turn into a differential output. Its gate takes the bias line's diode voltage,
* which stands on vss, so the whole supply ripple reaches its source at every frequency down to DC.
* Cfg holds the gate against the line's own ripple above about 150 kHz. The current rises from slow
* to fast, about 26, 33 and 46 uA in the first stage, since vdd rises and the threshold falls.
Rfg gff ib {1meg*rscale}
Cfg gff vss {1p*cscale}
Mfeed taila gff vdd vdd pmos_slvt l=20n nfin={feed} $ 2.2 uA per fin at slow, one fin where a stage takes none

* supply feed-forward into the second tail
* The second tail's node follows the mid common mode and so the supply, nearly in phase up to 6 GHz,
* and the first pair's amplified offset turns its current into a differential output. Mfeedb takes
* back that rise from the same held gate as Mfeed.
Mfeedb tailb gff vdd vdd pmos_slvt l=20n nfin=24 $ 52 uA at slow, matches the second tail's slope against its node there

* transconductance stage
M1 midn inp taila vss nmos_slvt l=20n nfin={pair} $ about 4 uA per fin at 80 fins, 1 uA per fin at 320 for half the offset sigma and a higher tail node
M2 midp inn taila vss nmos_slvt l=20n nfin={pair} $ about 4 uA per fin at 80 fins, 1 uA per fin at 320 for half the offset sigma and a higher tail node
R1p midp vdd {600*rscale}
R1n midn vdd {600*rscale}

* active inductors
* Kept small because their current follows the drop on R1 exponentially: wider copies cost 1 to
* 3 dB of gain at the hot slow corner.
Maip vdd gatep midp vss nmos_slvt l=20n nfin=2 $ light peaking only
Rgp gatep vdd {10k*rscale}
Main vdd gaten midn vss nmos_slvt l=20n nfin=2 $ light peaking only
Rgn gaten vdd {10k*rscale}

* transimpedance stage
M3 outn midp tailb vss nmos_slvt l=20n nfin=120 $ about 3.4 uA per fin
M4 outp midn tailb vss nmos_slvt l=20n nfin=120 $ about 3.4 uA per fin
R2p outp vdd {load*rscale}
R2n outn vdd {load*rscale}
Rfp outp midn {feedback*rscale}
Rfn outn midp {feedback*rscale}

* wire loads
Cw_taila taila vss {0.15f*cscale*chwire}
Cw_tailb tailb vss {0.15f*cscale*chwire}
Cw_midp midp vss {0.15f*cscale*chwire}
Cw_midn midn vss {0.15f*cscale*chwire}
Cw_gatep gatep vss {0.15f*cscale*chwire}
Cw_gaten gaten vss {0.15f*cscale*chwire}
Cw_na na vss {0.15f*cscale*chwire}
Cw_nb nb vss {0.15f*cscale*chwire}
Cw_ncm1 ncm1 vss {0.15f*cscale*chwire}
Cw_vbn vbn vss {0.15f*cscale*chwire}
Cw_ng ng vss {0.15f*cscale*chwire}
Cw_vbp vbp vss {0.15f*cscale*chwire}
Cw_dr1 dr1 vss {0.15f*cscale*chwire}
Cw_dr2 dr2 vss {0.15f*cscale*chwire}
Cw_sr sr vss {0.15f*cscale*chwire}
Cw_p3 p3 vss {0.15f*cscale*chwire}
Cw_p4 p4 vss {0.15f*cscale*chwire}
Cw_p5 p5 vss {0.15f*cscale*chwire}
Cw_dt dt vss {0.15f*cscale*chwire}
Cw_vbt vbt vss {0.15f*cscale*chwire}
Cw_vbtf vbtf vss {0.15f*cscale*chwire}
Cw_n6 n6 vss {0.15f*cscale*chwire}
.ends ch_stage
