* Demux bench with transistor slicers

* supplies, the demux on its own source
Vdmx vddd 0 {vdd}
Vsl vdds 0 {vdd}
Vck vddc 0 {vdd}
Vone one 0 {vdd}

* clock driver, an inverter pair
.subckt bench_clock g clk vdd vss
Nd1n gb g vss vss nmos_lvt l=20n nfin=4
Nd1p gb g vdd vdd pmos_lvt l=20n nfin=4
Nd2n clk gb vss vss nmos_lvt l=20n nfin=16
Nd2p clk gb vdd vdd pmos_lvt l=20n nfin=16
.ends bench_clock

* four phases 80 ps apart
Vg0 g0 0 PULSE(0 {vdd} 80p 20p 20p 140p 320p)
Vg90 g90 0 PULSE(0 {vdd} 160p 20p 20p 140p 320p)
Vg180 g180 0 PULSE(0 {vdd} 240p 20p 20p 140p 320p)
Vg270 g270 0 PULSE(0 {vdd} 320p 20p 20p 140p 320p)
Xc0 g0 clk0 vddc 0 bench_clock
Xc90 g90 clk90 vddc 0 bench_clock
Xc180 g180 clk180 vddc 0 bench_clock
Xc270 g270 clk270 vddc 0 bench_clock

* clock routes, then ammeters at the demux clock pins
Cr0 clk0 0 {1f*cscale}
Cr90 clk90 0 {1f*cscale}
Cr180 clk180 0 {1f*cscale}
Cr270 clk270 0 {1f*cscale}
Vi0 clk0 pin0 0
Vi90 clk90 pin90 0
Vi180 clk180 pin180 0
Vi270 clk270 pin270 0

