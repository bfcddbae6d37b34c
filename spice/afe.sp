* Optical front end
.subckt afe padp padn outp outn vdd vss ib_tia ib_ch1 ib_ch2 ib_ch3

* pads
Xpadp padp vss pad
Xpadn padn vss pad

* transimpedance amplifier
Xtia padp padn tiap tian vdd vss ib_tia tia

* gain stages
* The first stage and the second stage's transimpedance half keep their former sizes, so the TIA's
* and those stages' loops see the same loads. The second stage's input pair is four times wide, in weak
* inversion, so its gm follows the tail current. The third stage takes 1.6 times the current on loads
* cut to match, and its rf sets the chain's gain.
Xch1 tiap tian ch1p ch1n vdd vss ib_ch1 ch_stage feed=40
Xch2 ch1p ch1n ch2p ch2n vdd vss ib_ch2 ch_stage tail=256 pair=320
Xch3 ch2p ch2n outp outn vdd vss ib_ch3 ch_stage tail=448 tailb=544 pair=480 tipair=720 r1=375 r2=262 rf=361

* pad routes
Cr_padp padp vss {1f*cscale}
Cr_padn padn vss {1f*cscale}

* gain-stage routes
Cr_tiap tiap vss {1f*cscale*chwire}
Cr_tian tian vss {1f*cscale*chwire}
Cr_ch1p ch1p vss {1f*cscale*chwire}
Cr_ch1n ch1n vss {1f*cscale*chwire}
Cr_ch2p ch2p vss {1f*cscale*chwire}
Cr_ch2n ch2n vss {1f*cscale*chwire}
Cr_outp outp vss {1f*cscale*chwire}
Cr_outn outn vss {1f*cscale*chwire}
.ends afe
