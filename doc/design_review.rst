Design review
=============

The architecture was reviewed before design work by reviewers who had no part in the plan and read
only the requirements, the plan, the locked limits and the tool notes. They worked concrete cases by
hand and reported eight serious faults. The plan carries each fix below. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - Slicer d3 cannot be retimed on clk0. It samples at 240 ps and is valid from 360 ps, but clk0
       rises at 320 ps (too early) and at 640 ps (already overwritten by the next sample), so every
       fourth bit depends on its amplitude.
     - breaks the PRBS rows
     - Each decision is captured first on the phase 180 degrees after its own (d0 and e on clk180,
       d1 on clk270, d2 on clk0, d3 on clk90) and then moved to clk0 in order. Every phase drives
       the same load, with dummy slicers and dummy gates.
     - The ``demux`` bench: transistor slicers on every phase driven alternately at 2 mV and 175 mV,
       checking the order of q0 to q7 and qe0, qe1. Row ``demux_order`` at typ in CI, run once at
       slow and fast.
   * - R2
     - The package (1 nH, 0.2 ohm) and an ideal 100 pF decap resonate at 503 MHz with a Q near 16,
       so the 35 mVpp aggressor becomes 126 to 205 mVpp on the die.
     - breaks the corner PRBS and eye rows at slow
     - The bulk of the decap has a series resistance near the square root of L over C. Stacks are
       checked at the lowest die supply that the lane reports, about 0.635 V at slow.
     - The ``supply`` bench: AC from the board aggressor to the die at slow with the lane's
       current, row ``supply_gain`` (at most 1.5). The lane bench prints ``die_min_v`` and
       ``die_pp_mv`` at every corner and at 70 mVpp.
   * - R3
     - The CDR limit-cycles over plus or minus 0.24 UI with one 5 ps step per word and four words of
       latency, and reaches 0.44 UI with the jitter case.
     - breaks the jitter tolerance and PRBS rows
     - Latency at most two words, a fractional proportional path, an integral path for 300 ppm, a
       slew clamp of one step per word, and the code averaged over 64 words for the lane.
     - The logic bench measures the latency from the sample to the interpolator code (2 words at
       typ) and the code's dither without jitter (3 steps pp over 1024 words at typ against 2, a
       listed miss), and runs a short jitter case at +200 and -200 ppm. The model bench prints the
       jitter case's peak phase error and the dither at every corner, and ``make jtol-sweep`` sweeps
       the loop's proportional and integral gains with the jitter on the model.
   * - R4
     - With the weights counting 0 to 15 in every quadrant, the step from 15 to 16 toggles both
       signs and every weight, and the interpolator glitches by up to 2 UI.
     - breaks the lane while tracking
     - Sixteen unit cells are steered between the I and Q axes, counting up in even quadrants and
       down in odd ones, and an axis changes sign only while it carries no current.
     - The code map is tested in ``tests/test_codes.py`` (one cell per step, signs change only next
       to an empty axis), and the harness around the logic fails any case whose interpolator
       controls leave the code map's states. The ``pi`` bench steps every code on transistors. The
       ``pi_cross`` bench steps both interpolators up and down across 15/16, 31/32, 47/48 and 63/0
       in the sequence that ``pi_drive`` gives in Icarus, with the sign lines 30 ps early and late,
       and judges every clk0 period, its high and low times, runts, the phase after each crossing
       and the demux's clkq (rows ``crossing_*``, met at every corner).
   * - R5
     - The operating point is solved with the photocurrent at a bit level, 50 uA from the pattern
       mean, and the AC coupling leaves the baseline off for about 177 bits.
     - breaks the PRBS, eye and agreement rows
     - The photocurrent holds the pattern mean through the operating point and ramps into the first
       bit over 1 ns. The lane discards 32 bits and judges the next 200.
     - The lane bench prints ``mean_first_mv`` and ``mean_last_mv`` over the first and last 127
       judged bits, and ``bits``.
   * - R6
     - The Bessel-Thomson filter with the photodiode pole overshoots each rail by 0.50% on PRBS7, so
       the photocurrent spans 101.0 uApp. Uniform random aggressor levels span about 34.1 mVpp.
     - breaks the photocurrent and supply noise rows
     - The filtered photocurrent is scaled so that the file as written spans exactly 100 uA. The
       aggressor switches between two levels 35 mV apart.
     - ``tests/test_stimulus.py`` checks the 0.50% overshoot, the exact span and a garbled or cut
       file. The lane bench measures both figures on the files that the deck reads.
   * - R7
     - The codes miss the delay of the clock path and the slicers' own offsets, so the transistor
       sample can land outside the eye.
     - breaks the PRBS rows
     - The model bench measures the clock path from the bench clock to each slicer with every
       slicer and the demux as load, and picks the code from that table.
     - The lane bench prints ``sample_offset_ps``, the table's clk0 phase for the chosen code less
       the clk0 phase at the d0 slicer in the lane. The model stage measures each slicer's sampling
       instant after its clock edge, its offset at mid-scale and its trim step with short slicer
       transients (``dumrx/slicer_char.py``), and moves the chosen code by the data slicer's
       instant. The offset after trim with mismatch is the offset bench's, which is pending.
   * - R8
     - The plan's figures sum to about 406 CPU minutes, and a 30-minute offset bench on shared cores
       times out.
     - breaks the CI run
     - The offset bench runs short slicer transients. Faults aim at short benches. Each command
       bench sets ``minutes`` at twice its measured time.
     - The timed CI run, with each bench's CPU minutes in the README. With the logic, its reset
       test, the jitter case, the offset bench (13.6 CPU minutes in one process), the mismatched
       lane, the crossing and the loop benches it took 128.2 CPU minutes and 36.7 minutes on 8
       cores, four runs at a time (CI run on 9200648).

