* StrongARM slicer with trim
.subckt slicer inp inn clk t0 t1 t2 t3 t4 t5 t6 t7 q vdd vss ib params: trimpair=1 trimload=1

* clocked tail
Mtail tail clk vss vss nmos_lvt l=20n nfin=8 $ moderate current keeps the pairs' gain up

* input pair
Minp xp inp tail vss nmos_slvt l=20n nfin=24 $ 3.5 mV pair offset sigma
Minn xn inn tail vss nmos_slvt l=20n nfin=24 $ 3.5 mV pair offset sigma

* Keep the trim pair the same size as the input pair, so that equal gate differences balance
* and the threshold follows g1 - g2 over the whole range. The error slicer needs about twice the
* range, which larger loads alone cannot give, because the gates' common mode sits 128 units below
* tc and tc meets the supply at slow. It widens the pair fourfold instead (trimpair=4), which adds
* range at large codes only slowly, and raises the loads by a quarter (trimload=1.25).
Mtrp xn g1 tail vss nmos_slvt l=20n nfin={24*trimpair} $ the input pair times trimpair
Mtrn xp g2 tail vss nmos_slvt l=20n nfin={24*trimpair} $ the input pair times trimpair

* cross-coupled latch
Mlnp op on xp vss nmos_slvt l=20n nfin=8 $ offset, about 3.4 mV at the input for the pair
Mlnn on op xn vss nmos_slvt l=20n nfin=8 $ offset, about 3.4 mV at the input for the pair
Mlpp op on vdd vdd pmos_slvt l=20n nfin=4 $ restores the losing side
Mlpn on op vdd vdd pmos_slvt l=20n nfin=4 $ restores the losing side

* precharge
Mrop op clk vdd vdd pmos_lvt l=20n nfin=2 $ resets op within the low half
Mron on clk vdd vdd pmos_lvt l=20n nfin=2 $ resets on within the low half
Mrxp xp clk vdd vdd pmos_lvt l=20n nfin=2 $ clears xp memory
Mrxn xn clk vdd vdd pmos_lvt l=20n nfin=2 $ clears xn memory

* output buffers
Mbpp sp op vdd vdd pmos_lvt l=20n nfin=2 $ equal load on both outputs
Mbpn sp op vss vss nmos_lvt l=20n nfin=1 $ equal load on both outputs
Mbnp sn on vdd vdd pmos_lvt l=20n nfin=2 $ equal load on both outputs
Mbnn sn on vss vss nmos_lvt l=20n nfin=1 $ equal load on both outputs

* NOR latch, holds while sp and sn are low
Mna1 na1 sp vdd vdd pmos_lvt l=20n nfin=2 $ series pull-up
Mna2 qb qi na1 vdd pmos_lvt l=20n nfin=2 $ series pull-up
Mna3 qb sp vss vss nmos_lvt l=20n nfin=1 $ set path
Mna4 qb qi vss vss nmos_lvt l=20n nfin=1 $ feedback
Mnb1 nb1 sn vdd vdd pmos_lvt l=20n nfin=2 $ series pull-up
Mnb2 qi qb nb1 vdd pmos_lvt l=20n nfin=2 $ series pull-up
Mnb3 qi sn vss vss nmos_lvt l=20n nfin=1 $ reset path
Mnb4 qi qb vss vss nmos_lvt l=20n nfin=1 $ feedback

* output driver
Mqp q qb vdd vdd pmos_lvt l=20n nfin=3 $ drives the demux input and route
Mqn q qb vss vss nmos_lvt l=20n nfin=2 $ drives the demux input and route
Mqdp qd qi vdd vdd pmos_lvt l=20n nfin=3 $ dummy, balances the latch
Mqdn qd qi vss vss nmos_lvt l=20n nfin=2 $ dummy, balances the latch

* trim reference mirror
Mib ib ib sib vss nmos_rvt l=20n nfin=128 $ 156 nA per fin, keeps v(ib) low
Rsib sib vss {4k*rscale}

