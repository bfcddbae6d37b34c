# Benches

This page gives how each bench of `signoff/lane.toml` drives and measures its block. The
figures quoted here come from the runs that they name. The figures of the last CI run are in the
README and, by corner, in `doc/corners.md`.

The lane bench writes the PRBS7 photocurrent as a PWL with two points a transition, at a 6 dB
extinction ratio, and the deck passes it through the optical channel (a fourth-order Bessel-Thomson
filter at 9.375 GHz and a 25 GHz photodiode pole, as bench RLC sections behind unity buffers) into
the 240 fF photodiode. The file is scaled so that the channel's output spans exactly 100 µA. The
current holds the pattern mean through the operating point and ramps into the first bit over 1 ns. A
two-level aggressor of `aggr_mvpp` (35 mV) lies in series with the board supply. Each of its dwells
lasts between 160 and 480 ps, drawn from a fixed seed, and ends on a 20 ps edge towards a level drawn
afresh, so its steps meet the clocks at every phase while its density at the package resonance
(376 MHz) stays within 1 dB of a random level every 320 ps. The supply bench carries the same
aggressor over its first 15.36 ns. The supply and its return each pass 0.5 nH and 0.1 Ω. The first
32 bits are discarded and the next 127 are judged at the demux outputs. The eye is read on the
differential slicer input:
its height is the largest, over sampling phases, of the lowest one less the highest zero, and its
width is the span of phases at which every judged bit lies on its own side of 0 V. The lane runs at
a 2 ps maximum step with gear integration at typ and slow and at 1.5 ps at fast, where 2 ps stopped
on a time step too small with 70 mVpp of aggressor. At fast the bench clocks are B sources,
which set no breakpoints, the aggressor's file holds only its edges, and every node has a 1 GΩ shunt
to ground (`LANE_OPTIONS` in `dumrx/lane.py`). These settings, the clock bench's step and the
crossing bench's demux follow the corner's process and not its name, so a crossed corner of
`corners/crossed.toml` on ff devices runs as fast does and one on ss devices as slow does.

The psrr bench draws each transistor's threshold shift from a hash of the seed and the device's
hierarchical name, with a sigma of 12 mV over the root of its fin count, and gives every instance
its own copy of its subcircuit (`dumrx/mismatch.py`). The front end, its bias block fed by the
20 uA reference current, and the five slicers and three dummies as load share one die supply, which
carries 1 V of AC, as in the lane; the photodiode sits at the pattern's mean photocurrent. The psrr
figure is the worst sample's worst gain from 1 kHz to 6 GHz. The specification's row sets no lower
end of its band, and the gain is flat below 1 kHz. The per-block supply bench uses the same deck and
span.

The crossing bench (`dumrx/pi_cross.py`) runs the interpolator bench's clock path with the demux
on the four phases. For each quadrant boundary it runs the logic's `cdr` with the loop held in
Icarus (`benches/pi_cross_tb.sv`), walks the code to the one below the boundary, asks for one step
up and one back, and writes both interpolators' sign and cell lines, as they change on the word
clock's edges, into a transient that starts at that code. Going up the cell moves on a rising edge
and the sign follows half a word (1.28 ns) later. Going down the sign changes first and the cell
follows half a word later. Both paths' sign lines run 30 ps early or late, and the 30 ps window
between a sign line's own edge and its skewed edge is centred either on a clk0 rising crossing or in
the middle of clk0's high time. A short calibration run at code 0 places the windows, and the run
itself checks them. Over the four boundaries every direction meets every skew and placement once,
and each sign line meets both skews in both directions. From 1.4 ns on, the bench judges every clk0
period, the high and low times as shares of their period, runts (swings that pass 20% of the supply
and return without reaching 80%, or the reverse) and whether each clkq period spans exactly two
clk0 periods. After each crossing it compares clk0's phase on the last three edges before the next
change with the line through the four start codes' phases. It prints the same for clk90 without a
row, and lists each crossing in `crossings.csv`. The runs take gear integration at a 4 ps maximum
step. At fast every run with the demux stopped on a time step too small, so there the phases carry
the interpolator bench's 5 fF and clkq is not judged.

These are the crossing bench's figures from `signoff sim` runs of commit 1ef0582, one corner at a
time, with a load average of about 7 on the 8 cores. The CPU minutes count the bench's process and
its children (Icarus and ngspice).

