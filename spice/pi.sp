* Quadrature phase interpolator
.subckt pi ip in qp qn si sq w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 outp outn vdd vss ib

* bias mirror
Mref ib ib vss vss nmos_slvt l=20n nfin=2 $ 10 uA per fin keeps V(ib) below 0.37 V at every corner

* I axis sign
Msib sib si vss vss nmos_slvt l=20n nfin=1 $ control inverter, no load to speak of
Msibp sib si vdd vdd pmos_slvt l=20n nfin=1 $ control inverter
Mtippn ip si gip vss nmos_slvt l=20n nfin=2 $ pass gate, a few kohm against the pair gate
Mtippp ip sib gip vdd pmos_slvt l=20n nfin=2 $ carries the gate near 0.55 V where the nmos is weak
Mtinnn in si gin vss nmos_slvt l=20n nfin=2 $ pass gate, a few kohm against the pair gate
Mtinnp in sib gin vdd pmos_slvt l=20n nfin=2 $ carries the gate near 0.55 V where the nmos is weak
Mtipnn ip sib gin vss nmos_slvt l=20n nfin=2 $ pass gate, a few kohm against the pair gate
Mtipnp ip si gin vdd pmos_slvt l=20n nfin=2 $ carries the gate near 0.55 V where the nmos is weak
Mtinpn in sib gip vss nmos_slvt l=20n nfin=2 $ pass gate, a few kohm against the pair gate
Mtinpp in si gip vdd pmos_slvt l=20n nfin=2 $ carries the gate near 0.55 V where the nmos is weak

* Q axis sign
Msqb sqb sq vss vss nmos_slvt l=20n nfin=1 $ control inverter, no load to speak of
Msqbp sqb sq vdd vdd pmos_slvt l=20n nfin=1 $ control inverter
Mtqppn qp sq gqp vss nmos_slvt l=20n nfin=2 $ pass gate, a few kohm against the pair gate
Mtqppp qp sqb gqp vdd pmos_slvt l=20n nfin=2 $ carries the gate near 0.55 V where the nmos is weak
Mtqnnn qn sq gqn vss nmos_slvt l=20n nfin=2 $ pass gate, a few kohm against the pair gate
Mtqnnp qn sqb gqn vdd pmos_slvt l=20n nfin=2 $ carries the gate near 0.55 V where the nmos is weak
Mtqpnn qp sqb gqn vss nmos_slvt l=20n nfin=2 $ pass gate, a few kohm against the pair gate
Mtqpnp qp sq gqn vdd pmos_slvt l=20n nfin=2 $ carries the gate near 0.55 V where the nmos is weak
Mtqnpn qn sqb gqp vss nmos_slvt l=20n nfin=2 $ pass gate, a few kohm against the pair gate
Mtqnpp qn sq gqp vdd pmos_slvt l=20n nfin=2 $ carries the gate near 0.55 V where the nmos is weak

* axis pairs
Mip sumn gip tali vss nmos_slvt l=20n nfin=192 $ at most 5 uA per fin, so every tail current compresses alike
Min sump gin tali vss nmos_slvt l=20n nfin=192 $ matches Mip
Mqp sumn gqp talq vss nmos_slvt l=20n nfin=192 $ same as the I pair
Mqn sump gqn talq vss nmos_slvt l=20n nfin=192 $ matches Mqp

* loads
Rlp vdd sump {350*rscale}
Rln vdd sumn {350*rscale}

* Filter the summed currents with two 75 ps poles, because slewed edges interpolate linearly
* and two poles hold that over the whole range of pair gain.
C1p sump vss {214f*cscale}
C1n sumn vss {214f*cscale}
R2p sump outp {1k*rscale}
R2n sumn outn {1k*rscale}
C2p outp vss {75f*cscale}
C2n outn vss {75f*cscale}

