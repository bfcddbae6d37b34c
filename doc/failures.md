# Design failures

Each entry gives a failure met while designing, its cause and its fix.


## bias: single PMOS mirror outputs
A single pmos_slvt output device (nfin 8, l=20n) changed its current by about 14% as its drain moved from 0.25 to 0.45 V at 0.635 V, because the 20 nm channel has a low output resistance and a separately biased cascode does not fit in the 0.185 V left at the top of the range. Stacking four equal devices on one gate only brought this to about 6%. Every mirror device became a self-cascode pair (nfin 10 on the source side, nfin 40 on the drain side), which holds the outputs within 4.1% over the range at every corner in the bias bench.

## bias: self-cascode ratio too strong
A self-cascode with nfin 4 under nfin 40 put about 0.19 V on the source-side device at slow, so with V(ib) at 0.45 V and 0.635 V supply the drain-side device left saturation and the output fell 8.8% low. Widening the source-side device to nfin 10 lowered that drop to about 0.1 V and brought the error to 2.7%.

## bias: NMOS reference sink error
With nmos_slvt in both halves of the NMOS self-cascode, the reference diode at 0.24 V and its copy at about 0.44 V (the PMOS gate) differed by 3.5% in current. An nmos_rvt source-side device under the nmos_slvt drain-side device sits nearer saturation and cut this to below 0.3%, and the NMOS side has the headroom for the higher gate voltage.

## tia: three-inverter core rang with the bond wires
A core of three inverters inside the feedback resistor raised the loop gain so far that the TIA input resistance fell to a few ohms. That left the 0.2 nH bond wires and the photodiode capacitance undamped near 16 GHz, and the typ AC bench showed 22 dB of peaking. Each half went back to one inverter, whose input resistance of 30 to 50 ohms damps the bond-wire resonance.

## tia: 56 dBohm halves too slow at the slow corner
One inverter per half with a 380 ohm or 250 ohm feedback resistor gave 4.7 GHz and 5.8 GHz with the photodiode and pads at slow, against 8 to 11 GHz at typ, because the inverter transconductance falls by about a third at ss and 100 C. The feedback resistor was cut to 180 ohm and the inverters widened to 120 and 720 fins, so the TIA gives about 49 dBohm and the gain stages make up the rest.

## ch_stage: source degeneration left the gain spread
Splitting the first tail and placing 400 to 800 ohms between the sources cost 3 to 4 dB per stage, yet the stage gain still moved by about 1.8 dB between typ and each outer corner. The transimpedance stage runs at a loop gain near 2.5, so its own transconductance sets the gain as much as the input pair does. The single tail was kept and the spread is carried as an open item.

## ch_stage: fixed share of the tail reference
Raising the reference resistor to 21 kohm, so that the fixed 20 uA bias line carried half of the tail reference, narrowed the chain gain spread from slow to typ only from 7.3 dB to 6.8 dB and pushed the fast output common mode to 0.499 V. The 5.2 kohm reference resistor, which carries about 80% of the reference, was kept.

## slicer: trim step fell with the input common mode
With the trim loads hung from vdd, the trim pair sat near 0.39 V at the slow corner while the input sat at 0.45 V, and the step fell from 1.93 mV (typ) to 0.87 mV with the range down to about 170 mV. The pairs decide in moderate inversion, so their gain ratio follows the common-mode difference almost exponentially. A slow amplifier now drives the top of the trim loads so that the mean of g1 and g2 equals the input common mode sensed through 200 kOhm resistors, which brought the slow step to 2.0 mV from 0.38 V to 0.45 V input common mode.

## pi: axis pairs in strong inversion bent the phase curve at slow
With 40-fin axis pairs and 60 uA unit cells the pairs carried up to 24 uA per fin, and the slow-corner INL was 0.095 UI with 9 ps steps beside each axis. A pair in strong inversion steers a large tail current less completely than a small one, so the minority axis weighed too much. The pairs now have 128 fins and the cells 40 uA, which keeps every pair under 5 uA per fin so that all tail currents compress alike.

## clk_buf: three-stage buffer gave slow clock edges at slow
With two 2-fin gain stages and a 4-fin driver per side, every clock phase rose in 28.7 ps (20 to 80%) at the slow corner, which is too soft for the slicers' clocked tails. The driver was the limit, at about 30 uA per fin into 6 fF. A 4-fin stage now drives a 12-fin driver on each side, giving 10.4 ps at slow, and the extra inversion moves clk to the inp side.

## demux: 2 mV decisions read as ones at fast
The first fast run of the demux bench gave 27 order errors, and every one was a -2 mV input that its slicer had resolved to 1. The slicer threshold at code 128 sat below -2 mV at that corner, so the retiming was not at fault. The check now also prints slicer_errors (settled slicer outputs against the inputs) and retime_errors (demux outputs against the settled slicer outputs) to tell the two apart, and with the current slicer netlist the fast run has neither.

## pi: one output pole left the fast corner nonlinear
With one 100 ps pole at the interpolator output the INL was 0.024 UI at slow but 0.088 UI at fast, where the wide axis pairs switch hard at -40 C and feed square currents into the filter. One pole turns a square current into exponential segments whose crossing does not move linearly with the weights. Two 75 ps poles (350 ohm with 214 fF, then 1 kohm with 75 fF) hold the interpolation near linear over the whole range of pair gain, and 60 uA cells with 192-fin pairs keep the swing.

## slicer: latch pair dominated the offset
With 4-fin latch NMOS and 16-fin input and trim pairs, threshold shifts for a 20 mV threshold step on single devices gave an offset sigma near 9.7 mV at typ, above the 8 mV budget. The latch NMOS moved the threshold by 0.8 mV per mV because the trim pair halves the integration gain. The latch NMOS went to 8 fins, both pairs to 24 fins and the tail back to 8 lvt fins (higher gm/Id in the pairs), which gives about 7 mV.

## slicer: common-mode loop rang under kickback
The first trim common-mode loop had its compensation capacitor from the amplifier output to vdd, a 1.25 uA tail and a 5 fF cap on the sensed mean, so the pole at the trim top node sat near the loop's crossover. At the fast corner the trim gates wandered by about 30 mV over a few nanoseconds, and the decisions at code 255 mixed over a 40 mV input band. The capacitor now goes from the amplifier output to the trim top node (Miller), the tail is one 156 nA unit and the sense node carries only its wire load, which settled the node within a cycle.

## slicer: trim range short at the fast corner
Once the common-mode loop was stable, the trim pair decided with about 0.9 of the input pair's gain at typ and fast and 0.7 at slow, because the tail edge kicks the trim gates down at the sampling instant. With 6 kOhm trim loads the range was about 188 mV at fast and 224 mV at typ and slow. The loads went to 7.5 kOhm and the gate capacitors to 20 fF, which gives at least 253 mV at every corner, at the cost of a 2.25 mV step at typ.

## slicer: trim step falls above 0.45 V input common mode at slow
The common-mode loop holds the trim gates at the input common mode only while its pass device has headroom, and the top of the trim loads must sit 170 mV above the gates at the slow corner. At slow the mid-code step is 1.63 mV at 0.45 V, 1.10 mV at 0.48 V and 0.58 mV at 0.52 V input common mode. This is not fixed yet. Feeding each gate's share of the sink current from its own degenerated PMOS source, so that the loop only trims the difference, would remove the 170 mV drop.

## lane: clock-load dummies with grounded inputs
Three dummy slicers with their inputs, trims and bias at vss left the slicer's trim common-mode loop without an operating point, and the clock-path run stopped on a singular matrix. The dummies now sit on the data lines at mid-scale trim, which also gives every clock phase the same kickback onto the slicer inputs.

## lane: operating point with the clocks at mid-rail
The AC-coupled, self-biased clock buffers hold every clock at mid-rail in the operating point, and with eight slicers and the demux latches there Newton found no start, even with gmin and source stepping. The decks now hold the four clocks low with `.ic` for the operating point only, and the buffers settle within 2.5 ns after release, before any judged bit.

## lane: photocurrent breakpoints doubled the run time
The photocurrent PWL was written every 2 ps, and each point is a simulator breakpoint, so a 4 ns stretch of the lane took 10,500 time points and 425 s. Points every 5 ps (0.5% of the swing at most from the filtered waveform) brought it to 4,500 points and 187 s with KLU.

## model: pulse response taken at full swing
The first model took the front end's response to one 100 uA bit above the zero level, which swings the chain one-sided by about 550 mV and compresses it to 292 mV, so the model eye came out 36% below the transistor eye. The model now takes the linear pulse response at 10 uA and a tanh compression limit fitted to the 100 uA peak, both from block simulations at the corner.

## lane: unbiased dummy slicers at the fast corner
With their bias input at vss, the three clock-load dummy slicers gave the front-end bench no operating point at the fast corner, because their trim common-mode loops had no current. The bias block now has three more outputs, one for each dummy, so the dummies are the same circuit as the real slicers.

## lane: 2 ps maximum step at the fast corner
A 2 ps maximum step halved the lane run time again and moved the clkq edges by under 1 ps at typ, but at the fast corner both gear and trapezoidal integration stopped on a time step too small within 1 ns of the clock release. The decks went back to a 1 ps maximum step with gear integration, and the lane judges 200 bits instead of 254 to hold the run time.

## model: cursor tie on a flat-top pulse
The model first took the pulse peak at the first sample of the maximum. On a flat-top test pulse every sample then fell exactly half a unit interval between two bits, the expected-bit index alternated, and the noise test counted 53,155 errors instead of about 300. The peak time is now the middle of the first run of samples at the maximum.

## model: per-word overhead
The first word-by-word model spent about 560 us a word in numpy calls on tiny arrays, so a million bits took 17.6 s one word at a time. The per-period loop now runs in one numba kernel, at 210 to 300 us a word.

## model: steady pattern cut short
The eye and sensitivity code appended only one pattern period after the judged bits, so a repeating pattern shorter than the pulse's reach lost the later bits' contributions. The number of appended periods now follows the pulse's reach, and a test with a 4-bit pattern covers it.

## slicer: doubled trim pair alone left the error slicer short of range
Doubling the error slicer's trim pair gave only ±370 mV at slow and ±327 mV at fast, because once the trim gates reach their swing a wider pair adds range slowly. Doubling the trim loads instead (15 kOhm) pushed the pass-device node to the supply and left the trim gates 80 mV under the input common mode, with ±326 mV at slow. The error slicer now has a fourfold trim pair and loads raised by a quarter, which gives at least ±480 mV at every corner.

## slicer: single decisions from the operating point
The first characterisation read each decision straight after the operating point and gave the data trim step 20% low (29.4 against 34.2 mV at code 144, typ), because the trim gates take about four clock periods to settle under the kickback. Every group of trials now follows a four-period warm-up.

## slicer: decisions read after the precharge
Reading the StrongARM outputs 290 ps after the clock edge found them already reset by the precharge. The characterisation reads the latched output q instead.

## lane: 1 ps step set by the written photocurrent
A channel-filtered photocurrent PWL written every 5 ps made each point a simulator breakpoint, and a 2 ps maximum step stopped on a time step too small at fast, so the lane ran at 91 points a bit and 4.3 CPU s a bit. The optical channel is now a filter in the deck driven by a PWL with two points a transition, and every corner converges at a 2 ps step with 51 points a bit and 2.1 to 2.5 CPU s a bit.

## lane: looser tolerance bought nothing
With reltol=2e-3 at typ the Newton iterations fell only from 3.72 to 3.58 a point, with the same time points, the same CPU time and identical figures. The default tolerances were kept.

## model: one period per code would leave the sweep unsettled
In the interpolator sweep the first and second clk0 edges after a code step differ by 1 to 6 ps, and code 0 takes about seven periods to settle. The sweep keeps two periods a code and was shortened only through its 2 ps step.

