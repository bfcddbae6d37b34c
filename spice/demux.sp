* Retiming 4:8 demux
.subckt demux d0 d1 d2 d3 e clk0 clk90 clk180 clk270 rstb q0 q1 q2 q3 q4 q5 q6 q7 qe0 qe1 clkq vdd vss

* phase receivers
* Every phase enters through the same two inverters and drives nothing else here. The clock
* buffers see equal loads although clk0 clocks 20 registers and clk90 only one.
Xr0 clk0 k0 vdd vss demux_rx
Xr90 clk90 k90 vdd vss demux_rx
Xr180 clk180 k180 vdd vss demux_rx
Xr270 clk270 k270 vdd vss demux_rx

* first capture, half a period after each decision
Xa0 d0 k180 a0 vdd vss demux_ff
Xae e k180 ae vdd vss demux_ff
Xa1 d1 k270 a1 vdd vss demux_ff
Xa2 d2 k0 a2 vdd vss demux_ff
Xa3 d3 k90 a3 vdd vss demux_ff

* move bits 0, 1 and e to clk0
* a1 has a quarter period (80 ps) from clk270 to clk0, the tightest path in the block.
Xb0 a0 k0 b0 vdd vss demux_ff
Xb1 a1 k0 b1 vdd vss demux_ff
Xbe ae k0 be vdd vss demux_ff

* hold the earlier word for one period
* Just before each clk0 edge b0, b1, a2, a3 and be hold the same period's decisions.
Xp0 b0 k0 p0 vdd vss demux_ff
Xp1 b1 k0 p1 vdd vss demux_ff
Xp2 a2 k0 p2 vdd vss demux_ff
Xp3 a3 k0 p3 vdd vss demux_ff
Xpe be k0 pe vdd vss demux_ff

* divide clk0 by two
* Reset is synchronous to clk0, so clkq only ever moves on a clk0 edge and an
* assertion can never cut a clkq pulse short in the logic.
Mrstn rst rstb vss vss nmos_lvt l=20n nfin=1 $ three gate loads
Mrstp rst rstb vdd vdd pmos_lvt l=20n nfin=1 $ three gate loads
Mnorna toggle half vss vss nmos_lvt l=20n nfin=1 $ drives one register input
Mnornb toggle rst vss vss nmos_lvt l=20n nfin=1 $ drives one register input
Mnorpa norm half vdd vdd pmos_lvt l=20n nfin=2 $ series pair, doubled to match the pull-down
Mnorpb toggle rst norm vdd pmos_lvt l=20n nfin=2 $ series pair, doubled to match the pull-down
Xdiv toggle k0 half vdd vss demux_ff

* select and clkq drivers
* The output word also loads on every clk0 edge while rstb is low, so the first clkq
* edge after reset already finds a whole word.
Mselna enb half vss vss nmos_lvt l=20n nfin=2 $ ten mux gates
Mselnb enb rst vss vss nmos_lvt l=20n nfin=2 $ ten mux gates
Mselpa selm half vdd vdd pmos_lvt l=20n nfin=4 $ series pair for ten mux gates
Mselpb enb rst selm vdd pmos_lvt l=20n nfin=4 $ series pair for ten mux gates
Menn en enb vss vss nmos_lvt l=20n nfin=2 $ ten mux gates
Menp en enb vdd vdd pmos_lvt l=20n nfin=2 $ ten mux gates
Mhbn hb half vss vss nmos_lvt l=20n nfin=1 $ feeds the clkq driver
Mhbp hb half vdd vdd pmos_lvt l=20n nfin=1 $ feeds the clkq driver
Mckn clkq hb vss vss nmos_lvt l=20n nfin=4 $ output route and logic clock pin
Mckp clkq hb vdd vdd pmos_lvt l=20n nfin=4 $ output route and logic clock pin

* output word, loaded on the clk0 edge where clkq falls
Xo0 p0 k0 en enb q0 vdd vss demux_ffload
Xo1 p1 k0 en enb q1 vdd vss demux_ffload
Xo2 p2 k0 en enb q2 vdd vss demux_ffload
Xo3 p3 k0 en enb q3 vdd vss demux_ffload
Xo4 b0 k0 en enb q4 vdd vss demux_ffload
Xo5 b1 k0 en enb q5 vdd vss demux_ffload
Xo6 a2 k0 en enb q6 vdd vss demux_ffload
Xo7 a3 k0 en enb q7 vdd vss demux_ffload
Xoe0 pe k0 en enb qe0 vdd vss demux_ffload
Xoe1 be k0 en enb qe1 vdd vss demux_ffload

