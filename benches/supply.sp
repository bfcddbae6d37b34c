* Supply network bench
.include $ROOT/benches/package.sp

* drive the board with the aggressor
* The aggressor's points are those of the lane's, seed 20261219 over 15.36 ns, written by
* dumrx.stimulus.aggressor_deck_lines, and a unit test compares them.
.param ah = {aggr_mvpp * 0.5m}
Vsup board_src 0 {vdd}
Vagg board board_src dc {-ah} ac 1 pwl(
+ 0.0p {-ah} 215.2p {-ah} 235.2p {ah} 686.3p {ah} 706.3p {ah} 973.1p {ah}
+ 993.1p {-ah} 1337.4p {-ah} 1357.4p {-ah} 1619.9p {-ah} 1639.9p {-ah} 1889.1p {-ah}
+ 1909.1p {-ah} 2105.7p {-ah} 2125.7p {-ah} 2339.0p {-ah} 2359.0p {ah} 2561.8p {ah}
+ 2581.8p {ah} 2988.9p {ah} 3008.9p {ah} 3409.8p {ah} 3429.8p {-ah} 3607.4p {-ah}
+ 3627.4p {-ah} 3848.0p {-ah} 3868.0p {ah} 4283.7p {ah} 4303.7p {-ah} 4724.4p {-ah}
+ 4744.4p {-ah} 5169.5p {-ah} 5189.5p {-ah} 5535.3p {-ah} 5555.3p {-ah} 5755.4p {-ah}
+ 5775.4p {ah} 5955.1p {ah} 5975.1p {-ah} 6131.5p {-ah} 6151.5p {-ah} 6576.0p {-ah}
+ 6596.0p {-ah} 6932.9p {-ah} 6952.9p {ah} 7137.6p {ah} 7157.6p {ah} 7479.3p {ah}
+ 7499.3p {-ah} 7865.6p {-ah} 7885.6p {-ah} 8205.3p {-ah} 8225.3p {ah} 8679.2p {ah}
+ 8699.2p {ah} 8883.8p {ah} 8903.8p {ah} 9349.8p {ah} 9369.8p {-ah} 9529.0p {-ah}
+ 9549.0p {ah} 9971.9p {ah} 9991.9p {-ah} 10440.0p {-ah} 10460.0p {-ah} 10746.5p {-ah}
+ 10766.5p {ah} 10999.1p {ah} 11019.1p {ah} 11470.0p {ah} 11490.0p {ah} 11723.9p {ah}
+ 11743.9p {ah} 12026.0p {ah} 12046.0p {ah} 12299.6p {ah} 12319.6p {-ah} 12491.1p {-ah}
+ 12511.1p {-ah} 12779.8p {-ah} 12799.8p {ah} 13072.2p {ah} 13092.2p {-ah} 13293.2p {-ah}
+ 13313.2p {ah} 13727.3p {ah} 13747.3p {ah} 14144.7p {ah} 14164.7p {-ah} 14478.4p {-ah}
+ 14498.4p {ah} 14902.0p {ah} 14922.0p {ah} 15209.0p {ah} 15229.0p {ah} 15687.7p {ah}
+ 15707.7p {ah})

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
