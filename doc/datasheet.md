# dumrx receive lane datasheet

dumrx is the receive side of an optical module's retiming receiver. It takes one 12.5 GBd NRZ lane
from a photodiode and delivers 32-bit words on a 390.625 MHz word clock. The analog lane is a
differential shunt-feedback TIA with the photodiode AC-coupled across both inputs, three modified
Cherry-Hooper gain stages, four quarter-rate StrongARM data slicers and one error slicer with an
8-bit trim DAC each, two current-mode phase interpolators that rotate quadrature 3.125 GHz clocks into
four phases in 64 steps a period, and a 4:8 demux. The logic deserialises the demux's bits into words,
calibrates the slicer offsets, tracks the error slicer's level, recovers the clock with a baud-rate
Mueller-Muller loop and checks PRBS7. The lane runs from one 0.7 V ±5% supply from -40 to 100 °C on
the predictive ASAP7 FinFET models. It is a pre-layout design: every analog block is a hand-written
SPICE subcircuit simulated on its schematic, and the logic is synthesisable SystemVerilog. A unit
interval (UI) is 80 ps.

## Block diagram

```
 photodiode, 240 fF, off chip
    | padp, padn
    v
 pad x2 --> tia --> ch_stage 1 --> ch_stage 2 --> ch_stage 3 --+--> slicer d0 on clk0   --+
                                                               +--> slicer d1 on clk90  --+
                                                               +--> slicer d2 on clk180 --+--> demux --> q0..q7, qe0, qe1, clkq
                                                               +--> slicer d3 on clk270 --+      ^
                                                               +--> slicer e  on clk0   --+      | clk0, clk90, clk180, clk270
                                                                      ^ trim codes               |
 clki_p/n --+--> clk_rx ------+                                                                  |
            |                 +--> pi, I path --> clk_buf --> clk0, clk180 ----------------------+
 clkq_p/n --|-+> clk_rx ------+                                                                  |
            | |                                                                                  |
            +-|> clk_rx_copy -+                                                                  |
              +> clk_rx_copy -+--> pi, Q path --> clk_buf --> clk90, clk270 ---------------------+
                                   ^ signs and cells
 iref -----> bias --> every block
 vdd, vss -> decap

 q0..q7, qe0, qe1, clkq --> dumrx_logic --> rx_data[31:0], word_clk
                                        --> data_trim, error_code    to the slicers
                                        --> pi_i_*, pi_q_*           to the interpolators
                                        <-> host port
```

Each phase of the four clocks drives two slicer clock inputs. clk0 clocks data slicer d0 and the
error slicer, and three dummy slicers on the data lines load clk90, clk180 and clk270 in the same
way, so that every phase sees the same load and the same kickback.

## Pins

### Lane

The analog lane is the subcircuit `lane` in `spice/lane.sp`. Its control inputs are static CMOS
levels between vss and vdd, driven by the logic on its word clock.

| Pin | Direction | Domain | Meaning |
|---|---|---|---|
| padp | analog in | signal | photodiode cathode, fed by the on-die bias source |
| padn | analog in | signal | photodiode anode, drained by the on-die bias sink |
| clki_p, clki_n | in | 3.125 GHz CML | I bench clock, differential |
| clkq_p, clkq_n | in | 3.125 GHz CML | Q bench clock, a quarter period after I |
| iref | in | DC | 20 µA reference current into the bias block, from vdd |
| rstb | in | clk0 | demux reset, active low, acts on clk0 edges |
| pii_si, pii_sq | in | word_clk | signs of the I and Q axes of the I-path interpolator |
| pii_w0 to pii_w15 | in | word_clk | unit cells of the I-path interpolator, high for a cell steered to the Q axis |
| piq_si, piq_sq, piq_w0 to piq_w15 | in | word_clk | the same for the Q-path interpolator |
| trim0_0 to trim0_7 | in | word_clk | trim code of data slicer d0, offset binary, bit 0 the LSB, 128 for the nominal threshold |
| trim1_*, trim2_*, trim3_* | in | word_clk | trim codes of data slicers d1, d2 and d3 |
| trime_0 to trime_7 | in | word_clk | error slicer code, its own trim plus the level dLev |
| q0 to q7 | out | clkq | data bits of two clock periods, q0 to q3 the earlier period's d0 to d3, q4 to q7 the later one's |
| qe0, qe1 | out | clkq | error slicer bits of bit 0, qe0 with q0 and qe1 with q4 |
| clkq | out | | clk0 divided by two, 1.5625 GHz, the logic's clk_div |
| vdd, vss | supply | | die supply and return, 0.7 V ±5% |

A set trim bit raises the slicer's threshold, so a higher code needs a more positive input to
decide a one.

### Logic

The logic's top level is `dumrx_logic` in `rtl/dumrx_logic.sv`.

| Port | Direction | Width | Domain | Meaning |
|---|---|---|---|---|
| clk_div | in | 1 | | 1.5625 GHz from the demux's clkq |
| rst_n | in | 1 | asynchronous assertion | reset, active low, released after two edges of each clock |
| q | in | 8 | clk_div | the demux's q0 to q7, q[0] the earliest bit |
| qe | in | 2 | clk_div | the demux's qe0 and qe1 |
| word_clk | out | 1 | | clk_div divided by four, 390.625 MHz |
| rx_data | out | 32 | word_clk | received word, bit 0 the earliest |
| data_trim | out | 4 × 8 | word_clk | trim codes of d0 to d3 |
| error_code | out | 8 | word_clk | error slicer code, trim plus dLev, clamped at 255 |
| pi_i_si, pi_i_sq, pi_i_w | out | 1, 1, 16 | word_clk, both edges | controls of the I-path interpolator |
| pi_q_si, pi_q_sq, pi_q_w | out | 1, 1, 16 | word_clk, both edges | controls of the Q-path interpolator |
| code_i | out | 6 | word_clk | I code now driven |
| code_mean | out | 6 | word_clk | circular mean of code_i over the last 64 words |
| state | out | 3 | word_clk | bring-up state |
| cal_idle | out | 1 | word_clk | high while the offset calibration needs an idle input |
| host_addr | in | 4 | word_clk | register address |
| host_wdata | in | 16 | word_clk | write data |
| host_write | in | 1 | word_clk | write strobe, sampled on the rising edge |
| host_rdata | out | 16 | word_clk | read data of host_addr, combinational |

You connect q to q0..q7, qe to qe0 and qe1, and clk_div to clkq. data_trim[k] drives trimk_0 to
trimk_7, error_code drives trime_0 to trime_7, and the pi_i and pi_q lines drive the pii and piq
pins bit for bit. The sign lines change on the falling edge of word_clk and the cell lines on its
rising edge.

## Registers

Every register is 16 bits wide. Bit 15 of the write data is reserved and ignored by every register,
and unlisted bits and addresses 14 and 15 read 0. A write takes effect on the rising edge of word_clk
that samples host_write.

| Address | Name | Field | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|---|
| 0 | CONTROL | restart | 0 | 0 | write 1 | restart bring-up from state 0 and clear the time-out flags |
| 0 | CONTROL | prbs_restart | 1 | 0 | write 1 | restart the PRBS checker |
| 0 | CONTROL | cdr_freeze | 2 | 0 | read/write | hold the CDR's phase and frequency |
| 0 | CONTROL | code_hold | 3 | 0 | read/write | hold the interpolators at the start code with the loop off |
| 1 | CDR_START | start_code | 5:0 | 0 | read/write | code at which acquisition starts |
| 2 | SKEW | skew | 5:0 | 0 | read/write | Q code less I code less 16, two's complement |
| 3 | GAINS | kp_shift | 2:0 | 0 | read/write | proportional gain, 2^-(4 + kp_shift) code step a vote |
| 3 | GAINS | ki_shift | 6:4 | 2 | read/write | integral gain, 2^-(10 + ki_shift) code step a word a vote, 7 turns it off |
| 3 | GAINS | level_shift | 10:8 | 1 | read/write | level gain, 2^-(3 + level_shift) code a vote |
| 4 | SETUP | words_shift | 2:0 | 3 | read/write | 2^(4 + words_shift) words a calibration decision, 6 at most |
| 4 | SETUP | bias_shift | 7:4 | 10 | read/write | 2^bias_shift words of bias wait |
| 4 | SETUP | start_level | 14:8 | 16 | read/write | dLev at the start of the level step |
| 5 | STATUS | state | 2:0 | 0 | read | bring-up state |
| 5 | STATUS | timeouts | 5:3 | 0 | read | time-out flags of offset calibration (bit 3), level start (bit 4) and acquisition (bit 5) |
| 5 | STATUS | cal_timeout | 10:6 | 0 | read | slicer at a rail after calibration, d0 to d3 in bits 6 to 9, the error slicer in bit 10 |
| 5 | STATUS | cdr_locked | 11 | 0 | read | CDR lock detect |
| 5 | STATUS | prbs_locked | 12 | 0 | read | PRBS checker locked |
| 6 | TRIM_D01 | trims | 15:0 | 0x8080 | read | d1 trim (high byte) and d0 trim |
| 7 | TRIM_D23 | trims | 15:0 | 0x8080 | read | d3 trim and d2 trim |
| 8 | TRIM_ERROR | error | 15:0 | 0x9080 | read | error_code (high byte) and the error slicer's trim |
| 9 | LEVEL | level_code | 6:0 | 16 | read | dLev |
| 10 | CODES | code_i, code_mean | 5:0, 13:8 | 0 | read | I code and its 64-word circular mean |
| 11 | CODE_Q | code_q | 5:0 | 16 | read | Q code |
| 12 | FREQUENCY | frequency | 15:0 | 0 | read | integral path, two's complement, in 2^-14 code step a word |
| 13 | PRBS_ERRORS | prbs_errors | 15:0 | 0 | read | PRBS errors since lock, saturating at 65535 |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 0.7 V ±5% at the board, through the package |
| Temperature | -40 to 100 °C |
| Line rate | 12.5 Gb/s NRZ, PRBS7 in every bench |
| Bench clocks | quadrature 3.125 GHz, 400 mVppd at a 0.45 V common mode, 25 ps edges, behind 50 Ω per side |
| Reference current | 20 µA into iref |
| Input idle | dark or unmodulated light while cal_idle is high |

Each row is judged at one or more of the three locked corners below. Resistors and capacitors are
ideal elements scaled by rscale and cscale, and the wire loads of the Cherry-Hooper nets also by
chwire (1 unless a row sets it).

| Corner | Process | Supply | Temperature | rscale | cscale |
|---|---|---|---|---|---|
| typ | tt | 0.700 V | 25 °C | 1.00 | 1.00 |
| slow | ss | 0.665 V | 100 °C | 1.15 | 1.10 |
| fast | ff | 0.735 V | -40 °C | 0.85 | 0.90 |

The benches drive the lane as follows (`dumrx/stimulus.py`, `dumrx/lane.py`, `benches/package.sp`).

