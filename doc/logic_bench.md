# Logic bench

The logic bench runs the RTL in `rtl/` in Icarus with the bit-level lane model in its loop, through
cocotb. It first makes the model's parameters at the typical corner with the model stage, exactly as the
model bench does, because benches share no results. Every case then resets the logic and brings it up on
the model, so the offset calibration, the level loop and the CDR all close on the model's slicer
decisions.

You run it with

    PATH=$PWD/.venv/bin:$PATH signoff sim signoff/lane.toml logic --out build/signoff/logic

and it prints `case_NAME_passed` (1 or 0) and a progress line for each case, the case's figures, then
`cases` and `failures`. The run folder holds `cosim/` with cocotb's log (`cocotb.log`), the recorded
results (`results.json`) and the bring-up trace (`training.csv`).

## The loop

The top level `benches/logic_tb.sv` wraps `dumrx_logic` and takes one 40-bit word from the harness
(`dumrx/harness.py`) each word clock. The harness wakes twice a word, half a clk_div cycle after each
edge of the word clock.

| Instant | The harness |
|---|---|
| after the rising word clock edge | reads the interpolator controls, the trims, the error code and `cal_idle`, runs the model one word (32 data and 8 error decisions) on those codes, idle while `cal_idle` is high, and feeds the word |
| after the falling word clock edge | reads the interpolator controls again, since the sign lines change on that edge |

Every reading of the controls is decoded to a code. A case fails on a state that is neither a code's nor a
transitional one, and on a sign line that changes while its axis carries a cell before or after the change.
While the loop tracks, the code must also move by at most one step between readings.

The model samples a whole word on the codes that the logic set on the word clock edge. The bits sampled
in each clk_div cycle are put on `q` and `qe` two cycles later and captured on the following rising edge.
The demux captures each decision on the phase 180 degrees after its own, moves it to clk0 and hands it over
on clkq one to two cycles after its sampling clock, and the harness takes the longer figure so that the loop
is not credited with less latency than the hardware has.

## Cases

Every case uses slicer offsets drawn with seed 20261221 on top of the offsets that the model stage
measured. The chain's output offset (sigma 10 mV) is common to the five slicers, which share its output,
and each slicer adds its own (sigma 8 mV), which gives the 12.8 mV of the offset budget.

| Case | Stimulus | Passes when |
|---|---|---|
| bring_up | reset, then PRBS7 | the state reads 0 in reset and then passes 1 to 5 in order, with no time-out flag and no cal_timeout bit |
| offset_cal | the same run | every trim (d0 to d3 and the error slicer) lies within one step of 128 + offset / step |
| level | the same run, 256 words of tracking | error_code minus the error trim lies within 2 codes of half the pulse peak through the compression, in error trim steps |
| cal_timeout | d2's offset at 1.3 times the end of its trim range | d2's trim ends at 0 or 255, cal_timeout holds d2's bit alone, and every other trim lies within one step |
| acquisition_0, _4, _8, _12 | the CDR start code written during the bias wait | acquisition starts at that code, no time-out flag, and the PRBS checker counts no error over 1000 words (32,000 bits) after it locks |
| wrap_i | the model's phase tables rotated so that the I code settles between 63 and 0 | code_i crosses 63/0, settles within a step of 0, and code_mean stays within 2 steps of it and within a step of the 64-word circular mean |
| wrap_q | the tables rotated so that the Q code (I + 16) settles between 63 and 0 | code_q crosses 63/0 and settles within a step of 0, and code_mean follows code_i as above |
| jitter_plus_200ppm, jitter_minus_200ppm | 0.3 UIpp sinusoidal jitter at 20 MHz and +200 or -200 ppm | no PRBS error counted by the logic and no wrong decision in the model over 3125 words (100,000 bits) after the checker locks |
| dither | no jitter | code_i spans at most 2 steps over 1024 words of tracking |
| prbs_count | 25 single data bits flipped on `q`, one every 7 words, after 1000 clean words | the checker counts exactly 25 |
| latency | two runs that differ only from one word on, where every clock period carries a vote with the error bit of a late clock in one run and of an early clock in the other | the codes part at most 2 words after the first forced sample, with the late run's code the lower |

The latency case works because the two runs are the same simulation up to the forced word. Eight votes
move the loop half a step, so one of the two directions crosses a step on the first forced word's votes
whatever the loop's fraction was, and the first word in which the codes differ gives the latency from the
sample to the interpolator code.

The jitter case here is a short check of the loop. The model bench runs row 7 at every corner with 10^6
bits.

## Results

The figures below come from `signoff sim signoff/lane.toml logic` on commit fb01805, with the model's
parameters from its own model stage at typ (9.3 mV rms of noise at the slicer input, 0.5 ps rms of clock
jitter, a quiet supply). It took 5.4 CPU minutes, 4.3 of them in the model stage. 14 of the 15 cases pass.

| Case | Result |
|---|---|
| bring_up | passed, states 0 to 5 in order, tracking after 2774 words, no flag |
| offset_cal | passed, worst trim 0.81 step from its balancing code (the error slicer), offsets drawn with 12.8 mV sigma |
| level | passed, dLev 16.39 codes against 15.60 |
| cal_timeout | passed, d2 at 255 with 377 mV of offset, cal_timeout 00100, the others within 0.81 step |
| acquisition_0, _4, _8, _12 | passed, settled at 2.34, 1.90, 1.70 and 18.20, no PRBS error in 32,000 bits each |
| wrap_i | passed, code_i across 63/0, settled at 63.15, code_mean within 1.15 steps (a plain mean reads 48.0) |
| wrap_q | passed, code_q settled at 63.15 |
| jitter_plus_200ppm, jitter_minus_200ppm | passed, no error in 100,000 bits, peak phase error against the pulse peak 0.32 and 0.31 UI |
| dither | **missed**, 3 steps pp over 1024 words against 2 |
| prbs_count | passed, 25 counted for 25 flipped bits |
| latency | passed, 2 words |

The dither case stays a listed miss. In runs of the harness on the slow and fast parameters the same loop
spans 2 steps, and a lower proportional gain, which brings typ to 2 steps, loses the jitter case at slow and
fast (see Design failures, "logic: CDR dither of three steps without jitter").

Under the planted fault `tests/faults/mm_detector_sign.patch`, whose vote compares the error sample with the
wrong neighbour, a patched copy of commit b5cbd6f fails 8 cases: the four acquisition cases, both jitter
cases, prbs_count and latency. The loop then settles where the inverted detector's curve crosses zero, at
the edge of the eye, so the PRBS checker finds no stretch to lock on, and in the latency runs the late
clock moves the code up.

## Bring-up trace

![Bring-up at the typical corner](training_typ.png)

The plot is drawn from the training trace of the same run with
`python3 -m dumrx.plots --training build/signoff/logic/spec/logic/typ/cosim`. The trims settle by
successive approximation in the offset calibration, while error_code carries the error slicer's trim alone,
and the interpolator code leaves its start code 0 in acquisition.

## Using the harness in another bench

`dumrx.cosim.simulate(folder, parameters, test_module, settings)` builds the logic with the bench top
level and runs a cocotb test module, with the model parameters and the settings passed through files in
the run's own folder. In the tests, `dumrx.harness.Harness(dut, parameters, sj_uipp=..., ppm=...)` owns the
model, `await start()` resets the logic, `await bring_up()` runs to tracking, `await run(words)` runs on,
and `observers` and `alter` see or change each word's decisions. A test wrapped in `dumrx.harness.case`
returns its verdict, figures and a note, and `simulate` returns them by case.