| Row | Limit | typ | slow | fast |
|---|---|---|---|---|
| Longest clk0 period (crossing_period_max) | at most 328 ps | 324.6 | 325.3 | 324.2 |
| Shortest clk0 period (crossing_period_min) | at least 312 ps | 314.8 | 314.1 | 315.3 |
| Smallest high time (crossing_high) | at least 40% | 46.1 | 46.7 | 43.6 |
| Smallest low time (crossing_low) | at least 40% | 51.4 | 50.1 | 54.6 |
| Runts (crossing_runts) | 0 | 0 | 0 | 0 |
| Phase after a crossing (crossing_phase_error) | at most 0.15 UI | 0.019 | 0.019 | 0.017 |
| clkq periods not two clk0 periods (crossing_clkq_phase) | 0 at typ and slow | 0 | 0 | |
| Crossings judged (crossing_count) | at least 8 | 8 | 8 | 8 |
| CPU minutes | | 2.71 | 2.62 | 0.72 |

The offset bench runs the first 20 of the same seeds, one at a time. An operating point of the
front end with the seed's mismatch, at the mean photocurrent with the slicers as load, gives its
differential output offset and common mode. The five slicers with the same seed's mismatch (the
lane's instance paths, the error slicer at its own sizing) then run short transients on one clock,
each behind 100 Ω from ideal sources at that output. A ramp of 3 mV a clock period at mid-scale
trim gives each slicer's untrimmed offset, front end plus its own. The codes follow the search of
`rtl/offset_cal.sv`, MSB first from 128, in eight runs that each read one decision after three clock
cycles at the trial codes. A trial bit is kept where the slicer decides one, because the transient
is noiseless. A ramp of 1 mV a clock period at the final codes then gives the residual at each data
slicer's input, read as the middle of the step at which its decision turns, so to ±0.5 mV. The
worst residual picks the worst seed. Among equal residuals the slicer with the larger untrimmed
offset counts as the worse, then the first seed in order. The constant
`WORST_SEED` in `dumrx/offset.py` names the seed that the mismatched lane carries, and the project
row `offset_worst_seed` fails when a run's worst seed is another.

| Offset bench at slow (signoff sim, commit d14a5a6) | Figure |
|---|---|
| Residual after trim, worst data slicer (`residual_mv`) | 1.5 mV, seed 13, d3 |
| Residuals of the 80 data slicers | -0.5 to 1.5 mV, 28 of them at 1.5 |
| Untrimmed offset at a data slicer, front end plus own (`untrimmed_mv`) | 43.9 mV |
| Front-end output offset (`front_end_offset_mv`) | 36.4 mV |
| Data slicer codes | 105 to 154 |
| CPU time (`cpu_minutes`) | 34.9 minutes, beside eight other runs on the machine |

The search leaves each slicer at the highest code at which it still decides one, so its residual
lies above the threshold by up to one step of its DAC. The residuals are read to ±0.5 mV on the
ramp, and the worst, 1.5 mV, lies within the nominal step of 1.82 mV at slow. The steps of the
mismatched DACs are measured only in the mismatched lane bench. The front end's own offset
dominates the untrimmed figure.

The mismatched lane bench measures the worst seed's five offsets at mid-scale again, on a ramp of
1 mV a clock period, and puts them into the model stage's parameters in place of the nominal
slicers' offsets. Each slicer then runs alone on a second ramp of the same resolution at the code
that the logic is expected to reach on the model, or 32 codes from mid-scale where that code lies
closer (`step_code_slicer0`). The secant between the two thresholds becomes that slicer's trim step
in the model (`step_slicer0_mv`), so the model's threshold at the expected code matches the
transistor slicer's. A step that is not positive fails the bench. The logic is brought up on that
model, and the transistor lane then runs with the seed's mismatch in the front end, the five slicers
and the demux (1052 devices), on the logic's codes. The clock path, the dummies and the bias stay
nominal.

The lane's sampling margins are read about each data slicer's threshold as the model knows it
(`d0_threshold_mv`), that is its step times (trim - 128) less its own offset. The model's offsets
hold the front end's output offset as well, which the lane's waveform already carries, so the front
end's part (`front_end_offset_mv`, from the same operating point as in the offset bench) is added
back to the threshold. The nominal lane reads its margins the same way, with no front-end part.