## tia: bias resistors carried the supply into the photodiode
The first photodiode bias returned padp to vdd and padn to vss through 2.2 kOhm, so supply ripple entered as a differential current and the die supply reached the slicer input at about -6 dB at slow (+2 to +10 dB at typ and fast). The photodiode now has a cascoded PMOS source into padp and a cascoded NMOS sink from padn, each held by a slow loop that carries the photocurrent, with an off copy of each cascode on the other pad so that both pads carry the same capacitance. The nominal gain fell to about -29 dB. It is still short of -45 dB, because the TIA inputs carry about 0.7 of the ripple in common mode (the inverters' trip point follows vdd) and the source and sink, which carry different currents, turn part of it into a differential current.

## tia: regulated cascodes in the photodiode bias
Regulated cascodes on the photodiode source and sink left their lower devices in triode at 0.635 V to 0.665 V, because two saturated devices on each side and the reverse bias do not fit, and the supply gain got worse (-23.6 dB at slow). They were dropped for plain cascodes.

## ch_stage: constant-gm reference bent by DIBL
The first constant-gm reference gave a current nearly constant over the corners (10.0, 10.3 and 10.4 uA), so the stage gain still spread 8.6 dB. The 20 nm devices' drain-induced barrier lowering differed between the reference's NMOS pair and between its PMOS mirror devices. A cascode on the wide device, resistors that equalise the drain voltages and a self-cascoded PMOS mirror made the current PTAT over the resistor (7.46, 6.68 and 6.06 uA at slow, typ and fast), and the chain spread fell to 3.8 dB.

## ch_stage: PTAT tails moved the output common mode
PTAT tails drop the most on the loads at the hot slow corner, where vdd is lowest, so without correction the outputs sat at 0.48, 0.55 and 0.61 V at slow, typ and fast. An output common-mode loop that bleeds current from the outputs holds them at 0.43 to 0.46 V.

## ch_stage: wide active inductors at the slow corner
The active inductors' weak-inversion current follows the drop on R1 exponentially, so wider copies cost 1 to 3 dB of gain at slow and widened the spread. They were cut to 2 fins.

## tia: bandwidth at the slow corner
With the new stages the TIA alone reached only 7.2 GHz at slow and limited the chain. The feedback resistors went from 180 ohm to 130 ohm for 7.69 GHz, which raised the input-referred noise at slow from 2.9 to 3.3 uA rms.

## clk_buf: AC-coupled self-biased buffers moved clk0 with the supply
With the aggressor through the package, clk0 moved 0.61 UI pp at slow (14.4 ps rms), because the self-biased inverters' trip point followed the supply while their input bias lagged by the 1.8 ns coupling. A DC-coupled buffer now turns each interpolator output into a current at its zero crossing and feeds it to an inverter held at its own trip point by 20 kOhm, and clk0 moves 0.052 UI pp at slow.

## clk_buf: mirror amplifier into an inverter
The first DC-coupled buffer, a mirror-load amplifier driving an inverter, moved clk0 by 3.6 ps per 10 mV once settled, because the amplifier's balance level follows the supply one to one while the inverter's trip point follows about half of it, and the interpolator output is only a ±50 mV sine (about 1 mV/ps). The current is now converted at its zero crossing by a transimpedance inverter.

## clk_buf: CML gain stages with no gain
Two resistor-loaded stages ahead of the converter gave a gain near 1 each at slow, because the drop available at 0.665 V limits gm times R. They were removed.

## clk_buf: transimpedance inverter with too little loop gain
A 2-fin inverter with 4 kOhm feedback had a loop gain below one at slow, and the whole chain sat at mid-rail. Six fins with 20 kOhm fixed it.

## clk_buf: two sides without cross-coupling
Without a link between the clk and clkb sides, clk0 moved 5.1 ps for a 25 mV step at fast, because the mirror's output-conductance error moves both sides alike. A weak cross-coupled pair makes each edge switch where the two sides cross, which brought it to 2.3 ps.

## clock: gear integration at a 2 ps step
The clock bench with gear integration at a 2 ps step stopped on a time step too small in the package inductor at 1.68 ns at the fast corner. Trapezoidal integration with the same step runs to the end at every corner and gives the same figures at slow.

## clock: bench over its time limit
The first clock bench (40 periods at a 1 ps step) took 12 CPU minutes at slow and hit its time limit, because eight slicers and the demux cost about 42 CPU s a simulated nanosecond. A 2 ps step, which moved no edge by more than 0.15 ps, and 6 settling plus 20 measured periods brought it to about 4 to 5 CPU minutes.

## ch_stage: third stage compresses at 100 uApp
The third stage compresses the 100 uApp signal by about 1.7 dB at typ and 3.3 dB at fast with the pulse centred on the pattern mean. Its transimpedance pair runs short of current, because the PTAT tail current times R2 is smallest at the cold fast corner and the output common-mode bleed carries about half of R2's current there. The pairs also run in moderate inversion, so the weak-inversion reference does not hold gm times R exactly. Source degeneration of either pair (100 to 300 ohm), PMOS current sources at the mid nodes, wider transimpedance devices, and the bleed current fed into the tails were each tried; none met 1 dB without losing the slow bandwidth, the gain spread or the power budget. This is not fixed yet.

## ch_stage: bleed current into the tails spread the gain
Feeding the common-mode bleed current into the tails instead of the outputs made the stage linear within 0.75 dB, but the tail current then followed (vdd - Vocm)/R2, whose gm varies about 2.6 times over the corners, and the chain spread grew to 8.8 dB. It was not kept.

## tia: ripple on the photodiode source's cascode gate
The cascode gate of the photodiode source carried 8% of the supply ripple, because the NMOS sink that biases it worked with a finite output resistance against the 4 kOhm path to vdd. A cascode on that sink and 10 pF on the gate bring the gate to about -50 dB and the nominal supply gain 3 to 5 dB lower.

## model: error level beyond the measured thresholds at fast
The error slicer's DAC compresses more at slow and fast than at typ, so at fast the level (317 mV) lay above the highest threshold measured around the typ-curve guess. The extra threshold codes now sit at -8, +8 and +24 codes from the guess, which brackets the level at every corner.

## model: model stage over its CPU budget
The first model stage on the bit-level model took 9 CPU minutes, 225 s of it in the interpolator sweep at a 2 ps step. The sweep now runs at a 4 ps step, which moves its tables by at most 0.6 ps, and the pulse tail is 10 bits instead of 24, which leaves 6.7 to 8.4 CPU minutes. The slicer characterisation and the loaded clock run still cost 2 to 3 minutes each.

## lane: 2 ps step at fast with the DC-coupled clock buffers
With the DC-coupled clock buffers, the lane at the fast corner stopped on a time step too small in the package inductor at a 2 ps maximum step, with gear (3.79 ns) and with trapezoidal integration (1.41 ns). The fast corner runs at 1 ps with gear, at 5.5 CPU s a bit against 2.1 to 3.5 at typ and slow.

## model: compression fitted on a one-sided pulse
The model stage's pulse runs started at the zero level and put one 100 uA bit on it, so the chain swung from its operating point to the full one level, twice the excursion that it sees in the lane, where the photodiode's bias loops hold the mean photocurrent. The tanh limit fitted to that peak did not match the model either, which compresses about the pattern mean. The pulse runs now start at the mean, step to the zero level for five bits and then send the one, and the limit is fitted by least squares over the whole response, which it follows within 0.04 mV rms at slow.

## model: die supply written onto the loaded clock run
Driving the loaded clock-path run's supply with the die waveform as an ideal PWL source (points every 10 to 40 ps), as a behavioural source, or through 0.2 ohm and the decap stopped every corner on a time step too small at iref or vdd within the first nanosecond, while the same deck ran on a constant supply. The model stage now runs the clock bench's own deck, package included, trapezoidal at a 2 ps step and shorter, and fits clk0's phase against the die supply at each settled edge.

## model: error slicer at its own sizing in the clock loads
With trimpair=4 trimload=1.25 on the error slicer of the clock loads, the loaded clock run at fast stopped at 0.15 ns on a time step too small at iref, on a constant supply at a 2 ps step. The clock loads kept the data slicers' sizing for the error slicer, 0.02 fF less on clk0. On the clock bench's deck, with the package and the decap, the error slicer's own sizing runs through at every corner and moved clk0 by 0.01 ps at fast, so the clock loads now carry it.

## model: slicer runs at a 4 ps step
A 4 ps maximum step in the slicer characterisation moved its figures by at most 0.2 ps and 0.3 mV at slow and cut the run by a third, but it stopped on a time step too small at typ (second pass) and at fast (first pass, at the first clock edge), and 3 ps stopped at fast too. The slicer runs stay at 2 ps, and the error slicer's thresholds are searched only at mid-scale and about its level, which leaves 56 cycles a pass instead of 66.

## lane: 1.5 ps step at fast bought little
The lane at fast ran through at a 1.5 ps maximum step with the same eye as at 1 ps (325.6 mV and 0.994 UI against 325.2 mV and 0.994 UI), but it cost 5.3 CPU s a bit against about 5.5, because the truncation error control, not the maximum step, sets most of its time steps. The fast lane stays at 1 ps.

## model: clock-path run at 3 and 4 ps
At a 4 ps maximum step the model stage's clock-path run stopped on a time step too small at the package node vdd_mid at 0.75 ns at typ, and at 3 ps it did so at 0.48 ns at fast. The clock-path runs of the model stage and the clock bench take 3 ps at typ and slow, where clk0 moved by 0.1 ps against 2 ps, and stay at 2 ps at fast.

## lane: larger steps and tighter truncation control at fast
These runs were made on the fast lane deck with ngspice directly, against gear integration at 1 ps (62,054 Newton iterations over the 183 bits). On the present deck, gear at 2 ps with the PWL clocks ran through at 35 and 70 mVpp (37,162 and 37,392 iterations), so the stop at 3.79 ns did not come back. Trapezoidal integration at 2 ps also ran through, but the die's common mode against the board ground rang by up to 184 mV and clk0 moved 0.30 ps, so it was dropped. Over a 5 ns stop, trtol=3 and chgtol=1e-15 at 2 ps changed the time points by under 2% and left peaks of 3.7 to 4.4 mV of slicer input error just after the clock edges. With chgtol=1e-16 the peaks fell to 2.0 mV, but the run still took 85% of the 1 ps iterations, with 965 rejected points. With the clocks as B sources, gear at 3 ps stopped at 80.1 ps and gear at 4 ps with chgtol=1e-16 at 3.728 ns, both on a time step too small at xpackage.vdd_mid. At 2 ps with 70 mVpp the B-source clocks took 8 iterations a point and stopped at 1.494 ns at the same node, and itl4=40 and the sparse solver stopped at the same instant. With rshunt=1e9 it ran through at 4 iterations a point, so the fast lane now runs at 2 ps with B-source clocks and the shunts.

## ch_stage: supply feed-forward from a fixed gate
At slow the first tail of the first stage sits at the edge of saturation, so its current rises with its drain, which follows the TIA output common mode (0.7 of the supply ripple), and the first pair's offset turns that rise into a differential output. A sensitivity run that moved each device's threshold in turn put 73% of the mismatch variance at slow in that pair. A 30-fin PMOS from vdd into the first tail with its gate on the 0.45 V bias line, with Cob raised from 1 pF to 10 pF, gave 16.4 dB worst and 23.3 dB median at slow (psrr bench, 30 seeds). Feed-forward in every stage (50, 30 and 30 fins) with the wider tails, the pad resistor of the next two notes and 256-fin first tails in the later stages gave 23.5 dB worst and 32.7 dB median at slow, but 11.6 dB and 20.4 dB at typ, against 15.2 dB and 23.2 dB before. With a fixed gate the PMOS carries about twice the current at fast and nearly three times the transconductance, while the tail needs the least help there, so the cancellation overshoots at typ and fast. It was not kept in that form.

## tia: pad balance resistor alone
A 25 kOhm resistor from vdd to padn balances the supply ripple that the photodiode source puts on padp and cuts the nominal supply gain from -31.5 dB to -38.5 dB at slow (-39.0 dB typ, -37.2 dB fast, afe bench). With Cob at 10 pF and no other change the psrr bench gave 14.5 dB worst and 22.8 dB median at slow. The mismatch terms are about 10 dB larger than the nominal one, and the old nominal term had partly cancelled the worst seed's mismatch term. The resistor was kept for the nominal row, but it does not move the worst seed.

## ch_stage: wider tails
Doubling every tail stack and its reference (280/560 and 340/680 fins, about 2.4 uA per fin) nearly halves the slope of the first tail's current against its drain voltage at slow (1.6 instead of 2.9 A/A per volt at 0.15 V). With the pad resistor and Cob at 10 pF it gave 15.9 dB worst and 23.5 dB median at slow. Four times the width (560/1120 fins) lowered the mismatch sigma at slow by only 1 dB at 10 MHz, and at typ it raised the sigma by 3 to 4 dB from 300 MHz up against the old stage, because the extra drain capacitance on the tail node carries ripple current. The doubled stacks were kept.

## ch_stage: feed-forward rejection still short of 30 dB
The front end now has a 40-fin feed-forward PMOS into the first stage's first tail, with a gate that copies the stage's PMOS reference through 1 MOhm and is held to vss by 1 pF, so its DC current stays near 73 uA at every corner. With the doubled tails, Cob at 10 pF and the pad resistor, the psrr bench gives 18.6 dB worst and 25.2 dB median at slow, 19.8 dB and 27.2 dB at typ and 16.5 dB and 25.0 dB at fast, against 14.9, 15.2 and 13.7 dB worst before. An 80-fin feed-forward reaches a mismatch sigma of -27 dB at slow but overshoots at fast (-16 dB), because the tail's slope against its drain voltage falls from slow to fast faster than the feed-forward's gain does. Three terms remain. The feed-forward cannot follow the tail over the corners. The later stages' tails turn the offset amplified ahead of them into a differential output, so every stage needs a tail that does not follow the supply. At typ and fast the worst seeds peak at 6 GHz, where the tail node's capacitance carries a ripple current that no resistive correction removes. The row needs tails that stay in saturation at slow, with about 0.1 V more on the first tail node at every corner, or an offset loop ahead of the later stages. This is not fixed yet.

## logic: error slicer flagged after a good calibration
In the logic bench at typ (model noise 9.3 mV at the slicer input), the offset search left the error slicer at code 128 against a balancing code of 128.8, within a step as required, but its final count read more than 3/4 ones and set its cal_timeout bit, so the bring-up and time-out cases miss. The search keeps a trial bit only where the slicer reads more than half ones, so it ends up to one step below the balancing code, and the error slicer's step of 10.4 mV in the model is larger than the noise, which turns 0.8 of a step into 82% ones. The check now judges a slicer at code 0 or 255 only, which is where the architecture puts a slicer whose offset lies beyond the range. With it the bring-up and time-out cases pass at typ, and in runs of the harness on the slow and fast model parameters too.

## logic: CDR dither of three steps without jitter
With the default proportional gain of 1/16 step a vote, code_i spanned 3 steps over 1024 words of tracking at typ with no jitter (logic bench, dither case, model noise 9.3 mV), against at most 2. At slow and fast it spanned 2. Three changes were tried in runs of the harness on the model parameters of the three corners. At 1/32 step a vote (kp_shift 1) the span fell to 2 steps at typ, and to 1 to 2 at slow and fast, but the jitter case lost lock at slow with +200 ppm and at fast with -200 ppm (1600 to 3000 and 750 to 860 wrong model decisions in about 100,000 bits), with the integral gain at its default, at half of it and at a quarter. At 1/16 step a vote with the integral gain halved (ki_shift 3) or quartered (ki_shift 4) the span at typ stayed at 3 steps in most 1024-word windows, and with the whole-band noise of 17.5 mV it was 3 to 4 steps. The gain stays at 1/16, which holds the jitter case at every corner, and the dither case stays a listed miss.

## cdr: dither with both gains lowered
A fourth attempt on the dither ran the model bench's jitter and dither cases (200,000 bits after lock, 1024 words without jitter) on the merged model with the whole-band noise and the two-tap clock response, on the parameters of a model bench run at slow and of a logic bench run at typ. With half the proportional gain (kp_shift 1) and the integral gain at every shift from 0 to 5, the loop slipped cycles under the jitter at slow, and at typ at every shift but 0, where the dither grew to 6 steps. At the full proportional gain, ki_shift 2 to 6 left 3 to 4 steps at typ, with 0 errors and margins of 0.005 to 0.034 UI. The Mueller-Muller detector's gain at typ is small, because the wide front end leaves little of the pulse at one unit interval, so the loop wanders with the noise, and any gain low enough to hold it within 2 steps is too slow for 200 ppm with the jitter on. The gains stay at their reset values.

## logic bench: register write lost in the reset synchroniser
The first bench wrote the CDR's starting code on the first word after reset, and every acquisition case started from code 0. The word domain leaves reset through a two-stage synchroniser on the word clock, so the register ignored the write. The harness now runs four words after releasing reset before it returns.

## logic bench: latency from votes on the received data
Forcing only the error bits on the received PRBS7 data gave about two votes a word, an eighth of a code step, so the two forced runs parted after up to four extra words, depending on the loop's fraction, and the first figure read 5 words. The forced words now carry data that makes a vote in every clock period, eight a word or half a step, so one of the two directions crosses a step on the first forced word's votes and the runs part exactly at the loop's latency.

## model: slicer-input noise referred through the mid-band gain
The model took the afe bench's input-referred noise integrated to 9.375 GHz and multiplied it by the transimpedance at 500 MHz, which gave 9.9 mV rms at the slicer input at slow. The peaked chain passes noise far beyond its signal band, and the same bench's output noise integrated to 100 GHz is 15.2 mV rms at slow and 17.7 mV at typ, of which 9.7 and 11.4 mV lie above 20 GHz. The afe bench now integrates the output noise itself to each band limit, and the model takes the figure to 100 GHz as the slicer-input noise, which is an upper bound because the slicer's aperture filters part of it. The noise eye width at slow fell from 0.734 to 0.575 UI and the sensitivity rose from 55.9 to 86.4 µApp.

## bench: supply aggressor locked to the clock
The aggressor switched on a 320 ps grid, exactly the clock period, so every clk0 edge met the same point of each supply step and the clock bench read the displacement at one phase. Dwell times drawn between 160 and 480 ps with a level change at the end of every dwell fixed that but put the aggressor's density at 376 MHz, where the package carries 1.27 from board to die, 9.9 dB below the 320 ps random levels, which would have eased the supply rows unseen. A level drawn afresh at the end of each dwell, so that it can persist over several dwells, raises that density by 0.27 dB in expectation over the old one, and the lane's seed gives 0.66 dB over 20 µs. The first version also drew the levels after the dwells from one stream, so runs of different lengths saw different aggressors from the start. Dwells and levels now come from two streams of the seed, and a shorter run sees the start of a longer one's aggressor.

## model: clock displacement through a first-order lag
The model stage's clock-path run was lengthened to 15 settled edges, and clk0's phase was fitted on the first eight as a gain times the die supply's deviation through a first-order lag, with the lag searched up to 1 ns. On the held-back edges (model bench on commits 2e9f5f1 at slow and fast and a54cbce at typ, random-dwell aggressor before its two seed streams) the model's pp came within 14.7% of the run's at typ (lag 0), 4.2% at slow (lag 26 ps) and 2.3% at fast, but at fast the lag sat on the 1 ns limit and the gain on the supply at the edge itself was near zero. Searched to 2.56 ns, the fast fit moved to a 2.0 ns lag and missed by 27.7%. A step of 10 mV on the bias block alone showed that the clock path's tail currents follow the supply within 8 ps, so no node of the bias explains a ns lag, and the limit had no ground. The lag left a spread of 0.4 to 1.2 ps rms on the held-back edges. It was replaced by the two taps of the next note.

## model: lagged supply read between coarse points
The first version of the lag filtered the die supply on its own time points and interpolated the result linearly at each edge. For a supply written as a few PWL corners the lagged response became a straight line between them, up to 14 mV off after a 20 mV step at a 100 ps lag. A unit test with a step caught it, and the lag was then evaluated exactly from the last point before each edge. The lag itself was later dropped.

## model: second tap one clock period back
The clock-path runs of the model bench at slow and fast were refitted offline with a tap on the die supply at each edge and a second tap at a fixed delay of 80 to 640 ps, with a window mean over the path delay, and with the supply's slope. Only a second tap one clock period (320 ps) earlier, at the previous edge of the same clock, left little spread on the held-back edges (0.32 ps rms at slow and 0.21 ps at fast, against 1.06 and 0.42 to 0.62 ps for the lag and 0.92 and 1.98 ps for one tap). Because the delay was chosen on those two runs, the typ run, not used in the choice, was the check: 0.14 ps rms against 1.20 ps for the lag, and 9.8% against 14.7% on the pp. The model now carries the two gains. The cause of the one-period memory in the clock path was not traced. The three corners were then rerun with the aggressor's two seed streams (model bench on commit f772f2d). The two taps came within 17.7%, 10.95% and 8.27% of the run's pp at typ, slow and fast, with 0.36, 0.81 and 0.14 ps rms on the held-back edges. Refitted offline on the same runs, a single gain missed by 62.1%, 34.8% and 67.9% and the first-order lag (searched to 1 ns) by 24.2%, 34.8% and 45.3%.

## clock: the 64-edge clock bench
With 64 measured edges the clock bench took 8.9 CPU minutes at slow (trapezoidal, 3 ps, PWL bench clocks, 136 time points a period, of which the 3 ps step sets 107), and at fast (2 ps) the PWL run stopped at 15.6 ns on a time step of 2.5e-24 s, exactly at a corner of the Q clock, whether the clocks repeated their period or listed every corner. A gear run at 2 ps at slow stopped at the same instant, and a trapezoidal run at 2 ps at slow at 17.3 ns, also on a Q clock corner. A first try with B-source clocks, which set no breakpoints, moved single clk0 edges by up to 1.36 ps against the PWL run, because the B sources' card wrote each corner's time to five digits, so that past 10 ns the corners fell on whole picoseconds. With seven digits the B-source clocks agree with the PWL clocks within 0.13 ps on every edge at slow and within 0.06 ps on the 44 edges that the PWL run reached at fast, and the gear run agreed with the trapezoidal PWL run within 0.06 ps on its 44 edges, so 3 ps stays at slow. The clock bench now runs with B-source clocks and the aggressor's flat points dropped, at 110 points a period at slow (6.8 CPU minutes) and 163 at fast (10.0 CPU minutes).

## cdr: jitter case margin short of 0.03 UI at slow
The jitter case (0.3 UIpp at 20 MHz, +200 ppm, 1,000,000 bits after the PRBS checker's lock) made no error at any corner, but at slow its data samples strayed from -0.29 to +0.32 UI about the pulse peak against a 1e-6 noise eye from -0.325 to +0.25 UI, so `jtol_margin_ui` was 0.0045 UI with the model's 9.9 mV rms of noise (0.103 UI at typ, 0.047 UI at fast). With the whole-band noise (15.2 mV rms) and the clock's lagged supply response of the model stage under revision, merged into a scratch copy, the samples spread from -0.31 to +0.375 UI and the margin was -0.125 UI at slow, 0.028 UI at typ and -0.040 UI at fast, and the code dithered by 2, 4 and 3 steps pp without jitter. Three attempts followed on that model at slow, each over the full 1,000,000 bits.
1. Proportional gain. Half the gain (1/32 of a step a vote) gave -0.126 UI, and half the gain with the integral gain lowered too (kp_shift 1 and ki_shift 5) slipped cycles under the jitter. On this branch's model the jitter sweep's kp_shift 1, 2 and 3 slipped cycles too. Two votes a word at 1/16 of a step slew 0.008 UI a word against the jitter's 0.048, so 20 MHz passes untracked at every gain that the architecture allows, and a gain high enough to follow it would act two to three words late, which still leaves 0.6 to 0.9 of the jitter's amplitude at 20 MHz.
2. Integral gain. ki_shift from 1 to 6 (1/2048 to 1/65536 of a step a word per vote) gave -0.119, -0.125 (reset value 2), -0.125, -0.060, -0.098 and -0.074 UI. The figure follows where a run's largest excursion falls rather than the gain, and ki_shift 4 gave 0.023 UI at typ and -0.035 UI at fast, no better than the reset value. On this branch's model the sweep's 200,000-bit points gave 0.012 to 0.025 UI over the same shifts.
3. Lock point. The sign-sign Mueller-Muller loop settles where the error slicer sees equal pre- and post-cursors, which at slow puts the data samples about 0.065 UI after the noise eye's centre, because the pulse's tail is longer than its rise. With the error slicer's sampling instant 5.4 ps later in the model, as a delay in its clock would give, the samples were centred and the margin became -0.041 UI. The circuit change was not made.
The samples spread 0.6 to 0.7 UI pp. Untracked jitter takes 0.3 UI of it and the code's dither without jitter 0.125 to 0.25 UI, and the rest is random jitter at a million samples, the clock's supply displacement and the quadrature spacing. The row stays open. It needs a noise eye about 0.15 UI wider at slow or a loop whose dither stays within one step.

## lane: fast lane at 70 mVpp stopped on the package node
With the aggressor of random dwells and the bench clocks' corners written to seven digits, the fast lane at 70 mVpp stopped at 9.33 ns of its 14.64 ns on a time step too small at xpackage.vdd_mid, in two CI runs, while the 35 mVpp lane ran through. Run on its own with the same deck, a 1 GOhm shunt lowered to 10 MOhm stopped at 14.13 ns and first-order gear at 66 ps, while a 1.5 ps maximum step ran through with no error in 127 bits at 525 CPU s against about 400 at 2 ps. The fast lane now runs at 1.5 ps, and in the CI run on da17440 both fast lanes ran through with no error at 9.7 and 9.8 CPU minutes.

## tia: photodiode source loop short of its modulus margin at the cold crossed corners
The loop bench opens each slow loop of the front end at a gate and reads min |1 + T| from 1 Hz to 100 GHz. With Csp at 4 pF the photodiode source loop (Mspb's gate, gsp) met the 0.77 row at typ, slow and fast (0.856, 0.952 and 0.806) but read 0.762 at ss, 0.665 V, -40 °C and 0.746 at ff with rscale 1.15 and cscale 1.10 (loop bench on commit 639c7d8, one run each). Its gain rises to 38 to 40 dB in the cold, where Mspb's weak-inversion gm is highest, and the crossover near 170 kHz then meets the second pole of padp's 100 kOhm termination against the coupling capacitor near 300 kHz. Csp was doubled to 8 pF, which halves the dominant pole. The loop then reads 0.914, 0.973 and 0.880 at typ, slow and fast, and 0.849 and 0.837 at the two cold corners. The bias loop settles about twice as slowly, and nothing above 10 MHz moves.

## loops: operating point of the opened front end
The first loop bench cut the gate behind a 1e12 H inductor and drove it through a 1 kF capacitor, with a copy of the device on the fed node. The operating point failed at fast and at ss -40 °C, where gmin stepping met a singular matrix at gsp and the transient operating point then stalled, and a closed front end with a 1 ohm resistor in place of the inductor converged. The kilofarad capacitors also swamped the matrix above 10 GHz, where the common-mode loop's gain read as noise. The cut gate is now driven by voltage sources from a 1 ohm, 1 MF low-pass of the fed node, whose node is isolated from the circuit, plus the AC source. Both versions gave the same margins at fast to five digits where both ran.

## pi: an empty axis's sign change moved the other interpolator's clock
The crossing bench steps both interpolators across each quadrant boundary in the logic's sequence, so a sign line changes only while its axis carries no cell. On commit 03a0ded the shortest clk0 period at slow still read 311.93 ps against at least 312 ps: the clk0 edge about 220 ps after the sign change of boundary 16 going down (30 ps late, its window in the middle of clk0's high time) came 8.0 ps early, so that one period read 311.9 ps and the next 324.7 ps. Fast read 315.45 ps on the same commit, and typ 313.4 ps in an earlier run with the window a quarter period after clk0's rising crossing. With the window in the middle of clk0's low time, slow read 314.55 ps, so the size of the kick depends on where in the clock period the sign changes. Holding one path's sign line still in copies of the boundary-16 deck at slow without the demux showed the cause. With the Q path's sq held the edge moved by 1.1 ps, and with the I path's si held by 6.9 ps. At I code 16 the Q-path interpolator sits at code 32, where its Q axis is empty, and its sq change swaps that axis's 192-fin pair gates between the Q receiver's outputs. The charge held on those gates is dumped onto the receiver's outputs, from which the I-path interpolator at code 16 takes all its current. Three attempts followed in the same deck, each against the 8.0 ps:
1. Sign lines ramped over 150 ps instead of 10 ps moved the edge by 7.7 ps, because the charge to be moved does not depend on the ramp.
2. The receiver's impedance halved (300 ohm loads, an 800 uA tail, 100 fF edge capacitors, so the same edge time and swing) moved it by 4.8 ps.
3. A pair of receivers for each interpolator moved it by 1.1 ps, and the sign change going up by 0.8 ps against 2.2 ps.
The clock path now has the third. The second receiver of each bench clock (`clk_rx_copy`) mirrors its tail from the first one's reference diode, so the bias block is unchanged, and the two add 0.44 mW at slow. On commit 2d11c83 the crossing bench's shortest clk0 period reads 314.8, 314.1 and 315.3 ps at typ, slow and fast. The pi bench on the same clock path (slow on commit b19156f, typ and fast on 2d11c83, the same deck) gives an INL of 0.056, 0.050 and 0.032 UI (0.049, 0.048 and 0.027 UI in the CI run on da17440), and its receivers draw 0.90 mW at slow against 0.46 mW before. The clock bench at slow on commit 2d11c83 gives 0.081 UI pp of clk0 displacement (0.082 in the CI run on da17440).

## bench: crossing bench with the demux at fast
At fast every run of the crossing bench with the demux on the phases stopped on a time step too small at a node of the clock path (ibrxi, ibpii or xbufi.oa, between 0.18 and 4.8 ns), with gear integration at 4 and 3 ps, with B-source and with PWL bench clocks, and with a 1 Gohm shunt, KLU, trapezoidal integration or no initial condition on the clocks. A 2 ps step ran through the first nanosecond but would double the run's cost. The same decks without the demux ran through, so at fast the phases carry the interpolator bench's 5 fF and clkq is judged at typ and slow only. After the receivers were doubled, the run at typ stopped in the same way at 3.35 ns (gear and trapezoidal integration, KLU, a larger tolerance, 1 pF on the bias nodes). The demux's outputs had no load, and with the routes of the demux bench (1 fF on each data output, 2 fF on clkq) the run at typ went through, while the one at fast still stopped at 1.42 ns.

## bench: away window a quarter period after the rising crossing
At fast clk0 is high for 142 ps of its period, so a window centred a quarter period after clk0's rising crossing lay 47 ps from the falling crossing, and the crossing bench stopped on its own placement check, which asks for at least 50 ps. The away window is now centred in the middle of clk0's high time, measured in the bench's calibration run, which keeps it at least 56 ps from either crossing.

## offset bench: run cost of the slicer transients
The first version put the five slicers of every seed into one run a trial, 100 slicers in all. Such a run cost far more a slicer than one seed's, because the simulator's steps follow every slicer's regeneration and a slicer near its threshold regenerates slowly: the mid-scale ramp on 100 slicers had taken over six CPU minutes when it was stopped, against about 10 CPU s for one seed's five slicers, and four seeds in one run cost 56 CPU s a seed against 43 for one. The bench now runs one seed at a time. Without shunts the slicers' operating point fell back to gmin and source stepping, which took half of a four-cycle trial (12 against 6 CPU s for two seeds), so every node now has a 1 GΩ shunt. With the shunts alone, seed 6's operating point at slow failed on the trim reference node, and a nodeset near its value (0.33 V) lets it converge. The warm-up before a trial's decision matters: after one or two clock cycles from the operating point, three of seed 1's five codes came out one lower than after four cycles with three decisions, while three cycles and one decision gave the same codes. A 5 ps maximum step stopped on a time step too small, and 3 ps gave the same codes and turning points as 2 ps on seed 1.

## offset: trim step of a mismatched slicer
On seed 8 at slow the transistor search in the offset bench left d0 to d3 at codes 146, 145, 141 and 148 for untrimmed offsets of 31.5, 52.5, 31.5 and 40.5 mV, so their thresholds lie 1.6, 2.9, 2.3 and 1.95 mV a code from mid-scale against the nominal 1.82 mV. The model takes the nominal step, so the logic, brought up on the model with those offsets, set d1 at 156, 11 codes above the transistor search, and on those steps d1 sat an estimated 30 mV from its balance in the mismatched lane run. The lane still made no error in 127 bits. A likely cause is the trim pair's common-mode loop: its amplifier pair (Moa, Mob) and mirror (Mpa, Mpb) have two fins and one fin, and seed 8 draws 16.7 and 14.5 mV between their halves on d1, which moves the trim gates' common mode and, through the trim pair's exponential gain, the step. This was not checked by a simulation. The calibration on the chip searches on the slicers themselves, so only the model-based codes carry the error.

## ch_stage: constant-gm reference loop short of its modulus margin
The loop bench opened each gain stage's constant-gm reference at Mr2's gate (return at vbn). With Mr2 eight times Mr1 and Rs at 6.5 kOhm the loop read 0.391 at typ (one run, the three stages alike). The loop is positive feedback, with a gain of -8.7 dB at DC (0.366, against 1/(1 + ln 8) = 0.325 for ideal weak-inversion devices, the rest from DIBL through Mrc), so |1 + T| can be no more than 0.634 there, and the capacitances of the 128-fin Mr2 and Mrc carried the injected gate voltage back to vbn, where |T| rose again to -3.3 dB near 100 GHz. Three attempts are recorded.
1. A 1 pF capacitor from vbn to vss removed the return above 100 MHz, and the margin became the DC figure, 0.634 at typ.
2. Mr2 at 64 times Mr1 (1024 fins) with Rs at 12.1 kOhm to keep the current read 0.775 at typ, 0.781 at slow, 0.773 at fast and 0.767 at ss, 0.665 V, -40 °C.
3. Mr2 at 128 times Mr1 (2048 fins) with Rs at 14.1 kOhm reads 0.794 to 0.810 at the three corners and the four crossed ones. The reference current at typ is 9.52 uA against 9.55 uA before. The afe bench, run before and after at each corner with chwire 1, gives a transimpedance of 69.16, 71.82 and 72.32 dBohm at slow, typ and fast (69.43, 71.90 and 72.11 before), the same bandwidth within 0.01 GHz, peaking of 0.96 dB at fast as before, and a supply gain of -38.56, -39.60 and -37.85 dB (-38.29, -39.51 and -38.06 before). The psrr bench at slow gives 19.7 dB worst and 26.2 dB median of 30 seeds, against 18.6 and 25.2 dB before. The model bench at fast gives a compression of -2.84 dB (-2.78 before), a noise eye width of 0.772 UI as before, a sensitivity of 58.6 uApp (58.8 before), and in the jitter case 0 errors with a margin of -0.039 UI, where the same bench on the former stage made 1 error with -0.085 UI. The lane bench and the other corners of the model bench were not rerun.
The design keeps attempt 3 with the capacitor of attempt 1.

## loops: supply ramp of the references stalled on the slicers
The first start-up check ramped the supply from 0 V in 5 mV steps with the slicers and dummies on the front end's outputs. Below about 0.5 V their latches sent every point into gmin stepping, so the ramp took 157 CPU s at fast and a run at ss -40 °C met the bench's five-minute limit. With a 1e12 ohm shunt on every node it still took 178 and 263 CPU s. The ramp now runs without the slicers, which draw no DC current from the outputs, and takes under a CPU second.

## ch_stage: gain follows the resistors at crossed corners
Run at the crossed corners (afe bench, commit abd52ad), the transimpedance read 57.9 dBΩ with ss devices and resistors 15% low (ss_rc_low) and 80.4 dBΩ with ff devices and resistors 15% high (ff_rc_high), against 69.4 and 72.1 at the locked slow and fast corners, so the front end spreads 22.5 dB instead of 2.7 dB and misses the 66 dBΩ row at ss_rc_low. Operating points and 500 MHz gains of the same decks, stage by stage, showed each Cherry-Hooper stage at 5.2 dB at ss_rc_low against 7.8 dB at slow, and at 7.6, 8.7 and 9.6 dB at typ with the resistors 15% low, nominal and 15% high. The tail currents do follow 1/Rs (the drop on R1 rose 30% when the resistors fell 26%), but the pairs run at about 4 µA a fin, in moderate inversion, so their gm rises much less than the current and the stage gain follows R^0.7 at typ and nearly R at ss and 100 °C. The locked corners hide this, because they pair the ss devices with high resistors, which makes up their lower gm. The TIA adds 2.6 dB of the same sign through its feedback resistor. No fix yet. A ratio of resistors needs the pairs in weak inversion, several times wider, which costs bandwidth at slow, or a gain loop that measures the swing.

## pi: a backward step at -40 °C with high R and C
At ss, 0.665 V and -40 °C with R and C high (pi bench, crossed corner ss_cold, commit abd52ad) the I interpolator stepped by +6.4 ps from code 47 to 48 and by -0.29 ps from 48 to 49, so `nonmonotonic_steps` read 1 and the DNL 0.066 UI, while the INL stayed at 0.065 UI. At ff, 0.735 V and -40 °C with R and C high (ff_rc_high, same commit) the same step read +7.0 and -0.87 ps. The Q interpolator stepped forward at those codes (1.7 and 1.2 ps). The step sits at the 47/48 quadrant boundary, where an axis changes sign, and no locked corner shows it (0 steps, DNL at most 0.060 UI). No fix yet, and the cause inside the interpolator was not traced.

## demux bench: no operating point at ff with high R
At ff, 0.735 V and -40 °C with R +15% and C +10% (demux bench, crossed corner ff_rc_high, commit abd52ad) ngspice found no operating point: gmin and source stepping failed and every node of the slicers, the bench clocks and the demux read nan. The same deck found it with rscale at 1.12, 1.16 and 1.3 and at -39 °C, but not at 1.15 or 1.2, and more gmin and source steps or a 1e12 ohm shunt did not help, so the operating point exists on both sides and Newton misses it from its starting point. The lane decks hold the clocks low with `.ic` for the operating point, and the demux bench does not. No fix yet.

## afe and psrr: supply rejection worse at the cold slow crossing
The nominal die supply to slicer input gain read -34.6 dB at ss, 0.665 V and -40 °C (ss_cold) and -29.6 dB at ff with R +15% and C +10% (ff_rc_high), against -38.3 at slow, and the worst of the psrr bench's 30 seeds read 15.6 dB at ss_cold and 23.4 dB at ss with R and C low (ss_rc_low), against 18.6 at slow (commits abd52ad and 9a200b6). Both rows were already open at the locked corners. At ff_rc_high the gain of the chain rises with R (see the note on the Cherry-Hooper gain), which carries the supply ripple with it. No fix yet.

## model: the jitter case fails at both R and C crossings
The model bench was run at the two crossings of the resistors and capacitors, through `--at` on the locked corners, since `dumrx/lane.py` takes its time steps by corner name (`signoff sim signoff/lane.toml model --corner slow --at rscale=0.85 --at cscale=0.90 --at aggr_mvpp=35 --at chwire=1`, and `--corner fast --at rscale=1.15 --at cscale=1.10`, commit abd52ad). At ss with R and C low the linear pulse peak is 73.3 mV, the model's eye is 66.8 mV high against the lane's 100 mV row, the 1e-6 noise eye is closed (`noise_eye_width_ui` 0 on 7.4 mV rms), the sensitivity estimate is 149.5 µApp and the jitter case makes 15 errors in 1,000,000 bits. At ff with R and C high the linear pulse peak is 1021 mV, the chain compresses by 9.5 dB, the clock model misses its run by 39.7%, and the jitter case makes 1239 errors on the model (the checker's count reads 65535) with a peak phase error of 0.50 UI, so the loop slips. Both follow from the Cherry-Hooper gain's spread in the note above. No fix yet.

## loops: transient start-up stopped at iref
The first transient start-up of the front end and its bias block, with the supply and the reference current ramped from 0 over 100 ns and trapezoidal integration, stopped on a time step too small at iref at 137 ns at typ. With gear integration the same deck runs to 2.62 us in about 2 CPU s at each corner, and the deck now uses it.

## slicer: trim common-mode loop gain below one at slow
The loop bench, opening the trim common-mode loop at Mpass and at Moa, reads a loop gain at DC of 32 dB at typ and 48 dB at fast in data slicer d0, but 7.5 dB at slow, and in the error slicer 20 dB at typ, 44 dB at fast and -4.1 dB at slow. The loop stays stable, with margins of at least 0.967 at the three corners. At slow the pass device has run out of headroom, as in the note on the trim step above 0.45 V input common mode, so the loop holds the trim gates' common mode only loosely there, most of all in the error slicer, whose larger loads put tc near the supply. This is not fixed yet. The change proposed in that note (each gate's share of the sink current from its own PMOS source) should give the pass device its headroom back, but it has not been tried.

## mismatched lane: model trims on each slicer's own step
The mismatched lane's model now takes each slicer's trim step as the secant from mid-scale to a second ramp at the code that the logic is expected to reach, kept at least 32 codes out (mismatched lane bench, seed 4 at slow, commit b352f59). Seed 4's data slicers read 1.65 to 1.87 mV a code at code 160, and its error slicer 5.58 mV. The logic set d0 to d3 at 155, 154, 153 and 158. With the nominal 1.82 mV step, d3's offset of 50.2 mV would have put it near code 156, where its own step leaves its threshold about 4 mV below its balance. The lane made 0 errors in 127 bits, with every data slicer's input at least 65.6 mV and 0.358 UI from its threshold at its sampling instants.

## ch_stage: the larger reference closed the fast lane's eye
With the constant-gm reference at 128 times (Mr2 2048 fins, Rs 14.1 kOhm, 1 pF from vbn to vss), which met the reference loops' modulus margin, the fast lane read an eye of 178.7 mV against the model's 296.6 mV, so model_eye_height missed at 66% (lane bench at fast on commit 3bbd5cc, no error in 127 bits). The same deck with the gain stage of commit 069128a, the reference at eight times, read 301.1 mV, and with the former clock path instead 179.8 mV, so the reference alone made the difference. The pulse benches on a quiet supply had not moved. In the lane the output swing of the larger reference started at ±180 mV and sank to ±136 to ±150 mV over the run, where the former one held ±167 mV, so its current drifted with the die supply's steps and the clocks' start, over times near the reference's own settling (450 to 580 ns in the loop bench's start-up transient). The reference is back at eight times, and the reference loops' modulus margin (0.39) stands in `signoff/pending`.

## headroom: self-cascode source-side devices below their saturation voltage
The headroom bench (commit aa5954c) puts the source-side device of every self-cascode under the model's saturation voltage at every corner. The gain stages' tails sit 64 to 66 mV under at slow, 49 to 52 mV at typ and 39 to 41 mV at fast, the tail references (Mr6) 58, 49 and 39 mV under, the PMOS reference copies (Mr3 to Mr5) 39 to 43 mV under at slow, and the bias block's output mirrors 72 to 79 mV under at slow and up to 34 mV at fast. A drain-side device two or four times as wide on the same gate leaves the source-side device's drain only 40 to 105 mV above its source, against a vdssat of 80 to 180 mV, so the pair works as one long device whose output resistance comes from the drain-side device alone. A hand sweep of one 280-fin nmos_slvt at the slow tail's gate voltage (0.270 V) gave gm/gds of 4.7 at vds equal to its vdssat (127 mV) and 0.9 at the tail's 61 mV. At slow the tails' drain-side devices are also 5 to 25 mV under, the bias block's gain-stage outputs 26 mV, because the stages' bias lines stand near 0.45 V, and the slicers' pass devices 129 to 172 mV, which are low-drop pass devices in triode by design and are left out of the row. This is not fixed yet, and the row headroom_margin fails.

## demux bench: a start for the operating point
The demux bench now gives Newton a start from the clocks' state at t = 0 with `.nodeset`: the bench clock drivers and the demux's phase receivers and register clocks low, the slicers in precharge and their trim reference nodes at 350 mV. Operating points of the ff_rc_high deck (ff, 0.735 V, -40 °C, C +10%) were tried with rscale from 1.13 to 1.25 before the choice. The trim reference nodes alone converged at 1.15 but failed at 1.2. A 1e9 ohm shunt on every node failed gmin stepping at 1.2, where source stepping then found the point. The reference nodes together with each slicer's latch set to the decision on its input at t = 0 failed at 1.15, and the chosen set with the slicers' trim loop nodes added failed at 1.13 and 1.2. The chosen set converged at every rscale tried. At slow and fast it leaves the operating point unchanged within 1 mV. At typ, gmin stepping had set two of the five slicer latches, which now start at their balance point as all five do at slow and fast. The first clock edge decides them, and the bench's figures at typ equal those of the CI run on commit f324828.

## lane: the R and C crossings on transistors
The lane bench was run at ss with R and C low (ss_rc_low) and at ff with R and C high (ff_rc_high) through `make crossed` on commit 6b99d9b. Both runs made 0 errors in 127 bits, and the model decided every judged bit as the transistors did. At ss_rc_low the eye read 61.8 mV and 0.975 UI, against the 100 mV eye height row, with the front end's transimpedance at 57.9 dBΩ (see the note on the Cherry-Hooper gain). At ff_rc_high the eye read 343.4 mV and 0.994 UI, but the smallest time from a data slicer's instant to a crossing was 0.219 UI, against the 0.25 UI sampling margin row, with the logic's I code at 61 where the model stage chose 51. The model bench at the four crossings (`make crossed`, with the same bench code) made 21 errors in the jitter case at ss_rc_low, and 1200 on the model at ff_rc_high (the checker's count read 65512, peak phase error 0.50 UI), and none at ss_cold or ff_hot_low. No fix yet.

