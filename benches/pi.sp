* Clock path bench, interpolator codes stepped in one transient

* supplies, one per block type to split the power
Vddrx vddrx 0 {vdd}
Vddpi vddpi 0 {vdd}
Vddbuf vddbuf 0 {vdd}
Iibrxi vddrx ibrxi 20u
Iibrxq vddrx ibrxq 20u
Iibpii vddpi ibpii 20u
Iibpiq vddpi ibpiq 20u

* Start the bench clocks from their common mode, so the operating point has no differential input.
Vsip sip 0 PWL(0 0.45 12.5p 0.55 147.5p 0.55 172.5p 0.35 307.5p 0.35 332.5p 0.55) r=12.5p
Vsin sin 0 PWL(0 0.45 12.5p 0.35 147.5p 0.35 172.5p 0.55 307.5p 0.55 332.5p 0.35) r=12.5p
Vsqp sqp 0 PWL(0 0.45 12.5p 0.55 147.5p 0.55 172.5p 0.35 307.5p 0.35 332.5p 0.55) r=12.5p td=80p
Vsqn sqn 0 PWL(0 0.45 12.5p 0.35 147.5p 0.35 172.5p 0.55 307.5p 0.55 332.5p 0.35) r=12.5p td=80p
Rsip sip ckip 50
Rsin sin ckin 50
Rsqp sqp ckqp 50
Rsqn sqn ckqn 50

* clock receivers, one pair for each interpolator, and their routes
Xrxi ckip ckin rip rin vddrx 0 ibrxi clk_rx
Xrxq ckqp ckqn rqp rqn vddrx 0 ibrxq clk_rx
Xrxi2 ckip ckin rip2 rin2 vddrx 0 ibrxi clk_rx_copy
Xrxq2 ckqp ckqn rqp2 rqn2 vddrx 0 ibrxq clk_rx_copy
Crip rip 0 {2f*cscale}
Crin rin 0 {2f*cscale}
Crqp rqp 0 {2f*cscale}
Crqn rqn 0 {2f*cscale}
Crip2 rip2 0 {2f*cscale}
Crin2 rin2 0 {2f*cscale}
Crqp2 rqp2 0 {2f*cscale}
Crqn2 rqn2 0 {2f*cscale}

* interpolators
Xpii rip rin rqp rqn sii sqi w0i w1i w2i w3i w4i w5i w6i w7i w8i w9i w10i w11i w12i w13i w14i w15i pip pin vddpi 0 ibpii pi
Xpiq rip2 rin2 rqp2 rqn2 siq sqq w0q w1q w2q w3q w4q w5q w6q w7q w8q w9q w10q w11q w12q w13q w14q w15q pqp pqn vddpi 0 ibpiq pi
Cpip pip 0 {1f*cscale}
Cpin pin 0 {1f*cscale}
Cpqp pqp 0 {1f*cscale}
Cpqn pqn 0 {1f*cscale}

* clock buffers, their tails mirrored from the interpolators' reference diodes
Xbufi pip pin clk0 clk180 vddbuf 0 ibpii clk_buf
Xbufq pqp pqn clk90 clk270 vddbuf 0 ibpiq clk_buf

* Load each phase with two slicer clock inputs, a demux clock input and a route (2 fF, 2 fF and 1 fF).
* The slicer inputs are capacitors because eight transistor slicers make the run six times longer.
* The 2 fF matches the clock-buffer supply charge drawn by two spice/slicer.sp instances at typ.
Cl0 clk0 0 {5f*cscale}
Cl90 clk90 0 {5f*cscale}
Cl180 clk180 0 {5f*cscale}
Cl270 clk270 0 {5f*cscale}