* cell 0
Mc0 c0 ib vss vss nmos_slvt l=20n nfin=6 $ 60 uA unit current, three times the reference
Mcq0 talq w0 c0 vss nmos_slvt l=20n nfin=4 $ steers to Q, gate at the rail keeps the drop small
Mci0 tali wb0 c0 vss nmos_slvt l=20n nfin=4 $ steers to I, matches Mcq0
Mwn0 wb0 w0 vss vss nmos_slvt l=20n nfin=1 $ control inverter
Mwp0 wb0 w0 vdd vdd pmos_slvt l=20n nfin=1 $ control inverter

* cell 1
Mc1 c1 ib vss vss nmos_slvt l=20n nfin=6 $ 60 uA unit current, three times the reference
Mcq1 talq w1 c1 vss nmos_slvt l=20n nfin=4 $ steers to Q, gate at the rail keeps the drop small
Mci1 tali wb1 c1 vss nmos_slvt l=20n nfin=4 $ steers to I, matches Mcq1
Mwn1 wb1 w1 vss vss nmos_slvt l=20n nfin=1 $ control inverter
Mwp1 wb1 w1 vdd vdd pmos_slvt l=20n nfin=1 $ control inverter

* cell 2
Mc2 c2 ib vss vss nmos_slvt l=20n nfin=6 $ 60 uA unit current, three times the reference
Mcq2 talq w2 c2 vss nmos_slvt l=20n nfin=4 $ steers to Q, gate at the rail keeps the drop small
Mci2 tali wb2 c2 vss nmos_slvt l=20n nfin=4 $ steers to I, matches Mcq2
Mwn2 wb2 w2 vss vss nmos_slvt l=20n nfin=1 $ control inverter
Mwp2 wb2 w2 vdd vdd pmos_slvt l=20n nfin=1 $ control inverter

* cell 3
Mc3 c3 ib vss vss nmos_slvt l=20n nfin=6 $ 60 uA unit current, three times the reference
Mcq3 talq w3 c3 vss nmos_slvt l=20n nfin=4 $ steers to Q, gate at the rail keeps the drop small
Mci3 tali wb3 c3 vss nmos_slvt l=20n nfin=4 $ steers to I, matches Mcq3
Mwn3 wb3 w3 vss vss nmos_slvt l=20n nfin=1 $ control inverter
Mwp3 wb3 w3 vdd vdd pmos_slvt l=20n nfin=1 $ control inverter

* cell 4
Mc4 c4 ib vss vss nmos_slvt l=20n nfin=6 $ 60 uA unit current, three times the reference
Mcq4 talq w4 c4 vss nmos_slvt l=20n nfin=4 $ steers to Q, gate at the rail keeps the drop small
Mci4 tali wb4 c4 vss nmos_slvt l=20n nfin=4 $ steers to I, matches Mcq4
Mwn4 wb4 w4 vss vss nmos_slvt l=20n nfin=1 $ control inverter
Mwp4 wb4 w4 vdd vdd pmos_slvt l=20n nfin=1 $ control inverter

* cell 5
Mc5 c5 ib vss vss nmos_slvt l=20n nfin=6 $ 60 uA unit current, three times the reference
Mcq5 talq w5 c5 vss nmos_slvt l=20n nfin=4 $ steers to Q, gate at the rail keeps the drop small
Mci5 tali wb5 c5 vss nmos_slvt l=20n nfin=4 $ steers to I, matches Mcq5
Mwn5 wb5 w5 vss vss nmos_slvt l=20n nfin=1 $ control inverter
Mwp5 wb5 w5 vdd vdd pmos_slvt l=20n nfin=1 $ control inverter

* cell 6
Mc6 c6 ib vss vss nmos_slvt l=20n nfin=6 $ 60 uA unit current, three times the reference
Mcq6 talq w6 c6 vss nmos_slvt l=20n nfin=4 $ steers to Q, gate at the rail keeps the drop small
Mci6 tali wb6 c6 vss nmos_slvt l=20n nfin=4 $ steers to I, matches Mcq6
Mwn6 wb6 w6 vss vss nmos_slvt l=20n nfin=1 $ control inverter
Mwp6 wb6 w6 vdd vdd pmos_slvt l=20n nfin=1 $ control inverter