Review of the first lane
------------------------

The landed lane was read block by block and its benches were rerun with changed stimulus, supply
and loads at the corners. Each finding was shown by a run. A later review of the revised plan added
R14 to R18. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R9
     - On a fresh machine pip resolved newer numpy and scipy, and the optical channel, written as
       polynomials in seconds with coefficients up to 1e54, settled at 1.48 instead of 1.
     - breaks CI and the stimulus
     - The channel is simulated from its poles and zeros with time in nanoseconds. Every Python
       package is pinned, and ``.ci/run`` builds the environment with Debian's ``python3``.
     - ``tests/test_stimulus.py``: the step response settles at 1 within 1e-6 and its 50% point
       lies 37 to 45 ps late, under the pinned packages.
   * - R10
     - The photodiode bias resistors returned to vdd and vss, so supply ripple entered as a
       differential current (-6.2 dB from the die supply to the slicer input at slow). With that
       fixed, 30 mismatch samples still gave -13.5 dB, because the stages' tails followed the
       supply.
     - breaks the supply rejection row
     - Cascoded source and sink for the photodiode held by slow loops, balanced pad capacitance
       and a pad balance resistor, and gain stages with tails copied from their own constant-gm
       reference, stacked at half the current density. A supply feed-forward into the first
       stage's first tail takes back that tail's rise with the supply.
     - The ``afe`` bench prints ``supply_gain_db`` at every corner (project row
       ``afe_supply_gain``, at most -45 dB). The ``psrr`` bench runs 30 mismatch seeds at slow.
       Both rows are still missed and stand in the pending list with their best figures.
   * - R11
     - The chain gain spread 13.3 dB over corners and compressed by up to 6.1 dB at 100 uApp, so
       the error slicer's level saturated at fast.
     - breaks the CDR at fast
     - Each Cherry-Hooper stage copies a PTAT-over-R reference whose resistor matches the loads,
       so the gain is a resistor ratio. The chain now spreads 3.8 dB.
     - The ``afe`` bench at every corner. The model bench prints ``compression_db``, with the
       pulse about the pattern mean, and ``level_code`` at every corner (project rows
       ``compression`` and ``level_code``). Compression is still missed at typ and fast and stands
       in the pending list.
   * - R12
     - The AC-coupled self-biased clock buffers moved clk0 by 44.5 ps pp at slow with 35 mVpp of
       aggressor through the package.
     - eats half the eye at the specified supply noise
     - A DC-coupled clock buffer converts each interpolator output at its zero crossing into an
       inverter held at its own trip point, with the two sides cross-coupled. The clock path is one
       level, ``spice/clock.sp``, used by the lane, the clock bench and the model stage.
     - The ``clock`` bench at every corner (project row ``clock_displacement``, at most 0.1 UI pp).
       The model stage runs the same deck, shorter, and gives the model clk0's gains on the die
       supply at each edge and a clock period earlier. The lane's stretch row ``prbs_noise70``.
   * - R13
     - A whole sign-off run took about 300 CPU minutes and one lane run 22 to 36.
     - breaks the landing on a small machine
     - The optical channel is a filter in the lane deck driven by two points a transition, every
       corner runs at a 2 ps maximum step, and the lane judges 127 bits after 32 discarded.
     - The timed CI run, with each bench's CPU minutes in the README.
   * - R14
     - Eleven model stages at 10 CPU minutes each and a lane at 3.7 CPU s a bit could not fit 200
       CPU minutes.
     - breaks the landing
     - Shorter pulse runs, a 2 ps step in the model stage's pulse and slicer runs, 8 ps in its
       code sweep and 3 ps in its clock-path run at typ and slow, error-slicer thresholds at two
       codes about its level, the pi bench at 4 ps, the clock bench at 3 ps at typ and slow, and
       the lane at a 2 ps step at every corner (at fast with B-source bench clocks and 1 Gohm node
       shunts), about 2 to 3 CPU s a bit.
     - The model stage prints ``model_cpu_min`` and the lane ``lane_cpu_s_per_bit``. The timed CI
       run.
   * - R15
     - The error slicer's level did not fit the data slicers' ±240 mV DAC at the highest-gain
       corner.
     - breaks the CDR at the high-gain corner
     - The error slicer has a fourfold trim pair and loads raised by a quarter, for at least
       ±480 mV at every corner. Its level code is chosen from its own measured thresholds.
     - The ``slicer`` bench prints both DACs' step and range. Project row ``level_code`` at every
       corner.
   * - R16
     - The timing budget left out noise: 1e6 error-free bits need 4.75 sigma on each side.
     - breaks the jitter tolerance row at slow
     - The model prints its eye width with its input noise at 1e-6, and the jitter case will run
       with noise and stated jitter on.
     - Project row ``noise_eye_width`` (model bench, at least 0.52 UI at slow), with the planted
       fault ``ch_wire_load``. The model bench's jitter case runs the logic around the model with
       its noise and clock jitter on for 1,000,000 bits at every corner (rows ``jtol`` and
       ``jtol_bits``, met), and prints each data slicer's margin to the 1e-6 noise eye (project row
       ``jtol_margin_ui``, missed at slow and fast and pending).
   * - R17
     - A plain mean of a circular code fails at the wrap.
     - breaks the lane at some corners' codes
     - A circular mean of the last 64 codes.
     - The logic bench's wrap_i and wrap_q cases settle the I and Q codes across 63/0 and check
       code_mean against the circular mean, met at typ.
   * - R18
     - The crossing test's ±5 ps period bound fails a perfect interpolator.
     - a test that cannot pass
     - The period stays within 320 ps ± 8 ps, high and low times at least 40% of the period.
     - The ``pi_cross`` bench's rows ``crossing_period_max``, ``crossing_period_min``,
       ``crossing_high``, ``crossing_low``, ``crossing_runts`` and ``crossing_phase_error`` (phase
       after each crossing within 0.15 UI of the line through the settled start codes), met at
       every corner.