## logic: wrap and latency cases at the doubled wire load
With `chwire = 2` the logic bench failed 4 of 15 cases at typ (signoff sim on commit 92dee81) against 1 at the nominal load. The model made with the doubled load locks from code 0 at 3.17 instead of 2.82. The wrap cases rotate the model's tables by that lock point rounded, so they rotated by one step more, and the loop settled 1.04 codes from the boundary against the case's tolerance of 1. The forced votes of the latency case parted the codes after 3 words against a limit of 2. The dither case fails at both loads. Nothing was changed, because the front end keeps its margins there and the cases' tolerances belong to the logic bench (doc/wire_loads.md, Reading the figures).

## headroom: first repair attempt, supply rejection lost at 10 MHz
The model's vdssat never falls below about 84 mV for an nmos_slvt and 106 mV for a pmos_slvt at slow (100 °C), even in weak inversion, so at a 0.635 V die no two pmos fit in series under a 0.45 V node and no two nmos fit under the first stages' tail nodes (0.13 to 0.16 V). A self-cascode's source-side device cannot reach its vdssat at all, because its vds is its own gate voltage less that of the device above. The first attempt (commit 49afab5, an operating point at 0.635 V on each edit) therefore made every judged self-cascode a single device: the bias block's mirrors at 0.5 uA per fin, the stages' pmos reference copies and their tail references and tails at about 1 uA per fin (tail fin counts cut to 650, 590 and 790, which keeps the first stage's tails within 2.2% of their former 0.70 and 0.87 mA at slow and 0.635 V), with the first stage's feed-forward cut to 31 fins to keep its 75 uA. It lifted each stage's outputs with a fixed pmos source of 81 uA per output and made the bleeds nmos_rvt, so the output common-mode loop regulates at slow. The photodiode source went to 96 fins with its gate divider at 32 and 48 MΩ and Rpc at 600 Ω, the TIA bias line to 12 fins with Rib at 6 kΩ, and each slicer got fixed pmos sources for 19 of the 20 uA in each trim load (16 uA intended, the copies' drains sit above the diode's). The headroom bench read +6.3 mV at slow with no device out of saturation (mcb of the third stage smallest). The afe bench met its rows at every corner: 69.60 dBΩ, 7.68 GHz, 0 dB at slow (69.43, 7.70, 0 in the CI run on f324828), 73.20 dBΩ and 16.9 GHz at typ (71.90, 17.0), 75.62 dBΩ, 23.0 GHz and 0.96 dB at fast (72.11, 23.0, 0.96). The input noise fell slightly at every corner and the power rose 4 to 5%. The supply gain read -43.0 dB at slow, -37.5 at typ and -34.4 at fast (-38.3, -39.5, -38.1). The psrr bench at slow then read 14.9 dB (median 22.3), against 18.6 in that CI run, with the worst seed at 10 MHz. Runs with the TIA restored (15.2 dB) or the lift removed (14.9 dB) did not move it. The single pmos copy that feeds each tail reference takes the whole supply ripple on its drain, so the tail current follows the supply below the reference's filter corner (about 40 MHz with 1 pF on vbt). The attempt stopped at the psrr check. The supply bench at slow was unchanged (1.273). CPU time: afe 15.0, 7.9 and 17.3 s, psrr 32 s.

