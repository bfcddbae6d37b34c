# dumrx

dumrx is the receive side of an optical module's retiming receiver: one 12.5 GBd NRZ lane from a
photodiode to 32-bit words, on the predictive ASAP7 FinFET models at 0.7 V ±5% and -40 to 100 °C.
A differential shunt-feedback TIA with the photodiode AC-coupled across both inputs is followed by
three modified Cherry-Hooper stages, four quarter-rate StrongARM data slicers and one error slicer,
each with an 8-bit trim DAC, two current-mode phase interpolators on quadrature 3.125 GHz clocks,
and a 4:8 demux. Every block is a hand-written SPICE subcircuit in `spice/`. A bit-level model in
`dumrx/model.py` takes its parameters from block simulations at each corner. The logic in `rtl/`
(SystemVerilog) deserialises the demux's bits into words, calibrates the slicers, tracks the error
slicer's level, recovers the clock with a Mueller-Muller loop and checks PRBS7, and a cocotb bench
closes its loops around the model.

```
            bench                  |                          IP (spice/)                          | logic
 PRBS7 -> optical channel -> PD ---+- pad -+- tia - ch_stage - ch_stage - ch_stage -+-> slicer d0..d3 -> demux --> q0..q7, qe0, qe1, clkq
 (0.9 A/W, 240 fF, bond wires)     +- pad -+                                         +-> slicer e   --/
 I, Q clocks 3.125 GHz -----------> clock: clk_rx x4 -> pi x2 -> clk_buf x2 -> clk0, clk90, clk180, clk270
 iref, supply through package ----> bias, decap
```

The datasheet, `doc/datasheet.md`, gives the pins, registers, blocks with their design choices,
bring-up and every row at every corner for a user of the lane. This page is for its developers.

## Results

The last `.ci/run`, in a clean clone of commit d314ca2 with an empty HOME (`signoff run
signoff/lane.toml -j 4`, whole, 8 cores, 23 December 2026), ended SIGNOFF OPEN, with all four planted faults caught, in 96.0 minutes and
362.1 CPU minutes (user plus sys), over the 200 that CI aims at (`signoff/pending`, ci-time). Its spec part ended open in 85.6 minutes, with 72 of 80 items passed and the other eight in `signoff/pending`; the flow bench took 86.1 CPU minutes and 50.1 minutes in it. Its figures at every corner are in `doc/corners.md` and
in the datasheet's results table, both generated from it. The table and the paragraphs below still
give the CI run on commit 83c62cf, on the front end before its stages lost their common-mode loops,
and they are not yet regenerated from the later run. Since then the psrr row at slow reads 34.1 dB
from 1 kHz against 33.1 from 10 MHz, the eye at slow 223.9 mV and 0.981 UI, and the energy at typ
0.739 pJ/bit.

Every figure below was made by one `.ci/run` in a clean clone of commit 83c62cf with an empty HOME
(`signoff run signoff/lane.toml -j 4`, whole, 8 cores, 22 December 2026). It ended SIGNOFF FAIL and
took 57.3 minutes and 195.0 CPU minutes (user plus sys). The spec part ended open, with every failed
row in `signoff/pending`, but the faults check failed, because the planted TIA fault's patch no
longer applied to the redesigned TIA. The patch was mended in commit 73018a8, whose `.ci/run` in a
fresh clone ended SIGNOFF OPEN with all four faults caught, its 78 spec items equal to this run's,
in 56.7 minutes and 195.2 CPU minutes. The run holds 183
figures, three more than the CI run on commit ab800da: the bandwidth ceilings at typ and fast
(bandwidth_hold_typ, bandwidth_hold_fast) and the derate of the new constraints bench
(constraints_derate). All figures are simulated on the schematic
netlists: no block is drawn, so nothing is extracted. The lane rows come from the whole lane on
transistors (183 bit times simulated, 32 discarded, 127 judged) with the codes that the logic's RTL
found on the model at the same corner. ngspice's devices are noiseless in transient, so 0 errors in
127 bits shows that the eye is open and proves no error rate. The model agreement rows compare that
run with the bit-level model at the same corner, and the jitter tolerance rows come from the model
with the logic's RTL in its loop. `doc/corners.md` lists every row's figure at every corner from the
same run.