* wire loads
Cw_k0 k0 vss {0.15f*cscale}
Cw_k90 k90 vss {0.15f*cscale}
Cw_k180 k180 vss {0.15f*cscale}
Cw_k270 k270 vss {0.15f*cscale}
Cw_a0 a0 vss {0.15f*cscale}
Cw_ae ae vss {0.15f*cscale}
Cw_a1 a1 vss {0.15f*cscale}
Cw_a2 a2 vss {0.15f*cscale}
Cw_a3 a3 vss {0.15f*cscale}
Cw_b0 b0 vss {0.15f*cscale}
Cw_b1 b1 vss {0.15f*cscale}
Cw_be be vss {0.15f*cscale}
Cw_p0 p0 vss {0.15f*cscale}
Cw_p1 p1 vss {0.15f*cscale}
Cw_p2 p2 vss {0.15f*cscale}
Cw_p3 p3 vss {0.15f*cscale}
Cw_pe pe vss {0.15f*cscale}
Cw_rst rst vss {0.15f*cscale}
Cw_toggle toggle vss {0.15f*cscale}
Cw_norm norm vss {0.15f*cscale}
Cw_half half vss {0.15f*cscale}
Cw_hb hb vss {0.15f*cscale}
Cw_enb enb vss {0.15f*cscale}
Cw_selm selm vss {0.15f*cscale}
Cw_en en vss {0.15f*cscale}
.ends demux

* Clock receiver, in phase
.subckt demux_rx clk k vdd vss
Mn1 kb clk vss vss nmos_lvt l=20n nfin=2 $ phase input load
Mp1 kb clk vdd vdd pmos_lvt l=20n nfin=2 $ phase input load
Mn2 k kb vss vss nmos_lvt l=20n nfin=6 $ up to 20 register clock pins
Mp2 k kb vdd vdd pmos_lvt l=20n nfin=6 $ up to 20 register clock pins
Cw_kb kb vss {0.15f*cscale}
.ends demux_rx

* Transmission-gate master-slave register, rising edge
.subckt demux_ff d ck q vdd vss
* local clock
Mcbn cb ck vss vss nmos_lvt l=20n nfin=1 $ minimum, four gate loads
Mcbp cb ck vdd vdd pmos_lvt l=20n nfin=1 $ minimum, four gate loads
Mcpn cp cb vss vss nmos_lvt l=20n nfin=1 $ minimum, four gate loads
Mcpp cp cb vdd vdd pmos_lvt l=20n nfin=1 $ minimum, four gate loads

* master, open while ck is low
Mmin d cb m vss nmos_lvt l=20n nfin=1 $ minimum pass gate
Mmip d cp m vdd pmos_lvt l=20n nfin=1 $ minimum pass gate
Mmn mb m vss vss nmos_lvt l=20n nfin=1 $ drives the slave gate
Mmp mb m vdd vdd pmos_lvt l=20n nfin=1 $ drives the slave gate
Mmfn mf mb vss vss nmos_lvt l=20n nfin=1 $ keeper
Mmfp mf mb vdd vdd pmos_lvt l=20n nfin=1 $ keeper
Mmkn mf cp m vss nmos_lvt l=20n nfin=1 $ keeper gate
Mmkp mf cb m vdd pmos_lvt l=20n nfin=1 $ keeper gate

* slave, open while ck is high
Msin mb cp s vss nmos_lvt l=20n nfin=1 $ minimum pass gate
Msip mb cb s vdd pmos_lvt l=20n nfin=1 $ minimum pass gate
Mqn q s vss vss nmos_lvt l=20n nfin=2 $ next register, keeper and route
Mqp q s vdd vdd pmos_lvt l=20n nfin=2 $ next register, keeper and route
Msfn sf q vss vss nmos_lvt l=20n nfin=1 $ keeper
Msfp sf q vdd vdd pmos_lvt l=20n nfin=1 $ keeper
Mskn sf cb s vss nmos_lvt l=20n nfin=1 $ keeper gate
Mskp sf cp s vdd pmos_lvt l=20n nfin=1 $ keeper gate

* wire loads
Cw_cb cb vss {0.15f*cscale}
Cw_cp cp vss {0.15f*cscale}
Cw_m m vss {0.15f*cscale}
Cw_mb mb vss {0.15f*cscale}
Cw_mf mf vss {0.15f*cscale}
Cw_s s vss {0.15f*cscale}
Cw_sf sf vss {0.15f*cscale}
.ends demux_ff

* Register with load enable
.subckt demux_ffload d ck en enb q vdd vss
* hold unless enabled
Mldn d en x vss nmos_lvt l=20n nfin=1 $ minimum pass gate
Mldp d enb x vdd pmos_lvt l=20n nfin=1 $ minimum pass gate
Mhdn q enb x vss nmos_lvt l=20n nfin=1 $ minimum pass gate
Mhdp q en x vdd pmos_lvt l=20n nfin=1 $ minimum pass gate
Xreg x ck q vdd vss demux_ff
Cw_x x vss {0.15f*cscale}
.ends demux_ffload
