* Supply network bench
.include $ROOT/benches/package.sp

* drive the board with the aggressor
* The aggressor steps between two levels aggr_mvpp apart every 320 ps with 20 ps edges. Its
* 48 levels were drawn once with Python random.Random(20) and are written out here.
.param ah = {aggr_mvpp * 0.5m}
Vsup board_src 0 {vdd}
Vagg board board_src dc {-ah} ac 1 pwl(
+ 0 {-ah} 320p {-ah} 340p {ah} 640p {ah} 660p {-ah} 960p {-ah} 980p {ah}
+ 1280p {ah} 1300p {-ah} 1920p {-ah} 1940p {ah} 2560p {ah} 2580p {-ah}
+ 3520p {-ah} 3540p {ah} 4800p {ah} 4820p {-ah} 5440p {-ah} 5460p {ah}
+ 6720p {ah} 6740p {-ah} 7040p {-ah} 7060p {ah} 7680p {ah} 7700p {-ah}
+ 10240p {-ah} 10260p {ah} 11520p {ah} 11540p {-ah} 12480p {-ah} 12500p {ah}
+ 12800p {ah} 12820p {-ah} 14400p {-ah} 14420p {ah} 15040p {ah} 15060p {-ah})

* connect the package, the decap and the lane load
Xpkg board 0 die_vdd die_vss package
Xdecap die_vdd die_vss decap
* Stand in for the lane with a resistor that draws its 21 mA at 0.7 V. It is a bench element
* for transistors, so rscale does not apply.
Rlane die_vdd die_vss {0.7 / 21m}

.control
set num_threads=1

* find the resonance
ac dec 400 10meg 10g
let gain = mag(v(die_vdd) - v(die_vss))
let gain_peak = vecmax(gain)
let at_peak = gain ge gain_peak
let f_peak_mhz = vecmax(real(frequency) * at_peak) / 1e6
echo "gain_peak = $&gain_peak"
echo "f_peak_mhz = $&f_peak_mhz"

* run the aggressor pattern
tran 1p 15.36n
let die = v(die_vdd) - v(die_vss)
meas tran die_max max die from=2n to=15.36n
meas tran die_min min die from=2n to=15.36n
let aggressor = v(board) - v(board_src)
meas tran agg_max max aggressor from=2n to=15.36n
meas tran agg_min min aggressor from=2n to=15.36n
let die_pp_mv = (die_max - die_min) * 1000
let agg_pp_mv = (agg_max - agg_min) * 1000
echo "die_pp_mv = $&die_pp_mv"
echo "agg_pp_mv = $&agg_pp_mv"
.endc

.end