* Step both codes every two clock periods after 2 ns of settling, following the code map.
* The I-path sign lines switch 30 ps after the cells and the Q-path ones 30 ps before them,
* so that each quadrant crossing is also run with a late and an early sign.
* The code monitor Vcode follows the I-path code and drives nothing.
Vsii sii 0 PWL(0 {1*vdd} 12270p {1*vdd} 12280p {0*vdd} 32750p {0*vdd} 32760p {1*vdd})
Vsqi sqi 0 PWL(0 {1*vdd} 22510p {1*vdd} 22520p {0*vdd})
Vw0i w0i 0 PWL(0 {0*vdd} 2640p {0*vdd} 2650p {1*vdd} 22480p {1*vdd} 22490p {0*vdd} 23120p {0*vdd} 23130p {1*vdd})
Vw1i w1i 0 PWL(0 {0*vdd} 3280p {0*vdd} 3290p {1*vdd} 21840p {1*vdd} 21850p {0*vdd} 23760p {0*vdd} 23770p {1*vdd} 42320p {1*vdd} 42330p {0*vdd})
Vw2i w2i 0 PWL(0 {0*vdd} 3920p {0*vdd} 3930p {1*vdd} 21200p {1*vdd} 21210p {0*vdd} 24400p {0*vdd} 24410p {1*vdd} 41680p {1*vdd} 41690p {0*vdd})
Vw3i w3i 0 PWL(0 {0*vdd} 4560p {0*vdd} 4570p {1*vdd} 20560p {1*vdd} 20570p {0*vdd} 25040p {0*vdd} 25050p {1*vdd} 41040p {1*vdd} 41050p {0*vdd})
Vw4i w4i 0 PWL(0 {0*vdd} 5200p {0*vdd} 5210p {1*vdd} 19920p {1*vdd} 19930p {0*vdd} 25680p {0*vdd} 25690p {1*vdd} 40400p {1*vdd} 40410p {0*vdd})
Vw5i w5i 0 PWL(0 {0*vdd} 5840p {0*vdd} 5850p {1*vdd} 19280p {1*vdd} 19290p {0*vdd} 26320p {0*vdd} 26330p {1*vdd} 39760p {1*vdd} 39770p {0*vdd})
Vw6i w6i 0 PWL(0 {0*vdd} 6480p {0*vdd} 6490p {1*vdd} 18640p {1*vdd} 18650p {0*vdd} 26960p {0*vdd} 26970p {1*vdd} 39120p {1*vdd} 39130p {0*vdd})
Vw7i w7i 0 PWL(0 {0*vdd} 7120p {0*vdd} 7130p {1*vdd} 18000p {1*vdd} 18010p {0*vdd} 27600p {0*vdd} 27610p {1*vdd} 38480p {1*vdd} 38490p {0*vdd})
Vw8i w8i 0 PWL(0 {0*vdd} 7760p {0*vdd} 7770p {1*vdd} 17360p {1*vdd} 17370p {0*vdd} 28240p {0*vdd} 28250p {1*vdd} 37840p {1*vdd} 37850p {0*vdd})
Vw9i w9i 0 PWL(0 {0*vdd} 8400p {0*vdd} 8410p {1*vdd} 16720p {1*vdd} 16730p {0*vdd} 28880p {0*vdd} 28890p {1*vdd} 37200p {1*vdd} 37210p {0*vdd})
Vw10i w10i 0 PWL(0 {0*vdd} 9040p {0*vdd} 9050p {1*vdd} 16080p {1*vdd} 16090p {0*vdd} 29520p {0*vdd} 29530p {1*vdd} 36560p {1*vdd} 36570p {0*vdd})
Vw11i w11i 0 PWL(0 {0*vdd} 9680p {0*vdd} 9690p {1*vdd} 15440p {1*vdd} 15450p {0*vdd} 30160p {0*vdd} 30170p {1*vdd} 35920p {1*vdd} 35930p {0*vdd})
Vw12i w12i 0 PWL(0 {0*vdd} 10320p {0*vdd} 10330p {1*vdd} 14800p {1*vdd} 14810p {0*vdd} 30800p {0*vdd} 30810p {1*vdd} 35280p {1*vdd} 35290p {0*vdd})
Vw13i w13i 0 PWL(0 {0*vdd} 10960p {0*vdd} 10970p {1*vdd} 14160p {1*vdd} 14170p {0*vdd} 31440p {0*vdd} 31450p {1*vdd} 34640p {1*vdd} 34650p {0*vdd})
Vw14i w14i 0 PWL(0 {0*vdd} 11600p {0*vdd} 11610p {1*vdd} 13520p {1*vdd} 13530p {0*vdd} 32080p {0*vdd} 32090p {1*vdd} 34000p {1*vdd} 34010p {0*vdd})
Vw15i w15i 0 PWL(0 {0*vdd} 12240p {0*vdd} 12250p {1*vdd} 12880p {1*vdd} 12890p {0*vdd} 32720p {0*vdd} 32730p {1*vdd} 33360p {1*vdd} 33370p {0*vdd})
Vsiq siq 0 PWL(0 {0*vdd} 22450p {0*vdd} 22460p {1*vdd})
Vsqq sqq 0 PWL(0 {1*vdd} 12210p {1*vdd} 12220p {0*vdd} 32690p {0*vdd} 32700p {1*vdd})
Vw0q w0q 0 PWL(0 {1*vdd} 12240p {1*vdd} 12250p {0*vdd} 12880p {0*vdd} 12890p {1*vdd} 32720p {1*vdd} 32730p {0*vdd} 33360p {0*vdd} 33370p {1*vdd})
Vw1q w1q 0 PWL(0 {1*vdd} 11600p {1*vdd} 11610p {0*vdd} 13520p {0*vdd} 13530p {1*vdd} 32080p {1*vdd} 32090p {0*vdd} 34000p {0*vdd} 34010p {1*vdd})
Vw2q w2q 0 PWL(0 {1*vdd} 10960p {1*vdd} 10970p {0*vdd} 14160p {0*vdd} 14170p {1*vdd} 31440p {1*vdd} 31450p {0*vdd} 34640p {0*vdd} 34650p {1*vdd})
Vw3q w3q 0 PWL(0 {1*vdd} 10320p {1*vdd} 10330p {0*vdd} 14800p {0*vdd} 14810p {1*vdd} 30800p {1*vdd} 30810p {0*vdd} 35280p {0*vdd} 35290p {1*vdd})
Vw4q w4q 0 PWL(0 {1*vdd} 9680p {1*vdd} 9690p {0*vdd} 15440p {0*vdd} 15450p {1*vdd} 30160p {1*vdd} 30170p {0*vdd} 35920p {0*vdd} 35930p {1*vdd})
Vw5q w5q 0 PWL(0 {1*vdd} 9040p {1*vdd} 9050p {0*vdd} 16080p {0*vdd} 16090p {1*vdd} 29520p {1*vdd} 29530p {0*vdd} 36560p {0*vdd} 36570p {1*vdd})
Vw6q w6q 0 PWL(0 {1*vdd} 8400p {1*vdd} 8410p {0*vdd} 16720p {0*vdd} 16730p {1*vdd} 28880p {1*vdd} 28890p {0*vdd} 37200p {0*vdd} 37210p {1*vdd})
Vw7q w7q 0 PWL(0 {1*vdd} 7760p {1*vdd} 7770p {0*vdd} 17360p {0*vdd} 17370p {1*vdd} 28240p {1*vdd} 28250p {0*vdd} 37840p {0*vdd} 37850p {1*vdd})
Vw8q w8q 0 PWL(0 {1*vdd} 7120p {1*vdd} 7130p {0*vdd} 18000p {0*vdd} 18010p {1*vdd} 27600p {1*vdd} 27610p {0*vdd} 38480p {0*vdd} 38490p {1*vdd})
Vw9q w9q 0 PWL(0 {1*vdd} 6480p {1*vdd} 6490p {0*vdd} 18640p {0*vdd} 18650p {1*vdd} 26960p {1*vdd} 26970p {0*vdd} 39120p {0*vdd} 39130p {1*vdd})
Vw10q w10q 0 PWL(0 {1*vdd} 5840p {1*vdd} 5850p {0*vdd} 19280p {0*vdd} 19290p {1*vdd} 26320p {1*vdd} 26330p {0*vdd} 39760p {0*vdd} 39770p {1*vdd})
Vw11q w11q 0 PWL(0 {1*vdd} 5200p {1*vdd} 5210p {0*vdd} 19920p {0*vdd} 19930p {1*vdd} 25680p {1*vdd} 25690p {0*vdd} 40400p {0*vdd} 40410p {1*vdd})
Vw12q w12q 0 PWL(0 {1*vdd} 4560p {1*vdd} 4570p {0*vdd} 20560p {0*vdd} 20570p {1*vdd} 25040p {1*vdd} 25050p {0*vdd} 41040p {0*vdd} 41050p {1*vdd})
Vw13q w13q 0 PWL(0 {1*vdd} 3920p {1*vdd} 3930p {0*vdd} 21200p {0*vdd} 21210p {1*vdd} 24400p {1*vdd} 24410p {0*vdd} 41680p {0*vdd} 41690p {1*vdd})
Vw14q w14q 0 PWL(0 {1*vdd} 3280p {1*vdd} 3290p {0*vdd} 21840p {0*vdd} 21850p {1*vdd} 23760p {1*vdd} 23770p {0*vdd} 42320p {0*vdd} 42330p {1*vdd})
Vw15q w15q 0 PWL(0 {1*vdd} 2640p {1*vdd} 2650p {0*vdd} 22480p {0*vdd} 22490p {1*vdd} 23120p {1*vdd} 23130p {0*vdd})
Vcode code 0 PWL(0 0 2640p 0 2650p 1 3280p 1 3290p 2 3920p 2 3930p 3 4560p 3 4570p 4 5200p 4 5210p 5 5840p 5 5850p 6 6480p 6 6490p 7 7120p 7 7130p 8 7760p 8 7770p 9 8400p 9 8410p 10 9040p 10 9050p 11 9680p 11 9690p 12 10320p 12 10330p 13 10960p 13 10970p 14 11600p 14 11610p 15 12240p 15 12250p 16 12880p 16 12890p 17 13520p 17 13530p 18 14160p 18 14170p 19 14800p 19 14810p 20 15440p 20 15450p 21 16080p 21 16090p 22 16720p 22 16730p 23 17360p 23 17370p 24 18000p 24 18010p 25 18640p 25 18650p 26 19280p 26 19290p 27 19920p 27 19930p 28 20560p 28 20570p 29 21200p 29 21210p 30 21840p 30 21850p 31 22480p 31 22490p 32 23120p 32 23130p 33 23760p 33 23770p 34 24400p 34 24410p 35 25040p 35 25050p 36 25680p 36 25690p 37 26320p 37 26330p 38 26960p 38 26970p 39 27600p 39 27610p 40 28240p 40 28250p 41 28880p 41 28890p 42 29520p 42 29530p 43 30160p 43 30170p 44 30800p 44 30810p 45 31440p 45 31450p 46 32080p 46 32090p 47 32720p 47 32730p 48 33360p 48 33370p 49 34000p 49 34010p 50 34640p 50 34650p 51 35280p 51 35290p 52 35920p 52 35930p 53 36560p 53 36570p 54 37200p 54 37210p 55 37840p 55 37850p 56 38480p 56 38490p 57 39120p 57 39130p 58 39760p 58 39770p 59 40400p 59 40410p 60 41040p 60 41050p 61 41680p 61 41690p 62 42320p 62 42330p 63)