| Test condition | Value |
|---|---|
| Photocurrent | 100 µApp at the photodiode about the mean of a 6 dB extinction ratio (about 34 to 134 µA), holding the pattern's mean through the operating point and ramping into the first bit over 1 ns |
| Optical channel | fourth-order Bessel-Thomson filter at 9.375 GHz and a 25 GHz photodiode pole |
| Photodiode | 240 fF, each terminal through 0.2 nH and 0.1 Ω to its pad |
| Package | 0.5 nH and 0.1 Ω in the supply and in the return |
| Supply aggressor | two levels 35 mV apart in series with the board supply, dwells of 160 to 480 ps drawn from a fixed seed, 20 ps edges (70 mVpp on the stretch row) |
| Lane run | 32 bits discarded, 127 judged at the demux outputs, 24 more to flush the path, 183 in all |
| Wire loads | 0.15 fF on every local net, 1 fF on every route between blocks and every clock route |
| Mismatch | threshold shift of 12 mV over the root of the fin count, one seed a sample, in the psrr, offset and mismatched lane benches |

## Blocks

The main design choices are listed below with their reasons and where they stand. The figures come
from the CI run in a fresh clone of commit f324828 unless another run is named. Those of the front
end come from benches run by hand with signoff sim on commits d14a5a6 to bce6a09, one bench at one
corner a run; commit 4b96d69 put 30 pF in the sink balance after the lane and model runs on d14a5a6.

| Choice | Reason | As built |
|---|---|---|
| Differential shunt-feedback TIA, one weak-inversion nmos_sram device a half on a PMOS current-source load | the photodiode drives both halves, which see the supply alike, one gain device a half keeps the input resistance low enough to damp the bond wires, and the sram device has nearly four times the transconductance per ampere of an slvt one at the 0.40 V common mode | 69.4 dBΩ, 7.78 GHz and 3.06 µA rms of input noise at slow for the front end (5.14 µA rms before) |
| TIA output common mode held by a loop to an sram replica diode | the inverter halves' output common mode followed the die supply, 0.94 V a volt at 6 GHz, which every stage turned into a differential output through its mismatch | 0.048 V a volt, and the TIA's own conversion -69.6 dB at slow against -69 dB, with a loop modulus margin of 0.797 at every corner |
| TIA loads on a separate rail, 6 Ω from vdd and 33 pF | each load turns its threshold offset and the ripple across it into a differential current, about -60 dB a mV of load offset at 6 GHz with the loads on vdd | the loads keep 108 mV over their vdssat at 0.635 V |
| Photodiode AC-coupled across both inputs, current-source returns | no resistor carries the supply into a pad, and the TIA inputs sit at the halves' operating point | photodiode reverse bias 0.116 V at slow |
| A matched copy of the photodiode source into padn | a resistor from vdd to padn balanced the source's ripple at one corner only | nominal supply gain -58.7, -53.0 and -50.7 dB at slow, typ and fast against -45 dB with ideal bias currents on a quiet supply (-38.3, -39.5 and -38.1 before); with the lane's bias block on the die supply the TIA's bias current follows the supply, see Photodiode bias and pads |
| The photodiode sink's cascode gate behind a 1 MΩ, 2 pF low-pass | the bias block's output current follows the die supply, and its ripple on the TIA's bias line moved the sink's current in padn alone | with the lane's bias block on the die supply and no mismatch, -58.0 dB at slow from 10 MHz to 6 GHz against -40.0 dB without the filter (the psrr bench's deck without mismatch, by hand with ngspice on commits bce6a09 and e0ff852) |
| Gain stages tuned for flat group delay | group-delay ripple turns into data-dependent jitter (budget 8 ps to 6.25 GHz) | peaking 0, 0 and 0.23 dB at slow, typ and fast, group delay not measured |
| Active peaking only, two-fin followers | required by the specification, and small followers keep the gain spread down | no inductor in the lane's netlists |
| Linear chain | the Mueller-Muller detector and the error slicer read amplitude | compression 0.78 dB at slow, 1.60 dB at typ and 2.65 dB at fast against 1 dB, pending at typ and fast |
| Input pairs of 320, 160 and 80 fins along the chain | a wide weak-inversion pair converts less of its tail's ripple but has a smaller input range, and the swing grows along the chain | the stages' own conversion -54.2, -51.3 and -54.1 dB at slow against -60, -58 and -50 dB |
| Band-limit capacitor across the slicer inputs | a wider chain passes noise that no bit needs and narrows the clock recovery's pulse, so the bandwidth is held at most 12 GHz at typ and 14 GHz at fast | 10.3 and 13.8 GHz at typ and fast (17.0 and 23.0 before), 7.78 GHz at slow |
| Gain from a ratio of resistors | tails from a weak-inversion constant-gm reference make gm follow 1/R | 1.9 dB spread over the locked corners, 19.7 dB over the crossed ones (make crossed on commit f9e0a4d), pending |
| Constant-gm reference with Rb of about 1/gm of Mr1, Mr2 at 24 times Mr1 and 200 fF on vbn | the reference's positive-feedback loop had a modulus margin of 0.408 | modulus margin 0.957, 0.949 and 0.941 at slow, typ and fast (0.391 to 0.398 before) |
| Offset trimmed at each slicer, no analog offset loop | one trim a slicer removes the front end's offset and the slicer's own together | worst residual 2.5 mV at slow against 8 mV |
| Wider trim pair and loads on the error slicer | its code carries dLev as well as its offset | at least ±480 mV of range |
| Interpolator cells moved one a step, signs changed on an empty axis | no glitch at the quadrant boundaries | clk0 periods 314.1 to 325.3 ps across every crossing |
| A receiver pair for each interpolator | a sign change moved the other interpolator's clock by up to 8 ps at slow | no backward step in the pi bench at slow |
| DC-coupled clock buffers | the clock's phase must not follow the supply | clk0 displacement 0.081 UI pp at slow against 0.1 UI |
| Two-step demux | d3's decision cannot be retimed to clk0 directly | 0 bits out of order in 120 at typ |
| Supply feed-forward into the first tail, tails at half density, its gates on the bias line's diodes | the first tail's current followed the supply, which the input pair's offset turns into signal, and gates that copied the stage's PMOS reference followed the supply below 150 kHz | supply rejection 34.1 dB at slow from 1 kHz against 30 dB (33.3 dB with doubled wire loads), 22.4 and 14.8 dB at typ and fast (psrr bench, signoff sim on commits bce6a09 and 4b96d69) |
| Tail gates behind a 0.7 MHz low-pass, a supply feed-forward into each second tail | the tail reference's PMOS copy passes the ripple to the tail gates, and each second tail's node follows the supply with the stage's mid common mode | see the per-block figures under Cherry-Hooper stages |
| No output common-mode loop in the gain stages | a loop that held the outputs against vss made its bleeds take the supply over the loads below a few MHz, and their threshold mismatch turned it into a differential current: 20.4 dB at slow from 1 kHz | outputs follow the supply at every frequency and sit at vdd less the loads' drop |
| Damped decap | an ideal decap resonates with the package at a Q near 16 | board-to-die gain 1.27 to 1.48 against 1.5 |

### Photodiode bias and pads

The photodiode floats between padp and padn, and each pad carries 150 fF of pad and ESD. A cascoded
PMOS source feeds padp and a cascoded NMOS sink drains padn, which sits near 0.25 V. The source is a
192-fin rvt device in weak inversion under a 384-fin slvt cascode. Its gate follows padp through a
divider of 20 MΩ and 140 MΩ and is held to vdd by 25 pF above a few hundred hertz, so the source
carries the mean photocurrent and stays a current source in the signal band. The divider makes the
stack take 1.14 times the lower device's gate drive, about 0.30 V at slow and 0.37 V at fast, and
the rvt device reaches that drive at a low vdssat, so the stack follows the pads' levels over the
corners. The photodiode keeps a reverse bias of 0.116 V at slow and 0.112 V at typ and fast. The
sink's gate follows padn through 20 MΩ and is held to vss by 4 pF, and its cascode takes its gate
from the TIA's bias line through 1 MΩ and 2 pF, a low-pass near 80 kHz, because the bias block's
output current follows the die supply and its ripple on the bias line would move the sink's current
in padn alone. The source's cascode gate comes from a PMOS diode fed by a cascoded copy
of that line and is held to vdd by 10 pF, so that it keeps about -50 dB of the ripple at 10 MHz.

The source passes 4 to 5 µA of ripple current a volt of die ripple into padp through its cascode. A
matched copy of the source on the same gates feeds the same current into padn, so the pads carry it
in common mode at every corner, and the sink carries twice the mean photocurrent. The supply
rejection is judged with the photodiode at its mean photocurrent. With the photodiode dark, or at
10 µA of mean photocurrent, it misses the 30 dB row at slow: without mismatch the die supply reaches
the slicer input at -9.0 and -14.5 dB, worst at 6 GHz, against -55.0 dB at the mean photocurrent
(the psrr bench's deck without mismatch, run by hand with ngspice on commit bce6a09). A 1.2 kΩ resistor
in the copy's drain takes the photodiode's reverse bias off the copy's cascode, so that both
cascodes see the same vds. A 600 fF capacitor across that resistor shorts it above a few hundred
megahertz, where it would turn the cascode's capacitive current into a real one. The sink's output
conductance of 20 to 40 µS turns the pads' common-mode ripple into a current in padn alone, so 29 kΩ
in series with 30 pF puts about 30 µS on padp above about 200 kHz, low enough for the ripple that the
bias block passes into the pads' common mode. An off copy of the sink's
cascode gives padp that cascode's capacitance.

The nominal gain from the die supply to the slicer input with ideal bias currents on a quiet supply
is -58.7, -53.0 and -50.7 dB at slow, typ and fast against the -45 dB row (afe bench, signoff sim on
commit d14a5a6). With the lane's bias block on the die supply the TIA's bias current follows the
supply. The sink cascode's gate filter and the sink balance's 30 pF keep that ripple off the
differential: the gain then reads -58.0, -52.8 and -50.5 dB from 10 MHz to 6 GHz and -55.0, -50.8
and -45.5 dB from 1 kHz (the psrr bench's deck without mismatch, by hand with ngspice on commit
bce6a09). The first bias used
2.2 kΩ resistors, and the die supply then reached the slicer input at about -6 dB at slow. A 25 kΩ
resistor from vdd to padn later balanced the source's ripple, but at the slow corner only (Design
failures, "tia: the photodiode bias balance over the corners").

The photodiode is AC-coupled into the TIA through 5 pF on each side, so the TIA inputs sit at the
halves' operating point whatever the photodiode's bias. A 100 kΩ resistor across the pads damps the
slow loops against the coupling capacitors.

### TIA