* cell 7
Mc7 c7 ib vss vss nmos_slvt l=20n nfin=6 $ 60 uA unit current, three times the reference
Mcq7 talq w7 c7 vss nmos_slvt l=20n nfin=4 $ steers to Q, gate at the rail keeps the drop small
Mci7 tali wb7 c7 vss nmos_slvt l=20n nfin=4 $ steers to I, matches Mcq7
Mwn7 wb7 w7 vss vss nmos_slvt l=20n nfin=1 $ control inverter
Mwp7 wb7 w7 vdd vdd pmos_slvt l=20n nfin=1 $ control inverter

* cell 8
Mc8 c8 ib vss vss nmos_slvt l=20n nfin=6 $ 60 uA unit current, three times the reference
Mcq8 talq w8 c8 vss nmos_slvt l=20n nfin=4 $ steers to Q, gate at the rail keeps the drop small
Mci8 tali wb8 c8 vss nmos_slvt l=20n nfin=4 $ steers to I, matches Mcq8
Mwn8 wb8 w8 vss vss nmos_slvt l=20n nfin=1 $ control inverter
Mwp8 wb8 w8 vdd vdd pmos_slvt l=20n nfin=1 $ control inverter

* cell 9
Mc9 c9 ib vss vss nmos_slvt l=20n nfin=6 $ 60 uA unit current, three times the reference
Mcq9 talq w9 c9 vss nmos_slvt l=20n nfin=4 $ steers to Q, gate at the rail keeps the drop small
Mci9 tali wb9 c9 vss nmos_slvt l=20n nfin=4 $ steers to I, matches Mcq9
Mwn9 wb9 w9 vss vss nmos_slvt l=20n nfin=1 $ control inverter
Mwp9 wb9 w9 vdd vdd pmos_slvt l=20n nfin=1 $ control inverter

* cell 10
Mc10 c10 ib vss vss nmos_slvt l=20n nfin=6 $ 60 uA unit current, three times the reference
Mcq10 talq w10 c10 vss nmos_slvt l=20n nfin=4 $ steers to Q, gate at the rail keeps the drop small
Mci10 tali wb10 c10 vss nmos_slvt l=20n nfin=4 $ steers to I, matches Mcq10
Mwn10 wb10 w10 vss vss nmos_slvt l=20n nfin=1 $ control inverter
Mwp10 wb10 w10 vdd vdd pmos_slvt l=20n nfin=1 $ control inverter

* cell 11
Mc11 c11 ib vss vss nmos_slvt l=20n nfin=6 $ 60 uA unit current, three times the reference
Mcq11 talq w11 c11 vss nmos_slvt l=20n nfin=4 $ steers to Q, gate at the rail keeps the drop small
Mci11 tali wb11 c11 vss nmos_slvt l=20n nfin=4 $ steers to I, matches Mcq11
Mwn11 wb11 w11 vss vss nmos_slvt l=20n nfin=1 $ control inverter
Mwp11 wb11 w11 vdd vdd pmos_slvt l=20n nfin=1 $ control inverter

* cell 12
Mc12 c12 ib vss vss nmos_slvt l=20n nfin=6 $ 60 uA unit current, three times the reference
Mcq12 talq w12 c12 vss nmos_slvt l=20n nfin=4 $ steers to Q, gate at the rail keeps the drop small
Mci12 tali wb12 c12 vss nmos_slvt l=20n nfin=4 $ steers to I, matches Mcq12
Mwn12 wb12 w12 vss vss nmos_slvt l=20n nfin=1 $ control inverter
Mwp12 wb12 w12 vdd vdd pmos_slvt l=20n nfin=1 $ control inverter

* cell 13
Mc13 c13 ib vss vss nmos_slvt l=20n nfin=6 $ 60 uA unit current, three times the reference
Mcq13 talq w13 c13 vss nmos_slvt l=20n nfin=4 $ steers to Q, gate at the rail keeps the drop small
Mci13 tali wb13 c13 vss nmos_slvt l=20n nfin=4 $ steers to I, matches Mcq13
Mwn13 wb13 w13 vss vss nmos_slvt l=20n nfin=1 $ control inverter
Mwp13 wb13 w13 vdd vdd pmos_slvt l=20n nfin=1 $ control inverter