| Row | Limit | typ | slow | fast | Source |
|---|---|---|---|---|---|
| PRBS7 errors (prbs_typ, prbs_corners) | 0 | 0 | 0 | 0 | lane, transistors, the logic's codes |
| Bits judged (prbs_bits) | at least 127 | 127 | 127 | 127 | lane |
| Photocurrent as written (photocurrent) | at most 100 µApp | 100 | 100 | 100 | lane stimulus file through the channel |
| Supply aggressor as written (supply_noise) | at least 35 mVpp | 35 | 35 | 35 | lane stimulus file |
| Eye height (eye_height) | at least 100 mVppd at slow | 282.4 | 222.9 | 243.1 | lane, transistors |
| Eye width (eye_width) | at least 0.55 UI at slow | 0.981 | 0.981 | 0.988 | lane, transistors |
| Energy (energy) | at most 1.8 pJ/bit at typ | 0.794 | 0.717 | 0.934 | lane, board supply current |
| Model against transistors, eye height (model_eye_height) | at most 20% | 5.7 | 7.0 | 10.0 | model and lane |
| Model against transistors, eye width (model_eye_width) | at most 20% | 1.3 | 2.5 | 1.3 | model and lane |
| Transimpedance (transimpedance) | at least 66 dBΩ at slow | 71.3 | 69.4 | 71.1 | afe bench, AC |
| Bandwidth (bandwidth) | at least 6.5 GHz at slow | 10.3 | 7.78 | 13.8 | afe bench, AC |
| Peaking (peaking) | at most 1.5 dB at slow | 0 | 0 | 0.23 | afe bench, AC |
| Supply rejection, worst of 30 seeds (psrr) | at least 30 dB at slow | 26.8 | 33.1 | 23.3 | psrr bench, AC |
| Offset after trim, worst of 20 seeds (offset) | at most 8 mV at slow | | 2.5 | | offset bench, transistor slicers |
| Seeds in the offset run (offset_samples) | at least 20 at slow | | 20 | | offset bench |
| Interpolator INL (pi_inl) | at most 0.15 UI at slow | 0.056 | 0.050 | 0.032 | pi bench, transient |
| Non-monotonic steps (pi_monotonic) | 0 at slow | | 0 | | pi bench |
| Steps per interpolator (pi_steps) | at least 64 at slow | | 64 | | pi bench |
| Jitter tolerance, errors with 0.3 UIpp at 20 MHz and 200 ppm (jtol) | 0 | 0 | 0 | 0 | model with the RTL in its loop |
| Bits in the jitter case (jtol_bits) | at least 1,000,000 | 1,000,000 | 1,000,000 | 1,000,000 | model with the RTL in its loop |
| Logic bench cases failed (logic_failures) | 0 at typ | **1 of 15** | | | logic bench, RTL around the model |
| Logic bench cases run (logic_cases) | at least 5 at typ | 15 | | | logic bench |
| Unknown outputs after reset (reset_unknown) | 0 | 0 | | | reset bench, Icarus |
| Output bits checked after reset (reset_checked) | at least 40 | 190,500 | | | reset bench |
| PRBS7 errors with the worst offset seed in the data path (prbs_mismatch, project row) | 0 at slow | | 0 of 127 | | lane with the offset bench's worst seed (9), transistors |
| Sampling margin, smallest time from a data slicer's instant to a crossing (sampling_margin_ui, project row) | at least 0.25 UI | 0.393 | 0.443 | 0.303 | lane, four clock phases |
| Longest and shortest clk0 period through the quadrant crossings (crossing_period_max, _min, project rows) | 312 to 328 ps | 314.8 to 324.6 | 314.1 to 325.3 | 315.3 to 324.2 | pi_cross bench, transient |
| The same for clk90 (crossing_q_period_max, _min, project rows) | 312 to 328 ps | 315.2 to 324.1 | 314.6 to 324.8 | 315.2 to 324.1 | pi_cross bench |
| Smallest clk0 high and low time (crossing_high, crossing_low, project rows) | at least 40% | 46.1, 51.4 | 46.7, 50.1 | 43.6, 54.6 | pi_cross bench |
| Phase after a crossing, clk0 and clk90 (crossing_phase_error, crossing_q_phase_error, project rows) | at most 0.15 UI | 0.019 | 0.019 | 0.017 | pi_cross bench |
| Runts, clkq periods not two clk0 periods (crossing_runts, crossing_clkq_phase, project rows) | 0 | 0, 0 | 0, 0 | 0, not carried | pi_cross bench |
| Smallest modulus margin of the front end's loops (modulus_margin, project row) | at least 0.77 | 0.796 | 0.797 | 0.797 | loop bench, AC |
| References after a supply ramp, DC and 2.62 µs transient (reference_startup, reference_startup_transient, project rows) | 0.99 to 1.01 | 1.000, 1.000 | 1.000, 1.000 | 1.000, 1.000 | loop bench |
| Die supply to slicer input, nominal (afe_supply_gain, project row) | at most -45 dB | -53.0 | -58.6 | -50.9 | afe bench, AC |
| Bandwidth ceiling (bandwidth_hold_typ, bandwidth_hold_fast, project rows) | at most 12 GHz at typ, 14 GHz at fast | 10.3 | | 13.8 | afe bench, AC |
| Compression at 100 µApp about the pattern mean (compression, project row) | at least -1 dB | **-1.60** | -0.78 | **-2.65** | model stage, transient |
| Error slicer level code (level_code, project row) | 26 to 230 | 143 | 150 | 142 | model stage |
| Eye width with the whole-band noise at 1e-6 (noise_eye_width, project row) | at least 0.52 UI at slow | 0.797 | 0.763 | 0.813 | model stage, bit-level model |
| clk0 displacement, 35 mVpp aggressor, 64 edges (clock_displacement, project row) | at most 0.1 UI pp | 0.058 | 0.081 | 0.072 | clock bench, transient |
| Model's clk0 displacement against its run (clock_model_error_pct, project row) | at most 20% | 10.9 | 7.8 | 8.9 | model stage |
| Noise eye margin at the jitter case's phase error (jtol_margin_ui, project row) | at least 0.03 UI | **0.004** | 0.047 | **-0.052** | model with the RTL in its loop |
| Demux bits out of order (demux_order, project row) | 0 at typ | 0 of 120 | | | demux bench |
| Board-to-die supply gain (supply_gain, supply_gain_every_corner, project rows) | at most 1.5 | 1.36 | 1.27 at 376 MHz | 1.48 | supply bench, AC |
| Per-block supply conversion, TIA and stages 1 to 3, own and with every block ahead (supply_*_own, supply_*_total, project rows) | own at most -69, -60, -58, -50 dB; total at most -69, -54, -44, -35 dB at slow | | own -69.6, **-54.2**, **-51.3**, -54.1; total -69.5, **-50.0**, **-41.6**, **-33.1** | | supply_stages bench, AC, 30 seeds |
| Smallest saturation margin, die at the board supply less 30 mV (headroom_margin, project row) | at least 0 mV at slow | | **-81.7** at 0.635 V | | headroom bench, operating point |
| Logic's setup slack at the slow and fast library corners (flow_setup_slow, flow_setup_fast) | at least 0 ns | 0.117, 0.265 | | | flow bench, routed logic, 5% derate |
| Logic's hold slack at the slow and fast library corners (flow_hold_slow, flow_hold_fast) | at least 0 ns | 0.013, 0.004 | | | flow bench |
| Routing violations (flow_drc) and derate (flow_derate) | 0, at least 5% | 0, 5% | | | flow bench, the flow's own reports |
| Derate held from the logic's constraints before layout (constraints_derate) | at least 5% | 5% | | | constraints bench, synthesised logic |

