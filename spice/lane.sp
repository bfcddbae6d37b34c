* Receive lane
.include clock.sp

.subckt lane padp padn clki_p clki_n clkq_p clkq_n iref rstb
+ pii_si pii_sq pii_w0 pii_w1 pii_w2 pii_w3 pii_w4 pii_w5 pii_w6 pii_w7
+ pii_w8 pii_w9 pii_w10 pii_w11 pii_w12 pii_w13 pii_w14 pii_w15
+ piq_si piq_sq piq_w0 piq_w1 piq_w2 piq_w3 piq_w4 piq_w5 piq_w6 piq_w7
+ piq_w8 piq_w9 piq_w10 piq_w11 piq_w12 piq_w13 piq_w14 piq_w15
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6 trim0_7
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6 trim1_7
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6 trim2_7
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim3_6 trim3_7
+ trime_0 trime_1 trime_2 trime_3 trime_4 trime_5 trime_6 trime_7
+ q0 q1 q2 q3 q4 q5 q6 q7 qe0 qe1 clkq vdd vss

* front end
Xafe padp padn outp outn vdd vss ib_tia ib_ch1 ib_ch2 ib_ch3 afe

* data and error slicers
Xslicer0 outp outn clk0 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6 trim0_7 d0 vdd vss ib_s0 slicer
Xslicer1 outp outn clk90 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6 trim1_7 d1 vdd vss ib_s1 slicer
Xslicer2 outp outn clk180 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6 trim2_7 d2 vdd vss ib_s2 slicer
Xslicer3 outp outn clk270 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim3_6 trim3_7 d3 vdd vss ib_s3 slicer
Xslicere outp outn clk0 trime_0 trime_1 trime_2 trime_3 trime_4 trime_5 trime_6 trime_7 e vdd vss ib_se slicer trimpair=4 trimload=1.25

* clock-load dummies
* Each phase drives two slicer clock inputs, as clk0 does. The dummies are biased slicers on the
* data lines at mid-scale trim whose decisions go nowhere, so every phase also sees the same
* kickback. Unbiased dummies left the trim loop without an operating point at the fast corner.
Xdummy90 outp outn clk90 vss vss vss vss vss vss vss vdd dummy_q90 vdd vss ib_d90 slicer
Xdummy180 outp outn clk180 vss vss vss vss vss vss vss vdd dummy_q180 vdd vss ib_d180 slicer
Xdummy270 outp outn clk270 vss vss vss vss vss vss vss vdd dummy_q270 vdd vss ib_d270 slicer

* clock path
Xclock clki_p clki_n clkq_p clkq_n
+ pii_si pii_sq pii_w0 pii_w1 pii_w2 pii_w3 pii_w4 pii_w5 pii_w6 pii_w7
+ pii_w8 pii_w9 pii_w10 pii_w11 pii_w12 pii_w13 pii_w14 pii_w15
+ piq_si piq_sq piq_w0 piq_w1 piq_w2 piq_w3 piq_w4 piq_w5 piq_w6 piq_w7
+ piq_w8 piq_w9 piq_w10 piq_w11 piq_w12 piq_w13 piq_w14 piq_w15
+ clk0 clk90 clk180 clk270 vdd vss ib_rxi ib_rxq ib_pii ib_piq clock

* demux
Xdemux d0 d1 d2 d3 e clk0 clk90 clk180 clk270 rstb q0 q1 q2 q3 q4 q5 q6 q7 qe0 qe1 clkq vdd vss demux

* bias and decoupling
Xbias iref vdd vss ib_tia ib_ch1 ib_ch2 ib_ch3 ib_s0 ib_s1 ib_s2 ib_s3 ib_se ib_rxi ib_rxq ib_pii ib_piq
+ ib_d90 ib_d180 ib_d270 bias
Xdecap vdd vss decap

* decision routes
Cr_d0 d0 vss {1f*cscale}
Cr_d1 d1 vss {1f*cscale}
Cr_d2 d2 vss {1f*cscale}
Cr_d3 d3 vss {1f*cscale}
Cr_e e vss {1f*cscale}

* bias routes
Cr_ib_tia ib_tia vss {1f*cscale}
Cr_ib_ch1 ib_ch1 vss {1f*cscale}
Cr_ib_ch2 ib_ch2 vss {1f*cscale}
Cr_ib_ch3 ib_ch3 vss {1f*cscale}
Cr_ib_s0 ib_s0 vss {1f*cscale}
Cr_ib_s1 ib_s1 vss {1f*cscale}
Cr_ib_s2 ib_s2 vss {1f*cscale}
Cr_ib_s3 ib_s3 vss {1f*cscale}
Cr_ib_se ib_se vss {1f*cscale}
Cr_ib_rxi ib_rxi vss {1f*cscale}
Cr_ib_rxq ib_rxq vss {1f*cscale}
Cr_ib_pii ib_pii vss {1f*cscale}
Cr_ib_piq ib_piq vss {1f*cscale}
Cr_ib_d90 ib_d90 vss {1f*cscale}
Cr_ib_d180 ib_d180 vss {1f*cscale}
Cr_ib_d270 ib_d270 vss {1f*cscale}

* output routes to the logic
Cr_q0 q0 vss {1f*cscale}
Cr_q1 q1 vss {1f*cscale}
Cr_q2 q2 vss {1f*cscale}
Cr_q3 q3 vss {1f*cscale}
Cr_q4 q4 vss {1f*cscale}
Cr_q5 q5 vss {1f*cscale}
Cr_q6 q6 vss {1f*cscale}
Cr_q7 q7 vss {1f*cscale}
Cr_qe0 qe0 vss {1f*cscale}
Cr_qe1 qe1 vss {1f*cscale}
Cr_clkq clkq vss {1f*cscale}
.ends lane
