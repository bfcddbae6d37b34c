* Clock path
.subckt clock clki_p clki_n clkq_p clkq_n
+ pii_si pii_sq pii_w0 pii_w1 pii_w2 pii_w3 pii_w4 pii_w5 pii_w6 pii_w7
+ pii_w8 pii_w9 pii_w10 pii_w11 pii_w12 pii_w13 pii_w14 pii_w15
+ piq_si piq_sq piq_w0 piq_w1 piq_w2 piq_w3 piq_w4 piq_w5 piq_w6 piq_w7
+ piq_w8 piq_w9 piq_w10 piq_w11 piq_w12 piq_w13 piq_w14 piq_w15
+ clk0 clk90 clk180 clk270 vdd vss ib_rxi ib_rxq ib_pii ib_piq

* clock receivers, one pair for each interpolator
Xrxi clki_p clki_n ci_p ci_n vdd vss ib_rxi clk_rx
Xrxq clkq_p clkq_n cq_p cq_n vdd vss ib_rxq clk_rx
Xrxi2 clki_p clki_n ci2_p ci2_n vdd vss ib_rxi clk_rx_copy
Xrxq2 clkq_p clkq_n cq2_p cq2_n vdd vss ib_rxq clk_rx_copy

* interpolators
Xpii ci_p ci_n cq_p cq_n pii_si pii_sq pii_w0 pii_w1 pii_w2 pii_w3 pii_w4 pii_w5 pii_w6 pii_w7
+ pii_w8 pii_w9 pii_w10 pii_w11 pii_w12 pii_w13 pii_w14 pii_w15 pio_p pio_n vdd vss ib_pii pi
Xpiq ci2_p ci2_n cq2_p cq2_n piq_si piq_sq piq_w0 piq_w1 piq_w2 piq_w3 piq_w4 piq_w5 piq_w6 piq_w7
+ piq_w8 piq_w9 piq_w10 piq_w11 piq_w12 piq_w13 piq_w14 piq_w15 pqo_p pqo_n vdd vss ib_piq pi

* clock buffers, biased from the interpolators' reference diodes
Xbufi pio_p pio_n clk0 clk180 vdd vss ib_pii clk_buf
Xbufq pqo_p pqo_n clk90 clk270 vdd vss ib_piq clk_buf

* clock routes
Cr_ci_p ci_p vss {1f*cscale}
Cr_ci_n ci_n vss {1f*cscale}
Cr_cq_p cq_p vss {1f*cscale}
Cr_cq_n cq_n vss {1f*cscale}
Cr_ci2_p ci2_p vss {1f*cscale}
Cr_ci2_n ci2_n vss {1f*cscale}
Cr_cq2_p cq2_p vss {1f*cscale}
Cr_cq2_n cq2_n vss {1f*cscale}
Cr_pio_p pio_p vss {1f*cscale}
Cr_pio_n pio_n vss {1f*cscale}
Cr_pqo_p pqo_p vss {1f*cscale}
Cr_pqo_n pqo_n vss {1f*cscale}
Cr_clk0 clk0 vss {1f*cscale}
Cr_clk90 clk90 vss {1f*cscale}
Cr_clk180 clk180 vss {1f*cscale}
Cr_clk270 clk270 vss {1f*cscale}
.ends clock
