* Supply network bench
.include $ROOT/benches/package.sp

* drive the board with the aggressor
* The aggressor's points are those of the lane's, seed 20261219 over 15.36 ns, written by
* dumrx.stimulus.aggressor_deck_lines, and a unit test compares them.
.param ah = {aggr_mvpp * 0.5m}
Vsup board_src 0 {vdd}
Vagg board board_src dc {-ah} ac 1 pwl(
+ 0.0p {-ah} 227.7p {-ah} 247.7p {ah} 615.1p {ah} 635.1p {-ah} 780.4p {-ah}
+ 800.4p {ah} 976.4p {ah} 996.4p {-ah} 1279.4p {-ah} 1299.4p {ah} 1747.3p {ah}
+ 1767.3p {-ah} 2041.8p {-ah} 2061.8p {ah} 2508.7p {ah} 2528.7p {ah} 2764.8p {ah}
+ 2784.8p {-ah} 3227.7p {-ah} 3247.7p {-ah} 3669.6p {-ah} 3689.6p {ah} 3924.1p {ah}
+ 3944.1p {ah} 4359.5p {ah} 4379.5p {-ah} 4769.2p {-ah} 4789.2p {ah} 5213.7p {ah}
+ 5233.7p {-ah} 5381.4p {-ah} 5401.4p {ah} 5793.4p {ah} 5813.4p {ah} 6041.0p {ah}
+ 6061.0p {-ah} 6338.1p {-ah} 6358.1p {-ah} 6678.7p {-ah} 6698.7p {-ah} 6894.6p {-ah}
+ 6914.6p {ah} 7249.4p {ah} 7269.4p {ah} 7581.6p {ah} 7601.6p {-ah} 7889.6p {-ah}
+ 7909.6p {ah} 8358.3p {ah} 8378.3p {ah} 8641.8p {ah} 8661.8p {-ah} 8895.6p {-ah}
+ 8915.6p {ah} 9084.9p {ah} 9104.9p {-ah} 9461.8p {-ah} 9481.8p {-ah} 9806.4p {-ah}
+ 9826.4p {-ah} 9986.9p {-ah} 10006.9p {-ah} 10370.1p {-ah} 10390.1p {-ah} 10685.5p {-ah}
+ 10705.5p {ah} 10986.2p {ah} 11006.2p {-ah} 11240.8p {-ah} 11260.8p {ah} 11529.6p {ah}
+ 11549.6p {ah} 11844.5p {ah} 11864.5p {ah} 12307.0p {ah} 12327.0p {-ah} 12568.9p {-ah}
+ 12588.9p {ah} 12985.6p {ah} 13005.6p {ah} 13344.6p {ah} 13364.6p {ah} 13616.0p {ah}
+ 13636.0p {-ah} 13804.3p {-ah} 13824.3p {-ah} 14021.3p {-ah} 14041.3p {ah} 14404.7p {ah}
+ 14424.7p {-ah} 14613.2p {-ah} 14633.2p {ah} 15012.8p {ah} 15032.8p {ah} 15392.2p {ah}
+ 15412.2p {ah})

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