Each half of the differential TIA is a 1400-fin nmos_sram device on a 6000-fin PMOS current-source
load, with a 130 Ω feedback resistor from its output to its gate. At 1.1 µA a fin and a 0.40 V
common mode the sram device runs in weak inversion, where it has nearly four times the
transconductance per ampere of an slvt device (29 mS at slow). Each half draws 1.6 mA at every
corner. One gain device a half keeps the input resistance low, which damps the bond-wire resonance,
and the wide load keeps its threshold offset small. The input-referred noise is 3.04, 3.01 and
3.09 µA rms at slow, typ and fast (model bench's afe stage, signoff sim on commit d14a5a6), against
5.14 µA rms at slow before the redesign, and the model estimates a sensitivity of 47.8, 43.0 and
43.2 µApp against
the 45 µApp stretch row (86.4, 65.1 and 58.8 µApp before).

A loop holds the output common mode. Two 5 kΩ resistors sense the mean of the outputs, and a pair of
50-fin devices on a 200 µA tail compares it with the gate voltage of an sram replica diode at the
halves' current density and drives the loads' common gate. The output common mode is therefore the
replica's gate voltage, 0.40 to 0.42 V over the corners. A 10 pF capacitor holds the replica's node
to vss above about 3 MHz, because the PMOS copy that feeds it carries the supply ripple. A 4 pF
capacitor holds the loads' gate to their rail where the loop runs out of gain, so that the loads
stay current sources against their supply.

The loads run from a separate rail, 6 Ω from vdd with 33 pF to vss, which takes the ripple off them
above about 600 MHz. Each load turns its threshold offset and the ripple across it into a
differential current, which the TIA's output impedance, three times higher at 6 GHz than at low
frequency, would turn into about -60 dB a mV of offset with the loads on vdd. The rail drops 22 mV
and leaves the loads 108 mV over their vdssat at a 0.635 V die.

In the per-block supply bench at slow from 1 kHz with the bias block on the die supply (signoff sim
on commit bce6a09, 30 seeds) the TIA's outputs carry 0.06 V of common mode a volt of die ripple, and
the TIA's own conversion is -69.4 dB (seed 6, 6 GHz) against its -69 dB budget. The common-mode loop
has a modulus margin of 0.797 at every corner, the smallest in the loops bench (signoff sim on commit
4b96d69).

The halves were first cores of three inverters, which rang with the bond wires at about 16 GHz, and
then single inverters of 120 NMOS and 720 PMOS fins, whose output common mode followed the die
supply at 0.94 V a volt (Design failures, "psrr: where the 18.6 dB comes from"). Loads on vdd and on
a smaller rail are recorded in Design failures, "tia: common-mode control with pmos current-source
loads".

### Cherry-Hooper stages

Each of the three stages is a gm stage (input pair into 600 Ω loads with active inductors) followed
by a shunt-feedback transimpedance stage (120-fin pair). The input pairs narrow along the chain, and
the transimpedance stage's loads and feedback resistors set each stage's gain.

| Stage | Input pair | Transimpedance load | Feedback | Gain at 1 kHz |
|---|---|---|---|---|
| 1 | 320 fins | 300 Ω | 1.1 kΩ | 8.6 dB |
| 2 | 160 fins | 300 Ω | 1.4 kΩ | 7.4 dB |
| 3 | 80 fins | 420 Ω | 1.8 kΩ | 7.4 dB |

The gains are those of the per-block supply bench at slow without mismatch (signoff sim on commit
bce6a09). A wide pair runs in weak inversion, where its smaller offset and higher tail node convert
less of the tail's ripple into a differential output. Its input range scales with the thermal
voltage, though, and the swing grows stage by stage, so the third stage's 80-fin pair keeps the
largest pulse within 1 dB of linear at slow. With 320 fins in every stage the chain compressed by
3.13 dB at typ and 4.42 dB at fast (Design failures, "afe: the redesigned front end, every input
pair four times wide").

The stages are tuned for flat group delay rather than the widest bandwidth. All peaking is active,
from two-fin source followers whose gates hang from vdd through 10 kΩ. They are kept small because
their current follows the drop on the load exponentially, and wider copies cost 1 to 3 dB of gain at
slow. The front end shows no peaking at slow and typ and 0.21 dB at fast (afe bench, signoff sim on
commit 4b96d69). No bench measures the group delay itself.

A 13 fF capacitor across the slicer inputs holds the bandwidth at 7.77, 10.31 and 13.79 GHz at slow,
typ and fast, over the 6.5 GHz row and under the ceilings of 12 GHz at typ and 14 GHz at fast
(bandwidth_hold_typ and bandwidth_hold_fast). A wider chain passes noise that no bit needs and
narrows the clock recovery's pulse. The slicer input carries 8.91 mV rms of noise at slow, 3.27 mV
rms of it above 20 GHz. Without the capacitor the chain reached 14.93 GHz at fast (Design failures,
"afe: input pairs of 320, 160 and 80 fins along the chain"). The lane made no error in 127 bits at
any corner, with eyes of 223.9, 287.5 and 250.6 mVppd and sampling margins of 0.444, 0.393 and
0.301 UI at slow, typ and fast (lane bench, signoff sim on commit d14a5a6). The model's noise eye is
0.763 UI wide at slow, and the jitter case keeps a timing margin of 0.045 UI at slow but -0.012 UI at
typ and -0.037 UI at fast against 0.03 UI (model bench of the CI run on commit 2b8c8ad).

The gain is meant to follow a ratio of resistors. The tails copy a constant-gm reference whose two
devices Mr1 and Mr2 run in weak inversion, so its current is PTAT over Rs and Rb in series (9.6 kΩ)
and every gm that copies it follows that resistance. Mr2, 24 times as wide as Mr1, takes its gate
from Mr1's drain, which sits under Mr1's gate by the drop on Rb (3.5 kΩ, about 1/gm of Mr1). A
change of the loop current then hardly moves Mr2's gate, so the loop gain is near zero instead of
0.35 of positive feedback. A 200 fF capacitor on that gate (vbn) shunts the return through Mr2's
gate-source capacitance near 100 GHz. A cascode and matching resistors hold Mr2's drain 0.13 to
0.21 V above its source, because the 20 nm devices' DIBL otherwise bends the current away from PTAT,
and a start-up device pulls the reference out of its zero-current state. Rs is 6.1 kΩ, which keeps
the former reference's current within 0.06% at every corner. The reference's loop has a modulus
margin of 0.957, 0.949 and 0.941 at slow, typ and fast (loops bench, signoff sim on commit e3be1f8).
The former reference, with Mr1 a diode and Mr2 eight times as wide, had 0.391 in the former front
end and 0.408 at slow in this one (Design failures, "ch_stage: the constant-gm reference's loop
margin").

With this reference the transimpedance spreads 1.9 dB over the locked corners (69.41, 71.27 and
71.12 dBΩ at slow, typ and fast). The later pairs run in moderate inversion, though, so their gm
rises less than the current. With the resistors crossed against the process the front end read
59.1 dBΩ at ss with R -15% and C -10%, against the 66 dBΩ row, and 78.8 dBΩ at ff with R +15% and C
+10% (make crossed on commit f9e0a4d, an earlier form of this front end). The item crossed-gain
stays pending, with three repairs on the former stages recorded in the design failure notes.

The stages carry no output common-mode loop. Each output sits at vdd less its load's drop and
follows the die supply at every frequency, as the next stage's tail nodes then do, so the
feed-forward into the tails acts alike from DC to 6 GHz. The PTAT tails drop the most on the loads at
the hot slow corner, where the supply is lowest, so the outputs sit lowest there. The first two
stages' lighter loads hold their outputs about 50 mV above the third's, so that the next stage's
first tail sits closer to saturation. The slicer inputs sit at 0.457, 0.533 and 0.608 V at slow, typ
and fast (operating points by hand with ngspice on the psrr bench's deck without mismatch, commit
d14a5a6). A loop that bled current from the outputs to hold them at a diode target turned the supply
into a differential current below a few MHz through its bleeds' threshold mismatch (Design failures,
"psrr: supply rejection below a few MHz").

The chain is meant to stay linear, because the Mueller-Muller detector and the error slicer read
amplitude. The PTAT tails give the third stage's pair the least current at -40 °C, and the chain
compresses by 0.78 dB at slow, 1.51 dB at typ and 2.44 dB at fast against the 1 dB row, with the
pulse taken about the pattern mean (model bench, signoff sim on commit d14a5a6). The row stays
pending at typ and fast. The error slicer's level code lands at 150, 143 and 144, well inside its
range.

Each stage's output follows the die supply in common mode, at 1.05 to 1.08 V a volt, and each input
pair's offset turns any ripple in its tail current into a differential output. The supply repairs
therefore sit in the tails and pairs. The tail gates take their reference through 100 kΩ and 2 pF, a
low-pass at about 0.7 MHz, so the ripple that the tail reference's PMOS copy passes stays off the
tails in the supply band. The tail reference carries four times the reference current on four times
the width, which halves its mismatch. The first stage has a 12-fin PMOS (26 µA at slow) from vdd
into its first tail, and every stage a 24-fin one (52 µA at slow) into its second tail, whose node
follows the mid common mode. Their gates take the stage's bias line, two stacked 10-fin diodes that
stand on vss at 0.44 to 0.46 V over the corners, through 1 MΩ and are held to vss by 1 pF above
about 150 kHz, so their current rises with the supply at every frequency down to DC and takes back
the tails' rise. The feed-forward's current rises from slow to fast, where the supply is higher and
the threshold lower, and there it takes back more than the tails' rise. The tails run at 2.4 µA a
fin, half the density of a 140-fin stack, which nearly halves the slope of their current against the
drain voltage. The per-block supply bench at slow (signoff sim on commit bce6a09, 30 seeds) gives
the figures below, each the worst over the seeds from 1 kHz to 6 GHz, with the bias block on the die
supply.

| Tap | Common mode, V/V | Own conversion, dB | Budget | Every block ahead included, dB | Budget |
|---|---|---|---|---|---|
| TIA output | 0.06 | -69.4 | -69 | -69.3 | -69 |
| Stage 1 | 1.08 | -56.0 | -60 | -51.3 | -54 |
| Stage 2 | 1.06 | -51.1 | -58 | -43.7 | -44 |
| Stage 3 (slicer input) | 1.05 | -55.9 | -50 | -34.1 | -35 |

Before the redesign the same taps read -48.7, -42.0, -30.9 and -18.6 dB with every block ahead
included, from 10 MHz with ideal bias currents (`doc/supply_stages.md` names the run of the present
figures). The psrr bench, which reads the slicer input over the same 30 seeds from 1 kHz with the
photodiode at its mean photocurrent, gives 34.1 dB at slow against the 30 dB row and 33.3 dB with
the wire loads doubled (signoff sim on commit bce6a09), and 22.4 and 14.8 dB at typ and fast, where
the row is a stretch goal. The first two stages' own conversion and every figure after the TIA with
the blocks ahead included still miss their budgets.

### Slicers and trim

Each slicer is a StrongARM comparator with a clocked tail, a NOR latch and an output driver into the
demux. The offset is removed by a digital trim at each slicer, and the chain carries no offset loop.
A trim pair of the input pair's size sits in parallel with the input pair, and its gates g1 and g2
hang from two 7.5 kΩ loads. Binary-weighted, degenerated current sinks are steered between the loads
by the code, so the threshold follows the code over the whole range. A slow amplifier holds the
mean of g1 and g2 at the input common mode, because the trim pair's gain follows its common mode
exponentially. The latch devices have eight fins to hold the slicer's own offset near 7 mV sigma.

The calibration searches the trims on the slicers themselves. In the offset bench at slow (signoff
sim on commit d14a5a6) the worst residual after trim over 20 mismatch seeds was 1.5 mV (seed 13)
against the 8 mV row. The untrimmed offsets reach 43.9 mV, 36.4 mV of it from the front end's own
mismatch amplified by the chain, about a sixth of the data slicers' trim range.

The error slicer needs about twice the range, because its code is its trim plus dLev, and dLev is
half the slicer-input swing. Its trim pair is four times wider and its loads a quarter larger, which
gives at least ±480 mV at every corner against about ±250 mV for the data slicers.

| Trim step at mid-scale, model stage of the CI run on 83c62cf | typ | slow | fast |
|---|---|---|---|
| Data slicer, mV a code | 2.27 | 1.82 | 2.04 |
| Error slicer, mV a code | 7.77 | 5.65 | 7.08 |

The error slicer's DAC is compressed (about 10 mV a code near mid-scale and 4 mV near the ends at
typ). At slow the data slicers' step falls when the input common mode rises above 0.45 V, because
the trim loop's pass device runs out of headroom there.

### Clock receivers

Each bench clock enters two CML receivers, one for each interpolator, with a 400 µA tail and 600 Ω
loads. 50 fF on each output slows the edges to about 40 ps, because slewed clocks interpolate far
more linearly than square ones. The second receiver of each clock exists because an axis that
changes sign swaps its pair gates between the receiver's outputs, and with one shared receiver the
charge moved there displaced the other interpolator's clock by up to 8 ps at slow. The four
receivers draw 0.90 mW at slow in the pi bench, against 0.46 mW for the two that the first plan
had, and stay inside the plan's 1.0 mW for the clock receivers.

### Interpolators and their control

Each interpolator has sign switches for its I and Q axes and 16 unit cells of 60 µA steered between
them. The 192-fin axis pairs carry at most 5 µA a fin, so that every tail current compresses alike,
and two 75 ps poles filter the summed current, because slewed edges interpolate linearly. The code
runs from 0 to 63 in steps of 5 ps, 1/64 of the 320 ps clock period. The Q-path interpolator runs a
quarter period later, at the I code plus 16 plus the skew register.

| Code | si | sq | Cells on Q |
|---|---|---|---|
| 0 to 15 | 1 | 1 | code |
| 16 to 31 | 0 | 1 | 32 - code |
| 32 to 47 | 0 | 0 | code - 32 |
| 48 to 63 | 1 | 0 | 64 - code |

The cells on Q are always the lowest-numbered ones, and one code step moves exactly one cell. A sign
changes only while its axis carries no cell. Where a step empties an axis, the cell moves on the
rising edge of word_clk and the sign half a word clock later. Where a step puts a cell on an empty
axis whose sign must change, the sign changes first and the cell follows on the next rising edge.
A skew between the sign lines and the cell lines therefore cannot put a cell on the wrong sign. In
the CI run on 83c62cf the INL was 0.056, 0.050 and 0.032 UI at typ, slow and fast, and every clk0
period across the quadrant crossings lay within 314.1 to 325.3 ps.

### Clock buffers

Each interpolator drives a DC-coupled CML-to-CMOS buffer that gives two phases (clk0 and clk180 from
the I path, clk90 and clk270 from the Q path). A pair turns the interpolator's output into a current
that crosses zero at its differential crossing whatever the supply, and an inverter held at its own
trip point by 20 kΩ turns that current into a voltage. A weak cross-coupled pair makes each edge
switch where the two sides cross, and 16-fin drivers give edges of about 7 ps at slow. The first
buffers were AC-coupled and self-biased, and their trip point followed the supply while their input
bias lagged by the 1.8 ns coupling, so clk0 moved 0.61 UI pp at slow with the aggressor. The
DC-coupled buffer moves it 0.081 UI pp at slow (clock bench, CI run on 83c62cf).

### Demux

A decision is captured first on the phase 180 degrees after its own (d0 and the error slicer on
clk180, d1 on clk270, d2 on clk0, d3 on clk90) and then moved to clk0, so that one period's four bits
leave together and in order. A single retiming to clk0 fails for d3, which samples at 240 ps and is
valid only from 360 ps. The tightest path is d1's, a quarter period from clk270 to clk0. The earlier
period's bits are held one period, and the output word of eight data and two error bits loads on the
clk0 edge where clkq falls. clkq is clk0 divided by two. The reset is synchronous to clk0, so clkq
only moves on a clk0 edge, and the output word also loads on every clk0 edge while rstb is low, so
the first clkq edge after reset finds a whole word. Every phase enters through the same two
inverters, so the buffers see equal loads.

### Bias and references

The bias block sinks the 20 µA reference and sources 16 copies of it, one for each block and three
for the clock-load dummies. Every mirror device is a self-cascode pair, because the outputs have only
0.185 V of headroom at 0.635 V, which a separately biased cascode does not fit. The PMOS gate line is
tied to vdd through 500 fF, so that a supply step moves the mirror gates with their sources. Each
gain stage has its own constant-gm reference with a start-up device, and the loop bench checks that
every reference reaches its wanted operating point after a supply ramp from 0 V.

### Decap and package

The package inductance and an ideal 100 pF would resonate near 500 MHz with a Q near 16. The bulk of
the decap is therefore 94 pF in series with 3.3 Ω, about the square root of L over C, and 6 pF without
series resistance serves the clock buffers' edges. More than about 10 pF of undamped capacitance
brings the peak gain from board to die back above 1.5 at fast. The gain is 1.36, 1.27 and 1.48 at
typ, slow and fast (supply bench, CI run on 83c62cf).

### Logic

| Module | Clock | Function |
|---|---|---|
| reset_sync | either | asserts reset at once and releases it after two edges of its own clock |
| deser | clk_div | 8:32 data and 2:8 error bits, word clock |
| sequencer | word | bring-up states, one time-out flag a step |
| offset_cal | word | successive approximation of the five trims on an idle input, then a ones-density check |
| level | word | sign-sign tracking of dLev on bit-0 samples of ones |
| cdr | word | Mueller-Muller votes, proportional and integral paths, code_mean, lock detect |
| pi_drive | word, both edges | one interpolator's sign and cell lines from its code |
| prbs_check | word | PRBS7 checker that seeds from the received bits and then runs free |
| regs | word | host port and registers |

The CDR takes one error sample of bit 0 in every clock period. A sample of a one whose neighbours
differ votes, and an error bit equal to the previous bit marks an early clock and moves the code
later. The proportional path adds 1/16 of a step a vote by default, so that its gain times the
latency plus one stays below one step and the code does not limit-cycle. The integral path covers
±300 ppm, and the phase moves by one code step a word at most. The logic bench measured 2 words from the
sample to the interpolator code (CI run on 83c62cf). code_mean, which the transistor lane takes, is
the latest code plus the mean of the last 64 codes' offsets from it, so it stays correct when the
code dithers across 63 and 0.

The logic goes through the kit's stock OpenROAD flow on the asap7 platform (`flow/`, flow bench). It
is mapped onto super-low-threshold cells, floorplanned at 30% utilisation on a 50 by 50 µm die, repaired
at the slow and fast library corners with a 5% derate, and timed after routing with one corner
loaded at a time. The CDR's path from the handed-over word to the interpolator controls needs more
than the three clk_div periods that the crossing gives it at slow, so a chain of buffers after the
word-clock divider moves every word-clock edge later until that crossing meets setup. The routed
logic has 7273 cells and fills 37.4% of its core.

| Flow figure, CI run in a fresh clone of commit 93a3ff7 | Slow library | Fast library |
|---|---|---|
| Setup slack | 0.117 ns | 0.265 ns |
| Hold slack | 0.013 ns | 0.004 ns |
| Derate | 5% | 5% |
| Routing violations | 0 | |

## Bring-up

After reset the sequencer steps through the states below. A step that reaches its time-out sets its
own flag in the STATUS register, and bring-up carries on with the next step. Writing CONTROL bit 0
restarts from state 0 and clears the flags. A word is 2.56 ns.

| State | Step | Ends when | Time-out |
|---|---|---|---|
| 0 | reset | one word after reset is released | |
| 1 | bias wait | 2^bias_shift words have passed (1024 words, 2.62 µs, by default) | |
| 2 | offset calibration | the search and its check are done (1188 words by default) | 16383 words (41.9 µs) |
| 3 | level start | the level code has reversed its direction four times | 4095 words (10.5 µs) |
| 4 | CDR acquisition | two 256-word windows in a row each hold at most 64 net votes | 16383 words (41.9 µs) |
| 5 | tracking | never | |

You must keep the input idle (dark or unmodulated light) while cal_idle is high, in state 2. The
five slicers are calibrated in parallel, MSB first from 128, each decision counting ones over
2^(4 + words_shift) words. The bias wait covers the references' start-up, which settles within
1.25 µs at every corner in the loop bench's transient (runs on commit 170a8be). The CDR holds the
interpolators at the start code until state 4. The PRBS checker searches until state 5 and locks
after eight clean words. In the CI run on 83c62cf the logic brought the model up to tracking in
2763, 2815 and 3092 words (about 7.1 to 7.9 µs) at typ, slow and fast.

If bring-up goes wrong, the STATUS register shows it as follows.

| STATUS shows | Cause | What the logic did |
|---|---|---|
| bit 3 set | calibration did not finish within 16383 words | went on to level start with the trims where the search stood |
| one of bits 6 to 10 set, its trim at 0 or 255 | that slicer's offset lies beyond its trim range | calibrated the other slicers as usual |
| bit 4 set | dLev did not settle within 4095 words | started acquisition from the level reached |
| bit 5 set, bit 11 clear | the CDR did not lock within 16383 words | went on to tracking with the loop running |
| state 5, bit 12 clear | the received words are not PRBS7, or not eight clean words in a row | kept searching |

## Power and energy

The lane's energy is read from the board supply current over the judged bits, with the clock buffers
included and the logic excluded.

| Lane and model benches, signoff sim on commit d14a5a6 | typ | slow | fast |
|---|---|---|---|
| Energy, pJ/bit | 0.739 | 0.702 | 0.779 |
| Power at 12.5 Gb/s, mW | 9.2 | 8.8 | 9.7 |
| Front end with its slicer load, operating point, mA | 8.15 | 8.52 | 7.88 |

The front end and its slicers therefore take about 5.7 mW of the 9.2 mW at typ, and the clock path,
the demux and the bias the rest. The stages' bleeds, gone with their common-mode loops, drew most at
fast, where the front end took 10.97 mA before (signoff sim on commit e3be1f8). Before the redesign the lane took 0.857, 0.709 and 1.088 pJ/bit at
typ, slow and fast, and the front end 10.66, 8.82 and 13.67 mA (CI run on f324828). No bench splits
the power further. The limit is 1.8 pJ/bit at typ.

## Results

Every row of the specification and every project row is listed below at each corner that it is
judged at. A figure from the model is an estimate with the noise and jitter that the model states. A
figure from the transistors comes from the schematic netlists, since nothing is drawn. "RTL on the
model" marks the logic's RTL in Icarus with the bit-level model in its loop. The stretch rows gate
nothing and are listed with their figures, met or not. A row that stands in `signoff/pending` is
marked pending with the first clause of its reason there.

<!-- results table begins: generated by dumrx/datasheet.py, edit nothing up to the end marker -->
The tables below were generated by `make datasheet` (`dumrx/datasheet.py`) from the CI run on commit d314ca2.
They hold 185 figures, one for every row at every corner that the row is judged at. 172 meet
their limit, 13 miss it (3 of them on stretch rows), and 0 have no
figure. The margin is the figure's distance inside its limit in the row's unit, negative outside
it, and for a row with two bounds the distance to the nearer one.

| Row | Corner | Figure | Limit | Margin | Unit | Status | Source |
|---|---|---|---|---|---|---|---|
| `prbs_typ` | typ | 0 | at most 0 | 0 | bits | met | transistors, lane bench |
| `prbs_corners` | typ | 0 | at most 0 | 0 | bits | met | transistors, lane bench |
| `prbs_corners` | slow | 0 | at most 0 | 0 | bits | met | transistors, lane bench |
| `prbs_corners` | fast | 0 | at most 0 | 0 | bits | met | transistors, lane bench |
| `prbs_bits` | typ | 127 | at least 127 | 0 | bits | met | transistors, lane bench |
| `prbs_bits` | slow | 127 | at least 127 | 0 | bits | met | transistors, lane bench |
| `prbs_bits` | fast | 127 | at least 127 | 0 | bits | met | transistors, lane bench |
| `photocurrent` | typ | 100 | at most 100 | 0 | uApp | met | transistors, lane bench |
| `photocurrent` | slow | 100 | at most 100 | 0 | uApp | met | transistors, lane bench |
| `photocurrent` | fast | 100 | at most 100 | 0 | uApp | met | transistors, lane bench |
| `supply_noise` | typ | 35 | at least 35 | 0 | mVpp | met | transistors, lane bench |
| `supply_noise` | slow | 35 | at least 35 | 0 | mVpp | met | transistors, lane bench |
| `supply_noise` | fast | 35 | at least 35 | 0 | mVpp | met | transistors, lane bench |
| `eye_height` | slow | 223.9 | at least 100 | 123.9 | mVppd | met | transistors, lane bench |
| `eye_width` | slow | 0.9812 | at least 0.55 | 0.4312 | UI | met | transistors, lane bench |
| `transimpedance` | slow | 69.32 | at least 66 | 3.324 | dBohm | met | transistors, afe bench |
| `bandwidth` | slow | 7.767 | at least 6.5 | 1.267 | GHz | met | transistors, afe bench |
| `peaking` | slow | 0 | at most 1.5 | 1.5 | dB | met | transistors, afe bench |
| `psrr` | slow | 34.11 | at least 30 | 4.112 | dB | met | transistors, psrr bench |
| `psrr_samples` | slow | 30 | at least 30 | 0 | samples | met | transistors, psrr bench |
| `offset` | slow | 1.5 | at most 8 | 6.5 | mV | met | transistors, offset bench |
| `offset_samples` | slow | 20 | at least 20 | 0 | samples | met | transistors, offset bench |
| `pi_inl` | slow | 0.05049 | at most 0.15 | 0.09951 | UI | met | transistors, pi bench |
| `pi_monotonic` | slow | 0 | at most 0 | 0 | steps | met | transistors, pi bench |
| `pi_steps` | slow | 64 | at least 64 | 0 | steps | met | transistors, pi bench |
| `jtol` | typ | 0 | at most 0 | 0 | bits | met | RTL on the model, model bench |
| `jtol` | slow | 0 | at most 0 | 0 | bits | met | RTL on the model, model bench |
| `jtol` | fast | 0 | at most 0 | 0 | bits | met | RTL on the model, model bench |
| `jtol_bits` | typ | 1000000 | at least 1000000 | 0 | bits | met | RTL on the model, model bench |
| `jtol_bits` | slow | 1000000 | at least 1000000 | 0 | bits | met | RTL on the model, model bench |
| `jtol_bits` | fast | 1000000 | at least 1000000 | 0 | bits | met | RTL on the model, model bench |
| `energy` | typ | 0.739 | at most 1.8 | 1.061 | pJ/bit | met | transistors, lane bench |
| `model_eye_height` | typ | 5.472 | at most 20 | 14.53 | % | met | model against transistors, lane bench |
| `model_eye_height` | slow | 5.189 | at most 20 | 14.81 | % | met | model against transistors, lane bench |
| `model_eye_height` | fast | 12.95 | at most 20 | 7.053 | % | met | model against transistors, lane bench |
| `model_eye_width` | typ | 1.911 | at most 20 | 18.09 | % | met | model against transistors, lane bench |
| `model_eye_width` | slow | 2.548 | at most 20 | 17.45 | % | met | model against transistors, lane bench |
| `model_eye_width` | fast | 1.266 | at most 20 | 18.73 | % | met | model against transistors, lane bench |
| `logic_failures` | typ | 0 | at most 0 | 0 | cases | met | RTL on the model, logic bench |
| `logic_cases` | typ | 15 | at least 5 | 10 | cases | met | RTL on the model, logic bench |
| `reset_unknown` | typ | 0 | at most 0 | 0 | bits | met | RTL, reset bench |
| `reset_checked` | typ | 190500 | at least 40 | 190460 | bits | met | RTL, reset bench |
| `flow_setup_slow` | typ | 0.1168 | at least 0 | 0.1168 | ns | met | routed logic, flow bench |
| `flow_hold_slow` | typ | 0.01332 | at least 0 | 0.01332 | ns | met | routed logic, flow bench |
| `flow_setup_fast` | typ | 0.2647 | at least 0 | 0.2647 | ns | met | routed logic, flow bench |
| `flow_hold_fast` | typ | 0.00448 | at least 0 | 0.00448 | ns | met | routed logic, flow bench |
| `flow_drc` | typ | 0 | at most 0 | 0 | violations | met | routed logic, flow bench |
| `flow_derate` | typ | 5 | at least 5 | 0 | % | met | routed logic, flow bench |
| `sensitivity` | typ | 42.97 | at most 45 | 2.03 | uApp | stretch met | model, model bench |
| `sensitivity` | slow | 47.8 | at most 45 | -2.804 | uApp | stretch missed | model, model bench |
| `sensitivity` | fast | 43.17 | at most 45 | 1.834 | uApp | stretch met | model, model bench |
| `prbs_noise70` | typ, aggr_mvpp = 70 | 0 | at most 0 | 0 | bits | stretch met | transistors, lane bench |
| `prbs_noise70` | slow, aggr_mvpp = 70 | 0 | at most 0 | 0 | bits | stretch met | transistors, lane bench |
| `prbs_noise70` | fast, aggr_mvpp = 70 | 0 | at most 0 | 0 | bits | stretch met | transistors, lane bench |
| `eye_height_every_corner` | typ | 287.5 | at least 100 | 187.5 | mVppd | stretch met | transistors, lane bench |
| `eye_height_every_corner` | slow | 223.9 | at least 100 | 123.9 | mVppd | stretch met | transistors, lane bench |
| `eye_height_every_corner` | fast | 250.6 | at least 100 | 150.6 | mVppd | stretch met | transistors, lane bench |
| `eye_width_every_corner` | typ | 0.9812 | at least 0.55 | 0.4312 | UI | stretch met | transistors, lane bench |
| `eye_width_every_corner` | slow | 0.9812 | at least 0.55 | 0.4312 | UI | stretch met | transistors, lane bench |
| `eye_width_every_corner` | fast | 0.9875 | at least 0.55 | 0.4375 | UI | stretch met | transistors, lane bench |
| `transimpedance_every_corner` | typ | 71.32 | at least 66 | 5.316 | dBohm | stretch met | transistors, afe bench |
| `transimpedance_every_corner` | slow | 69.32 | at least 66 | 3.324 | dBohm | stretch met | transistors, afe bench |
| `transimpedance_every_corner` | fast | 71.38 | at least 66 | 5.378 | dBohm | stretch met | transistors, afe bench |
| `bandwidth_every_corner` | typ | 10.31 | at least 6.5 | 3.807 | GHz | stretch met | transistors, afe bench |
| `bandwidth_every_corner` | slow | 7.767 | at least 6.5 | 1.267 | GHz | stretch met | transistors, afe bench |
| `bandwidth_every_corner` | fast | 13.79 | at least 6.5 | 7.288 | GHz | stretch met | transistors, afe bench |
| `peaking_every_corner` | typ | 0 | at most 1.5 | 1.5 | dB | stretch met | transistors, afe bench |
| `peaking_every_corner` | slow | 0 | at most 1.5 | 1.5 | dB | stretch met | transistors, afe bench |
| `peaking_every_corner` | fast | 0.2134 | at most 1.5 | 1.287 | dB | stretch met | transistors, afe bench |
| `psrr_every_corner` | typ | 22.42 | at least 30 | -7.575 | dB | stretch missed | transistors, psrr bench |
| `psrr_every_corner` | slow | 34.11 | at least 30 | 4.112 | dB | stretch met | transistors, psrr bench |
| `psrr_every_corner` | fast | 14.81 | at least 30 | -15.19 | dB | stretch missed | transistors, psrr bench |
| `pi_inl_every_corner` | typ | 0.05592 | at most 0.15 | 0.09408 | UI | stretch met | transistors, pi bench |
| `pi_inl_every_corner` | slow | 0.05049 | at most 0.15 | 0.09951 | UI | stretch met | transistors, pi bench |
| `pi_inl_every_corner` | fast | 0.03179 | at most 0.15 | 0.1182 | UI | stretch met | transistors, pi bench |
| `energy_every_corner` | typ | 0.739 | at most 1.8 | 1.061 | pJ/bit | stretch met | transistors, lane bench |
| `energy_every_corner` | slow | 0.7025 | at most 1.8 | 1.098 | pJ/bit | stretch met | transistors, lane bench |
| `energy_every_corner` | fast | 0.7792 | at most 1.8 | 1.021 | pJ/bit | stretch met | transistors, lane bench |
| `ch_wire2x_transimpedance` | slow, chwire = 2 | 69.32 | at least 66 | 3.324 | dBohm | stretch met | transistors, afe bench |
| `ch_wire2x_bandwidth` | slow, chwire = 2 | 7.702 | at least 6.5 | 1.202 | GHz | stretch met | transistors, afe bench |
| `ch_wire2x_peaking` | slow, chwire = 2 | 0 | at most 1.5 | 1.5 | dB | stretch met | transistors, afe bench |
| `ch_wire2x_psrr` | slow, chwire = 2 | 33.34 | at least 30 | 3.344 | dB | stretch met | transistors, psrr bench |
| `ch_wire2x_prbs` | slow, chwire = 2 | 0 | at most 0 | 0 | bits | stretch met | transistors, lane bench |
| `ch_wire2x_eye_height` | slow, chwire = 2 | 224 | at least 100 | 124 | mVppd | stretch met | transistors, lane bench |
| `ch_wire2x_eye_width` | slow, chwire = 2 | 0.9812 | at least 0.55 | 0.4312 | UI | stretch met | transistors, lane bench |
| `ch_wire2x_jtol` | slow, chwire = 2 | 0 | at most 0 | 0 | bits | stretch met | RTL on the model, model bench |
| `demux_order` | typ | 0 | at most 0 | 0 | bits | met | transistors, demux bench |
| `demux_checked` | typ | 120 | at least 80 | 40 | bits | met | transistors, demux bench |
| `crossing_period_max` | typ | 324.6 | at most 328 | 3.43 | ps | met | transistors, pi_cross bench |
| `crossing_period_max` | slow | 325.3 | at most 328 | 2.683 | ps | met | transistors, pi_cross bench |
| `crossing_period_max` | fast | 324.2 | at most 328 | 3.775 | ps | met | transistors, pi_cross bench |
| `crossing_period_min` | typ | 314.8 | at least 312 | 2.809 | ps | met | transistors, pi_cross bench |
| `crossing_period_min` | slow | 314.1 | at least 312 | 2.138 | ps | met | transistors, pi_cross bench |
| `crossing_period_min` | fast | 315.3 | at least 312 | 3.341 | ps | met | transistors, pi_cross bench |
| `crossing_high` | typ | 46.15 | at least 40 | 6.15 | % | met | transistors, pi_cross bench |
| `crossing_high` | slow | 46.69 | at least 40 | 6.687 | % | met | transistors, pi_cross bench |
| `crossing_high` | fast | 43.59 | at least 40 | 3.586 | % | met | transistors, pi_cross bench |
| `crossing_low` | typ | 51.37 | at least 40 | 11.37 | % | met | transistors, pi_cross bench |
| `crossing_low` | slow | 50.07 | at least 40 | 10.07 | % | met | transistors, pi_cross bench |
| `crossing_low` | fast | 54.62 | at least 40 | 14.62 | % | met | transistors, pi_cross bench |
| `crossing_runts` | typ | 0 | at most 0 | 0 |  | met | transistors, pi_cross bench |
| `crossing_runts` | slow | 0 | at most 0 | 0 |  | met | transistors, pi_cross bench |
| `crossing_runts` | fast | 0 | at most 0 | 0 |  | met | transistors, pi_cross bench |
| `crossing_phase_error` | typ | 0.01913 | at most 0.15 | 0.1309 | UI | met | transistors, pi_cross bench |
| `crossing_phase_error` | slow | 0.01895 | at most 0.15 | 0.131 | UI | met | transistors, pi_cross bench |
| `crossing_phase_error` | fast | 0.01719 | at most 0.15 | 0.1328 | UI | met | transistors, pi_cross bench |
| `crossing_q_period_max` | typ | 324.1 | at most 328 | 3.896 | ps | met | transistors, pi_cross bench |
| `crossing_q_period_max` | slow | 324.8 | at most 328 | 3.245 | ps | met | transistors, pi_cross bench |
| `crossing_q_period_max` | fast | 324.1 | at most 328 | 3.895 | ps | met | transistors, pi_cross bench |
| `crossing_q_period_min` | typ | 315.2 | at least 312 | 3.168 | ps | met | transistors, pi_cross bench |
| `crossing_q_period_min` | slow | 314.6 | at least 312 | 2.644 | ps | met | transistors, pi_cross bench |
| `crossing_q_period_min` | fast | 315.2 | at least 312 | 3.21 | ps | met | transistors, pi_cross bench |
| `crossing_q_high` | typ | 45.42 | at least 40 | 5.415 | % | met | transistors, pi_cross bench |
| `crossing_q_high` | slow | 46.01 | at least 40 | 6.007 | % | met | transistors, pi_cross bench |
| `crossing_q_high` | fast | 42.74 | at least 40 | 2.739 | % | met | transistors, pi_cross bench |
| `crossing_q_low` | typ | 51.4 | at least 40 | 11.4 | % | met | transistors, pi_cross bench |
| `crossing_q_low` | slow | 50.19 | at least 40 | 10.19 | % | met | transistors, pi_cross bench |
| `crossing_q_low` | fast | 54.37 | at least 40 | 14.37 | % | met | transistors, pi_cross bench |
| `crossing_q_runts` | typ | 0 | at most 0 | 0 |  | met | transistors, pi_cross bench |
| `crossing_q_runts` | slow | 0 | at most 0 | 0 |  | met | transistors, pi_cross bench |
| `crossing_q_runts` | fast | 0 | at most 0 | 0 |  | met | transistors, pi_cross bench |
| `crossing_q_phase_error` | typ | 0.01916 | at most 0.15 | 0.1308 | UI | met | transistors, pi_cross bench |
| `crossing_q_phase_error` | slow | 0.01884 | at most 0.15 | 0.1312 | UI | met | transistors, pi_cross bench |
| `crossing_q_phase_error` | fast | 0.01728 | at most 0.15 | 0.1327 | UI | met | transistors, pi_cross bench |
| `crossing_clkq_phase` | typ | 0 | at most 0 | 0 |  | met | transistors, pi_cross bench |
| `crossing_clkq_phase` | slow | 0 | at most 0 | 0 |  | met | transistors, pi_cross bench |
| `crossing_count` | typ | 8 | at least 8 | 0 |  | met | transistors, pi_cross bench |
| `crossing_count` | slow | 8 | at least 8 | 0 |  | met | transistors, pi_cross bench |
| `crossing_count` | fast | 8 | at least 8 | 0 |  | met | transistors, pi_cross bench |
| `supply_gain` | slow | 1.273 | at most 1.5 | 0.2272 |  | met | transistors, supply bench |
| `supply_gain_every_corner` | typ | 1.358 | at most 1.5 | 0.1423 |  | met | transistors, supply bench |
| `supply_gain_every_corner` | slow | 1.273 | at most 1.5 | 0.2272 |  | met | transistors, supply bench |
| `supply_gain_every_corner` | fast | 1.479 | at most 1.5 | 0.0209 |  | met | transistors, supply bench |
| `psrr_sweep_start` | slow | 1000 | at most 1000 | 0 | Hz | met | transistors, psrr bench |
| `supply_stages_sweep_start` | slow | 1000 | at most 1000 | 0 | Hz | met | transistors, supply_stages bench |
| `supply_stages_samples` | slow | 30 | at least 30 | 0 | samples | met | transistors, supply_stages bench |
| `supply_tia_own` | slow | -69.35 | at most -69 | 0.3546 | dB | met | transistors, supply_stages bench |
| `supply_tia_total` | slow | -69.3 | at most -69 | 0.3024 | dB | met | transistors, supply_stages bench |
| `supply_stage1_own` | slow | -56 | at most -60 | -3.996 | dB | missed, pending: -56.0 dB at slow against -60 (seed 15, 1 kHz) on the per-block supply bench from 1 kHz with the bias block on the die supply (signoff sim on commit bce6a09, doc/supply_stages.md) | transistors, supply_stages bench |
| `supply_stage1_total` | slow | -51.28 | at most -54 | -2.715 | dB | missed, pending: -51.3 dB at slow against -54 (seed 9, 57 kHz) on the per-block supply bench from 1 kHz with the bias block on the die supply (signoff sim on commit bce6a09, doc/supply_stages.md) | transistors, supply_stages bench |
| `supply_stage2_own` | slow | -51.06 | at most -58 | -6.94 | dB | missed, pending: -51.1 dB at slow against -58 (seed 6, 6 GHz) on the per-block supply bench from 1 kHz with the bias block on the die supply (signoff sim on commit bce6a09, doc/supply_stages.md) | transistors, supply_stages bench |
| `supply_stage2_total` | slow | -43.66 | at most -44 | -0.3373 | dB | missed, pending: -43.7 dB at slow against -44 (seed 9, 51 kHz) on the per-block supply bench from 1 kHz with the bias block on the die supply (signoff sim on commit bce6a09, doc/supply_stages.md) | transistors, supply_stages bench |
| `supply_stage3_own` | slow | -55.87 | at most -50 | 5.871 | dB | met | transistors, supply_stages bench |
| `supply_stage3_total` | slow | -34.11 | at most -35 | -0.8875 | dB | missed, pending: -34.1 dB at slow against the budget's -35 (seed 13, 6 GHz) on the per-block supply bench from 1 kHz with the bias block on the die supply (signoff sim on commit bce6a09, doc/supply_stages.md) | transistors, supply_stages bench |
| `modulus_margin` | typ | 0.7961 | at least 0.77 | 0.02615 |  | met | transistors, loops bench |
| `modulus_margin` | slow | 0.7965 | at least 0.77 | 0.02654 |  | met | transistors, loops bench |
| `modulus_margin` | fast | 0.7967 | at least 0.77 | 0.02667 |  | met | transistors, loops bench |
| `reference_startup` | typ | 1 | at least 0.99, at most 1.01 | 0.01 |  | met | transistors, loops bench |
| `reference_startup` | slow | 1 | at least 0.99, at most 1.01 | 0.01 |  | met | transistors, loops bench |
| `reference_startup` | fast | 1 | at least 0.99, at most 1.01 | 0.01 |  | met | transistors, loops bench |
| `reference_startup_transient` | typ | 1 | at least 0.99, at most 1.01 | 0.01 |  | met | transistors, loops bench |
| `reference_startup_transient` | slow | 1 | at least 0.99, at most 1.01 | 0.009999 |  | met | transistors, loops bench |
| `reference_startup_transient` | fast | 1 | at least 0.99, at most 1.01 | 0.009999 |  | met | transistors, loops bench |
| `startup_output` | typ | 0.016 | at most 2 | 1.984 | mV | met | transistors, loops bench |
| `startup_output` | slow | 0.01206 | at most 2 | 1.988 | mV | met | transistors, loops bench |
| `startup_output` | fast | 0.02011 | at most 2 | 1.98 | mV | met | transistors, loops bench |
| `offset_worst_seed` | slow | 0 | at most 0 | 0 |  | met | transistors, offset bench |
| `prbs_mismatch` | slow | 0 | at most 0 | 0 | bits | met | transistors, mismatch_lane bench |
| `prbs_mismatch_bits` | slow | 127 | at least 127 | 0 | bits | met | transistors, mismatch_lane bench |
| `clock_displacement` | typ | 0.05849 | at most 0.1 | 0.04151 | UI | met | transistors, clock bench |
| `clock_displacement` | slow | 0.08111 | at most 0.1 | 0.01889 | UI | met | transistors, clock bench |
| `clock_displacement` | fast | 0.07255 | at most 0.1 | 0.02745 | UI | met | transistors, clock bench |
| `clock_model_error_pct` | typ | 11.08 | at most 20 | 8.92 | % | met | model, model bench |
| `clock_model_error_pct` | slow | 7.824 | at most 20 | 12.18 | % | met | model, model bench |
| `clock_model_error_pct` | fast | 9.024 | at most 20 | 10.98 | % | met | model, model bench |
| `afe_supply_gain` | typ | -53.01 | at most -45 | 8.007 | dB | met | transistors, afe bench |
| `afe_supply_gain` | slow | -58.72 | at most -45 | 13.72 | dB | met | transistors, afe bench |
| `afe_supply_gain` | fast | -50.68 | at most -45 | 5.68 | dB | met | transistors, afe bench |
| `bandwidth_hold_typ` | typ | 10.31 | at most 12 | 1.693 | GHz | met | transistors, afe bench |
| `bandwidth_hold_fast` | fast | 13.79 | at most 14 | 0.2118 | GHz | met | transistors, afe bench |
| `compression` | typ | -1.509 | at least -1 | -0.509 | dB | missed, pending: -1.51 dB at typ and -2.44 at fast against -1 dB (-0.78 at slow, met) | model, model bench |
| `compression` | slow | -0.7764 | at least -1 | 0.2236 | dB | met, pending: -1.51 dB at typ and -2.44 at fast against -1 dB (-0.78 at slow, met) | model, model bench |
| `compression` | fast | -2.444 | at least -1 | -1.444 | dB | missed, pending: -1.51 dB at typ and -2.44 at fast against -1 dB (-0.78 at slow, met) | model, model bench |
| `level_code` | typ | 143 | at least 26, at most 230 | 87 |  | met | model, model bench |
| `level_code` | slow | 150 | at least 26, at most 230 | 80 |  | met | model, model bench |
| `level_code` | fast | 144 | at least 26, at most 230 | 86 |  | met | model, model bench |
| `noise_eye_width` | slow | 0.7625 | at least 0.52 | 0.2425 | UI | met | model, model bench |
| `jtol_margin_ui` | typ | -0.01183 | at least 0.03 | -0.04183 | UI | missed, pending: -0.012 UI at typ and -0.037 at fast against 0.03 UI (0.045 at slow, met) | RTL on the model, model bench |
| `jtol_margin_ui` | slow | 0.04476 | at least 0.03 | 0.01476 | UI | met, pending: -0.012 UI at typ and -0.037 at fast against 0.03 UI (0.045 at slow, met) | RTL on the model, model bench |
| `jtol_margin_ui` | fast | -0.03686 | at least 0.03 | -0.06686 | UI | missed, pending: -0.012 UI at typ and -0.037 at fast against 0.03 UI (0.045 at slow, met) | RTL on the model, model bench |
| `sampling_margin_ui` | typ | 0.3927 | at least 0.25 | 0.1427 | UI | met | transistors, lane bench |
| `sampling_margin_ui` | slow | 0.4436 | at least 0.25 | 0.1936 | UI | met | transistors, lane bench |
| `sampling_margin_ui` | fast | 0.301 | at least 0.25 | 0.05097 | UI | met | transistors, lane bench |
| `headroom_margin` | slow | -76.83 | at least 0 | -76.83 | mV | missed, pending: -76.8 mV at slow with the die at 0.635 V (-67.2 at typ, -59.5 at fast; headroom bench, signoff sim on commit d14a5a6, doc/headroom.md) | transistors, headroom bench |
| `constraints_derate` | typ | 5 | at least 5 | 0 | % | met | synthesised logic, constraints bench |

Each row judges the figure below, which the named bench prints.

| Row | What it judges | Figure |
|---|---|---|
| `prbs_typ` | PRBS7 bit errors on transistors, typical corner | `lane.errors` |
| `prbs_corners` | PRBS7 bit errors on transistors, every corner | `lane.errors` |
| `prbs_bits` | Bits compared in the transistor lane run | `lane.bits` |
| `photocurrent` | Photocurrent swing of the lane run | `lane.photocurrent_uapp` |
| `supply_noise` | Aggressor noise on the supply of the lane run | `lane.supply_noise_mvpp` |
| `eye_height` | Slicer-input eye height on transistors | `lane.eye_height_mv` |
| `eye_width` | Slicer-input eye width on transistors | `lane.eye_width_ui` |
| `transimpedance` | Differential transimpedance, photocurrent to slicer input | `afe.zt_dbohm` |
| `bandwidth` | Front-end -3 dB bandwidth | `afe.bw_ghz` |
| `peaking` | Front-end gain peaking | `afe.peaking_db` |
| `psrr` | Supply to differential output rejection up to 6 GHz, worst mismatch sample, from 1 kHz, with the photodiode at the 100 µApp pattern's mean photocurrent | `psrr.psrr_db` |
| `psrr_samples` | Mismatch samples in the supply rejection run | `psrr.samples` |
| `offset` | Residual offset after trim at each data slicer input, worst mismatch sample | `offset.residual_mv` |
| `offset_samples` | Mismatch samples in the offset trim run | `offset.samples` |
| `pi_inl` | Interpolator INL over 64 steps | `pi.inl_ui` |
| `pi_monotonic` | Interpolator steps that do not advance the phase | `pi.nonmonotonic_steps` |
| `pi_steps` | Interpolator steps measured per interpolator | `pi.steps` |
| `jtol` | Bit errors on the model with 0.3 UIpp SJ at 20 MHz and 200 ppm offset | `model.jtol_errors` |
| `jtol_bits` | Bits run in the jitter tolerance case | `model.jtol_bits` |
| `energy` | Analog lane energy, clock buffers included, logic excluded | `lane.energy_pj_per_bit` |
| `model_eye_height` | Model against transistors, slicer-input eye height | `lane.eye_height_err_pct` |
| `model_eye_width` | Model against transistors, slicer-input eye width | `lane.eye_width_err_pct` |
| `logic_failures` | Failed cases of the logic bench around the model | `logic.failures` |
| `logic_cases` | Cases run by the logic bench | `logic.cases` |
| `reset_unknown` | Outputs unknown after reset in Icarus | `reset.unknown_outputs` |
| `reset_checked` | Output bits checked by the reset test | `reset.checked_bits` |
| `flow_setup_slow` | Setup slack of the routed logic, slow corner, 5% derate | `flow.setup_slack_slow_ns` |
| `flow_hold_slow` | Hold slack of the routed logic, slow corner, 5% derate | `flow.hold_slack_slow_ns` |
| `flow_setup_fast` | Setup slack of the routed logic, fast corner, 5% derate | `flow.setup_slack_fast_ns` |
| `flow_hold_fast` | Hold slack of the routed logic, fast corner, 5% derate | `flow.hold_slack_fast_ns` |
| `flow_drc` | Routing violations of the logic | `flow.drc_violations` |
| `flow_derate` | On-chip variation derate used in the logic's timing | `flow.derate_pct` |
| `sensitivity` | Model-estimated sensitivity at 1e-12 (stretch) | `model.sensitivity_uapp` |
| `prbs_noise70` | PRBS7 bit errors on transistors with 70 mVpp of supply noise (stretch) | `lane.errors` |
| `eye_height_every_corner` | Slicer-input eye height on transistors, every corner (stretch) | `lane.eye_height_mv` |
| `eye_width_every_corner` | Slicer-input eye width on transistors, every corner (stretch) | `lane.eye_width_ui` |
| `transimpedance_every_corner` | Differential transimpedance, photocurrent to slicer input, every corner (stretch) | `afe.zt_dbohm` |
| `bandwidth_every_corner` | Front-end -3 dB bandwidth, every corner (stretch) | `afe.bw_ghz` |
| `peaking_every_corner` | Front-end gain peaking, every corner (stretch) | `afe.peaking_db` |
| `psrr_every_corner` | Supply to differential output rejection up to 6 GHz, worst mismatch sample, every corner, from 1 kHz, with the photodiode at the 100 µApp pattern's mean photocurrent (stretch) | `psrr.psrr_db` |
| `pi_inl_every_corner` | Interpolator INL over 64 steps, every corner (stretch) | `pi.inl_ui` |
| `energy_every_corner` | Analog lane energy, clock buffers included, logic excluded, every corner (stretch) | `lane.energy_pj_per_bit` |
| `ch_wire2x_transimpedance` | Differential transimpedance, photocurrent to slicer input, slow corner, chwire = 2 (stretch) | `afe.zt_dbohm` |
| `ch_wire2x_bandwidth` | Front-end -3 dB bandwidth, slow corner, chwire = 2 (stretch) | `afe.bw_ghz` |
| `ch_wire2x_peaking` | Front-end gain peaking, slow corner, chwire = 2 (stretch) | `afe.peaking_db` |
| `ch_wire2x_psrr` | Supply to differential output rejection up to 6 GHz, worst mismatch sample, slow corner, chwire = 2, from 1 kHz, with the photodiode at the 100 µApp pattern's mean photocurrent (stretch) | `psrr.psrr_db` |
| `ch_wire2x_prbs` | PRBS7 bit errors on transistors, slow corner, chwire = 2 (stretch) | `lane.errors` |
| `ch_wire2x_eye_height` | Slicer-input eye height on transistors, slow corner, chwire = 2 (stretch) | `lane.eye_height_mv` |
| `ch_wire2x_eye_width` | Slicer-input eye width on transistors, slow corner, chwire = 2 (stretch) | `lane.eye_width_ui` |
| `ch_wire2x_jtol` | Bit errors on the model with 0.3 UIpp SJ at 20 MHz and 200 ppm offset, slow corner, chwire = 2 (stretch) | `model.jtol_errors` |
| `demux_order` | Demux output bits out of order, transistor slicers at 2 mV and 175 mV on every phase | `demux.order_errors` |
| `demux_checked` | Demux output bits checked for order | `demux.checked_bits` |
| `crossing_period_max` | Longest clk0 period while both interpolators cross each quadrant boundary up and down in the logic's sequence, sign lines 30 ps early or late | `pi_cross.period_max_ps` |
| `crossing_period_min` | Shortest clk0 period over the same crossings | `pi_cross.period_min_ps` |
| `crossing_high` | Smallest clk0 high time over the same crossings, as a share of its period | `pi_cross.high_min_pct` |
| `crossing_low` | Smallest clk0 low time over the same crossings, as a share of its period | `pi_cross.low_min_pct` |
| `crossing_runts` | clk0 swings past 20% of the supply that return without reaching 80%, or the reverse, over the same crossings | `pi_cross.runts` |
| `crossing_phase_error` | clk0 phase after each crossing against the line through the settled start codes, worst | `pi_cross.phase_error_ui` |
| `crossing_q_period_max` | Longest clk90 period over the same crossings | `pi_cross.clk90_period_max_ps` |
| `crossing_q_period_min` | Shortest clk90 period over the same crossings | `pi_cross.clk90_period_min_ps` |
| `crossing_q_high` | Smallest clk90 high time over the same crossings, as a share of its period | `pi_cross.clk90_high_min_pct` |
| `crossing_q_low` | Smallest clk90 low time over the same crossings, as a share of its period | `pi_cross.clk90_low_min_pct` |
| `crossing_q_runts` | clk90 runts over the same crossings | `pi_cross.clk90_runts` |
| `crossing_q_phase_error` | clk90 phase after each crossing against the line through the settled start codes, worst | `pi_cross.clk90_phase_error_ui` |
| `crossing_clkq_phase` | clkq keeps its phase: demux clkq periods that span other than two clk0 periods over the same crossings | `pi_cross.clkq_slips` |
| `crossing_count` | Crossings judged, every direction, skew and window placement | `pi_cross.crossings` |
| `supply_gain` | Peak gain from the board aggressor to the die supply, lane current as load | `supply.gain_peak` |
| `supply_gain_every_corner` | Peak gain from the board aggressor to the die supply at every corner | `supply.gain_peak` |
| `psrr_sweep_start` | Lowest frequency of the supply rejection sweep | `psrr.start_hz` |
| `supply_stages_sweep_start` | Lowest frequency of the per-block supply sweep | `supply_stages.start_hz` |
| `supply_stages_samples` | Mismatch samples in the per-block supply run | `supply_stages.samples` |
| `supply_tia_own` | Die supply to differential at the output of the TIA, 1 kHz to 6 GHz, worst of 30 samples drawn on its own devices alone | `supply_stages.tia_own_db` |
| `supply_tia_total` | Die supply to differential at the output of the TIA, 1 kHz to 6 GHz, worst of 30 samples drawn on every block | `supply_stages.tia_total_db` |
| `supply_stage1_own` | Die supply to differential at the output of the first gain stage, 1 kHz to 6 GHz, worst of 30 samples drawn on its own devices alone | `supply_stages.stage1_own_db` |
| `supply_stage1_total` | Die supply to differential at the output of the first gain stage, 1 kHz to 6 GHz, worst of 30 samples drawn on every block | `supply_stages.stage1_total_db` |
| `supply_stage2_own` | Die supply to differential at the output of the second gain stage, 1 kHz to 6 GHz, worst of 30 samples drawn on its own devices alone | `supply_stages.stage2_own_db` |
| `supply_stage2_total` | Die supply to differential at the output of the second gain stage, 1 kHz to 6 GHz, worst of 30 samples drawn on every block | `supply_stages.stage2_total_db` |
| `supply_stage3_own` | Die supply to differential at the output of the third gain stage, 1 kHz to 6 GHz, worst of 30 samples drawn on its own devices alone | `supply_stages.stage3_own_db` |
| `supply_stage3_total` | Die supply to differential at the output of the third gain stage, 1 kHz to 6 GHz, worst of 30 samples drawn on every block | `supply_stages.stage3_total_db` |
| `modulus_margin` | Smallest |1 + T| over the front end's feedback loops (photodiode bias, TIA halves and common mode, and each gain stage's constant-gm reference and transimpedance pair) and the trim common-mode loop of a data slicer and of the error slicer, 1 Hz to 100 GHz | `loops.modulus_margin` |
| `reference_startup` | Each gain stage's reference current on Rs after a supply ramp from 0 V, over its wanted operating point, worst stage | `loops.startup_ratio` |
| `reference_startup_transient` | Each gain stage's reference current on Rs at the end of the logic's bias wait (2.62 us) after a 100 ns supply ramp from 0 V with every capacitor discharged, over its operating point, stage farthest from one | `loops.startup_transient_ratio` |
| `startup_output` | Distance of the front end's idle differential output at the end of the bias wait after the same ramp from its operating point, one trim step | `loops.startup_output_mv` |
| `offset_worst_seed` | Offset bench's worst seed differs from the one that the mismatched lane carries (1) or not (0) | `offset.worst_seed_moved` |
| `prbs_mismatch` | PRBS7 bit errors on transistors with the offset bench's worst seed in the data path, trims from the logic | `mismatch_lane.errors` |
| `prbs_mismatch_bits` | Bits compared in the mismatched lane run | `mismatch_lane.bits` |
| `clock_displacement` | clk0 displacement at the d0 slicer from the supply aggressor through the package, code 0 | `clock.displacement_ui_pp` |
| `clock_model_error_pct` | Model's clk0 displacement pp against the model stage's loaded clock-path run, on the edges held back from the fit | `model.clock_model_error_pct` |
| `afe_supply_gain` | Nominal gain from the die supply to the differential slicer input with ideal bias currents on a quiet supply, worst from 10 MHz to 6 GHz | `afe.supply_gain_db` |
| `bandwidth_hold_typ` | Front-end -3 dB bandwidth at typ, held under its ceiling | `afe.bw_ghz` |
| `bandwidth_hold_fast` | Front-end -3 dB bandwidth at fast, held under its ceiling | `afe.bw_ghz` |
| `compression` | Large pulse peak over ten times the linear one, negative when the chain compresses | `model.compression_db` |
| `level_code` | Error slicer's level code, half the linear pulse peak through the compression, with 20% of the half range to spare | `model.level_code` |
| `noise_eye_width` | Model eye width at the slicer input with the front end's whole-band noise to 100 GHz, an upper bound, at 1e-6 | `model.noise_eye_width_ui` |
| `jtol_margin_ui` | Jitter case, smallest over the data slicers and both sides of the 1e-6 noise eye's edge less the slicer's extreme phase error | `model.jtol_margin_ui` |
| `sampling_margin_ui` | Smallest time from a data slicer's sampling instant to the nearest crossing of the slicer input, before or after, over the four data slicers and the judged bits | `lane.sampling_margin_ui` |
| `headroom_margin` | Smallest saturation margin, vds less vdsat, over the front end, the bias block and the slicers' static stacks, with the die supply at 0.635 V and the photodiode at its mean current | `headroom.margin_min_mv` |
| `constraints_derate` | On-chip variation derate that the timer holds from the logic's constraints at the slow and fast library corners, smallest | `constraints.derate_pct` |
<!-- results table ends -->