* Steer degenerated binary-weighted sinks between the two trim loads. A set bit pulls g2 down
* and lets g1 rise, so the threshold rises with the code. The always-on unit on g1 centres
* code 128. The 80 mV across each source resistor cuts the sink mismatch about fourfold.
Mk0 k0 ib s0 vss nmos_rvt l=20n nfin=1 $ LSB unit
Mk1 k1 ib s1 vss nmos_rvt l=20n nfin=2 $ binary weight
Mk2 k2 ib s2 vss nmos_rvt l=20n nfin=4 $ binary weight
Mk3 k3 ib s3 vss nmos_rvt l=20n nfin=8 $ binary weight
Mk4 k4 ib s4 vss nmos_rvt l=20n nfin=16 $ binary weight
Mk5 k5 ib s5 vss nmos_rvt l=20n nfin=32 $ binary weight
Mk6 k6 ib s6 vss nmos_rvt l=20n nfin=64 $ binary weight
Mk7 k7 ib s7 vss nmos_rvt l=20n nfin=128 $ binary weight
Mkc kc ib sc vss nmos_rvt l=20n nfin=1 $ centring unit
Rs0 s0 vss {512k*rscale}
Rs1 s1 vss {256k*rscale}
Rs2 s2 vss {128k*rscale}
Rs3 s3 vss {64k*rscale}
Rs4 s4 vss {32k*rscale}
Rs5 s5 vss {16k*rscale}
Rs6 s6 vss {8k*rscale}
Rs7 s7 vss {4k*rscale}
Rsc sc vss {512k*rscale}

* steering switches
Ms0a g2 t0 k0 vss nmos_lvt l=20n nfin=1 $ minimum, carries 0.16 uA
Ms0b g1 tb0 k0 vss nmos_lvt l=20n nfin=1 $ minimum, carries 0.16 uA
Ms1a g2 t1 k1 vss nmos_lvt l=20n nfin=1 $ minimum, carries 0.31 uA
Ms1b g1 tb1 k1 vss nmos_lvt l=20n nfin=1 $ minimum, carries 0.31 uA
Ms2a g2 t2 k2 vss nmos_lvt l=20n nfin=1 $ minimum, carries 0.63 uA
Ms2b g1 tb2 k2 vss nmos_lvt l=20n nfin=1 $ minimum, carries 0.63 uA
Ms3a g2 t3 k3 vss nmos_lvt l=20n nfin=1 $ minimum, carries 1.3 uA
Ms3b g1 tb3 k3 vss nmos_lvt l=20n nfin=1 $ minimum, carries 1.3 uA
Ms4a g2 t4 k4 vss nmos_lvt l=20n nfin=1 $ minimum, carries 2.5 uA
Ms4b g1 tb4 k4 vss nmos_lvt l=20n nfin=1 $ minimum, carries 2.5 uA
Ms5a g2 t5 k5 vss nmos_lvt l=20n nfin=1 $ minimum, carries 5 uA
Ms5b g1 tb5 k5 vss nmos_lvt l=20n nfin=1 $ minimum, carries 5 uA
Ms6a g2 t6 k6 vss nmos_lvt l=20n nfin=2 $ 10 uA with small drop
Ms6b g1 tb6 k6 vss nmos_lvt l=20n nfin=2 $ 10 uA with small drop
Ms7a g2 t7 k7 vss nmos_lvt l=20n nfin=4 $ 20 uA with small drop
Ms7b g1 tb7 k7 vss nmos_lvt l=20n nfin=4 $ 20 uA with small drop
Mscb g1 vdd kc vss nmos_lvt l=20n nfin=1 $ always on, matches the switch drop

* bit inverters
Mi0p tb0 t0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static load
Mi0n tb0 t0 vss vss nmos_lvt l=20n nfin=1 $ minimum, static load
Mi1p tb1 t1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static load
Mi1n tb1 t1 vss vss nmos_lvt l=20n nfin=1 $ minimum, static load
Mi2p tb2 t2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static load
Mi2n tb2 t2 vss vss nmos_lvt l=20n nfin=1 $ minimum, static load
Mi3p tb3 t3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static load
Mi3n tb3 t3 vss vss nmos_lvt l=20n nfin=1 $ minimum, static load
Mi4p tb4 t4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static load
Mi4n tb4 t4 vss vss nmos_lvt l=20n nfin=1 $ minimum, static load
Mi5p tb5 t5 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static load
Mi5n tb5 t5 vss vss nmos_lvt l=20n nfin=1 $ minimum, static load
Mi6p tb6 t6 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static load
Mi6n tb6 t6 vss vss nmos_lvt l=20n nfin=1 $ minimum, static load
Mi7p tb7 t7 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static load
Mi7n tb7 t7 vss vss nmos_lvt l=20n nfin=1 $ minimum, static load