Review of the repaired lane
---------------------------

The repaired lane was read block by block and its benches were rerun in clean clones with changed
stimulus, seeds, supply and integration limits. A later review of the plan revised at it added R24
to R28.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R19
     - The model's slicer-input noise was the input-referred noise to 9.375 GHz times the mid-band
       transimpedance, 9.9 mV rms at slow, while the front end's output noise to 100 GHz is about
       15 mV. The noise eye width and the sensitivity were overstated.
     - the noise rows are misstated and the jitter case runs on too little noise
     - The model takes the slicer-input noise from ``.noise`` integrated to 100 GHz, and the
       input-referred noise is that figure over the mid-band transimpedance. The figure is an upper
       bound, since the slicer's aperture filters part of it.
     - The ``afe`` bench prints ``noise_mv_rms`` and the same noise to 9.375, 20, 60 and 100 GHz at
       every corner. A model test builds the parameters from an afe log and checks that the model's
       sigma is the whole-band figure. Rows ``noise_eye_width`` (0.575 UI at slow, met) and
       ``sensitivity`` (86.4 uApp at slow, stretch, missed) re-read on it.
   * - R20
     - The supply aggressor switched on a 320 ps grid, the clock period, so every clk0 edge met the
       same point of each step.
     - the clock displacement and the model's jitter are read at one phase
     - Dwell times drawn from the seed between 160 and 480 ps in every bench that carries the
       aggressor, and the clock bench measures 64 edges.
     - Stimulus tests of the dwell times and their seed. The ``clock`` bench at every corner (row
       ``clock_displacement``) prints ``die_pp_mv`` beside it.
   * - R21
     - The model's supply-to-clock coupling was one static slope fitted on six or seven edges. It
       gave 0.04 ps pp against the clock bench's 3.3 ps at typ, and its sign changed between
       corners.
     - the jitter case runs without the clock's supply jitter
     - A short linear filter from the die supply's recent history to each edge's displacement,
       fitted on the model stage's own clock-path run: one gain on the supply at the edge and one
       on the supply a clock period earlier.
     - Project row ``clock_model_error_pct`` (model bench, at most 20% at every corner), with the
       unit tests of the fit and the judgement.
   * - R22
     - The Cherry-Hooper tails leave saturation at slow, 13 mV under their saturation voltage at
       0.665 V and 24 mV at 0.635 V, and the tail current then follows its drain voltage, which the
       worst mismatch sample turns into a differential output.
     - breaks supply rejection, which stands pending
     - After the specification is built: the first stage's tail in saturation at 0.635 V and a
       wider input pair.
     - The headroom bench (project row headroom_margin, slow, die at 0.635 V) prints every signal-path
       device's vds less vdssat. On commit 03d4534 it confirms the finding: the tails' drain-side
       devices sit 5 to 25 mV under, their source-side devices 66 mV, the tail references 58 mV and
       the photodiode source 17 mV (doc/headroom.md). Three repair attempts with single devices in
       place of the self-cascodes are in the failure notes. The third reached +6.3 mV but spread the
       gain by 5.6 dB over the corners, so it was not taken and the row is pending.
   * - R23
     - The eye is folded on the bench's bit grid, so no timing fault of the clock enters the eye
       width.
     - a missing measurement
     - The lane prints each data slicer's sampling margins at its own clock edges.
     - Project row ``sampling_margin_ui`` (lane, at least 0.25 UI at every corner) on the logic's
       codes, with the unit tests of the measurement. 0.447, 0.396 and 0.309 UI at typ, slow and fast
       in the CI run on commit 9200648.
   * - R24
     - The agreement row could not judge the filter, because six or seven edges let any filter of
       four taps pass through every point.
     - a row that cannot fail
     - At most two parameters beside the phase, fitted on the first eight settled edges of a run of
       at least fourteen and judged on the later edges only.
     - A unit test in which a noisy two-tap series with a factor-2 gain error, either way, fails
       the judgement. The model bench prints ``loaded_cpu_s`` for the longer run.
   * - R25
     - An aggressor that switches at the end of every random dwell moves its power away from the
       package resonance, 9.9 dB less at 376 MHz, which would ease the supply rows unseen.
     - weakens row 1's supply noise and the 70 mVpp stretch row
     - At the end of each dwell a new level is drawn from the seed, so a level can persist over
       several dwells.
     - A stimulus test that the written aggressor's density at 376 MHz lies within 1 dB of the
       former 320 ps random levels' (0.66 dB with the lanes' seed). The lane and clock benches
       print ``die_pp_mv``.
   * - R26
     - The loop cannot meet a 0.17 UI tracking budget, because the 20 MHz jitter passes nearly
       untracked, and at slow the noise eye's half-width less the tracking error leaves about
       0.014 UI.
     - row 7 at slow rests on about 1 ps
     - A tracking budget of 0.21 UI, and a printed margin of each slicer's noise eye at the jitter
       case's phase error.
     - The model bench's ``jtol_margin_ui`` (project row, at least 0.03 UI at every corner) and
       ``jtol_peak_phase_error_ui``. It is missed and pending, with the loop gain attempts in the
       failure notes and the sweep in ``doc/jtol_sweep.md``.
   * - R27
     - The crossing test's ±8 ps bound fails a perfect interpolator when the sign line runs 30 ps
       early, because the step 15 to 16 moved w15 and flipped si on the same edge.
     - a test that cannot pass
     - A sign changes half a word clock after the cell move that empties its axis, and before a
       cell moves onto an empty axis whose sign must change.
     - The logic's ``pi_drive`` and the harness's control decoder, which fails any case on a state
       that is not a code's or a legal transition, or on a sign change while its axis carries a
       cell. The ``pi_cross`` bench places each sign change's 30 ps window on a clk0 rising
       crossing and in the middle of clk0's high time, and its run checks both placements. It
       found that an empty axis's sign change still moved the other interpolator's clk0 edge by
       8 ps at slow through the shared clock receiver, and each interpolator now has its own
       receivers (failure notes).
   * - R28
     - The loop-stability row had no figure at slow, where the output common-mode loop never
       reaches 0 dB.
     - blocks the landing of the stability row
     - Each loop prints its modulus margin, which exists with or without a crossover.
     - The loop bench prints a margin for each loop at every corner (project row modulus_margin):
       the photodiode source and sink, the TIA halves and common mode, and in each gain stage the
       constant-gm reference and the transimpedance pair (cut differentially), plus the slicers'
       trim loops. Its unit tests cover second-order loops with closed-form margins, a loop whose
       gain stays below one, and the single, shared-gate and differential cuts. The photodiode
       source loop read 0.762 and 0.746 at two cold crossed corners and was mended (Csp doubled).
       The reference loops read 0.391 to 0.398 at first and meet the row since the reference's
       redesign (failure notes). A supply ramp from 0 V shows every reference starting into its
       wanted state (project row reference_startup).