## Doubled wire loads

With nothing drawn, the Cherry-Hooper stages are the blocks most sensitive to parasitics, so every
wire load on their nets and routes can be doubled (chwire = 2). In the CI run on 83c62cf at slow with
doubled loads the transimpedance stayed at 69.4 dBΩ, the bandwidth fell from 7.78 to 7.71 GHz, the
peaking stayed at 0 dB, and the lane made no error in 127 bits with an eye of 222.9 mV and 0.981 UI.
The jitter case made no error, and supply rejection fell from 33.1 to 32.5 dB. Each margin's movement with
the wire load is plotted in `doc/wire_margin.png`.

![Margins against the Cherry-Hooper wire load](wire_margin.png)

Every bench whose netlist holds these loads was also rerun with them doubled at each corner at
which its rows are judged (`make wire2x`, 21 runs on commit 92dee81, the former front end, compared
with the CI run on f324828, table in `doc/wire_loads.md`). No margin turns negative. The rows that
lose most are below.

| Row | Corner | 1x | 2x | Limit |
|---|---|---|---|---|
| sampling_margin_ui | fast | 0.309 UI | 0.302 UI | at least 0.25 UI |
| bandwidth | slow | 7.70 GHz | 7.67 GHz | at least 6.5 GHz |
| bandwidth (every corner) | typ | 17.00 GHz | 16.56 GHz | at least 6.5 GHz |
| eye_height | slow | 216.3 mV | 215.2 mV | at least 100 mV |
| model_eye_height agreement | slow | 5.7% | 6.2% | at most 20% |
| jtol_margin_ui | fast | -0.058 UI | -0.062 UI | at least 0.03 UI (pending) |
| logic_failures | typ | 1 case | 4 cases | 0 (pending) |