## headroom: second repair attempt, loop margins below the CI run's
The second attempt (commit 421d81f on a side branch) kept the first and put 10 pF instead of 1 pF on each tail reference's vbt, so that the supply ripple that the single pmos copy passes is filtered above about 4 MHz, widened the first stage's feed-forward to 45 fins (0.10 to 0.11 mA at every corner), after runs at 18, 31, 45 and 60 fins gave 14.0, 14.9, 16.2 and 18.2 dB with 1 pF and 45 fins gave 20.6 dB with 10 pF, and cut the slicers' trim sources to 26 fins (15.6 uA). The headroom bench read +6.3 mV at slow with every device in saturation (+15.6 mV at typ, +18.5 mV at fast). The afe bench met its rows: 69.44 dBΩ, 7.68 GHz and 0 dB at slow, 73.00 dBΩ and 16.9 GHz at typ, 75.38 dBΩ, 23.0 GHz and 0.95 dB at fast, with 15.25, 19.78 and 23.69 mV rms of noise at the slicer input (15.23, 17.66 and 16.92 in the CI run on f324828), 5.14, 4.43 and 4.03 uA rms at the input (5.14, 4.49, 4.20), 6.13, 7.82 and 10.50 mW (5.87, 7.47, 10.05) and a supply gain of -43.2, -37.7 and -34.6 dB (-38.3, -39.5, -38.1). The psrr bench at slow read 20.6 dB (median 27.8 dB) against 18.6, its worst seed now at 6 GHz, and the supply bench 1.273 as before. The loops bench at slow then put several modulus margins under that CI run's: the reference loops 0.372 (0.391), the photodiode source 0.948 (0.973), the transimpedance loops 1.159, 1.152 and 1.145 (1.170, 1.162, 1.154) and the trim loops 0.999 and 0.969 with the clock low (1.095, 1.038) and 0.97979 at Moa (0.97987). The trim loops now regulate at slow, with 37 dB of gain at DC where the CI run had 8 and -3.9 dB, and their margin is set at 100 GHz, where the loop gain's real part turns from +0.01 to -0.09. The reference loops' capacitive return at 100 GHz grew (-0.670 against -0.645) with the single pmos diode, the photodiode source's loop gain rose from 27.5 to 32.2 dB with the new gate divider, and the lift sources' drains load the outputs. The attempt stopped at the loops check. CPU time: afe 14.6, 7.2 and 18.6 s, psrr 32 s, supply 1 s, loops 25 s.