Figures in bold miss their limit and stand in `signoff/pending` with their reasons. The one failed case of the logic bench is the
loop's dither without jitter, where code_i spans 3 steps over 1024 words at typ against 2. The
wire-load and detector-sign faults and the planted derate fault (the derate typed as half a percent,
read back as 0.5% by the constraints bench) were caught in that run, and the TIA fault was not run,
as its patch failed. The supply rows are met at slow since the front end's redesign, which holds the
TIA's outputs to a replica referred to vss, balances the photodiode bias with a matched copy of its
source and widens the first two stages' input pairs (failure notes "afe: input pairs of 320, 160
and 80 fins along the chain" and "tia: the photodiode bias balance over the corners"). The modulus
margin is met since each constant-gm reference took a 3.5 kΩ resistor between Mr1's gate and drain,
Mr2 at 24 times Mr1 and 200 fF on vbn (failure note "ch_stage: the constant-gm reference's loop
margin").

The lane takes the logic's codes: I code 4, 63 and 54 at typ, slow and fast, data trims 127 to 128
and error codes 143, 151 and 141. The model stage's own choice, on the pulse peak, was 54, 47 and
41, so the logic locks 13 to 16 steps away (a unit interval is 16 steps), where the same bits land
on the neighbouring slicers. The model decides every judged bit as the transistors do in all eight
lane runs (`model_bit_mismatches` 0 of 127), and the handed-over clk0 phase lies within 0.4 ps of
the one that the model predicted (`sample_offset_ps`). With 70 mVpp of aggressor (the stretch row
prbs_noise70) the lane makes no error at any corner, with eyes of 252.5, 209.6 and 193.5 mV and
sampling margins of 0.368, 0.400 and 0.277 UI, the die supply swinging 107.9 to 127.7 mVpp. With the
wire loads of the Cherry-Hooper nets doubled (chwire = 2) at slow, the lane makes no error and the
eye is 222.9 mV and 0.981 UI.

The offset bench trims the five transistor slicers of 20 mismatch seeds with the calibration's
search. The worst residual is 2.5 mV, read on a 1 mV ramp, against untrimmed offsets of up to
46.4 mV at the data slicers, of which the front end gives up to 38.9 mV. Seed 9 is the worst seed,
and the mismatched lane carries its mismatch in the front end, the five slicers and the demux, with
the trims that the logic found on a model holding that seed's measured offsets and trim steps. It
makes no error in 127 bits, with a sampling margin of 0.444 UI about each slicer's threshold.

The model bench prints these estimates from the bit-level model. They assume 0.5 ps rms of random
clock jitter and the afe bench's slicer-input noise integrated to 100 GHz (11.1, 9.0 and 11.2 mV
rms, or 3.04, 3.06 and 3.13 µA rms at the input). That noise is an upper bound, because the slicer's
aperture filters part of what lies above 20 GHz, so the noise eye width, the sensitivity, the
bathtub (`doc/bathtub_slow.png`) and the jitter margin are pessimistic.

| Model figure | typ | slow | fast |
|---|---|---|---|
| Sensitivity at 1e-12 (`sensitivity_uapp`, stretch row at most 45 µApp) | 43.4 | **47.8** | 43.8 |
| Peak phase error in the jitter case (`jtol_peak_phase_error_ui`) | 0.425 | 0.344 | 0.474 |
| Code dither without jitter, steps pp over 1024 words (`dither_steps_pp`) | 3 | 2 | 3 |
| clk0 displacement per mV of die supply at the edge (`clock_displacement_ps_per_mv`) | -0.0675 | -0.110 | -0.0286 |
| The same, one clock period before the edge (`clock_displacement_previous_ps_per_mv`) | 0.0678 | 0.0658 | 0.0886 |

The jitter case makes no error in 1,000,000 bits at any corner, but its data samples stray by up
to 0.34 to 0.47 UI from the pulse peak. The 20 MHz jitter passes the loop nearly untracked, because
two votes a word at 1/16 of a step slew 0.008 UI a word against the jitter's 0.048, and the loop's
dither without jitter adds 2 to 3 steps. The samples therefore leave the 1e-6 noise eye at fast and
come within 0.004 UI of its edge at typ, while slow keeps 0.047 UI, and `jtol_margin_ui` stands in
`signoff/pending` with the attempts in `doc/failures.md`.

### Supply rejection by block

The per-block supply bench splits the supply rejection by block (`doc/supply_stages.md`). It sweeps
from 1 kHz to 6 GHz with the bias block on the die supply, as the psrr bench does. On the former
front end (`signoff sim` at slow on commit 852027a, 30 seeds, from 10 MHz with ideal bias currents)
the die ripple reached every tap as common mode, 0.94 V a volt at the TIA's inverter outputs and
0.88 to 0.94 V at the stage outputs, and the slicer input read -18.6 dB. The front end now holds the
TIA's outputs to a replica referred to vss, balances the photodiode bias's ripple with a matched
copy of its source, keeps the bias block's ripple off the photodiode sink, and lets the stage
outputs follow the supply at every frequency, with no common-mode loop, while a feed-forward whose
gates stand on vss takes back the tails' supply current down to DC (`signoff sim` at slow on commit
bce6a09).