.options method=gear
* A 4 ps maximum step gave 0.048 UI of INL at slow against 0.045 UI at 2 ps, and 2 ps moved it by
* 0.0004 UI against 1 ps there.
.control
set num_threads=1
tran 1p 42960p 0 4p
if length(time) < 10
  echo "error: transient did not run"
  quit 1
end
let end_ns = time[length(time)-1]*1e9
echo "end_ns = $&end_ns"
meas tran irx avg i(Vddrx) from=2n to=42960p
meas tran ipi avg i(Vddpi) from=2n to=42960p
meas tran ibuf avg i(Vddbuf) from=2n to=42960p
let supply_v = v(vddrx)[0]
let clk_rx_mw = -irx*supply_v*1e3
let pi_mw = -ipi*supply_v*1e3
let clk_buf_mw = -ibuf*supply_v*1e3
echo "clk_rx_mw = $&clk_rx_mw"
echo "pi_mw = $&pi_mw"
echo "clk_buf_mw = $&clk_buf_mw"
let vib_pi = v(ibpii)[0]
let vib_rx = v(ibrxi)[0]
echo "vib_pi = $&vib_pi"
echo "vib_rx = $&vib_rx"
let refi = v(ckip) - v(ckin)
let refq = v(ckqp) - v(ckqn)
let supply = v(vddbuf)
set wr_singlescale
set wr_vecnames
wrdata pi_clocks.txt code refi refq clk0 clk90 clk180 clk270 supply
.endc
.end
