# dumrx

dumrx is the receive side of an optical module's retiming receiver: one 12.5 GBd NRZ lane from a
photodiode to 32-bit words, on the predictive ASAP7 FinFET models at 0.7 V ±5% and -40 to 100 °C.
A differential shunt-feedback TIA with the photodiode AC-coupled across both inputs is followed by
three modified Cherry-Hooper stages, four quarter-rate StrongARM data slicers and one error slicer
with 8-bit trim, two current-mode phase interpolators on quadrature 3.125 GHz clocks, and a 4:8
demux. Every block is a hand-written SPICE subcircuit in `spice/`. The logic, the bit-level model
with its clock and data recovery loop, and the corner closure follow later.

```
            bench                  |                          IP (spice/)                          | logic
 PRBS7 -> optical channel -> PD ---+- pad -+- tia - ch_stage - ch_stage - ch_stage -+-> slicer d0..d3 -> demux --> q0..q7, qe0, qe1, clkq
 (0.9 A/W, 240 fF, bond wires)     +- pad -+                                         +-> slicer e   --/
 I, Q clocks 3.125 GHz -----------> clk_rx x2 -> pi x2 -> clk_buf x2 -> clk0, clk90, clk180, clk270
 iref, supply through package ----> bias, decap
```

## Results

Every figure below was made by one `.ci/run` in a clean clone of commit 069825f (`signoff run
signoff/lane.toml` whole, 8 cores, 20 December 2026). All are simulated on the schematic netlists:
no block is drawn, so nothing is extracted. The lane rows come from the whole lane on transistors
(250 bits simulated, 32 discarded, 200 judged); the model agreement rows compare that run with the
model stage's own prediction. ngspice's devices are noiseless in transient, so 0 errors in 200 bits
shows that the eye is open and proves no error rate.

| Row | Limit | typ | slow | fast | Source |
|---|---|---|---|---|---|
| PRBS7 errors (prbs_typ, prbs_corners) | 0 | 0 | 0 | 0 | lane, transistors |
| Bits judged (prbs_bits) | at least 127 | 200 | 200 | 200 | lane |
| Photocurrent as written (photocurrent) | at most 100 µApp | 100 | 100 | 100 | lane stimulus file |
| Supply aggressor as written (supply_noise) | at least 35 mVpp | 35 | 35 | 35 | lane stimulus file |
| Eye height (eye_height) | at least 100 mVppd at slow | 400.7 | 165.2 | 611.6 | lane, transistors |
| Eye width (eye_width) | at least 0.55 UI at slow | 0.906 | 0.888 | 0.900 | lane, transistors |
| Energy (energy) | at most 1.8 pJ/bit at typ | 0.817 | 0.644 | 1.060 | lane, board supply current |
| Model against transistors, eye height (model_eye_height) | at most 20% | 5.7 | 11.5 | 0.9 | model stage and lane |
| Model against transistors, eye width (model_eye_width) | at most 20% | 5.5 | 7.7 | 6.3 | model stage and lane |
| Transimpedance (transimpedance) | at least 66 dBΩ at slow | 75.2 | 67.9 | 81.2 | afe bench, AC |
| Bandwidth (bandwidth) | at least 6.5 GHz at slow | 18.5 | 7.32 | 24.5 | afe bench, AC |
| Peaking (peaking) | at most 1.5 dB at slow | 0 | 0 | 1.02 | afe bench, AC |
| Interpolator INL (pi_inl) | at most 0.15 UI at slow | 0.039 | 0.033 | 0.041 | pi bench, transient |
| Non-monotonic steps (pi_monotonic) | 0 at slow | 0 | 0 | 0 | pi bench |
| Steps per interpolator (pi_steps) | at least 64 at slow | 64 | 64 | 64 | pi bench |
| Demux bits out of order (demux_order, project row) | 0 at typ | 0 of 120 | | | demux bench |
| Board-to-die supply gain (supply_gain, project row) | at most 1.5 at slow | | 1.27 at 376 MHz | | supply bench, AC |

With 70 mVpp of aggressor (the stretch row prbs_noise70) the lane makes no error at typ and fast,
but 32 of 200 bits are wrong at slow although the slicer-input eye stays open (141.7 mV, 0.78 UI),
so the errors arise in the sampling path. With the wire loads of the Cherry-Hooper nets doubled
(chwire = 2) at slow, the lane makes no error and the eye is 165.3 mV and 0.881 UI, against 165.2 mV
and 0.888 UI with the nominal loads. The die supply dips to 0.638 V at slow with 35 mVpp and to
0.614 V with 70 mVpp. The mean slicer input over the first and the last 127 judged bits is -2.20
and -2.06 mV at typ and -1.88 and -1.71 mV at slow. The handed-over clk0 phase lies within 3 ps of
the one the model stage predicted at every corner (`sample_offset_ps`).

Supply rejection, offset after trim, jitter tolerance, the logic and its flow are not built yet.
Their rows fail and stand in `signoff/pending`, which `.ci/run` prints.

| Bench | Runs in CI | Minutes each (one core, 8 runs sharing 8 cores) |
|---|---|---|
| lane | 7 (three corners, 70 mVpp at each, doubled wire load at slow) | 22 to 33 |
| model | 4 | 9 to 13 |
| pi | 3 | 4 to 7 |
| demux | 1 | 4 |
| afe, supply | 5 | under 0.1 |