| At slow, worst of 30 seeds, 1 kHz to 6 GHz | TIA output | Stage 1 | Stage 2 | Stage 3 (slicer input) |
|---|---|---|---|---|
| Common mode, V a volt | 0.06 | 1.08 | 1.06 | 1.05 |
| Own conversion, dB (budget) | -69.4 (-69) | **-56.0** (-60) | **-51.1** (-58) | -55.9 (-50) |
| Every block ahead included, dB (budget) | -69.3 (-69) | **-51.3** (-54) | **-43.7** (-44) | **-34.1** (-35) |

The first two stages' own conversion misses its share, and the slicer input meets the psrr row's
30 dB with 4.1 dB to spare but not the budget's 5. In every stage the input pair's offset turns what
the feed-forward leaves of the tails' supply current into a differential output, and the offset
amplified ahead of a stage adds to its own. A common-mode loop that held the stage outputs against
vss turned the supply into a differential current below a few MHz through its bleeds' threshold
mismatch, 20.4 dB at the slicer input from 1 kHz. The failure notes give the per-device runs and the
attempts.

### Crossed corners

The locked corners pair ss devices with high resistors and capacitors and ff devices with low ones.
`make crossed CROSSED_PSRR=1 CROSSED_MODEL=1 CROSSED_LANE=1` runs every block's deck bench and the model
bench, outside CI, at the four crossings that
the specification's ranges also allow (ss at 0.665 V and -40 °C, ff at 0.665 V and 100 °C, and each
process with the passives the other way), and the lane at the two crossings of the passives, with
the time steps of the locked corner of the same process, and writes `doc/crossed_corners.md`. On the
redesigned front end (the front end of commit e3be1f8) the main misses are below, and
`doc/crossed_corners.md` lists every one, the jitter margins and the stretch rows included:

| Crossing | What failed | Where it stands |
|---|---|---|
| ss, R -15%, C -10% | transimpedance 59.0 dBΩ against 66; the lane 0 errors in 127 bits with a 76.9 mV eye against 100 | `crossed-gain` in `signoff/pending` |
| ff, R +15%, C +10% | 8.8 dB of compression, and 65,540 errors in the model bench's jitter case; transimpedance 79.0 dBΩ (within 80) and the lane 0 errors with a sampling margin of 0.386 UI | `crossed-gain` and the pending compression row |
| ss, -40 °C | psrr 22.3 dB, 3.0 dB of compression | stretch-psrr, the pending compression row |
| ff, 0.665 V, 100 °C | supply to slicer input -43.7 dB against -45 | not a locked corner, listed in `doc/crossed_corners.md` |

Found on the former front end and mended:

| Crossing | What failed | Where it stands |
|---|---|---|
| ff, R +15%, C +10% | the demux bench found no operating point | mended with a start from the clocks' state at t = 0, 0 bits out of order at every corner |
| ss, -40 °C and ff, R and C high | the photodiode source loop's modulus margin 0.762 and 0.746 | mended (Csp doubled), then 0.849 and 0.837 |
| ss, -40 °C and ff, R and C high | one backward interpolator step | gone with a receiver pair for each interpolator |

signoff refuses a row's `at = {rscale, ...}` on a deck whose own text does not name the parameter,
so the crossings of the passives cannot be CI rows (`crossed-rows`, a `tool:` row). The supply bench
reads its gain at every corner instead of slow alone.

### Doubled wire loads

No block is drawn, so the Cherry-Hooper stage, the block most sensitive to parasitics, was also run
with its wire loads doubled. `make wire2x` reruns every bench whose netlist holds those loads at each
corner at which its rows are judged, with `chwire = 2` (21 runs and 83.0 CPU minutes on commit 92dee81,
the headroom bench on efc5b31), and writes `doc/wire_loads.md` and the scan `doc/wire_margin.png`.
No margin turns negative. In the CI run on 83c62cf, at slow with chwire = 2, the bandwidth falls
from 7.78 to 7.71 GHz and the supply rejection from 33.1 to 32.5 dB, while the eye stays at 222.9 mV
and 0.981 UI and the lane and the jitter case make no error. On the former front end (`make wire2x`
on commit 92dee81) the fast sampling margin fell from 0.309 to 0.302 UI, and the logic bench at typ
failed 4 of its 15 cases instead of 1, because the model's lock point moved by a third of a code and
the two wrap cases and the latency case then missed by a fraction of a step.

### CPU time

| Bench | Runs in CI | CPU minutes each (four runs sharing 8 cores) |
|---|---|---|
| flow | 1 | 86.1 (50.1 minutes on two threads) |
| constraints | 1, and 1 more under the planted derate fault | 0.22, and 0.29 under the fault (a synthesis and two timing runs) |
| lane | 7 (three corners, 70 mVpp at each, doubled wire load at slow) | model stage 6.5 to 8.8, or 3.0 to 4.0 at 70 mVpp with the stored block runs; the transistor lane 2.8 to 4.5 CPU s a bit, the most at fast at its 1.5 ps step |
| mismatch_lane | 1 | 15.1, with the model stage taken from the slow lane run |
| model | 4, and 1 more under the planted wire-load fault, 3 more under the detector-sign fault | the jitter case 1.8 to 1.9, with the model stage taken from the lane runs at the same corner and settings |
| offset | 1 | 34.7 (160 trial runs, against 15.2 in the CI run on commit 83c62cf on the same slicer decks) |
| logic | 1 | 2.1, with the model stage taken from the typ lane run |
| clock | 3 | 9.7 to 13.1 |
| pi_cross | 3 | 2.7 to 2.8 at typ and slow with the demux, 0.8 at fast without it |
| loops | 3 | 0.8 to 1.2 |
| supply_stages | 1 | 6.2 in a run beside one other (152 AC runs on KLU, with the bias block in the deck; 11.4 on the default solver) |
| psrr | 4 | 1.2 at slow (sum of its AC runs, on KLU) |
| headroom | 1 | under 0.1 (one operating point of 2 CPU s) |
| pi, demux, afe, supply, reset | 12 | not timed per run |