The logic bench's extra misses at 2x are the two wrap cases and the latency case. The model's lock
point at typ moves by a third of a code, and those cases then miss their tolerance by a fraction of
a step.

## Headroom at 0.635 V

The lowest die supply in the lane at slow was 0.638 V with the 35 mVpp aggressor and 0.613 V with
70 mVpp (CI run on 83c62cf). The dumrx architecture (section Budgets) asks every stack to stay in
saturation at about 0.635 V at slow, with the full signal swing.

The headroom bench holds the die at the board supply less 30 mV (0.635 V at slow), puts the
photodiode at its mean current and prints each signal-path device's vds less the model's vdssat. A
self-cascode's source-side device runs in triode by design, so the bench judges every self-cascode
as one composite device, as `doc/headroom.md` explains. The smallest margin of each block is below
(headroom bench, signoff sim on commit d14a5a6, `doc/headroom.md`). A negative margin means the
device is out of saturation.

| Block | slow, 0.635 V (mV) | typ, 0.670 V (mV) | fast, 0.705 V (mV) |
|---|---|---|---|
| Photodiode source | 11.9 | 32.6 | 30.3 |
| Photodiode sink | 7.6 | 9.7 | 10.2 |
| TIA halves and their loads | 108.2 | 161.3 | 209.9 |
| TIA bias line and source cascode gate | 44.6 | 38.6 | 33.5 |
| TIA common-mode loop and its reference | 13.0 | 74.3 | 98.4 |
| Cherry-Hooper input and transimpedance pairs | 67.5 | 91.8 | 117.4 |
| Cherry-Hooper tails | 12.9 | 109.4 | 133.2 |
| Cherry-Hooper supply feed-forward | 243.0 | 241.3 | 236.5 |
| Cherry-Hooper active inductors | 108.7 | 96.7 | 77.1 |
| Cherry-Hooper constant-gm, tail and feed-forward gate references | 38.0 | 72.0 | 74.7 |
| Bias block mirrors | 13.5 | 85.3 | 147.8 |
| Slicer trim sinks and common-mode amplifier | -76.8 | -67.2 | -59.5 |