| Mismatched lane at slow, seed 13 (signoff sim, commit 91e6b4b) | Figure |
|---|---|
| Front end's output offset (`front_end_offset_mv`) | 61.0 mV |
| Offsets in the model, d0 to d3 and the error slicer | 63.5, 58.5, 66.5, 66.5 and 73.5 mV |
| Second ramp's code, d0 to d3 and the error slicer | 163, 160, 165, 165 and 162 |
| Trim steps, d0 to d3 and the error slicer | 2.493, 2.306, 1.916, 2.524 and 6.438 mV |
| Logic's trims on the model, d0 to d3, and error code | 153, 153, 162, 154 and 159 |
| Thresholds in the lane, d0 to d3 | 59.8, 60.1, 59.6 and 60.1 mV |
| PRBS7 errors in 127 judged bits (`errors`, `bits`) | 0 of 127 |
| Model's decisions against the lane's (`model_bit_mismatches`) | 0 of 127 |
| Smallest time before and after, d0 to d3 (UI) | 0.526, 0.393; 0.513, 0.394; 0.517, 0.415; 0.532, 0.409 |
| Smallest distance from the threshold, d0 to d3 | 95.4, 92.5, 94.5 and 99.8 mV |
| Sampling margin (`sampling_margin_ui`) | 0.393 UI |
| Eye at the slicer input about 0 V (`eye_height_mv`, `eye_width_ui`) | 212.2 mV, 0.656 UI |
| Mean slicer input over the judged bits (`mean_first_mv`) | 53.5 mV |
| Second ramps (`step_cpu_minutes`) | 0.60 CPU minutes |
| Whole bench (`cpu_minutes`) | 8.5 CPU minutes, of which 2.8 in the model stage |

The table comes from the former front end, when seed 13 was also the worst. On the front end without
the stages' common-mode loops the offset bench's worst seed is 13 again, and the mismatched lane at
slow with seed 13 (signoff sim on commit 0456f00) reads a front-end offset of 36.4 mV, trim steps of
1.59 to 1.96 mV on the data slicers and 4.77 mV on the error slicer, thresholds of 35.2 to 36.7 mV,
0 errors and 0 model mismatches in 127 bits, a sampling margin of 0.430 UI and an eye of 203.9 mV
and 0.775 UI about 0 V, in 17.5 CPU minutes beside other runs on the machine.

An earlier run on commit b352f59 carried seed 4, then the worst seed with the larger reference of
the failure notes, and also made no error in 127 bits (sampling margin 0.358 UI). The sampling
margin is not a project row for this bench. The eye figures are still read about 0 V, so with about
60 mV of front-end offset in the waveform they describe the front end's output and not the slicers'
decisions.

The clock bench runs the clock level with the lane's clock loads, the package, the decap and the
aggressor, trapezoidal at a 3 ps maximum step (2 ps at fast), and measures 64 clk0 edges from
1.6 ns on. The bench clocks are B sources and the aggressor's file holds only its edges, so that
neither sets breakpoints. It prints the displacement's peak-to-peak and rms, and the die supply's
peak-to-peak over the measured edges (`die_pp_mv`) beside the aggressor as written
(`aggressor_mvpp`). The front end is the one block of the lane that the clock bench leaves out. A DC
load from the die supply stands in for it, with the current that an operating point of the front end
and its slicer load gives at the corner (`front_end_ma`, 10.66 mA at typ, 8.82 at slow and 13.67 at
fast). The model stage's clock-path run takes the same load.

The loop bench opens one feedback loop of the front end at a time at a transistor's gate and reads the
loop gain T = -v(return)/v(injected) from 1 Hz to 100 GHz, with the photodiode at the mean
photocurrent and the slicers as load. The cut gate follows the node that fed it through a low-pass
at 0.16 µHz, so the loop is closed for the operating point only, and a copy of each cut device,
whose other terminals follow the original's, keeps that node's load. The figure of each loop is its
modulus margin, the smallest |1 + T| over the sweep, which exists whether or not |T| crosses one. A
margin of at least 0.77 (`modulus_margin`, project row, every corner) gives at least 45 degrees of
phase margin and 12.8 dB of gain margin.