* cell 14
Mc14 c14 ib vss vss nmos_slvt l=20n nfin=6 $ 60 uA unit current, three times the reference
Mcq14 talq w14 c14 vss nmos_slvt l=20n nfin=4 $ steers to Q, gate at the rail keeps the drop small
Mci14 tali wb14 c14 vss nmos_slvt l=20n nfin=4 $ steers to I, matches Mcq14
Mwn14 wb14 w14 vss vss nmos_slvt l=20n nfin=1 $ control inverter
Mwp14 wb14 w14 vdd vdd pmos_slvt l=20n nfin=1 $ control inverter

* cell 15
Mc15 c15 ib vss vss nmos_slvt l=20n nfin=6 $ 60 uA unit current, three times the reference
Mcq15 talq w15 c15 vss nmos_slvt l=20n nfin=4 $ steers to Q, gate at the rail keeps the drop small
Mci15 tali wb15 c15 vss nmos_slvt l=20n nfin=4 $ steers to I, matches Mcq15
Mwn15 wb15 w15 vss vss nmos_slvt l=20n nfin=1 $ control inverter
Mwp15 wb15 w15 vdd vdd pmos_slvt l=20n nfin=1 $ control inverter

* wire loads
Cw_sump sump vss {0.15f*cscale}
Cw_sumn sumn vss {0.15f*cscale}
Cw_sib sib vss {0.15f*cscale}
Cw_sqb sqb vss {0.15f*cscale}
Cw_gip gip vss {0.15f*cscale}
Cw_gin gin vss {0.15f*cscale}
Cw_gqp gqp vss {0.15f*cscale}
Cw_gqn gqn vss {0.15f*cscale}
Cw_tali tali vss {0.15f*cscale}
Cw_talq talq vss {0.15f*cscale}
Cw_c0 c0 vss {0.15f*cscale}
Cw_c1 c1 vss {0.15f*cscale}
Cw_c2 c2 vss {0.15f*cscale}
Cw_c3 c3 vss {0.15f*cscale}
Cw_c4 c4 vss {0.15f*cscale}
Cw_c5 c5 vss {0.15f*cscale}
Cw_c6 c6 vss {0.15f*cscale}
Cw_c7 c7 vss {0.15f*cscale}
Cw_c8 c8 vss {0.15f*cscale}
Cw_c9 c9 vss {0.15f*cscale}
Cw_c10 c10 vss {0.15f*cscale}
Cw_c11 c11 vss {0.15f*cscale}
Cw_c12 c12 vss {0.15f*cscale}
Cw_c13 c13 vss {0.15f*cscale}
Cw_c14 c14 vss {0.15f*cscale}
Cw_c15 c15 vss {0.15f*cscale}
Cw_wb0 wb0 vss {0.15f*cscale}
Cw_wb1 wb1 vss {0.15f*cscale}
Cw_wb2 wb2 vss {0.15f*cscale}
Cw_wb3 wb3 vss {0.15f*cscale}
Cw_wb4 wb4 vss {0.15f*cscale}
Cw_wb5 wb5 vss {0.15f*cscale}
Cw_wb6 wb6 vss {0.15f*cscale}
Cw_wb7 wb7 vss {0.15f*cscale}
Cw_wb8 wb8 vss {0.15f*cscale}
Cw_wb9 wb9 vss {0.15f*cscale}
Cw_wb10 wb10 vss {0.15f*cscale}
Cw_wb11 wb11 vss {0.15f*cscale}
Cw_wb12 wb12 vss {0.15f*cscale}
Cw_wb13 wb13 vss {0.15f*cscale}
Cw_wb14 wb14 vss {0.15f*cscale}
Cw_wb15 wb15 vss {0.15f*cscale}
.ends pi