The flow, lane, model, mismatch_lane, offset, logic and clock lines come from the CI run on commit
d314ca2 (362.1 CPU minutes in all, on a machine that ran the same decks about 2.2 times slower than
on 22 December), the psrr line from the CI run on commit 2b8c8ad, the supply_stages line from
signoff sim on commit bce6a09, and the others from the CI run on commit 83c62cf, which took
195.0 CPU minutes in all, 43.1
minutes in its spec part and 13.5 in its faults part. The planted TIA fault did not run in it,
because its patch failed. With eight runs at a time, on commit da17440, each run's CPU seconds had
swelled up to 2.5 times against a machine with few runs on it. CI runs four at a time. The whole run is
over the 200 CPU minutes that let a 2-core machine finish in 100 minutes (`signoff/pending`, ci-time).

## Blocks

| Block | File | Function |
|---|---|---|
| pad | `spice/pad.sp` | 150 fF of pad and ESD |
| tia | `spice/tia.sp` | photodiode bias from a cascoded source and sink held by slow loops, a matched copy of the source into padn, AC coupling, two shunt-feedback halves of sram nmos devices on pmos loads with their own RC rail, a common-mode loop to a replica diode, and the sink's cascode gate behind a low-pass against the bias block's ripple |
| ch_stage | `spice/ch_stage.sp` | gm stage with resistive load and active inductors, shunt-feedback TI stage, tails from the stage's own constant-gm reference through a low-pass, outputs at vdd less the loads' drop with no common-mode loop, supply feed-forward into both tails with its gates on the bias line's diodes (`feed`, 12 fins into the first stage's first tail); the input pair's width (`pair`: 320, 160 and 80 fins along the chain), loads and feedback are parameters |
| slicer | `spice/slicer.sp` | StrongARM, NOR latch, 8-bit offset-binary trim through a matched trim pair; the error slicer takes `trimpair=4 trimload=1.25` |
| clk_rx | `spice/clk_rx.sp` | CML receiver of one bench clock |
| clk_rx_copy | `spice/clk_rx_copy.sp` | a second receiver of the same bench clock for the other interpolator, its tail mirrored from the first one's reference diode |
| pi | `spice/pi.sp` | sign switches for the I and Q axes and 16 unit cells steered between them |
| clk_buf | `spice/clk_buf.sp` | DC-coupled CML-to-CMOS converter: a current at each zero crossing into an inverter held at its own trip point, cross-coupled sides, drivers for two phases |
| demux | `spice/demux.sp` | two-step retiming to clk0, 4:8 and 1:2 on clk0/2 |
| bias | `spice/bias.sp` | 16 self-cascoded copies of the 20 µA reference, three of them for the clock-load dummy slicers |
| decap | `spice/decap.sp` | 94 pF damped by 3.3 Ω and 6 pF undamped |

`spice/afe.sp` (pads, TIA, three stages and their routes), `spice/clock.sp` (a pair of clock
receivers for each interpolator, both interpolators and buffers with their routes) and `spice/lane.sp` (the whole lane) are the levels
above. Design failures met on the way, with their causes and fixes, are in `doc/failures.md`. The
design review table is `doc/design_review.rst`.

The gain of each Cherry-Hooper stage is meant to follow a ratio of resistors. Its tails copy a
reference that runs in weak inversion, so the current is PTAT over the reference resistor. The chain
spreads 2.7 dB over the locked corners instead of 13.3 dB, and its tails no longer follow the supply.
The pairs run in moderate inversion, though, so their gm rises less than the current, and with the
resistors crossed against the process the spread grows to 22.5 dB (57.9 to 80.4 dBΩ in
`doc/crossed_corners.md`). The photodiode's returns are current sources referred to their own rails,
so the supply no longer enters through bias resistors, and a 25 kΩ resistor from vdd to padn
balances the ripple currents that the source and the sink still carry.

At the slow corner the first stage's first tail is short of saturation (`doc/headroom.md`), so its current
rises with the supply and with the TIA's output common mode, and the input pair's offset turns that
rise into a differential output. The first stage therefore has a PMOS from vdd into that tail whose
gate copies the stage's PMOS reference through 1 MΩ and 1 pF, so that its current stays near 73 µA
at every corner while the whole supply ripple reaches its source. The tail stacks run at half their
former current density, which halves the slope of their current against the drain voltage.

The error slicer needs a wider range than the data slicers, because its level is half the
slicer-input swing plus its own offset. Its trim pair is four times wider and its trim loads a
quarter larger, which gives at least ±480 mV at every corner against about ±250 mV for the data
slicers. Its DAC is compressed (about 10 mV a code near mid-scale and 4 mV near the ends at typ),
so the model stage picks its code from its measured thresholds.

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

## Model

`dumrx/model.py` is a bit-by-bit model of the lane at one corner. The slicer input is the sum of
the front end's linear pulse response over the bits, about their mean, passed through
L tanh(x / L), plus the die supply's ripple times the nominal supply gain and Gaussian noise. Bit k
is sampled by data slicer k mod 4 at its clock's phase from the interpolator tables, moved by the
slicer's own sampling instant, the clock displacement against the die supply and a stated random
jitter. The error slicer samples bit 0 against its level. The model runs word by word with codes,
trims and level per word, so a logic bench can drive it, and it also gives the noiseless waveform,
the eye width with its noise at 1e-6 (`noise_eye_width_ui`) and an estimate of the sensitivity at
1e-12 (`sensitivity_uapp`). The noise is the slicer-input noise over the whole band, so both
figures are bounds from the pessimistic side.