| Loop | Cut | Kind |
|---|---|---|
| photodiode source (`pd_source`) | Mspb | slow bias loop, negative feedback |
| photodiode sink (`pd_sink`) | Mkn | slow bias loop, negative feedback |
| output common mode of stage 1 to 3 (`cm1` to `cm3`) | Mca | slow loop, negative feedback |
| constant-gm reference of stage 1 to 3 (`cgm1` to `cgm3`) | Mr2, return at vbn | positive feedback, gain below one |
| TIA half on padp and on padn (`tia_p`, `tia_n`) | Mnp and Mpp together, Mnn and Mpn together | signal path, shunt feedback |
| transimpedance pair of stage 1 to 3 (`ti1` to `ti3`) | M3 and M4 in opposite phase | signal path, differential shunt feedback |
| trim common mode of data slicer d0 and of the error slicer (`trim_d0_*`, `trim_e_*`) | Mpass, clock low and high, and Moa, clock low | slow loop, two stages, Miller-compensated |

A transimpedance pair is opened at both gates, with M4's gate driven in opposite phase, and T is the
difference of midp and midn over the difference of the two driven gates. This is the loop that sets
the stage's gain, and it reads about -6 dB at DC. The constant-gm reference is positive feedback
with a DC gain near -1/(1 + ln K) for Mr2's width ratio K. At K = 8 it reads 0.391 at typ, 0.634
from its DC gain and the rest from a capacitive return to vbn near 100 GHz. A reference at K = 128
with 1 pF on vbn met 0.77 but drifted through the fast lane run and closed its eye, so the reference
stays at K = 8 and its margin stands in `signoff/pending` (see the failure notes).

The slicers' trim loops are opened inside the lane's slicer load with the front end closed. The cut
at Mpass opens both the loop through the amplifier and the Miller loop through Cc, while the
amplifier's first stage still reaches tc through Cc. The cut at Moa opens that path as well, but
leaves the Miller loop closed, so the two cuts together cover every path. The clock is held low
(precharge) or high (decided, with the latch started at the rails), because a slicer spends half of
each cycle in each state. Both states give the same margins within 0.001, since the trim gates see
only the trim pair's gate capacitance change. The three data slicers that are not opened share d0's
circuit. The error slicer differs in its trim pair and loads.

These loops are not opened. The active inductors' followers (Maip, Main) take their gates from vdd
through Rg and return nothing to them but their own gate-source capacitance. The tail references,
the stages' and the TIA's bias lines and every mirror of the bias block close loops only through
diode-connected devices at a single node, and the bias block holds no loop of more than one node.
The transimpedance pairs' common mode is held by their tail current. The feed-forward's gate filter
is not a loop.

| Loop | typ | slow | fast | ss, 0.665 V, -40 °C | ff, 0.665 V, 100 °C | ss, R 0.85, C 0.90 | ff, R 1.15, C 1.10 |
|---|---|---|---|---|---|---|---|
| photodiode source | 0.914 | 0.973 | 0.880 | 0.849 | 0.971 | 0.972 | 0.837 |
| photodiode sink | 0.976 | 0.985 | 0.971 | 0.964 | 0.989 | 0.988 | 0.958 |
| constant-gm reference, stage 1 to 3 | **0.391** | **0.391** | **0.398** | not run | not run | not run | not run |
| TIA half, padp and padn | 0.974 | 0.958 | 1.037 | 0.955 | 0.986 | 0.948 | 1.026 |
| transimpedance pair, stage 1 to 3 | 1.178 | 1.152 | 1.200 | 1.157 | 1.193 | 1.179 | 1.163 |
| slicer trim loop, cut at Mpass | 1.188 | 1.038 | 1.570 | not run | not run | not run | not run |
| slicer trim loop, cut at Moa | 0.974 | 0.980 | 0.967 | not run | not run | not run | not run |

These figures come from one `signoff sim` run of the loop bench at each corner on the netlists of
commit 20f400c (the crossed corners set through `--at`, outside CI), but for the reference row,
which comes from runs at typ, slow and fast on commit 170a8be with the reference at K = 8. The other
rows moved by less than 0.002 between the two. Each row gives the worst of
its loops, and the loops of one row agree within 0.001 (0.02 for the transimpedance pairs).
The TIA halves and the transimpedance pairs reach their smallest |1 + T| at the top of the sweep.
Swept once to 1 THz at typ and at ss -40 °C, they stay above 0.92. A run takes 15 to 37 CPU s
(user and sys of `signoff sim`, one ngspice thread).

