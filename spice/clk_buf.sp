* CML to CMOS clock buffer
.subckt clk_buf inp inn clk clkb vdd vss ib

* tails
* The gates share the interpolator's reference diode, 10 uA per fin.
Mta ta ib vss vss nmos_slvt l=20n nfin=10 $ 100 uA, a full swing of current into each transimpedance stage
Mtb tb ib vss vss nmos_slvt l=20n nfin=10 $ matches Mta

* current-output pairs
* Each pair sinks from one side and sources the mirrored other side, so its output current crosses
* zero at the differential crossing of the interpolator, whatever the supply.
M1a da inn ta vss nmos_slvt l=20n nfin=8 $ gain on the 100 mVppd interpolator output at slow
M2a oa inp ta vss nmos_slvt l=20n nfin=8 $ matches M1a
M3a da da vdd vdd pmos_slvt l=20n nfin=8 $ mirror diode, 0.33 V below vdd at slow
M4a oa da vdd vdd pmos_slvt l=20n nfin=8 $ matches M3a
M1b db inp tb vss nmos_slvt l=20n nfin=8 $ the clkb side, inputs swapped
M2b ob inn tb vss nmos_slvt l=20n nfin=8 $ matches M1b
M3b db db vdd vdd pmos_slvt l=20n nfin=8 $ matches M3a
M4b ob db vdd vdd pmos_slvt l=20n nfin=8 $ matches M3a

* Turn each current into a voltage with an inverter held at its own trip point by a feedback
* resistor. The trip point follows a supply step at once, where a coupling capacitor held it for ns.
Mfan xa oa vss vss nmos_slvt l=20n nfin=6 $ loop gain well above one with 20 kohm at slow
Mfap xa oa vdd vdd pmos_slvt l=20n nfin=6 $ balances Mfan
Rfa xa oa {20k*rscale}
Mfbn xb ob vss vss nmos_slvt l=20n nfin=6 $ matches Mfan
Mfbp xb ob vdd vdd pmos_slvt l=20n nfin=6 $ matches Mfap
Rfb xb ob {20k*rscale}

* restore full swing
Mi1n pa xa vss vss nmos_slvt l=20n nfin=5 $ a fanout near 3 into the driver
Mi1p pa xa vdd vdd pmos_slvt l=20n nfin=5 $ balances Mi1n
Mi2n pb xb vss vss nmos_slvt l=20n nfin=5 $ matches Mi1n
Mi2p pb xb vdd vdd pmos_slvt l=20n nfin=5 $ matches Mi1p

* Cross-couple the two sides, so that each edge switches where xa and xb cross. The supply moves
* both transimpedance outputs alike, so their crossing stays put.
Mcan pa pb vss vss nmos_slvt l=20n nfin=2 $ weak, a third of the restoring inverter
Mcap pa pb vdd vdd pmos_slvt l=20n nfin=2 $ balances Mcan
Mcbn pb pa vss vss nmos_slvt l=20n nfin=2 $ matches Mcan
Mcbp pb pa vdd vdd pmos_slvt l=20n nfin=2 $ matches Mcap

* drivers
Mdcn clk pa vss vss nmos_slvt l=20n nfin=16 $ 7 ps edge into two slicers and the demux at slow
Mdcp clk pa vdd vdd pmos_slvt l=20n nfin=16 $ balances Mdcn
Mdbn clkb pb vss vss nmos_slvt l=20n nfin=16 $ matches Mdcn
Mdbp clkb pb vdd vdd pmos_slvt l=20n nfin=16 $ matches Mdcp

* wire loads
Cw_ta ta vss {0.15f*cscale}
Cw_tb tb vss {0.15f*cscale}
Cw_da da vss {0.15f*cscale}
Cw_db db vss {0.15f*cscale}
Cw_oa oa vss {0.15f*cscale}
Cw_ob ob vss {0.15f*cscale}
Cw_xa xa vss {0.15f*cscale}
Cw_xb xb vss {0.15f*cscale}
Cw_pa pa vss {0.15f*cscale}
Cw_pb pb vss {0.15f*cscale}
.ends clk_buf
