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
     - Not built yet. The CDR logic and the model bench come later and are listed as pending.
   * - R4
     - With the weights counting 0 to 15 in every quadrant, the step from 15 to 16 toggles both
       signs and every weight, and the interpolator glitches by up to 2 UI.
     - breaks the lane while tracking
     - Sixteen unit cells are steered between the I and Q axes, counting up in even quadrants and
       down in odd ones, and an axis changes sign only while it carries no current.
     - The code map is tested in ``tests/test_codes.py`` (one cell per step, signs change only next
       to an empty axis). The ``pi`` bench steps every code on transistors. The running crossings
       with the sign lines 30 ps early and late are not built yet and are listed as pending.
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
       the clk0 phase at the d0 slicer in the lane. The slicers' own offsets are not measured yet
       (the offset bench is pending).
   * - R8
     - The plan's figures sum to about 406 CPU minutes, and a 30-minute offset bench on shared cores
       times out.
     - breaks the CI run
     - The offset bench runs short slicer transients. Faults aim at short benches. Each command
       bench sets ``minutes`` at twice its measured time.
     - The timed CI run, with each bench's CPU minutes in the README. It takes about 290 CPU
       minutes and 70 minutes on 8 cores, above the budget, because a lane run costs about 60 CPU
       seconds per simulated nanosecond; this stands in the pending list.