The slicer rows come from one `signoff sim` run of the loop bench at typ, slow and fast on the
netlists of commit 755855a, with `--at aggr_mvpp=35 --at chwire=1`. Each row gives the worse of d0
and the error slicer. Cut at Moa, the loop crosses one at 3.8 MHz with 91 degrees of phase margin
at typ (d0, 2.7 MHz and 95 degrees in the error slicer), and its smallest |1 + T| lies near
100 GHz, where a small capacitive return is left. Cut at Mpass, the Miller loop keeps |T| above one
up to 50 GHz in d0 at typ (0.38 GHz in the error slicer). Swept once to 1 THz at typ, the Mpass cut falls to 0.69 at 1 THz through
the cut device's gate-drain capacitance and Cc, which lie in parallel in the closed circuit, so
that figure is not a loop of the slicer. At slow the loop gain at DC is only 7.5 dB in d0 and
-4.1 dB in the error slicer, because the pass device runs out of headroom (see the failure notes).
The loop is stable there, but it holds the trim gates' common mode only loosely. With the slicer
loops and the transient below, a run takes 25 s at slow, 40 s at typ and 53 s at fast (user and
sys of `signoff sim`). The slicer loops and the transient take 8 to 18 CPU s of it.

The bench also checks that each gain stage's constant-gm reference starts into its wanted operating
point. It ramps the supply of the closed front end and the bias block from 0 V to vdd in 5 mV steps
(DC sweep) and reads the voltage on Rs at vdd. A second operating point at vdd, searched from vbn at
0.25 V and vbp 0.3 V below vdd, gives the wanted state. The figure `startup_ratio` is the worst
stage's ramped voltage over its wanted one (`reference_startup`, project row, 0.99 to 1.01 at every
corner). The slicers are left out of these two decks. The ratio reads 1.000 at typ, slow and fast
on commit 170a8be, with 62.1 mV on Rs at typ, 79.8 at slow and 47.5 at fast. The two decks take
under 3 CPU s. With Mstart removed from the netlist, the reference at K = 128 still reached the
wanted state at typ, slow, fast and ss -40 °C, because the weak-inversion core's loop gain near zero
current is about K, so the zero-current state is unstable and leakage starts it. That check was not
repeated at K = 8. The row would not catch the loss of Mstart where leakage alone starts the
reference.

The DC ramp leaves every capacitor open, so a transient start-up follows it. The supply and the
reference current of the same circuit rise together from 0 over 100 ns with every node at 0 V
(`uic`), and the run ends at 2.62 µs, the logic's bias wait of 1024 words counted from the start of
the ramp. At that time each stage's voltage on Rs is read over its operating point from the wanted
search, and the bench prints the ratio farthest from one (`startup_transient_ratio`,
`reference_startup_transient`, project row, 0.99 to 1.01 at every corner) and the idle differential
output's distance from its operating point (`startup_output_mv`, `startup_output`, project row, at
most 2 mV, one trim step). It also prints the output common mode's distance
(`startup_common_mode_mv`) and the last time any of these stood outside its row's limits
(`startup_settle_ns`). The deck integrates with gear, because the trapezoidal rule stopped on a time
step too small at iref just after the ramp.

| Corner | startup_transient_ratio | startup_output_mv | startup_common_mode_mv | startup_settle_ns |
|---|---|---|---|---|
| typ | 1.0026 | 0.0004 | 0.13 | 1249 |
| slow | 1.0031 | 0.0014 | -0.33 | 1107 |
| fast | 1.0017 | 0.0001 | 0.06 | 1223 |

These come from the runs on commit 170a8be. The references end 0.2 to 0.3% above their operating
points, and the front end carries no mismatch here, so the differential output shows only
how well the photodiode's bias loops have taken the photocurrent. The transient takes about 2 CPU s.

The headroom bench (`dumrx/headroom.py`) checks that the stacks keep their devices in saturation at
the lowest die supply. It runs one operating point with the die supply held by an ideal source at
the lowest die supply that the lane bench reports at the corner, rounded down to 5 mV: 0.635 V at
slow, where the row `headroom_margin` is read, and 0.670 V and 0.705 V at typ and fast. The deck
holds the front end with the photodiode at the pattern's mean current (83.6 µA) on its bond wires,
the bias block fed with 20 µA, and the five slicers and three clock-load dummies on the data lines
with their clocks low and their trims at mid-scale. The bias block's four clock-path outputs end in
the 2-fin diode that `clk_rx` and `pi` place on them. The decap is open at DC and is left out.