Every block but the slicers' trim amplifier keeps at least 7.6 mV at every corner. The bias block's
outputs into the first two stages keep 13.5 mV at slow since their bias lines end in 10-fin diodes.
At slow 5 of the 174 judged devices are out of saturation, all of them the trim common-mode
amplifier's Mob, one in each slicer: its output pulls the pass device's gate nearly down to the
amplifier's tail, which leaves Mob 7.0 mV in the error slicer (xload4.mob, -76.8 mV) and 14.6 mV in
the data slicers (-67.0 mV). The slicer inputs sit higher at typ and fast, where the amplifier
misses by 67.2 and 59.5 mV. The smallest margin at slow is -76.8 mV, so the row headroom_margin
stays pending.

## Plots

![Optical channel](channel.png)

The optical channel's response and the 100 µApp PRBS7 photocurrent that it gives, computed by
`dumrx/stimulus.py`.

![Eye at typ](eye_typ.png)
![Eye at slow](eye_slow.png)
![Eye at fast](eye_fast.png)

The slicer-input eyes of the transistor lane at typ, slow and fast, from the lane bench runs of the
CI run on commit 9200648.

![Bathtub at slow](bathtub_slow.png)

The bit error rate estimated by the model at slow against the sampling phase, with the whole-band
noise (an upper bound) and 0.5 ps rms of clock jitter, from the model bench run of the same CI run.