## headroom: third repair attempt, trim loops' margin at Moa 1e-4 short
The third attempt (commit dc50231 on a side branch) kept the second and put 50 fF from vdd to each reference's vbp, 20 pF on the photodiode source's gate and 5 pF on the sink's, 6 fins in each slicer's pass device (2 uA per fin) with the common-mode amplifier's pair in nmos_lvt, so that ob can sit low enough for that density and Mob still keeps its vdssat, and it lowered the gain stages' output common-mode target to 0.416, 0.426 and 0.438 V at slow, typ and fast (14-fin diodes), which let the lift shrink to 24 fins (44 to 51 uA per output) and the second tails grow to 900 fins. The choice came from 21 loop bench runs of variants at slow. The headroom bench read +6.3 mV at slow (Mknc of the photodiode sink smallest), +15.6 mV at typ and +18.5 mV at fast, with no device out of saturation (doc/headroom.md). The afe bench met its rows: 70.19 dBΩ, 7.68 GHz and 0 dB at slow, 73.56 dBΩ and 16.9 GHz at typ, 75.84 dBΩ, 23.0 GHz and 0.95 dB at fast (69.43, 71.90 and 72.11 dBΩ in the CI run on f324828), with 16.5, 21.0 and 24.9 mV rms at the slicer input (15.2, 17.7, 16.9), 5.12, 4.41 and 4.02 uA rms at the input (5.14, 4.49, 4.20), 6.32, 8.02 and 10.70 mW (5.87, 7.47, 10.05), an output common mode of 0.406, 0.423 and 0.437 V (0.428, 0.448, 0.457) and a supply gain of -42.4, -37.2 and -34.2 dB (-38.3, -39.5, -38.1). The psrr bench at slow read 19.05 dB (median 26.8 dB, worst seed at 6 GHz) and the supply bench 1.273. The loops bench at slow put every loop at or above the CI run's figure (the reference loops 0.410 against 0.391, the photodiode loops 0.977 and 0.988, the transimpedance loops 1.173, 1.165 and 1.156, the trim loops 1.110 and 1.087 with the clock low) except the two trim loops opened at Moa, 0.979832 against 0.979869 and 0.979920. That figure is set at 100 GHz by the opened amplifier's own gate capacitances, whose return is -0.0202 of the drive, and six variants of this attempt (5 fF on ga, 2 fF on ot, 1 or 4 fF on oa, Cc at 150 fF, the pair back in slvt) left it between 0.9696 and 0.97984, as Cc at 50 and 200 fF did on the second attempt. The attempt stopped at the loops check, so the lane did not run. CPU time: afe 13.1, 8.6 and 17.4 s, psrr 28 s, supply 1 s, loops 25 s, and about 13 CPU minutes of variant runs over the three attempts.