That is about 290 CPU minutes and 70 minutes of wall time, above the plan's 240 CPU minutes and
30 minutes, because one lane run takes about 60 CPU seconds for each simulated nanosecond.

## Blocks

| Block | File | Function |
|---|---|---|
| pad | `spice/pad.sp` | 150 fF of pad and ESD |
| tia | `spice/tia.sp` | photodiode bias and AC coupling, two inverter shunt-feedback halves |
| ch_stage | `spice/ch_stage.sp` | gm stage with resistive load and active inductors, shunt-feedback TI stage |
| slicer | `spice/slicer.sp` | StrongARM, NOR latch, 8-bit offset-binary trim through a matched trim pair |
| clk_rx | `spice/clk_rx.sp` | CML receiver of one bench clock |
| pi | `spice/pi.sp` | sign switches for the I and Q axes and 16 unit cells steered between them |
| clk_buf | `spice/clk_buf.sp` | AC-coupled CML-to-CMOS converter and drivers, two phases |
| demux | `spice/demux.sp` | two-step retiming to clk0, 4:8 and 1:2 on clk0/2 |
| bias | `spice/bias.sp` | 16 self-cascoded copies of the 20 µA reference, three of them for the clock-load dummy slicers |
| decap | `spice/decap.sp` | 94 pF damped by 3.3 Ω and 6 pF undamped |

`spice/afe.sp` (pads, TIA, three stages and their routes) and `spice/lane.sp` (the whole lane) are
the levels above. Design failures met on the way, with their causes and fixes, are in
`doc/failures.md`. The design review table is `doc/design_review.rst`.

## Interpolator code

The code runs from 0 to 63, one step being 5 ps (1/64 of the 320 ps clock period). The Q-path
interpolator runs a quarter period later, at code plus 16.

| Code | si | sq | Cells on Q |
|---|---|---|---|
| 0 to 15 | 1 | 1 | code |
| 16 to 31 | 0 | 1 | 32 - code |
| 32 to 47 | 0 | 0 | code - 32 |
| 48 to 63 | 1 | 0 | 64 - code |

The cells on Q are always the lowest-numbered (w0 first). A sign line changes only next to a code
at which its axis carries no current.

## Benches

| Bench | Form | Rows |
|---|---|---|
| lane | `python3 -m dumrx.lane --stage lane`: the model stage, then 250 bits on transistors | prbs, eye, energy, stimulus, model agreement |
| model | `python3 -m dumrx.lane --stage model`: front-end pulse response, interpolator code sweep, loaded clock path | jitter tolerance and sensitivity (not built yet) |
| afe | `benches/afe.sp`, AC and noise with the slicers as load | transimpedance, bandwidth, peaking |
| pi | `benches/pi.sp`, every code in one transient, measured by `dumrx.phase` | interpolator INL, monotonicity, steps |
| demux | `benches/demux.sp`, transistor slicers at 2 mV and 175 mV on every phase, checked by `dumrx.demux_check` | demux order |
| supply | `benches/supply.sp`, AC and transient from the board aggressor to the die | supply gain |
| slicer | `benches/slicer.sp`, decision time, trim step and range | none yet, recorded |
| bias | `benches/bias.sp`, every output into a block-like load | none yet, recorded |

The lane bench computes the PRBS7 photocurrent through a fourth-order Bessel-Thomson filter at
9.375 GHz and a 25 GHz photodiode pole, scaled so that the file as written spans exactly 100 µA at a
6 dB extinction ratio. The current holds the pattern mean through the operating point and ramps into
the first bit over 1 ns. A two-level aggressor of `aggr_mvpp` (35 mV) switches at random every
320 ps in series with the board supply, and the supply and its return each pass 0.5 nH and 0.1 Ω.
The first 32 bits are discarded and the next 200 are judged at the demux outputs. The eye is read on
the differential slicer input: its height is the largest, over sampling phases, of the lowest one
less the highest zero, and its width is the span of phases at which every judged bit lies on its
own side of 0 V.

Until the logic exists, the codes handed to the transistor lane are chosen by the model stage:
the interpolator code whose clk0 edge at the d0 slicer falls on the peak of the front end's pulse
response (modulo one unit interval), mid-scale trim (128) on the data slicers, and the error
slicer's level at half the pulse peak. The sampling instant is the clk0 edge, since the slicers'
own aperture offset is not measured yet.

## Using it

You need the `signoff` command installed on the machine, together with ngspice 45 and the ASAP7
models under `$PDK_ROOT`. `signoff` is the project's sign-off tool: it runs the benches at the
corners, holds every figure to the specification's limits and prints a verdict. Only a last line
of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending` with its reason.

| Command | What it does |
|---|---|
| `make lane` | sets up the Python environment and runs the lane at the typical corner, printing its figures |
| `make test` | runs the unit tests, then `signoff run signoff/lane.toml` whole |
| `make bench-pi CORNER=slow` | runs one bench at one corner |
| `make plots LANE_RUN=folder` | redraws `doc/channel.png` and, from a lane run folder, `doc/eye_typ.png` |

`doc/channel.png` and `doc/eye_typ.png` are generated by `dumrx/plots.py`; the eye comes from the
typ lane run of the CI run named above.

`make test` is the test command, and `.ci/run` calls it after installing what it needs. Python
packages (numpy, scipy, matplotlib, pytest) are installed into `.venv` from `requirements.txt`.
