# Jitter tolerance on the model

Row 7 of the specification is judged on the bit-level model with the logic in its loop. After the
model stage, the model bench (`python3 -m dumrx.lane --stage model`) builds the RTL in Icarus and runs
it under cocotb around the model at the same corner, through the harness in `dumrx/harness.py`. The
logic brings the lane up on its own (offset calibration on an idle input, level start, CDR acquisition
and tracking), and the case then counts bits after the PRBS checker has locked.

The model carries the sent bits with 0.3 UIpp of sinusoidal jitter at 20 MHz and a frequency offset of
+200 ppm from the first word on, its noise at the slicer input, 0.5 ps rms of random clock jitter and
the die supply of the model stage's own clock-path run through the clock's supply response. That run's
die supply after the clocks have settled (about 2 to 5 ns, by the model stage's run length) repeats for
the whole case, so the supply's pattern recurs every few nanoseconds rather than being drawn afresh.

## Figures

| Figure | Meaning |
|---|---|
| `jtol_prbs_locked` | 1 when the PRBS checker locked within 400 words of tracking |
| `jtol_errors` | PRBS errors counted by the logic's checker over the judged words, or the model's wrong decisions when the checker did not lock (row `jtol`) |
| `jtol_model_errors` | the model's own count of data decisions that differ from the sent bits, over the same words |
| `jtol_bits` | bits judged, 32 a word over 31,250 words (row `jtol_bits`) |
| `jtol_lock_word` | word at which the checker had locked and the judged words begin |
| `jtol_peak_phase_error_ui` | largest distance of a data sample's instant from the peak of its bit's pulse |
| `jtol_margin_d0_ui` to `jtol_margin_d3_ui` | each data slicer's timing margin, described below |
| `jtol_margin_ui` | the smallest of the four (project row, at least 0.03 UI at every corner) |
| `dither_steps_pp` | peak-to-peak of the I code over 1024 words of a second run with no jitter and no offset |
| `jtol_cpu_min` | CPU minutes of both runs, Icarus included |

The two counts cover windows a few words apart, because the checker sees each word after the
deserialiser, so they can differ by the errors of those few words.

## Timing margin

Each data slicer's noise eye is the set of sampling phases, taken from the pulse peak, at which every
bit of the PRBS7 pattern lies at least 4.75 noise sigmas (an error rate of 1e-6) on its own side of the
slicer's threshold. The threshold follows from the trim code that the logic found and the slicer's
offset, so a residual offset shows in the eye. The margin on each side is the eye's edge less the
slicer's most extreme phase error on that side over the judged words, and the slicer's margin is the
smaller of the two. With the eye centred on the sampling point, that is the eye's half-width less the
peak phase error. The noise figure is an upper bound, because the slicer's aperture filters part of
the noise above 20 GHz, so the margin is a lower bound in that respect.

## Sweep

`make jtol-sweep` (corner `JTOL_CORNER`, slow by default) runs the model bench once for its parameters
and die supply, then runs the jitter case at SJ frequencies of 1 to 40 MHz and amplitudes of 0.15 to
0.6 UIpp, and at row 7's jitter with the loop's proportional and integral gain shifts set through the
host port. Each point judges 6,250 words. It writes the table, failures included, to
`doc/jtol_sweep.md`. The loop's latency is set by the RTL's pipeline and is not swept. A count of 65535
PRBS errors is the checker's ceiling, reached when the loop slips cycles.

## Results

Each corner was run once with `signoff sim signoff/lane.toml model --corner X --at aggr_mvpp=35 --at
chwire=1` on commit f318c0e, with other runs sharing the machine's cores. The model there carries the
afe bench's noise referred through the mid-band gain (9.9 mV rms at slow) and one static slope from the
die supply to the clock, not yet the whole-band noise and the lagged response.

| Figure | typ | slow | fast |
|---|---|---|---|
| PRBS errors, checker and model | 0 and 0 | 0 and 0 | 0 and 0 |
| Bits judged | 1,000,000 | 1,000,000 | 1,000,000 |
| Word of the checker's lock | 3319 | 3309 | 3285 |
| Peak phase error (UI) | 0.329 | 0.317 | 0.387 |
| Margin, smallest data slicer (UI) | 0.103 | **0.0045** | 0.047 |
| Code dither without jitter (steps pp) | 2 | 2 | 2 |
| CPU minutes of the jitter and dither runs | 1.22 | 1.21 | 1.14 |

The margin at slow misses the project row's 0.03 UI and stands in `signoff/pending`, with the attempts
made on it in the failure notes.

The co-simulation costs about 1.4 CPU ms a word, of which the model's own step is about 0.16 ms. The
rest is cocotb's two timer waits a word, the signal reads and writes and Icarus' events in the logic.