![Bring-up at typ](training_typ.png)

The interpolator code, the error code and the data trims through a bring-up of the logic on the model
at typ, from the logic bench of the CI run on commit 9200648.

![Routed logic](logic_layout.png)

The logic as placed and routed by the kit's OpenROAD flow, drawn from the routed layout of the flow
bench by `dumrx/layout_plot.py`.

## Limits of this datasheet

Every transistor figure is simulated on the schematic netlists with estimated wire loads. No block
is drawn, so nothing is extracted. The logic alone is placed and routed, and its timing is read
from the flow's own timer.

ngspice's devices are noiseless in transient. The transistor lane judges 127 bits, so its 0 errors
show that the eye is open and prove no error rate. Error rates, the sensitivity and the bathtub come
from the bit-level model. The model takes the slicer-input noise integrated to 100 GHz (11.1, 9.0
and 11.2 mV rms at typ, slow and fast, or 3.04, 3.06 and 3.13 µA rms at the input, in the CI run on
83c62cf) and 0.5 ps rms of stated clock jitter. That noise is an upper bound, because the slicer's
aperture filters part of what lies above 20 GHz, so the sensitivity (43.4, 47.8 and 43.8 µApp at
1e-12 against the 45 µApp stretch row) and the jitter case's margin are pessimistic. The model
agrees with the transistors within 10.0% on eye height and 2.5% on eye width in the same run.

These rows are unmet and pending, each with its best figure in the table above: the first two gain
stages' own and cumulative shares of the per-block supply budget and the slicer input's share (the
psrr row itself is met), the chain's compression at typ and fast, the jitter case's timing margin
at typ and fast and the headroom at 0.635 V. The jitter case itself makes no error in 1,000,000
bits at any corner.

The specification's ranges also allow corners that cross the process against the resistors and
capacitors. These run outside CI (`doc/crossed_corners.md`). There the transimpedance and the
supply rejection miss their rows, and with the resistors crossed the model's jitter case makes 21
and 1200 errors. The lane on transistors still makes no error in 127 bits at those two crossings, but
its eye is 61.8 mV at ss with R and C low and its sampling margin 0.219 UI at ff with R and C high
(commit 6b99d9b). The front end's group delay and the slicers' decision time are not measured in CI.