* slicer inputs
* Each p side is a PWL about 0.45 V and the n side mirrors it, so v(sp_X) - v(sn_X) is the
* differential input. The amplitude alternates between 2 mV and 175 mV from one decision
* to the next, with the sign as written. demux_check reads the signs back from these nodes.
Vcm2 cm2 0 0.9
Vsp_0 sp_0 0 PWL(
+ 0p 0.4490 255p 0.4490 275p 0.3625 575p 0.3625 595p 0.4510 895p 0.4510 915p 0.3625 1215p 0.3625
+ 1235p 0.4490 1535p 0.4490 1555p 0.3625 1855p 0.3625 1875p 0.4510 2175p 0.4510 2195p 0.3625 2495p 0.3625
+ 2515p 0.4490 2815p 0.4490 2835p 0.3625 3135p 0.3625 3155p 0.4490 3455p 0.4490 3475p 0.5375 3775p 0.5375
+ 3795p 0.4510 4095p 0.4510 4115p 0.5375 4415p 0.5375 4435p 0.4510 4735p 0.4510 4755p 0.5375 5055p 0.5375
+ 5075p 0.4510 5375p 0.4510 5395p 0.5375 5695p 0.5375 5715p 0.4490 6015p 0.4490 6035p 0.3625 6335p 0.3625
+ 6355p 0.4490 6655p 0.4490 6675p 0.3625 6975p 0.3625 6995p 0.4510 7295p 0.4510 7315p 0.5375 7615p 0.5375
+ 7635p 0.4510 7935p 0.4510 7955p 0.5375 8255p 0.5375 8275p 0.4510 8575p 0.4510 8595p 0.3625)
Vsp_1 sp_1 0 PWL(
+ 0p 0.3625 335p 0.3625 355p 0.4490 655p 0.4490 675p 0.5375 975p 0.5375 995p 0.4490 1295p 0.4490
+ 1315p 0.3625 1615p 0.3625 1635p 0.4510 1935p 0.4510 1955p 0.3625 2255p 0.3625 2275p 0.4490 2575p 0.4490
+ 2595p 0.5375 2895p 0.5375 2915p 0.4510 3215p 0.4510 3235p 0.5375 3535p 0.5375 3555p 0.4490 3855p 0.4490
+ 3875p 0.3625 4175p 0.3625 4195p 0.4510 4495p 0.4510 4515p 0.5375 4815p 0.5375 4835p 0.4510 5135p 0.4510
+ 5155p 0.3625 5455p 0.3625 5475p 0.4510 5775p 0.4510 5795p 0.5375 6095p 0.5375 6115p 0.4510 6415p 0.4510
+ 6435p 0.5375 6735p 0.5375 6755p 0.4510 7055p 0.4510 7075p 0.3625 7375p 0.3625 7395p 0.4490 7695p 0.4490
+ 7715p 0.3625 8015p 0.3625 8035p 0.4490 8335p 0.4490 8355p 0.3625 8655p 0.3625 8675p 0.4490)
Vsp_2 sp_2 0 PWL(
+ 0p 0.4490 415p 0.4490 435p 0.3625 735p 0.3625 755p 0.4510 1055p 0.4510 1075p 0.3625 1375p 0.3625
+ 1395p 0.4510 1695p 0.4510 1715p 0.5375 2015p 0.5375 2035p 0.4490 2335p 0.4490 2355p 0.3625 2655p 0.3625
+ 2675p 0.4510 2975p 0.4510 2995p 0.5375 3295p 0.5375 3315p 0.4510 3615p 0.4510 3635p 0.3625 3935p 0.3625
+ 3955p 0.4490 4255p 0.4490 4275p 0.5375 4575p 0.5375 4595p 0.4510 4895p 0.4510 4915p 0.5375 5215p 0.5375
+ 5235p 0.4510 5535p 0.4510 5555p 0.5375 5855p 0.5375 5875p 0.4490 6175p 0.4490 6195p 0.5375 6495p 0.5375
+ 6515p 0.4510 6815p 0.4510 6835p 0.3625 7135p 0.3625 7155p 0.4490 7455p 0.4490 7475p 0.3625 7775p 0.3625
+ 7795p 0.4490 8095p 0.4490 8115p 0.5375 8415p 0.5375 8435p 0.4490 8735p 0.4490 8755p 0.3625)
Vsp_3 sp_3 0 PWL(
+ 0p 0.5375 495p 0.5375 515p 0.4490 815p 0.4490 835p 0.3625 1135p 0.3625 1155p 0.4490 1455p 0.4490
+ 1475p 0.3625 1775p 0.3625 1795p 0.4490 2095p 0.4490 2115p 0.5375 2415p 0.5375 2435p 0.4490 2735p 0.4490
+ 2755p 0.3625 3055p 0.3625 3075p 0.4490 3375p 0.4490 3395p 0.5375 3695p 0.5375 3715p 0.4490 4015p 0.4490
+ 4035p 0.5375 4335p 0.5375 4355p 0.4510 4655p 0.4510 4675p 0.5375 4975p 0.5375 4995p 0.4510 5295p 0.4510
+ 5315p 0.3625 5615p 0.3625 5635p 0.4490 5935p 0.4490 5955p 0.5375 6255p 0.5375 6275p 0.4510 6575p 0.4510
+ 6595p 0.5375 6895p 0.5375 6915p 0.4510 7215p 0.4510 7235p 0.5375 7535p 0.5375 7555p 0.4490 7855p 0.4490
+ 7875p 0.3625 8175p 0.3625 8195p 0.4490 8495p 0.4490 8515p 0.5375 8815p 0.5375 8835p 0.4510)
Vsp_e sp_e 0 PWL(
+ 0p 0.4510 255p 0.4510 275p 0.3625 575p 0.3625 595p 0.4490 895p 0.4490 915p 0.3625 1215p 0.3625
+ 1235p 0.4510 1535p 0.4510 1555p 0.3625 1855p 0.3625 1875p 0.4490 2175p 0.4490 2195p 0.5375 2495p 0.5375
+ 2515p 0.4490 2815p 0.4490 2835p 0.5375 3135p 0.5375 3155p 0.4510 3455p 0.4510 3475p 0.3625 3775p 0.3625
+ 3795p 0.4510 4095p 0.4510 4115p 0.3625 4415p 0.3625 4435p 0.4510 4735p 0.4510 4755p 0.3625 5055p 0.3625
+ 5075p 0.4490 5375p 0.4490 5395p 0.3625 5695p 0.3625 5715p 0.4510 6015p 0.4510 6035p 0.3625 6335p 0.3625
+ 6355p 0.4490 6655p 0.4490 6675p 0.5375 6975p 0.5375 6995p 0.4510 7295p 0.4510 7315p 0.3625 7615p 0.3625
+ 7635p 0.4490 7935p 0.4490 7955p 0.5375 8255p 0.5375 8275p 0.4510 8575p 0.4510 8595p 0.5375)
En_0 sn_0 0 cm2 sp_0 1
En_1 sn_1 0 cm2 sp_1 1
En_2 sn_2 0 cm2 sp_2 1
En_3 sn_3 0 cm2 sp_3 1
En_e sn_e 0 cm2 sp_e 1