Review of the trained lane
--------------------------

The lane that takes its codes from the logic, the offset and mismatched-lane benches, the crossing
and loop benches, the second clock receiver pair and the resized references were read by a reviewer
who had no part in them, with the requirements, the plan and the built project. The reviewer ran no
simulation and read the run folders left by the benches' own runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R29
     - The model stage's results were kept in a store under ``build/`` and shared by the model, lane,
       mismatched-lane and logic benches of one corner. Benches share no results, the store outlived
       every run, and its key left out the pinned packages, ngspice and the kit's models.
     - figures reprinted from an older run
     - The store was removed, and every bench runs its own model stage. Sign-off runs four benches
       at a time, which keeps a CI run's CPU minutes lower than eight at a time.
     - The CI run's CPU minutes.
   * - R30
     - The references' start-up check is a DC sweep of the supply, in which every capacitor is open.
       Csp doubled slows the start-up, and the logic calibrates after a bias wait of
       2.62 µs.
     - a start-up slower than the bias wait would pass
     - The loop bench also ramps the supply and the reference current of the closed front end and
       its bias block from 0 V over 100 ns, with every capacitor discharged, and reads each
       reference and the idle differential output at the end of the bias wait.
     - Project rows reference_startup_transient (0.99 to 1.01) and startup_output (within 2 mV) at
       every corner. The references read 1.0026 at typ, 1.0031 at slow and 1.0017 at fast, the output
       under 0.002 mV from its operating point, and everything is within these limits after 1107 to
       1249 ns (loop bench runs at the three corners on commit 170a8be). Unit tests
       cover known ratios, both signs of the output's distance, the worst reference in either order,
       the settling time and a short, garbled or missing transient.
   * - R31
     - The offset bench's residuals are read on 1 mV steps, so several slicers share the largest
       one, and the worst seed that the mismatched lane carries depends on a tie.
     - a gating row that can fail with no design cause
     - Equal residuals go to the slicer with the larger untrimmed offset, then to the first seed.
       A moved worst seed still fails ``offset_worst_seed``, which names the seed to carry.
     - Unit tests of the tie in both orders.
   * - R32
     - The offset bench (14.5 CPU minutes in one run) and the crossing bench (2.7) would pass their
       time-outs of 30 and 6 minutes when CI's runs slow each other down 2.5 times.
     - a time-out fails their rows
     - Time-outs of 60 and 15 minutes.
     - The CI run.
   * - R33
     - The crossing rows read clk0 only, so a kick on clk90 or clk270 from a sign change would pass.
     - a clock fault on d1 and d3 unseen
     - Rows on clk90's periods, high and low times, runts and phase after a crossing, with clk0's
       limits. The sign windows are placed on clk0's crossings only.
     - ``crossing_q_*`` rows of the ``pi_cross`` bench at every corner.
   * - R34
     - The loop bench leaves out the slicers' trim common-mode loop, a Miller-compensated two-stage
       loop in each of the five slicers.
     - an unstable trim loop would pass ``modulus_margin``
     - The loop bench opens the trim loop of a data slicer (d0) and of the error slicer at Mpass's
       gate, with the clock low and with it high, and at Moa's gate with the clock low.
     - Six more margins in ``modulus_margin`` at every corner, the smallest 0.967 at fast (cut at
       Moa) against 0.77 (loop bench runs at the three corners on the netlists of commit 755855a).
       The run also shows the error slicer's loop gain at -4.1 dB at DC at slow, the known headroom
       shortfall of the pass device (failure notes). Unit tests cover the cut, the opened instance
       and its clock.
   * - R35
     - The mismatched lane's model takes the nominal trim step, while mismatched slicers step 1.6
       to 2.9 mV a code, so the logic's trims on the model need not balance the transistor slicers,
       and the lane's margins there are read about 0 V.
     - ``prbs_mismatch`` judges neither the trimmed chip nor a bounded worst case
     - Each slicer's own step from a second ramp, and margins about each threshold.
     - The mismatched lane bench prints each slicer's step (``step_slicer0_mv``) and the lane each
       data slicer's threshold (``d0_threshold_mv``), with unit tests of the secant and of the
       margin about a threshold. Seed 4 at slow in ``signoff sim`` on commit b352f59: steps 1.65 to
       1.87 mV, trims 153 to 158, 0 errors in 127 bits, 0.358 UI about thresholds near 50 mV.
   * - R36
     - The clock recovery slews about 3 MUI/s (two votes a word, 1/16 step a vote, 1/16 UI a step),
       while 200 ppm alone takes 2.5 MUI/s. The jitter sweep at slow is flat near 0.3 UIpp from 4 to
       40 MHz and row 7 holds only through the eye's width (``jtol_margin_ui`` -0.083 UI at slow).
     - row 7 without margin
     - A jitter tolerance mask and a proportional slew of at least 5 MUI/s, with the integral path
       carrying the frequency offset (architecture, step 7).
     - Open. The ``jtol_mask`` project row at slow and ``make jtol-sweep`` at three corners come
       with the loop's redesign. ``jtol_margin_ui`` stands in the pending list.
   * - R37
     - The planted derate fault reruns the whole flow, 13 of the run's 47.7 minutes.
     - CI over its aim of 30 minutes
     - Each planted fault aimed at the shortest bench that can catch it.
     - Part built. The derate fault now reruns the ``constraints`` bench, which synthesises the
       logic and reads the derate back from OpenSTA at the flow's two library corners in 0.3 CPU
       minutes (``signoff sim`` on the bench's own branch), in place of the whole flow's 21.8. The
       other faults still rerun their rows' benches, and ``ci-time`` stands in the pending list
       with the README's CPU table.
   * - R38
     - The TIA's halves are inverters without a tail, so their output common mode follows the die
       supply (0.94 V a volt at 6 GHz at slow), and every stage output, whose loads return to vdd,
       carries 0.88 to 0.94 V a volt. Each stage turns that common mode into a differential output
       through its own mismatch.
     - breaks psrr
     - A per-block supply budget (architecture, step 6), with a means that works at 6 GHz chosen on
       the per-block bench before the headroom work.
     - Means chosen and built, budget partly met. The ``supply_stages`` bench runs at slow in CI
       over the psrr bench's 30 seeds (``doc/supply_stages.md`` has the runs before and after). The
       TIA now holds its own output common mode with a loop to a replica referred to vss, on pmos
       loads behind their own RC rail, so its outputs carry 0.05 V a volt of ripple in place of
       0.94. The first stage's input pair is four times and the second's twice as wide, with the
       tails' gates behind a low-pass and a feed-forward into the second tail. Every stage output
       still carries about 1 V a volt, and the first two stages' own conversion misses its share,
       but the slicer input meets the psrr row (figures in the README's supply table).
   * - R39
     - A larger step cannot give the slew and the dither together. 5 MUI/s is 0.1 step a vote at
       two votes a word, 1/16 already dithers 3 to 4 steps, and 1/32 slipped cycles at slow and
       fast with 200 ppm.
     - breaks the dither case or the mask
     - A vote filter whose gain rises while the votes agree, and a front end whose bandwidth is held
       so that the detector keeps its slope. The dummy slicers stay dummies.
     - Open. The logic bench's dither case at every corner's model and the mask points at 4 and
       20 MHz with +200 and -200 ppm come with the loop's redesign and the front end's bandwidth
       hold.
   * - R40
     - A gain code set after offset calibration scales the offset ahead of it. With 60 mV ahead of
       the coded stage, one 1.29 dB step moves it by 9.5 mV, more than row 5's 8 mV.
     - breaks the offset row
     - Trims found at every code on an idle input and stored, or an offset loop ahead of the coded
       stage.
     - Open. The lane has no gain code yet. The offset bench at slow with seed 13 at the lowest,
       reset and highest codes and a logic bench case that moves the code come with the code.
   * - R41
     - An eye monitor cannot share the error slicer, which shares clk0 with d0. With the loop frozen,
       200 ppm leaves the noise eye in about 45 words.
     - breaks the monitor and row 7 while it runs
     - The monitor gets its own slicer, interpolator and clock buffer, with the equal-load dummy.
     - Open, comes with the eye monitor (architecture, step 9).
   * - R42
     - The first per-stage supply budget did not add up at the measured 7.8 dB a stage, and two
       headroom attempts with every device in saturation still read 20.6 and 19.05 dB, the worst
       seed at 6 GHz, where the tail node's capacitance sets the rejection.
     - the psrr budget cannot be met as written
     - Own shares of -69, -60, -58 and -50 dB, which give -35 dB at the slicer input, with the first
       stage budgeted at 6 GHz.
     - Bench built and run on both front ends. The ``supply_stages`` bench prints each tap's
       figures with the seed and the frequency of its worst case, each tap's differential at 1 kHz
       and at 6 GHz, and the signal gain between taps at both. The rows of the TIA and of the third
       stage's own share are met, the first two stages' shares and the cumulative rows after the
       TIA stand in the pending list with their figures.
   * - R43
     - Steps 8 and 9 push CI past 200 CPU minutes. At 179 measured, the second rate's rows at three
       corners and an overload lane add 37 to 51 more.
     - CI over its budget
     - The second rate at slow in CI and at every corner as a recorded make target, the mask and
       the overload case folded into the model bench, and each new bench's line in the CPU table
       before it is built.
     - Open for steps 7 to 9. The per-block supply bench's line in the README's CPU table was
       measured before it joined CI.
   * - R44
     - Supply benches swept from 10 MHz on ideal biases.
     - hides row 4's miss below a few MHz
     - Sweep from 1 kHz with the bias block; no stage common-mode loops; feed-forward gates on
       vss-referenced diodes; sink gate filtered.
     - Met: 34.1 dB at slow (commit d14a5a6).