| Parameter | Block simulation in the model stage |
|---|---|
| Linear pulse response and compression limit | front end with its slicer load from the operating point at the mean photocurrent, five zero bits and one one bit of 10 µApp and of 100 µApp, L fitted by least squares over the whole response |
| Transimpedance, noise, supply gain | `benches/afe.sp`, AC and `.noise`: the differential output noise integrated from 10 MHz to 100 GHz is the slicer-input noise, and over the mid-band transimpedance (500 MHz) it is the input-referred noise |
| Interpolator tables for I and Q | `benches/pi.sp` code sweep at an 8 ps step, moved by the loaded clock-path run's clk0 phase at code 0 |
| Sampling instants, offsets and trim steps | `dumrx/slicer_char.py`, short slicer transients, the error slicer's thresholds at mid-scale and about its level |
| Clock displacement against the supply | the clock bench's deck at code 0, 14.5 periods after the 1.4 ns settle time: clk0's phase at the first eight settled edges fitted by least squares to the die supply's deviation at each edge and a clock period before it, judged on the later edges |
| Random clock jitter | stated, 0.5 ps rms |

The lane, model, logic and mismatched-lane benches each need the model stage at their corner. The
first run at a corner and settings keeps it in `build/stages` under a digest of everything the stage
reads (`dumrx/stage_store.py`), and a later run with the same digest prints the kept figures and
simulates only what follows the stage. The block runs above, all but the clock-path run, are kept
without the aggressor level in their digest, so the 70 mVpp runs share them. The benches page gives
the rules and the CPU time saved.

The sensitivity is an estimate from the model with that noise and jitter, and no error rate is
proved by a transistor run. Where intersymbol interference or jitter keep the error rate above
1e-12 at every swing up to 10 mApp, the bench prints 10000 µApp, the search's ceiling.

The clock displacement has two gains, one on the die supply's deviation at the edge and one on its
deviation a clock period earlier, at the previous edge of the same clock. In the model bench runs
on commit f772f2d the two taps left 0.14 to 0.81 ps rms on the held-back edges and came within 8.3
to 17.7% of the run's peak-to-peak there. Refitted on the same runs, a single gain missed by 35 to
68% and a gain behind a first-order lag by 24 to 45% (the failure notes give the runs). The model stage fits the gains on eight
edges and judges them on the six or seven after them, so a fit that only passes through its own
points cannot pass. It prints the model's and the run's peak-to-peak displacement on the judged
edges (`clock_model_displacement_ps_pp`, `clock_measured_displacement_ps_pp`) and the model's error
against the run (`clock_model_error_pct`, project row, at most 20% at every corner). An edge more
than 5 ps off the fit, on the fitted or the judged edges (`clock_displacement_residual_ps`,
`clock_held_residual_ps`), stops the stage, because it means that the clock path has not settled.
The lane's model comparison runs the same two taps on the transistor lane's own die supply.

## Benches

| Bench | Form | Rows |
|---|---|---|
| lane | `python3 -m dumrx.lane --stage lane`: the model stage, the logic's bring-up on the model in Icarus, then 183 bit times on transistors with the logic's codes | prbs, eye, energy, stimulus, model agreement, sampling margin |
| model | `python3 -m dumrx.lane --stage model`: block simulations at the corner, the bit-level model on them, then the logic's bring-up and the jitter case of row 7 with the logic in the model's loop | compression, level code, noise eye width, clock model agreement, jitter tolerance and its margin, sensitivity (stretch) |
| logic | `python3 -m dumrx.logic`: the model stage at typ, then fifteen cocotb cases of the logic in Icarus around the model | logic failures and cases |
| reset | `python3 -m dumrx.reset_test`: the top level in Icarus, every output and register checked for X or Z from the first word clock after reset | reset unknown outputs, checked bits |
| afe | `benches/afe.sp`, AC and noise with the slicers as load | transimpedance, bandwidth, peaking, supply gain |
| psrr | `python3 -m dumrx.psrr`: 30 mismatch seeds, AC from the front end's supply to the slicer input | psrr, psrr samples |
| supply_stages | `python3 -m dumrx.supply_stages`: the psrr bench's 30 seeds at slow, AC from the front end's supply to the TIA output and each stage output, the mismatch drawn on every block and on each block alone | each block's own and cumulative conversion against its share of the supply budget (project rows), samples |
| offset | `python3 -m dumrx.offset`: 20 mismatch seeds, the front end's idle output, then the calibration's bit search and ramps on the five transistor slicers | offset after trim, offset samples, worst seed (project row) |
| mismatch_lane | `python3 -m dumrx.mismatch_lane`: the model stage with the worst offset seed's measured offsets, the logic's bring-up on it, then the lane with that seed's mismatch in its data path | PRBS7 errors and bits with mismatch (project rows) |
| clock | `python3 -m dumrx.clock`: the clock level with the lane's clock loads, package, decap and the aggressor | clk0 displacement |
| loops | `python3 -m dumrx.loops`: each feedback loop of the front end opened at a gate, AC from 1 Hz to 100 GHz, and a supply ramp of the gain stages' references | modulus margin, reference start-up |
| pi | `benches/pi.sp`, every code in one transient, measured by `dumrx.phase` | interpolator INL, monotonicity, steps |
| pi_cross | `python3 -m dumrx.pi_cross`: both interpolators stepped across each quadrant boundary and back in the logic's sequence, demux on the phases | crossing period, high and low time, runts, phase after a crossing, clkq phase, crossings |
| demux | `benches/demux.sp`, transistor slicers at 2 mV and 175 mV on every phase, checked by `dumrx.demux_check` | demux order |
| supply | `benches/supply.sp`, AC and transient from the board aggressor to the die | board-to-die supply gain |
| slicer | `benches/slicer.sp`, decision time, trim step and range of the data and the error slicer | none, recorded |
| bias | `benches/bias.sp`, every output into a block-like load | none, recorded |