For each judged transistor the bench reads its drain and source voltages and the model's saturation
voltage, which BSIM-CMG gives as a magnitude for both types (`@n.xafe.xch1.nmtaila[vdssat]` in
ngspice). The margin is vds less vdssat for an n device and -vds less vdssat for a p device, so a
device whose drain sits on the wrong side of its source also counts as out of saturation. Every
transistor of the TIA, the three gain stages and the bias block is judged, and in each of the four
data slicers and the error slicer the trim sinks, the trim common-mode amplifier and the pass device.
Left out, each with its reason in the bench's source, are the TIA's off copies for capacitance
balance, the gain stages' start-up devices, the slicers' clocked devices and logic, which carry no
current with the clock low, their trim steering switches, which work in triode, and the dummies,
which copy a data slicer. A device of these cells that has neither a block nor a reason stops the
bench, as does a stage whose constant-gm reference holds less than 10 mV on Rs (its zero-current
state).

| Figure | Meaning |
|---|---|
| `margin_<block>_mv` | smallest margin of the block: `pd_source`, `pd_sink`, `tia`, `tia_bias`, `ch_pairs`, `ch_tails`, `ch_feed`, `ch_inductors`, `ch_common_mode`, `ch_references`, `bias`, `slicer_trim` |
| `margin_min_mv` | smallest margin of all judged devices, the row's figure |
| `devices_in_triode` | judged devices with a margin below 0 |
| `devices` | judged items, a self-cascode counted once (195 on the front end of commit e3be1f8) |
| `self_cascodes` | self-cascodes judged as one composite device (37) |

The device behind each block's smallest margin and every device below 0 are named on stderr. The
operating point covers the idle input only. The photodiode's bias loops take up any DC change of
the photocurrent, so an operating point at the high or low level would not show the swing that the
stacks carry in the signal band, and no bench checks the margins over the swing yet.