* source resistance, 100 ohm per side
Rp_0 sp_0 inp_0 100
Rn_0 sn_0 inn_0 100
Rp_1 sp_1 inp_1 100
Rn_1 sn_1 inn_1 100
Rp_2 sp_2 inp_2 100
Rn_2 sn_2 inn_2 100
Rp_3 sp_3 inp_3 100
Rn_3 sn_3 inn_3 100
Rp_e sp_e inp_e 100
Rn_e sn_e inn_e 100

* slicers, trims at code 128
Xs0 inp_0 inn_0 clk0 0 0 0 0 0 0 0 one d0 vdds 0 ib_0 slicer
Xs1 inp_1 inn_1 clk90 0 0 0 0 0 0 0 one d1 vdds 0 ib_1 slicer
Xs2 inp_2 inn_2 clk180 0 0 0 0 0 0 0 one d2 vdds 0 ib_2 slicer
Xs3 inp_3 inn_3 clk270 0 0 0 0 0 0 0 one d3 vdds 0 ib_3 slicer
Xse inp_e inn_e clk0 0 0 0 0 0 0 0 one e vdds 0 ib_e slicer
Iib_0 vdds ib_0 20u
Iib_1 vdds ib_1 20u
Iib_2 vdds ib_2 20u
Iib_3 vdds ib_3 20u
Iib_e vdds ib_e 20u

* operating point start
* Newton starts from the clocks' state at t = 0, all low: the bench clock drivers, the demux's phase
* receivers and register clocks, and the slicers in precharge, with their trim reference nodes near
* 350 mV. From its default start the operating point at ff, 0.735 V, -40 C with R +15% and C +10%
* went to nan through gmin and source stepping.
.nodeset v(xc0.gb)={vdd} v(xc90.gb)={vdd} v(xc180.gb)={vdd} v(xc270.gb)={vdd}
.nodeset v(clk0)=0 v(clk90)=0 v(clk180)=0 v(clk270)=0 v(pin0)=0 v(pin90)=0 v(pin180)=0 v(pin270)=0
.nodeset v(xdut.xr0.kb)={vdd} v(xdut.xr90.kb)={vdd} v(xdut.xr180.kb)={vdd} v(xdut.xr270.kb)={vdd}
.nodeset v(xdut.k0)=0 v(xdut.k90)=0 v(xdut.k180)=0 v(xdut.k270)=0
.nodeset v(xdut.xa0.cb)={vdd} v(xdut.xa0.cp)=0 v(xdut.xae.cb)={vdd} v(xdut.xae.cp)=0 v(xdut.xa1.cb)={vdd} v(xdut.xa1.cp)=0
.nodeset v(xdut.xa2.cb)={vdd} v(xdut.xa2.cp)=0 v(xdut.xa3.cb)={vdd} v(xdut.xa3.cp)=0 v(xdut.xb0.cb)={vdd} v(xdut.xb0.cp)=0
.nodeset v(xdut.xb1.cb)={vdd} v(xdut.xb1.cp)=0 v(xdut.xbe.cb)={vdd} v(xdut.xbe.cp)=0 v(xdut.xp0.cb)={vdd} v(xdut.xp0.cp)=0
.nodeset v(xdut.xp1.cb)={vdd} v(xdut.xp1.cp)=0 v(xdut.xp2.cb)={vdd} v(xdut.xp2.cp)=0 v(xdut.xp3.cb)={vdd} v(xdut.xp3.cp)=0
.nodeset v(xdut.xpe.cb)={vdd} v(xdut.xpe.cp)=0 v(xdut.xdiv.cb)={vdd} v(xdut.xdiv.cp)=0 v(xdut.xo0.xreg.cb)={vdd} v(xdut.xo0.xreg.cp)=0
.nodeset v(xdut.xo1.xreg.cb)={vdd} v(xdut.xo1.xreg.cp)=0 v(xdut.xo2.xreg.cb)={vdd} v(xdut.xo2.xreg.cp)=0 v(xdut.xo3.xreg.cb)={vdd} v(xdut.xo3.xreg.cp)=0
.nodeset v(xdut.xo4.xreg.cb)={vdd} v(xdut.xo4.xreg.cp)=0 v(xdut.xo5.xreg.cb)={vdd} v(xdut.xo5.xreg.cp)=0 v(xdut.xo6.xreg.cb)={vdd} v(xdut.xo6.xreg.cp)=0
.nodeset v(xdut.xo7.xreg.cb)={vdd} v(xdut.xo7.xreg.cp)=0 v(xdut.xoe0.xreg.cb)={vdd} v(xdut.xoe0.xreg.cp)=0 v(xdut.xoe1.xreg.cb)={vdd} v(xdut.xoe1.xreg.cp)=0
.nodeset v(xs0.op)={vdd} v(xs0.on)={vdd} v(xs0.xp)={vdd} v(xs0.xn)={vdd} v(xs0.sp)=0 v(xs0.sn)=0
.nodeset v(xs1.op)={vdd} v(xs1.on)={vdd} v(xs1.xp)={vdd} v(xs1.xn)={vdd} v(xs1.sp)=0 v(xs1.sn)=0
.nodeset v(xs2.op)={vdd} v(xs2.on)={vdd} v(xs2.xp)={vdd} v(xs2.xn)={vdd} v(xs2.sp)=0 v(xs2.sn)=0
.nodeset v(xs3.op)={vdd} v(xs3.on)={vdd} v(xs3.xp)={vdd} v(xs3.xn)={vdd} v(xs3.sp)=0 v(xs3.sn)=0
.nodeset v(xse.op)={vdd} v(xse.on)={vdd} v(xse.xp)={vdd} v(xse.xn)={vdd} v(xse.sp)=0 v(xse.sn)=0
.nodeset v(ib_0)=0.35 v(ib_1)=0.35 v(ib_2)=0.35 v(ib_3)=0.35 v(ib_e)=0.35