How each bench drives and measures its block, with the figures of its own runs, is given in
`doc/benches.md`.

## Logic

The logic runs its deserialiser on the demux's 1.5625 GHz clock (clkq, here clk_div) and everything
else on the word clock, clk_div divided by four (390.625 MHz). After reset it waits for the bias,
calibrates the five slicers' trims on an idle input, starts the error slicer's level, acquires the
clock and then tracks. `doc/logic.md` describes its modules, word framing, bring-up with its
time-outs and its loops, and `doc/logic_bench.md` and `doc/jtol.md` the benches that run it around
the model.

The flow bench (`python3 -m dumrx.flow`, `flow/`) takes the logic through the kit's stock
OpenROAD-flow-scripts on the asap7 platform, on super-low-threshold cells, repairs it at the slow
and fast library corners with a 5% derate, and times the routed result with one corner loaded at a
time. The CDR's path from the handed-over word to the interpolator controls is longer than the three
clk_div periods that the crossing gives it at slow, so a post-tree step puts a chain of buffers
between the word-clock divider and its tree, which moves every word-clock edge later until that
crossing meets setup. `doc/logic_layout.png` shows the routed logic.

The constraints bench (`python3 -m dumrx.constraints`) takes the flow's own settings from
`flow/config.mk`, synthesises the logic with Yosys onto the same cells, and times the netlist in
OpenSTA against `flow/dumrx_logic.sdc` at the slow and fast library corners, with ideal clocks and no
wires. It reads the derate back from the timer as the flow bench does, in well under a CPU minute,
so the planted derate fault is judged on its row (constraints_derate) instead of a second flow run.
Any timer warning other than the kit's known Liberty one (1212) fails the bench, because an SDC
object that the netlist lacks is only a warning. Its cell count and slacks are printed for
information only. Before the flow's buffering and repair the worst slack at slow is -1.77 ns, a
recovery check on the word-domain reset's unbuffered fan-out, and the word handover misses setup by
1.42 ns.

### Ports

| Port | Direction | Width | Clock | Meaning |
|---|---|---|---|---|
| clk_div | in | 1 | | 1.5625 GHz from the demux (its clkq) |
| rst_n | in | 1 | asynchronous assertion | reset, active low, released in step with each clock |
| q | in | 8 | clk_div | data bits of two clock periods, q[0] the earliest (d0 of the earlier period), q[4..7] d0..d3 of the later one |
| qe | in | 2 | clk_div | error slicer bits of bit 0, qe[0] with q[0] and qe[1] with q[4] |
| word_clk | out | 1 | | clk_div divided by four |
| rx_data | out | 32 | word_clk | received word, bit 0 the earliest |
| data_trim | out | 4 × 8 | word_clk | trim codes of slicers d0..d3, offset binary with 128 as zero threshold |
| error_code | out | 8 | word_clk | error slicer code, its own trim plus dLev, clamped at 255 |
| pi_i_si, pi_i_sq | out | 1 each | word_clk, falling edge | signs of the I and Q axes of the I-path interpolator |
| pi_i_w | out | 16 | word_clk | its unit cells, 1 for a cell steered to the Q axis |
| pi_q_si, pi_q_sq, pi_q_w | out | 1, 1, 16 | as above | the same for the Q-path interpolator |
| code_i | out | 6 | word_clk | I code now driven |
| code_mean | out | 6 | word_clk | circular mean of code_i over the last 64 words, the code handed to the lane |
| state | out | 3 | word_clk | bring-up state (see below) |
| cal_idle | out | 1 | word_clk | high while offset calibration needs an idle input |
| host_addr | in | 4 | word_clk | register address |
| host_wdata | in | 16 | word_clk | write data |
| host_write | in | 1 | word_clk | write strobe, sampled on the rising edge |
| host_rdata | out | 16 | word_clk | read data of host_addr, combinational |

### Registers

Bit 15 of the write data is reserved and ignored. Unlisted bits and addresses 14 and 15 read 0.

| Address | Bits | Access | Reset | Meaning |
|---|---|---|---|---|
| 0 | 0 | write 1 | 0 | restart bring-up |
| 0 | 1 | write 1 | 0 | restart the PRBS checker |
| 0 | 2 | read/write | 0 | freeze the CDR (phase and frequency held) |
| 0 | 3 | read/write | 0 | hold the interpolators at the start code, loop off |
| 1 | 5:0 | read/write | 0 | CDR start code |
| 2 | 5:0 | read/write | 0 | skew of the Q code, two's complement |
| 3 | 2:0 | read/write | 0 | kp_shift |
| 3 | 6:4 | read/write | 2 | ki_shift |
| 3 | 10:8 | read/write | 1 | level_shift |
| 4 | 2:0 | read/write | 3 | words_shift, 2^(4 + words_shift) words a calibration decision (6 at most) |
| 4 | 7:4 | read/write | 10 | bias_shift, 2^bias_shift words of bias wait |
| 4 | 14:8 | read/write | 16 | start level |
| 5 | 2:0 | read | 0 | state |
| 5 | 5:3 | read | 0 | time-out flags of offset calibration, level start and CDR acquisition |
| 5 | 10:6 | read | 0 | cal_timeout of slicers d0, d1, d2, d3 and the error slicer |
| 5 | 11 | read | 0 | CDR lock detect |
| 5 | 12 | read | 0 | PRBS checker locked |
| 6 | 15:0 | read | 0x8080 | trims of d1 (high byte) and d0 |
| 7 | 15:0 | read | 0x8080 | trims of d3 and d2 |
| 8 | 15:0 | read | 0x9080 | error_code and the error slicer's trim |
| 9 | 6:0 | read | 16 | level code dLev |
| 10 | 13:8, 5:0 | read | 0 | code_mean and code_i |
| 11 | 5:0 | read | 16 | Q code |
| 12 | 15:0 | read | 0 | integral path, two's complement, in 2^-14 code step a word |
| 13 | 15:0 | read | 0 | PRBS errors since lock |