You can write the datasheet's tables from one or more run folders with
`python3 -m dumrx.headroom --doc doc/headroom.md --run FOLDER`, which lists each block's worst device
with its vds and vdssat, the gain-stage groups by stage and every device below 0, with the commit of
each run. A self-cascode is judged as one composite device (the document gives the rule and each
composite's output resistance). In the runs on the front end of commit e3be1f8 (`doc/headroom.md`)
the smallest margin is -81.7 mV at slow, on the first stage's common-mode target-side device, with
10 of 195 items below 0: the three stages' common-mode target-side devices (-37.0 to -81.7 mV), the
bias block's outputs into the first two stages (-58.4 mV) and the five slicers' trim amplifiers
(-61.7 mV, -73.7 mV on the error slicer). At typ and
fast the smallest margins are -39.2 and +10.2 mV. The operating point takes about 1 CPU s at slow
and the whole bench about 3 CPU s.

The afe bench integrates the differential output noise from 10 MHz to 9.375, 20, 60 and 100 GHz
(`noise_mv_rms_to_9g375`, `noise_mv_rms_to_20g`, `noise_mv_rms_to_60g` and `noise_mv_rms`) and
prints the part above 20 GHz (`noise_mv_rms_above_20g`), which the peaked chain passes beyond its
signal band. The whole-band figure over the transimpedance at 500 MHz is `noise_ua_rms`, the usual
definition of input-referred noise. ngspice's own `inoise_total` refers each frequency through its
own gain and is not used. The noise analysis runs on the sparse solver, because KLU breaks `.noise`.

The lane, model, logic and mismatched-lane benches begin with the same model stage. Its result is
kept in `build/stages/model` under a digest of what the stage reads: the files under `spice/`,
`benches/` and `dumrx/`, the corner's header, its netlist less comment lines, and the run's settings
(`dumrx/stage_store.py`). A later run with the same digest takes the stage from there, prints the
stage's figures again and copies its clock-path run (`loaded.dat`) into its own folder, and its log
names the stored entry. The RTL is not among the inputs, because the stage simulates none of it, so a
run that differs only in its RTL shares the stage too. The block runs inside the stage (the front
end's pulses and AC figures, the slicer characterisation and the interpolators' code sweep) are kept
the same way under a digest that leaves out `aggr_mvpp`, which only the clock-path run reads, so a
run at 70 mVpp shares them with the run at 35 mVpp and simulates its own clock-path run alone. A deck
of the block runs that names `aggr_mvpp` fails the run. With `signoff sim` of the model bench at typ
on commit fa2d6cb, the bench took 8.1 CPU minutes without a stored stage and 2.1 with one, with the
same figures, and on commit 5325738 at 70 mVpp its model stage took 2.7 CPU minutes with the stored
block runs against 7.4 for the whole stage at 35 mVpp.

The transistor lane runs on the codes that the logic finds on the model at the corner. After its
model stage the lane bench builds the RTL in Icarus and brings it up on the model with the stage's
clock-path die supply, a fixed noise seed and the logic's reset settings: offset calibration, level
start, acquisition and then 128 words of tracking (`dumrx/bring_up.py`). It reads back the four
data trims, the error code (the error slicer's trim plus the level) and code_mean, the logic's mean
of code_i over its last 64 words. The I interpolator takes code_mean and the Q interpolator its
partner as the logic drives it (code_mean plus 16 plus the skew register). The bench prints these
as `logic_code`, `logic_code_q`, `logic_trim0` to `logic_trim3` and `logic_error_code`, and the
model stage's own choice beside them (`choice_code`, `choice_trim`, `choice_error_code`). That
choice puts the data sampling instant on the pulse peak, so it differs from the logic's code when
the Mueller-Muller loop locks off the peak, and by a multiple of 16 codes when the logic settles a
whole unit interval away, where the same bits land on other slicers. The model's bit
prediction (`model_bit_mismatches`) runs on the same codes as the transistors.

The lane records all four clock phases. For each data slicer (d0 on clk0, d1 on clk90, d2 on
clk180, d3 on clk270) it takes every rising clock edge whose sampling instant, the edge plus the
slicer characterisation's `data_slicer_sample_ps`, lies within the judged bits. It prints the
smallest time from those instants back to the previous crossing of the slicer's threshold by the
differential slicer input (`d0_before_ui`) and on to the next (`d0_after_ui`), and the smallest
distance of the input from the threshold at them (`d0_min_mv`). The threshold (`d0_threshold_mv`)
is the model's, its trim step times (trim - 128) less its own offset. `sampling_margin_ui` is the
smallest of those times over the four slicers, a project row of at least 0.25 UI at every corner. Unlike the eye width, which is folded on the bench's bit
grid, it sees the clock's supply displacement, the phases' spacing and the interpolator's INL.

| Lane figure, `signoff sim` on commit 3894426, 35 mVpp | slow | fast |
|---|---|---|
| Logic's code, I and Q (`logic_code`, `logic_code_q`) | 62, 14 | 4, 20 |
| Model stage's choice (`choice_code`) | 28 | 54 |
| Data trims d0 to d3, error code | 128, 128, 128, 127, 150 | 127, 128, 128, 127, 144 |
| Error code of the model stage (`choice_error_code`) | 150 | 145 |
| PRBS errors in 127 bits, model mismatches | 0, 0 | 0, 0 |
| Eye height and width | 217.0 mV, 0.975 UI | 293.7 mV, 0.988 UI |
| Smallest time before and after, d0 to d3 (UI) | 0.596, 0.328; 0.584, 0.330; 0.586, 0.349; 0.603, 0.342 | 0.336, 0.598; 0.337, 0.594; 0.344, 0.593; 0.337, 0.591 |
| Smallest slicer input at the instants, d0 to d3 (mV) | 99.6, 98.4, 98.4, 99.9 | 137.5, 135.0, 135.9, 135.4 |
| Sampling margin (`sampling_margin_ui`) | 0.328 | 0.336 |
| Bring-up in Icarus (`bring_up_cpu_s`), CPU s | 12.5 | 11.3 |
| Whole bench, CPU minutes | 7.5 | 8.8 |

The figures in this table were read about 0 V, before the margins followed each threshold, and the
nominal lane was not run again since. With the trims in the table the nominal thresholds lie
within 2.1 mV of 0 V (a 0.24 mV offset and a 1.82 mV step at slow).

At slow the logic's code lies 34 steps from the model stage's choice, so its clk0 samples two unit
intervals on and about 10 ps after the pulse peak, and every slicer's nearest crossing follows its
instants. At fast it lies 14 steps on, one unit interval less about 10 ps, and every slicer's nearest
crossing precedes its instants. With the model stage's code the d0 instants at slow had lain 0.457
and 0.450 UI from the nearest crossings (read by hand on the CI run on da17440). The eye at the
slicer input moved with the codes too, which points at the slicers' kickback on the input lines,
though no run has separated it: at fast it reads 293.7 mV against 313.4 mV in that CI run, and the model's eye
(292.7 mV, which does not depend on the code) now lies 0.3% from it against 6.6%. At slow it reads
217.0 mV against 219.7 mV.

The flow bench (`python3 -m dumrx.flow`, `make flow` by hand into `build/flow`) takes `rtl/*.sv` through
OpenROAD-flow-scripts in `$FLOW_HOME` on the asap7 platform with `flow/config.mk`, a stage at a time
(synthesis with Yosys' `read_slang`, floorplan, placement, clock tree, routing, finish), with its
work, logs, reports and results under the bench's own folder. Synthesis maps onto the slow
library, and every later step repairs at the slow and the fast corner together (`CORNERS = slow
fast`). The cells are the kit's super-low-threshold ones. The constraints are `flow/dumrx_logic.sdc`,
in ps:

| Item | Constraint |
|---|---|
| clk_div | 640 ps at the port, 10 ps setup and 5 ps hold uncertainty |
| word_clk | clk_div divided by four, on the divider register's output, whose inverse it is |
| q, qe | 260 to 360 ps after clk_div rises, the demux bench's 297 to 308 ps widened for the route |
| host port, outputs | 512 ps of the word clock period each way, from word_clk as it leaves the logic (`-reference_pin`) |
| outputs to the DACs, interpolators and status lines | no hold check, because they are taken without a clock |
| word_data, word_error into the word domain | three clk_div periods for setup and one for hold (`set_multicycle_path -start`) |
| rst_n and the word domain's reset synchroniser | at most 640 ps, no hold check |
| on-chip variation | `set_timing_derate -early 0.95`, `-late 1.05` |

After the clock tree is built, `flow/word_clock_delay.tcl` puts buffers between the divider and
the word clock's tree until the CDR's path from the handed-over word to the interpolator controls
has 30 ps of setup slack at the slow corner, and then repairs timing as the stock step would. The
RTL gives that path three clk_div periods, 1.92 ns, and after the clock tree it still missed them
by 446 to 460 ps at the slow corner on super-low-threshold cells, so the word clock must come
later than the demux clock. The crossing's hold check has one clk_div period to give, and the
flow's hold repair covers the shortest paths (word_data into rx_data). Registering the votes in the
RTL would remove the delay at the cost of a word of loop latency.

The flow's own slack mixes the two corners for a divided clock, so the bench times the routed
design again with one corner's libraries loaded at a time (`flow/corner_report.tcl`, on the final
database, SDC and SPEF). Each report names its corner, its time unit and the derates as the timer
holds them (written back with `write_sdc`), and gives the worst setup and hold slack over every
path group. The bench reads those, the detailed router's last violation count (checked against its
violation report) and the flow's cell count, area and utilisation. A missing or garbled report, a
count that disagrees with its report, or a failing flow step stops the bench with a non-zero exit.
The derate figure is the smallest of early and late, cells and nets, data and clock.

| Flow figure, `signoff sim signoff/lane.toml flow` on commit b76aa80 | Figure |
|---|---|
| Setup and hold slack at slow (`setup_slack_slow_ns`, `hold_slack_slow_ns`) | 0.117, 0.013 ns |
| Setup and hold slack at fast (`setup_slack_fast_ns`, `hold_slack_fast_ns`) | 0.265, 0.004 ns |
| Routing violations (`drc_violations`) | 0 |
| Derate (`derate_pct`) | 5% |
| Cells, without fillers (`cells`) | 7273, of them 638 registers, 640 tie cells and 920 repair buffers |
| Cell area and utilisation of the core (`cell_area_um2`, `utilisation_pct`) | 784.5 µm², 37.4% |
| Die | 50.0 by 50.0 µm |
| Word clock delay | 34 BUFx2 cells, 46.8 ps left on the crossing after the tree |
| CPU minutes and wall minutes (`cpu_minutes`, `wall_minutes`) | 30.4 and 16.8, beside a second flow run |

The detailed router takes 21.6 of those CPU minutes. Its first pass alone took 5.8 CPU minutes at
30% utilisation and left 1003 violations, against 1173 at 53%, so the lower density saved little.
`make layout-plot` draws `doc/logic_layout.png` from this run's routed GDS with KLayout's Python
module (`$PYTHON_EXE`), showing the active area and the metals M1 to M7.

The planted flow fault (`tests/faults/flow_derate.patch`) types the derate as 0.995 and 1.005. Applied
to a copy of commit b76aa80 and run there with `signoff sim signoff/lane.toml flow`, the bench read a
derate of 0.5% and the derate row missed, while every other flow row was met (0.144, 0.016, 0.268
and 0.007 ns of slack, no routing violation, 26 delay buffers, 22.7 CPU minutes).