* decision routes
Cd0 d0 0 {1f*cscale}
Cd1 d1 0 {1f*cscale}
Cd2 d2 0 {1f*cscale}
Cd3 d3 0 {1f*cscale}
Cde e 0 {1f*cscale}

* reset, released after the pipeline has filled
Vrst rstb 0 PWL(0 0 1300p 0 1320p {vdd})

Xdut d0 d1 d2 d3 e pin0 pin90 pin180 pin270 rstb q0 q1 q2 q3 q4 q5 q6 q7 qe0 qe1 clkq vddd 0 demux

* output routes
Cq0 q0 0 {1f*cscale}
Cq1 q1 0 {1f*cscale}
Cq2 q2 0 {1f*cscale}
Cq3 q3 0 {1f*cscale}
Cq4 q4 0 {1f*cscale}
Cq5 q5 0 {1f*cscale}
Cq6 q6 0 {1f*cscale}
Cq7 q7 0 {1f*cscale}
Cqe0 qe0 0 {1f*cscale}
Cqe1 qe1 0 {1f*cscale}
Cclkq clkq 0 {2f*cscale}

.tran 1p 8500p 0 1p

.control
run

* name the columns that demux_check reads
let vsup = v(vddd)
let idmx = -i(vdmx)
let iclk0 = i(vi0)
let iclk90 = i(vi90)
let iclk180 = i(vi180)
let iclk270 = i(vi270)
let vid0 = v(sp_0) - v(sn_0)
let vid1 = v(sp_1) - v(sn_1)
let vid2 = v(sp_2) - v(sn_2)
let vid3 = v(sp_3) - v(sn_3)
let vide = v(sp_e) - v(sn_e)
let de = v(e)
let k0 = v(xdut.k0)
let a0 = v(xdut.a0)
let a1 = v(xdut.a1)
let a3 = v(xdut.a3)
let ae = v(xdut.ae)

* write them for the post script
set wr_singlescale
set wr_vecnames
wrdata demux.txt vsup rstb clkq clk0 clk90 clk180 clk270 vid0 vid1 vid2 vid3 vide d0 d1 d2 d3 de q0 q1 q2 q3 q4 q5 q6 q7 qe0 qe1 idmx iclk0 iclk90 iclk180 iclk270 k0 a0 a1 a3 ae
echo "demux bench done"
.endc
.end