## Using it

You need the `signoff` command installed on the machine, together with ngspice 45 and the ASAP7
models under `$PDK_ROOT`. `signoff` is the project's sign-off tool: it runs the benches at the
corners, holds every figure to the specification's limits and prints a verdict. Only a last line
of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending` with its reason.

| Command | What it does |
|---|---|
| `make lane` | sets up the Python environment and runs the nominal lane at the typical corner alone (about 12 CPU minutes), showing its progress and then its figures |
| `make test` | runs the unit tests and the logic's lint, then `signoff run signoff/lane.toml` whole |
| `make jtol-sweep JTOL_CORNER=slow` | runs the model bench at one corner, then sweeps the jitter's frequency and amplitude and the loop's gains on its parameters into `doc/jtol_sweep.md` |
| `make bench-clock CORNER=slow` | runs one bench at one corner, with every parameter set that its rows ask for |
| `make lint` | runs Verilator and Yosys on the logic in `rtl/` and fails on any warning |
| `make plots EYE_RUNS="typ=folder slow=folder fast=folder" BATHTUB_RUN=folder` | redraws `doc/channel.png`, the eyes from lane run folders and the bathtub from a model bench run folder at slow |
| `make corners` | runs the whole table at every locked corner and records it by corner in `doc/corners.md` (`make corners-record CORNERS_RUN=folder` records a run made elsewhere) |
| `make crossed CROSSED_PSRR=1 CROSSED_MODEL=1 CROSSED_LANE=1` | runs every block's deck bench and the model bench at the four crossed corners and the lane at the two crossings of the passives, outside CI, into `doc/crossed_corners.md` |
| `make datasheet DATASHEET_RUN=folder DATASHEET_COMMAND="..."` | writes the results table of `doc/datasheet.md` between its markers from a sign-off run: every row at every corner with its margin, status and source |
| `python3 -m dumrx.headroom --doc doc/headroom.md --run folder ...` | writes `doc/headroom.md` from headroom bench runs |
| `make wire2x` | reruns every bench that holds the Cherry-Hooper wire loads with them doubled, and the afe and model benches over chwire 1 to 3 at slow, into `doc/wire_loads.md` and `doc/wire_margin.png` (`make wire2x-record` rewrites both from existing runs) |
| `make flow` | takes the logic through the kit's OpenROAD flow into `build/flow` and prints the flow bench's figures |
| `make layout-plot KLAYOUT_PYTHON=$PYTHON_EXE` | draws `doc/logic_layout.png` from the routed layout of `make flow` |
| `python3 -m dumrx.plots --training folder` | redraws `doc/training_typ.png` from a logic bench run's `cosim` folder |

`doc/channel.png`, `doc/eye_typ.png`, `doc/eye_slow.png`, `doc/eye_fast.png`, `doc/bathtub_slow.png`
and `doc/training_typ.png` are generated by `dumrx/plots.py`. The eyes, the bathtub and the training
trace come from the lane, model and logic bench runs of the CI run on commit 9200648, whose figures
the later CI runs repeat. `doc/corners.md` is generated by `dumrx/corners.py`,
`doc/crossed_corners.md` by `dumrx/crossed.py`, `doc/headroom.md` by `dumrx/headroom.py`,
`doc/wire_loads.md` and `doc/wire_margin.png` by `dumrx/wire2x.py`, and `doc/logic_layout.png` by
`dumrx/layout_plot.py` from the flow bench's routed layout on commit b76aa80. The results
table of `doc/datasheet.md` is generated by `dumrx/datasheet.py`, and the rest of that page is written by hand.

`make test` is the test command, and `.ci/run` calls it after installing what it needs. Python
packages (numpy, scipy, numba, matplotlib, pytest, cocotb), each pinned to one version, are installed from
`requirements.txt` into `.venv` by Debian's `/usr/bin/python3`, so that every machine resolves the
same versions.

The sign-off applies each planted fault to a copy of the project and expects a row that passes
without it to fail.

| Fault | Slip | Row that must fail |
|---|---|---|
| `tests/faults/tia_feedback_resistor.patch` | one TIA feedback resistor written as 1.3 kΩ instead of 130 Ω | bandwidth at slow (afe bench) |
| `tests/faults/ch_wire_load.patch` | the wire load on the Cherry-Hooper stage's node midp written as 0.15 pF instead of 0.15 fF | noise eye width at slow (model bench) |
| `tests/faults/mm_detector_sign.patch` | the Mueller-Muller vote compares the error bit with the wrong neighbour | jitter tolerance errors (model bench, the RTL in its loop) |
| `tests/faults/flow_derate.patch` | the logic's on-chip variation derate typed as 0.995 and 1.005 instead of 0.95 and 1.05 | derate read back from the timer on the synthesised logic (constraints bench) |

In the CI run named above the two circuit faults were caught: the bandwidth at slow fell to 2.59 GHz
and the noise eye width at slow to 0 UI (the jitter case's checker then never locked, and it counted
311,987 wrong decisions in 1,000,000 bits), and the flow fault read a 0.5% derate. The detector-sign
fault fails 9 of the logic bench's 15 cases against 1 without it, but the logic bench's row already
fails on the dither case, so the fault is judged on the jitter tolerance row instead: in a patched
copy of commit c9567d0 the model bench's jitter case at typ made 65,507 errors in 1,000,000 bits
against none without it.