At the slow corner and 0.635 V the model's vdssat does not fall below about 84 mV for an nmos_slvt and 106 mV for a pmos_slvt, and reads 95 and 137 mV at 1 uA per fin. Each stack then has this much left. The bias block's outputs at 0.42 to 0.45 V leave 0.19 to 0.22 V, room for one pmos only, and so does each reference's vbp, 0.21 V under the supply. The first stages' tail nodes at 0.13 to 0.16 V hold one nmos at about 1 uA per fin with 32 mV to spare. The photodiode path needs two nmos (0.23 V), the photodiode's 0.1 V of reverse bias and two pmos (0.27 V at 1 uA per fin), 0.60 V in all, which leaves 6 to 12 mV per device. Without a lift the stages' unbled outputs sit at 0.403 V, under any target near 0.45 V, and without the fixed sources each slicer's tc needs 0.17 V (0.22 V in the error slicer) above the input common mode.

The third attempt was not taken into the lane, although its headroom reads +6.3 mV at slow, +15.6 at typ and +18.5 at fast with every judged device in saturation and its reference loops 0.410 against 0.391. It raised the transimpedance to 70.2, 73.6 and 75.8 dBOhm at slow, typ and fast (69.4, 71.9 and 72.1 before), a spread of 5.6 dB against the 4 dB that the plan allows, so the chain would compress further at fast, where it already misses by 1.8 dB, and the nominal supply gain fell to -37.2 and -34.2 dB at typ and fast (-39.5 and -38.1 before). The lane, offset, bias, clock and model benches were not run on it. The row headroom_margin stays pending with these three attempts.

## flow: outputs timed from the word clock's ideal edge
The first SDC gave the host port and the outputs their delays on the generated word clock itself. Once the tree was built, every output launched behind the demux clock's tree, the divider and the word clock's tree, while its reference stayed at the clock's ideal edge, so the sign lines missed setup by 734 ps after clock tree synthesis and repair could not help. The delays now count from word_clk as it leaves the logic (`-reference_pin` on the word_clk port). A generated clock on that port, tried next, carried the same tree as source latency, which a session with both corners takes from the slow corner at the fast one too, and hold repair then chased 390 ps of false misses.

## flow: word clock tree not built
A generated clock put on the inverter that follows the divider's register, found as the load of the register's output, also landed on the outputs of the four falling-edge registers, which yosys clocks from that same net. TritonCTS then built the demux clock's tree alone and left the word clock's 559 registers on one net. The word clock is now defined on the divider's output pin, found by its register's name, and the tree builder built both trees from there.

## flow: regular-threshold cells too slow for the word's crossing
On the kit's regular-threshold cells the synthesised CDR path from the handed-over word (`deser.word_data`) through the votes, the phase sum and `pi_drive` to the interpolator controls took 4.2 ns at the slow corner before placement, against the 1.92 ns (three clk_div periods) that the word domain gives it. Super-low-threshold cells (`ASAP7_USE_VT = SLVT`) brought it to 2.5 ns before sizing.

## flow: CDR crossing 446 ps short after the tree
With super-low-threshold cells, the placement and clock-tree repair left 62 endpoints of the same crossing at -418 to -446 ps at the slow corner, and the stock repair made no progress on them. The path is set by the RTL, which reads the handed-over word directly in the word domain. The flow now moves the word clock later by a chain of buffers between the divider and its tree (32 BUFx2 cells, 33.8 ps left on the crossing at slow), which the crossing's hold check, one clk_div period, allows. Registering the votes in the RTL would remove the chain at the cost of a word of loop latency.

## flow: hold repair on the analog outputs
With a hold check on every output, hold repair at the fast corner met 190 endpoints, put in 1361 buffers (13% of the area) and stopped on its buffer limit (RSZ-0060). The trim DACs, the interpolators and the status lines take their controls without a clock, so those outputs now carry no hold check, and rx_data and host_rdata keep theirs.

## flow: hold repair stopped on ODB-1200 with a long word clock delay
The word clock delay first aimed at 80 ps of setup slack on the crossing and, stepping on the first buffer's gain, put in 40 and then 50 buffers (287 ps of slack). The clock-tree step then met 173 and 343 hold misses, led by the crossing's shortest paths (word_data into rx_data), and in both runs its hold repair stopped inside OpenROAD with ODB-1200 (a half adder's sum pin not on the net being buffered). The delay now aims at 30 ps and steps on three quarters of the mean gain, as the first run with 32 buffers did, where hold repair met 93 misses and finished.

## ch_stage: crossed-corner gain, attempt 1 (reference at the pairs' density)
The constant-gm reference device Mr1 was cut from 16 to 3 fins, so that it runs at about 3 uA a fin as the pairs do, with Mr2 and Mrc at 24 fins (eight times) and Rs raised from 6.5 to 9 kOhm to keep the typ current (commit 78593f7). In the square-law limit such a reference makes every device at its density follow 1/Rs in gm. The afe bench (crossed configuration, chwire 1) read a transimpedance of 58.06 dBOhm at ss_rc_low against 66, and 76.56 at ff_rc_high, 70.72 at typ, 68.72 at slow and 70.53 at fast, with bandwidths of 9.55, 21.15, 16.99, 7.70 and 23.05 GHz and 0.96 dB of peaking at fast. It misses the first check, so nothing else was run. Operating points of the same deck showed why: from slow to ss_rc_low Mr1's gm rose only 1.18 times (0.137 to 0.161 mS) and the first pair's 1.15 times (3.94 to 4.52 mS) where the resistors fell 1.35 times, because the 20 nm devices at that density are far from square law. The deck went back to the reference of eight times at 16 fins.

## ch_stage: crossed-corner gain, attempt 2 (weak-inversion pairs, tails steeper than 1/R)
The first two stages' pairs were made eight times wide (640 and 960 fins), near 0.5 uA a fin, with rf cut to 315 ohm to set their gain. The tail reference takes twice the PTAT current less a fixed 4 uA copied from the bias line (Msub), so the tails follow the resistors more steeply than 1/R. The third stage kept pairs of 480 and 720 fins at 1.6 times the tail currents, on loads cut to 375 and 262 ohm so that the output common mode holds, with rf at 1200 ohm (commit 52170be). The afe bench (crossed configuration, chwire 1) read 66.41 dBOhm at ss_rc_low, 69.03 at ff_rc_high, 70.74 at typ, 71.13 at slow and 68.76 at fast, bandwidths of 8.35, 11.90, 10.75, 6.68 and 16.97 GHz, and no peaking, so the first check passed. The second check then gave a psrr of 22.6 dB worst and 31.3 dB median over 30 seeds at slow (18.6 before) and a headroom margin of -79.2 mV at slow, set by the bias block as before (the output common-mode bleeds fell from -48 to -76 mV), but the loops bench at slow missed. The TIA loops' margin fell from 0.958 to 0.939, because the first stage's wide pair loads the TIA output, and the first two stages' transimpedance loops fell from 1.17 and 1.16 to 0.968, because the wide M3 and M4 raise their loop gain from -6.4 to +5.8 dB at DC. The other loops held (cm 0.950, cgm 0.397, ti3 1.28). The third check was not run. A pulse-response run of the same deck at slow, with the model bench's compression formula, gave -0.61 dB against -0.52, since the slow gain rose 1.7 dB to hold ss_rc_low at 66. The headroom bench's block table gained Msub. The benches took 1.7 CPU minutes.

## ch_stage: crossed-corner gain, attempt 3 (first stage kept, weak-inversion second pair)
To keep the TIA's and the transimpedance loops' loads, the first stage and the second stage's transimpedance half went back to their former sizes. The second stage's input pair was made four times wide (320 fins), the tail reference of attempt 2 was kept, and the third stage of attempt 2 set the gain with rf at 361 ohm (commit 08bef10). The afe bench (crossed configuration, chwire 1) read 66.47 dBOhm at ss_rc_low, 78.32 at ff_rc_high, 76.39 at typ, 75.20 at slow and 75.27 at fast, bandwidths of 8.31, 14.69, 11.67, 6.72 and 19.51 GHz, and no peaking, so the first check passed, but only with the slow gain 5.8 dB above its former 69.4 dBOhm, because the first stage's moderate-inversion pair still spreads about 2.5 dB. In the second check the TIA loops held at 0.958 and the common-mode loops at 0.950, but the first two transimpedance loops fell to 1.07 and 1.02 against 1.17 and 1.16, since the wide second pair's capacitance sits on the first stage's output and on the second stage's mid node. The psrr at slow fell to 11.9 dB worst and 20.4 dB median over 30 seeds. This was not analysed further, but the gain after the first stage is about 6 dB higher than before. The headroom margin stayed at -79.2 mV. The third check was not run, and a pulse-response run of the same deck at slow gave a compression of -3.4 dB. The benches took 1.3 CPU minutes.

None of the three attempts passed. The front end's gain at slow cannot rise much above 69.4 dBOhm without its compression at slow growing past today's 0.52 dB (the row allows 1 dB, and the chain already misses it at typ and fast), nor fall without the lane's eye at slow shrinking, so ss_rc_low can reach 66 dBOhm only if the chain spreads less than 3.4 dB between the two ss corners. The TIA alone spreads 3.7 dB there (45.7 against 42.0 dBOhm at 500 MHz), so the gain stages would have to gain as the resistors fall. Probe decks of the gain stages gave a spread of 4.3 dB at best and 4.7 dB with every crossing above 66 dBOhm (attempt 2). A fixed share taken out of the tail reference steepens the tails against R but costs the cold corners (with a larger share ss_cold and ff_rc_high fell to 63.3 and 65.5 dBOhm). Any wider first pair also loads the TIA and lowers its loop margin, and any stronger transimpedance half lowers that loop's margin. The deck and the headroom bench's block table are back at their former state. Attempt 2 came closest: every loop it lowered still stands above the 0.77 row (the transimpedance loops at 0.968 and the TIA's at 0.939) and its supply rejection rose to 22.6 dB, but its slow bandwidth fell to 6.68 GHz, which leaves 0.18 GHz of the 1.20 GHz margin on a binding row before any wire load is doubled, its nominal supply gain at slow fell from -38.3 to -36.6 dB, and the model, lane and offset benches were not run on it. It was not taken, and crossed-gain stays pending.
## psrr: where the 18.6 dB comes from
The per-block supply bench at slow (commit 852027a, front end as on 949e5a7, 30 seeds, `doc/supply_stages.md`) puts 0.94 V of common mode a volt of die ripple on the TIA's outputs at 6 GHz and 0.88 to 0.94 V on every stage output. Each block's own conversion misses its share: -48.7 dB at the TIA (seed 9, 6 GHz) against -69, -48.1 dB in the first stage (seed 22, 6 GHz) against -60, and -41.1 and -40.0 dB in the second and third stages (10 MHz) against -58 and -50. With every block drawn, the slicer input reads -18.6 dB (seed 10, 10 MHz), which is the psrr row's worst seed. Runs with the mismatch on one device at a time, on the worst seed of each block, show the cause. In every stage the input pair M1 and M2 gives most of it, about -65 dB per mV of the pair's threshold difference at 6 GHz in the first stage and -55 dB per mV at 10 MHz in the later ones, followed by the 2-fin active-inductor devices (draws up to 21 mV) and the bleeds. The pair's offset turns a change of its tail current into a differential output, and the tail current follows the input common mode, which follows the supply, through the tail's low output resistance at 10 MHz and through the tail node's capacitance at 6 GHz. In the TIA the inverters' nmos devices dominate at 6 GHz (Mnn at -2.3 mV gives -51.3 dB there and -88.7 dB at 10 MHz). The shares do not add up to the total: seed 10's own shares, amplified to the slicer input and added in magnitude, give -26.6 dB where the run reads -18.6, because the offset amplified through the blocks ahead unbalances each later pair, whose gain then moves with the supply. The fix must therefore take the ripple out of the common mode that reaches each pair, not trim a device. A tail in saturation alone leaves the 6 GHz path through the tail node.