* trim loads, 2.3 mV per code on the gates at 156 nA per unit, times trimload
Rg1 tc g1 {7.5k*rscale*trimload}
Rg2 tc g2 {7.5k*rscale*trimload}

* Hold the trim gates against kickback from the clocked pair.
Cg1 g1 vss {20f*cscale}
Cg2 g2 vss {20f*cscale}

* The trim pair's gain follows its common mode exponentially, so a slow loop holds the mean of
* g1 and g2 at the input common mode. Both sense dividers carry no DC current.
Rcp inp cs {200k*rscale}
Rcn inn cs {200k*rscale}
Rap g1 ga {200k*rscale}
Ran g2 ga {200k*rscale}
Ccs cs vss {5f*cscale}

* common-mode amplifier
Mot ot ib sot vss nmos_rvt l=20n nfin=1 $ one unit, slow loop
Rsot sot vss {512k*rscale}
Moa oa ga ot vss nmos_slvt l=20n nfin=2 $ works down to 0.38 V input
Mob ob cs ot vss nmos_slvt l=20n nfin=2 $ works down to 0.38 V input
Mpa oa oa vdd vdd pmos_lvt l=20n nfin=1 $ mirror load
Mpb ob oa vdd vdd pmos_lvt l=20n nfin=1 $ mirror load

* Compensate from the pass gate to its drain, not to a rail. The pole at tc then moves well
* above the crossover and tc stays stiff against the kickback from the trim pair.
Cc ob tc {100f*cscale}

* pass device for the trim loads
Mpass tc ob vdd vdd pmos_slvt l=20n nfin=16 $ low drop at 40 uA

* wire loads
Cw_tail tail vss {0.15f*cscale}
Cw_xp xp vss {0.15f*cscale}
Cw_xn xn vss {0.15f*cscale}
Cw_op op vss {0.15f*cscale}
Cw_on on vss {0.15f*cscale}
Cw_sp sp vss {0.15f*cscale}
Cw_sn sn vss {0.15f*cscale}
Cw_na1 na1 vss {0.15f*cscale}
Cw_nb1 nb1 vss {0.15f*cscale}
Cw_qi qi vss {0.15f*cscale}
Cw_qb qb vss {0.15f*cscale}
Cw_qd qd vss {0.15f*cscale}
Cw_g1 g1 vss {0.15f*cscale}
Cw_g2 g2 vss {0.15f*cscale}
Cw_tc tc vss {0.15f*cscale}
Cw_k0 k0 vss {0.15f*cscale}
Cw_k1 k1 vss {0.15f*cscale}
Cw_k2 k2 vss {0.15f*cscale}
Cw_k3 k3 vss {0.15f*cscale}
Cw_k4 k4 vss {0.15f*cscale}
Cw_k5 k5 vss {0.15f*cscale}
Cw_k6 k6 vss {0.15f*cscale}
Cw_k7 k7 vss {0.15f*cscale}
Cw_s0 s0 vss {0.15f*cscale}
Cw_s1 s1 vss {0.15f*cscale}
Cw_s2 s2 vss {0.15f*cscale}
Cw_s3 s3 vss {0.15f*cscale}
Cw_s4 s4 vss {0.15f*cscale}
Cw_s5 s5 vss {0.15f*cscale}
Cw_s6 s6 vss {0.15f*cscale}
Cw_s7 s7 vss {0.15f*cscale}
Cw_sc sc vss {0.15f*cscale}
Cw_sib sib vss {0.15f*cscale}
Cw_sot sot vss {0.15f*cscale}
Cw_ot ot vss {0.15f*cscale}
Cw_oa oa vss {0.15f*cscale}
Cw_ob ob vss {0.15f*cscale}
Cw_cs cs vss {0.15f*cscale}
Cw_ga ga vss {0.15f*cscale}
Cw_kc kc vss {0.15f*cscale}
Cw_tb0 tb0 vss {0.15f*cscale}
Cw_tb1 tb1 vss {0.15f*cscale}
Cw_tb2 tb2 vss {0.15f*cscale}
Cw_tb3 tb3 vss {0.15f*cscale}
Cw_tb4 tb4 vss {0.15f*cscale}
Cw_tb5 tb5 vss {0.15f*cscale}
Cw_tb6 tb6 vss {0.15f*cscale}
Cw_tb7 tb7 vss {0.15f*cscale}
.ends slicer
