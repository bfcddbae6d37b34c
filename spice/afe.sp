* Optical front end
.subckt afe padp padn outp outn vdd vss ib_tia ib_ch1 ib_ch2 ib_ch3

* pads
Xpadp padp vss pad
Xpadn padn vss pad

* transimpedance amplifier
Xtia padp padn tiap tian vdd vss ib_tia tia

* gain stages
* Only the first stage takes the supply feed-forward into its first tail, because the later ones see
* its ripple after the first stage's gain. The second stage's smaller first tail pays for the
* feed-forward's share of the power budget. The first two stages' lighter loads hold their outputs
* about 50 mV above the third's, so that the next stage's first tail sits closer to saturation. The
* input pairs narrow along the chain, because a wide pair in weak inversion lowers the supply
* conversion but also the input range, and the swing grows stage by stage.
Xch1 tiap tian ch1p ch1n vdd vss ib_ch1 ch_stage feed=12 load=300 feedback=1100 pair=320 $ 26 uA of feed-forward at slow for the first tail's smaller slope at its wider pair's higher node
Xch2 ch1p ch1n ch2p ch2n vdd vss ib_ch2 ch_stage tail=256 load=300 feedback=1400 pair=160 $ twice the width, rf raised for the gain; outputs at 0.51 V at slow
Xch3 ch2p ch2n outp outn vdd vss ib_ch3 ch_stage pair=80 feedback=1800 $ the narrow pair keeps the largest swing within 1 dB of linear at slow

* band limit
* The slicer inputs carry a capacitor across them that holds the chain under 12 GHz at typ and 14 GHz at
* fast, because a wider chain passes noise that no bit needs and narrows the clock recovery's pulse.
Cbl outp outn {13f*cscale} $ 13.9 GHz at fast, 7.8 GHz at slow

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