## afe: a filtered rail for the TIA and the first stage
A rail `vdd_fe` inside the front end, fed from vdd through a series resistor and held by its own capacitor to vss, was tried for the TIA with its photodiode bias and the first stage (side branch, commits 006ed8f, e55c975 and 81686c0; per-block supply bench and afe bench at slow). Three attempts are recorded.
1. 2 Ω and 500 pF (126 MHz corner), everything on the rail. The TIA's own conversion fell from -48.7 to -82.0 dB at 6 GHz and to -74.1 dB at 1 GHz, but its worst point moved to 10 MHz, -56.0 dB (seed 13), where the filter gives 0.3 dB. The first stage read -47.5 dB at 10 MHz (seed 15), 1.4 dB worse than before, because the 10.9 mV drop at a 0.635 V die lowers the TIA's output common mode by 7.5 mV and pushes the first tail further out of saturation.
2. The same, with the photodiode bias left on vdd. The TIA read -56.0 dB at 10 MHz and -56.1 dB at 1 GHz, and -56.7 dB without mismatch (against -62.0), because the ripple that the source and the balance resistor push into the pads is balanced against the halves' own common mode and the split rails undo that balance above the corner.
3. 1 Ω and 1 nF, everything on the rail (5.5 mV drop). The TIA read -55.8 dB and the first stage -48.2 dB, both at 10 MHz. The afe rows held at every corner (69.40 dBΩ, 7.63 GHz and no peaking at slow), and the nominal supply gain met -45 dB at typ (-51.7) but not at slow or fast (-38.7, -43.1). A copy of the supply bench with the filter and its share of the load read a board-to-die gain of 1.197, 1.275 and 1.387, while 2 Ω with 300 pF or 1 Ω with 600 pF exceeded 1.5 at fast.
An RC rail covers only the band above a few hundred MHz. At 10 MHz it would need about 35 nF behind 2.3 Ω, so the low band must be taken at its source, the photodiode bias's balance and each pair's tail. The lane, model, offset, psrr and loops benches were not run on these attempts, and the design keeps the single die supply.

## ch_stage: the tails' current against the input common mode
An AC deck of the front end at slow, with the first tail's drain or gate held at AC ground in turn, split each stage's first tail current into what the tail reference (vbt) and what the tail node carry a volt of die ripple. In the second stage at 10 MHz the current moves by 108% of its 660 uA a volt, 28% through the reference and 82% through the node, which follows the input common mode at 0.74 to 0.83 V a volt. The 280- and 560-fin stack's current slope is 1.28 a volt at a 0.15 V drain, 0.39 at 0.21 V and 0.24 at 0.25 V, so only drain voltage helps, not the stack's shape. The second tail matters as much: in the second stage at 10 MHz an ideal first tail alone gives -64.2 dB a mV of pair offset, an ideal second tail alone -59.1 and both -80.5. Three attempts are recorded (side branch, commits 248426e, cee50c2 and 55b4727, per-block supply and afe benches at slow).
1. Every tail gate behind a 100 kΩ and 2 pF low-pass (about 0.7 MHz), a 24-fin feed-forward into the second tail, and the first two stages' outputs 60 to 70 mV higher (0.49 V at slow). The stages' own conversion read -48.6, -49.4 and -52.4 dB (against -48.1, -41.1 and -40.0) and the slicer input -24.8 dB. The feed-forwards cancel the tails' resistive slope in phase with the supply, but at 6 GHz the tail currents lead through the stacks' drain capacitance, and the small reference devices' mismatch moves the tails off the cancellation.
2. The input pairs at 160 fins, the feedback resistors lowered to keep the gain and the tail reference four times as wide. The stages read -52.3, -51.4 and -51.9 dB and the slicer input -26.0 dB, now set by seed 6's 3.9 mV between the second pair's halves at 6 GHz, and at 10 MHz in the second stage by the bleeds.
3. The input pairs at 320 fins. The stages read -54.7, -53.7 and -51.6 dB (the third stage within its -50 dB share) and the slicer input -27.4 dB. The afe rows held at every corner (69.91 dBΩ, 7.68 GHz and no peaking at slow, 14.7 and 21.3 GHz at typ and fast), the slicer-input noise fell to 11.2 mV rms at slow (3.57 uA rms at the input), but the headroom bench fell to -97.8 mV, because the raised output common mode takes drain voltage from the bias block's outputs and Mcb, and the transimpedance loops' margin fell from 1.17 to 1.03.
Wider pairs and tails held against the supply take the low band within a few dB of the shares, but the 6 GHz residue, the pair's offset times the tail node's capacitive current, remains, and the higher common mode spends the headroom that the redesign needs. The lane, model, offset, psrr and clock benches were not run on these attempts.

## ch_stage: output common mode referred to vss
A stage variant held its output common mode at a tap of the bias line's diode reference (about 0.41 V) with pmos current-source loads, gates held to vdd at AC, and a common-mode loop that sinks current from the centre tap of the differential load resistors (side branch, commits 7fb18c9 and da1897e, per-block supply and afe benches at slow). Two attempts are recorded.
1. The first stage converted. Its output common mode fell from 0.94 to at most 0.03 V a volt at 10 MHz in 29 of 30 seeds, but the second stage's own conversion stayed at -41.0 dB (against -41.1), and the first stage's fell to -47.5 dB. One seed read 0.26 V a volt because the 4-fin load master's draw of -12.2 mV pushed the sink out of range.
2. All three stages converted, 500 Ω loads for equal gain. Every common mode stayed at or under 0.24 V a volt, and the afe rows held at every corner (69.05 dBΩ, 7.46 GHz and no peaking at slow), with the new loops at a modulus margin of 0.910 at slow. Each stage's own conversion was 0.5 to 2 dB worse (-46.4, -40.6 and -38.1 dB) and the slicer input read -19.6 dB.
The premise was wrong. With the second stage's input common mode clamped still in a scratch deck, its own conversion stayed at -39.6 dB, while a clamp on its own output, with resistor loads, gave -71 dB a mV of pair offset. A stage therefore converts mostly through the ripple on its own output and mid nodes, which move the pair's drains and the loads' current, not through its input common mode. pmos loads with 0.22 V across them at a 0.635 V die add a drain conductance that follows the supply and their own threshold mismatch (about -54 dB a mV each), where the kit's resistors have none. The lane, model, offset, psrr and clock benches were not run on these attempts.

## tia: common-mode control with pmos current-source loads
The TIA's halves were rebuilt as nmos_sram gain devices (1400 fins, about 1.1 uA a fin, in weak inversion at a 0.40 V common mode) with their 130 Ω shunt feedback, on pmos current-source loads whose gates a common-mode loop drives, so that the mean of the outputs equals an sram replica diode referred to vss (side branch, commits c0d483f, 2674dcd and c83eb82, per-block supply and afe benches at slow). Three attempts are recorded.
1. Loads of 2000 fins on vdd. The TIA's output common mode fell from 0.94 to 0.068 V a volt, its own conversion to -59.8 dB (seed 9, 6 GHz) and the nominal supply gain at slow to -46.5 dB, with 69.73 dBΩ and 9.27 GHz. Each load carries the whole ripple across drain and source, and its drain conductance (about 0.7 of its current a volt) turns its threshold offset into a differential current, about -60 dB a mV at 6 GHz.
2. Loads of 4000 fins on their own rail (10 Ω, 20 pF). The TIA read -67.3 dB (seed 9, 10 MHz). At 6 GHz the 4-fin bias-line devices move the photodiode source's cascode gate and so its ripple current against the balance resistor (Mbias alone -73.5 dB, -103 dB with that gate held ideal).
3. Loads of 6000 fins on a 6 Ω, 33 pF rail, the cascode gate's resistor halved and the pad balance retuned. The TIA's own conversion read -69.41 dB (seed 9, 183 MHz) against -69, -71.1 dB at 6 GHz, with 0.047 V a volt of common mode. The afe rows held (69.62, 71.56 and 71.46 dBΩ, 8.88, 11.76 and 15.55 GHz at slow, typ and fast, 4.90 uA rms at slow), and the bandwidth came within the 12 and 14 GHz that the front end's redesign aims at typ, but not at fast.
Attempt 3 was not taken. It passes on seed 9 by 0.4 dB, the photodiode source falls to -54.9 mV under its vdssat (-16.7 before), the TIA loops' modulus margin reads 0.852 and the new common-mode loop 0.796 at slow, the nominal supply gain worsens at typ and fast (-35.4 and -33.1 dB, the pad balance being tuned at slow), the first stage's input common mode sits at 0.400 V at a 0.635 V die, and the TIA carries about 80 pF and 12,000 load fins. The stages' own conversions are unchanged by the quieter TIA, so the slicer input still read -19.8 dB. The lane, model, offset, psrr and clock benches were not run on these attempts.

## afe: the redesigned front end, every input pair four times wide
The TIA with its own common-mode control (the third attempt of the note above) and the gain stages with 320-fin input pairs, tails behind a 0.7 MHz low-pass and a feed-forward into the second tail (the third tails attempt) were put together (side branch, commit b33bf94). The per-block supply bench at slow read -69.41 dB at the TIA, -52.9, -52.9 and -55.1 dB in the stages' own conversion and -30.9 dB at the slicer input (seed 9, 10 MHz), and the psrr bench agreed at 30.9 dB. Each stage's output carries 1.02 to 1.05 V of common mode a volt, so the gain came from the quiet TIA and the wider pairs together, neither of which reached the row alone. The model bench then read a compression of -1.79, -3.13 and -4.42 dB at slow, typ and fast (-0.52, -1.46 and -2.78 before), and the lane at fast fell to a sampling margin of 0.247 UI against 0.25, with the eye at 212 mV against 295. A weak-inversion pair's input range scales with the thermal voltage, so at -40 °C the third stage's 320-fin pair limits the largest pulse. Fix: the pairs narrow along the chain, as the next note gives.

## afe: input pairs of 320, 160 and 80 fins along the chain
The first stage kept its 320-fin pair, the second took 160 fins with its feedback resistor at 1.4 kΩ and the third went back to 80 fins and 1.8 kΩ (commit f9e0a4d). The slicer input read -31.15 dB at slow (the third stage's own conversion -53.9 dB, still within its -50 dB share), the compression -0.80 dB at slow (met), -1.62 at typ and -2.68 at fast, and the lane met every row at slow and fast (eye 242 and 246 mV, sampling margin 0.427 and 0.284 UI). The bandwidth read 8.76, 11.41 and 14.93 GHz at slow, typ and fast, over the 14 GHz ceiling at fast. Fix: a 13 fF capacitor across the slicer inputs took the fast corner to 13.86 GHz and slow to 7.81 GHz, the lane at fast then read a sampling margin of 0.303 UI and the model bench a compression of -1.61 dB at typ (commit c4a6433, benches by hand). Compression at typ and fast remains, since the PTAT tails give the third stage's pair least current at -40 °C; it needs the gain code that the step-8 work brings, or a degenerated third pair.

## tia: the photodiode bias balance over the corners
The pad balance resistor was tuned at slow, so on the redesigned TIA the nominal conversion at its output read -75.6 dB at slow but -62.1 dB at typ, and the afe bench's nominal supply gain -52.1, -35.7 and -33.5 dB at slow, typ and fast. Tries, each on a scratch copy of the afe deck and then on the benches (side branch, commit 92c4dd3):
1. A copy of the 48-fin source into padn: -59.8 dB at the TIA at slow and -69.3 at typ, because Mspb ran in triode at slow and the copy's cascode sat 0.1 V lower than the source's, so it pushed 10.3 against 19.3 uA a volt.
2. A saturated 192- and 192-fin slvt source with no copy: about -69 dB at every corner, but the photodiode's reverse bias fell to 0.070 V at typ and 0.036 V at fast, because the gate divider multiplied Mspb's gate drive by 2.18. An rvt Mspb brought the multiplier to 1.14.
3. The rvt source with its copy and no series resistor: -66.4 dB at slow, because the copy's cascode had 0.116 V more across it. Rdrop takes the photodiode's reverse bias off the copy, but alone it turned the cascode's capacitive current into a real one (-51.4 dB at 6 GHz), and Cdrop at 600 fF shorts it there.
4. Without Rbal the per-block bench read -67.48 dB at the TIA (seed 9, 183 MHz), because the sink's 20 to 40 uS turns the pads' common-mode ripple into a current in padn alone. Rbal and Cbal put about 30 uS on padp above a few MHz.
5. Csp at 8 pF left the source loop a modulus margin of 0.852, 25 pF gives 0.923.
The matched copy, Rdrop with Cdrop, and Rbal with Cbal were taken. The afe bench's nominal supply gain then read -58.6, -52.8 and -50.9 dB at slow, typ and fast, and the headroom bench put the photodiode source at +11.9 mV and the cascode gate's bias line at +44.6 mV at slow (benches by hand on the merged front end, commit 272f3d1).

## ch_stage: the constant-gm reference's loop margin
The reference's positive-feedback loop read a modulus margin of 0.408 at slow, for two reasons: a loop gain of 0.35 at low frequency, because Mr1 at 0.6 uA a fin is not fully in weak inversion, and a return through Mr2's gate-source capacitance near 100 GHz (-0.63 - 0.17j). Tries on a scratch copy of the loop bench (side branch, commits 0dde333 and 58f21b2):
1. 20 or 100 fF on vbn alone removed the 100 GHz return but left 0.647 at 1 Hz.
2. A resistor Rb of about 1/gm of Mr1 between Mr1's gate and its drain, with Mr2 at eight times: 0.94 to 0.95, but the current spread by 2.3% between the corners, because Mr1's drain sits lower. Mr2 at 24 times took the spread to 0.1%.
3. lvt reference devices gave 0.970 to 0.976, but the fast start-up transient stopped on a time step too small with 50 fF on vbn.
4. Mr2 at 64 times read 0.38 at 1.1 GHz, since its gate capacitance sits on vbn.
5. Rb at 2.2 kOhm, a partial cancellation, read 0.82 to 0.83.
6. Rs at 6.13 kOhm stopped the loop bench's operating point at fast (gmin and source stepping failed) on one loop, while 76 neighbouring values converged. The front end's operating point at fast always needs gmin stepping.
Taken: Rb at 3.5 kOhm, Mr2 at 24 times Mr1, 200 fF on vbn, and Rs at 6.1 kOhm, which keeps the former current within 0.06% at every corner. The loops read 0.957, 0.949 and 0.941 at slow, typ and fast.

## ch_stage: a bleed-only common-mode loop with its targets below the unbled level
At slow and a 0.635 V die each stage's outputs sit 23 to 50 mV under the bias line's diode target, so the bleed shuts off and Mcb falls 81 mV under its vdssat. The try lowered every target under the unbled level (diode targets back at 10 and 14 fins, a divider on the sensed level) and moved the bleeds to 20-fin rvt devices, so that the bleed never shuts off and ob stays at 0.37 V or more (side branch, commit 370925b). The output common modes then held within 7.6 mV of target at every corner, the loop's devices read +41.3 mV and the bias block's outputs +13.5 mV at slow, and the common-mode loops 0.918 or more at every corner. The per-block supply bench at slow fell to -29.82 dB at the slicer input (the third stage's own conversion -49.56 against -53.94 dB), because the lower output common modes lower the next stage's tail nodes and slow needs a standing bleed. It was reverted. A pmos lift on the outputs has only 0.12 to 0.14 V across it at 0.635 V, under its vdssat at the currents needed, and a lift into the second tail node carries supply ripple into it, so the loop that lifts and pulls is not built.

## offset: seed 6's slicer trials stopped with KLU
On the redesigned front end the offset bench at slow stopped twice in seed 6's trim trials, with a time step too small at the first time point on a data slicer's trim reference node, while the front end's offset for that seed read 12.6 mV about 428.9 mV. The first stop came with the node's starting guess at 0.33 V (trial 7), the second with 0.334 V (trial 3), and the second trial also stopped with no starting guess. A change of 36 uV in the input common mode let the first trial run, so the failure sat on a knife edge of the KLU solver. Both trials ran on ngspice's default solver, which gave the same waveforms as KLU within 0.1 mV on three trials that both finished. Fix: the offset bench's slicer decks use the default solver.

## ch_stage: the third stage's compression at fast
On the redesigned front end the model bench read -2.65 dB of compression at fast. At -40 °C the third stage's second pair runs out of current: its 359 uA a side against 476 uA of bleed an output leaves M3 at 68 uA during the large pulse. Tries on scratch copies and the benches (side branch, commits 69b1ba2 and 29a4cf1, fourteen bench runs): a larger second tail alone took the tail node 20 mV under saturation at slow, a higher output target or a gain cut left the starved pair, the bleed steered into the second tail made the gain follow (vdd - CM)/R, and a degenerated second pair went into triode. The best form doubles the third stage's PTAT second tail and carries the extra current in pmos load sources whose gates follow vdd above 0.7 MHz, with a 48-fin first pair, 700 Ω loads and a 30-fin feed-forward: -0.49, -0.89 and -1.50 dB at slow, typ and fast, psrr 34.9 dB at slow, 0.49 mW more at typ. Stage 2's output alone already compresses by 0.55 dB at fast, so the third stage cannot reach -1 dB there by itself. It is not taken yet: the lane, offset and clock benches were not run on it, and every stage would carry one-fin copies of the sources.

## psrr: supply rejection below a few MHz
With its sweep started at 1 kHz and its biases from the bias block on the die supply, the psrr bench read 20.4 dB at slow (seed 25, at 1 kHz; 17 seeds under 30 dB) against the 30 dB row, and 25.9 dB from 1 MHz up (signoff sim on commit e0ff852 with the bench change). Diagnostic decks on the bench's own seed decks, run by hand with ngspice at slow, each changing one thing (a µF capacitor holds a node for AC):
- At 1 kHz each stage's output common-mode loop holds its outputs against vss, so its bleed gate moves 1.1 to 1.7 V per volt of supply and the bleed takes the supply over the load. The bleeds are 16-fin lvt devices in weak inversion, and their threshold mismatch turns that current into a differential one: seed 25 read 33.5 dB at 1 kHz with the bleeds' mismatch alone removed, against 20.4.
- Below about 150 kHz the feed-forward gates follow vbp, so Mfeed and Mfeedb no longer take back the tails' supply current, while the tail nodes still follow the supply at 0.65 to 0.82 V per volt. Seed 24 read 24.8 dB with the bleeds' mismatch removed and 29.8 dB with the gates also held.
- The bias block's outputs into the first two stages sit below saturation at slow, so their bias lines carry 0.24 V per volt at 1 kHz (the third stage's 0.04), which moves those loops' targets.
- The bias block's output into the TIA follows the supply and moved the photodiode sink's cascode gate: without mismatch the slicer input read -40.0 dB near 10 MHz at slow.
With the loops' capacitors, the feed-forward gates and the tail-gate filters all held, the 30 seeds read 33.1 dB, the figure that the sweep from 10 MHz had shown. Tries on the circuit, each over the 30 seeds at slow from 1 kHz:
1. A 1 MΩ and 2 pF low-pass on the sink cascode's gate. Without mismatch the gain from 10 MHz up fell to -57.9, -52.9 and -50.8 dB at slow, typ and fast, against -40.0, -38.6 and -37.4 dB, and to -45.1 dB from 1 kHz at slow. The worst seed stayed at 20.4 dB, and from 1 MHz up the worst read 26.5 dB. Taken; the afe bench's rows read as before at all three corners.
2. Each loop's target taken from a pmos diode on the supply, fed by a 2-fin copy of the tail reference, so that the target follows the supply (8, 8 and 4 fins along the chain): 23.1 dB (seed 9, 1 kHz). The third stage's output common mode rose by 29 and 41 mV at typ and fast. Not taken.
3. The second try with the feed-forward gates fed from the bias line in place of vbp: 24.6 dB (seed 9, 270 kHz). Not taken: the bias line still carried the bias block's ripple, and the loops still moved their bleeds.
4. No output common-mode loop in the stages, 10-fin diodes on every stage's bias line, and the feed-forward gates fed from that line through the former 1 MΩ and 1 pF. The outputs then follow the supply at every frequency, as the tail nodes do, and the feed-forward acts down to DC. The psrr bench read 34.1 dB (seed 13, 6 GHz) and 33.3 dB with the wire loads doubled (signoff sim on commit d14a5a6). Taken.
With the bias block in its deck the per-block bench then read the TIA's own conversion at -64.9 dB (seed 9, 430 kHz) against its -69 dB share (signoff sim on commit d14a5a6): the bias block's ripple moves the pads' common mode down to a few hundred kHz, below the 2.7 MHz corner of the sink balance (29 kΩ and 2 pF), and the sink's output conductance turned it into a current in padn alone. Cbal at 30 pF, a corner near 180 kHz, took it to -69.3 dB (seed 6, 6 GHz) in diagnostic decks over the 30 seeds. Taken.
With the bleeds gone the outputs sit 20, 56 to 85 and 123 to 150 mV higher at slow, typ and fast, and the front end with its slicer loads draws 9.50, 9.21 and 9.09 mA against 9.84, 10.48 and 12.17 mA (operating points by hand with ngspice on the psrr bench's deck without mismatch).

## flow: CPU time of the routed logic
The CI run on commit 40534cb did not finish within its two hours. Run on its own on 23 December (`python3 -m dumrx.flow` on commit 40534cb), the flow bench took 90.1 CPU minutes and 50.0 minutes on two threads, against 31.9 and 17.9 in the CI run on commit 83c62cf with the same RTL and settings, and it met every flow row (setup 0.117 and 0.265 ns, hold 0.013 and 0.004 ns at slow and fast, 0 violations). Detailed routing took 60.3 of the 90.1 CPU minutes: about 20 CPU minutes for each of its first two passes, which leave 1003 and then 77 violations, whatever their count, because most of a pass goes into setting up each routing region. A second run with 40% utilisation, 0.60 placement density, one site of padding on every cell and routing up to M5 took 98.7 CPU minutes and met the rows (setup 0.109 and 0.268 ns, hold 0.015 and 0.008 ns, 0 violations). The padding cut pin access from 261 to 44 CPU s and the first two passes from 40.8 to 26.4 CPU minutes, but the router then spent 38.5 CPU minutes on its last violation, against 4.5. Neither run changes the config. The two changes still to be measured one at a time are the cell padding alone and the clock nets' lowest routing layer, since about 560 short clock nets between the cloned clock inverters and their flops climb to M4 and M5. Where the model stage was repeated, it is now kept for the benches that share a corner and settings (`dumrx/stage_store.py`).
