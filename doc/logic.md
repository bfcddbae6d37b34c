# Logic

The logic takes the demux's 8 data bits and 2 error bits on its 1.5625 GHz clock (clk_div), deserialises them
into 32-bit words and runs everything else on the word clock, clk_div divided by four (390.625 MHz). It
calibrates the slicer offsets, tracks the error slicer's level, recovers the clock with a sign-sign
Mueller-Muller loop that steers both interpolators, and checks PRBS7 on the received words. The sources are
synthesisable SystemVerilog in `rtl/`, one module a file, with `dumrx_logic` as the top level.

| Module | Clock | Function |
|---|---|---|
| reset_sync | either | asserts reset at once and releases it after two edges of its own clock |
| deser | clk_div | 8:32 data and 2:8 error bits, word clock |
| sequencer | word | bring-up states, one time-out flag a step |
| offset_cal | word | successive approximation of the five slicer trims on an idle input, then a ones-density check |
| level | word | sign-sign tracking of the error slicer's level dLev |
| cdr | word | Mueller-Muller votes, proportional and integral paths, code_mean, lock detect |
| pi_drive | word, both edges | one interpolator's sign and cell lines from its code |
| prbs_check | word | PRBS7 checker that seeds from the received bits and then runs free |
| regs | word | host port and registers |

The top level's ports and its registers are tabulated in the README.

## Word framing and timing

The deserialiser counts clk_div cycles 0 to 3 of a word. It samples q and qe on each rising edge of clk_div
and hands the whole word over on the edge that samples cycle 3. word_clk rises on the edge that samples
cycle 2 and falls on the edge that samples cycle 0, so a testbench that drives q can find cycle 0 as the
second clk_div edge after a rising edge of word_clk.

The word domain reads the handed-over word directly, three clk_div periods after it was loaded. Paths from
`deser.word_data` and `deser.word_error` into word-clock flip-flops therefore have three clk_div periods
(1.92 ns) for setup and one for hold, and the flow must carry this as a multicycle exception. rx_data is
that word registered once more.

A word's votes change the interpolator code on the word-clock edge that reads the word, which is 0.75 to 1.5
words after its samples reach the logic, plus the demux's own latency. Trim codes change on a word-clock
edge, and the offset calibration ignores the next four words.

## Bring-up

After reset the sequencer passes through the states below in order. A step that reaches its time-out sets
its own sticky flag in the status register, and bring-up carries on with the next step. Writing the restart
bit starts again from state 0 and clears these flags. The cal_timeout bits are cleared when calibration
starts again.

| State | Step | Ends when | Time-out in words |
|---|---|---|---|
| 0 | reset | one word after reset is released | |
| 1 | bias wait | 2^bias_shift words have passed (1024 by default) | |
| 2 | offset calibration | the search and its check are done (1188 words by default) | 16383 |
| 3 | level start | the level code has reversed its direction four times | 4095 |
| 4 | CDR acquisition | two 256-word windows in a row each hold at most 64 net votes | 16383 |
| 5 | tracking | never | |

cal_idle is high in state 2, and the input must then be idle (dark or unmodulated light). The five slicers
are calibrated in parallel, the error slicer on its own trim without dLev. Each of the eight decisions of
the search waits four words and then counts each slicer's ones over 2^(4 + words_shift) words, 8 samples a
word (1024 samples by default). The bit under trial is kept where a slicer still reads more than half ones,
because such a slicer needs a higher code. After the last bit the ones are counted once more at the final
codes, and a slicer at code 0 or 255 whose ones lie outside 1/4 to 3/4 of its samples gets its bit of
cal_timeout. A slicer whose offset lies beyond the trim range therefore ends at a rail with that bit set,
while the others are calibrated as usual. The check judges rails only, because inside the range the search
ends up to a step below the balancing code, and at the error slicer's doubled step that can read more than
3/4 ones when the noise is low.

In state 3 the level is loaded with the start level and tracked from then on. The CDR runs from state 4.
Before that it holds the interpolators at the start code. The PRBS checker is held in its search until
state 5.

## Clock and data recovery

Each word gives one error sample of bit 0 in every clock period. A sample of a one whose neighbours differ
gives a vote. A sample taken after the pulse peak sees more of the following bit than of the previous one,
so an error bit equal to the previous bit marks an early clock and moves the code up (later). The votes of
a word, at most eight, feed the loop.

| Path | Gain | Range |
|---|---|---|
| proportional | 2^-(4 + kp_shift) code step a vote, 1/16 by default | |
| integral | 2^-(10 + ki_shift) code step a word a vote, 2^-12 by default, off with ki_shift = 7 | ±1 step a word, saturating (300 ppm is 0.154) |
| phase | proportional plus integral, clamped to ±1 code step a word | 6-bit code and 16 fraction bits |

The Q interpolator's code is the I code plus 16 plus skew. Each interpolator's controls follow its code one
step a word at most. The 16 cells are steered between the axes one at a time, counting up in even quadrants
and down in odd ones. A sign line changes on the falling edge of word_clk, and only while its axis carries no
cell. Where a step empties an axis, the cell moves on the rising edge and the sign half a word clock later.
Where a step puts a cell on an empty axis whose sign must change, the sign changes first and the cell
follows on the next rising edge, so that step takes one word longer.

code_mean is the latest code plus the rounded mean of the last 64 codes' offsets from it. The offsets are
summed along the path of single steps, so they equal the offsets wrapped into ±32 whenever the code has moved
less than half a circle in 64 words.

## Level and PRBS check

Every bit-0 sample of a one votes on dLev: up when the error slicer read above the level, down otherwise.
The level accumulates 2^-(3 + level_shift) code a vote (1/16 by default) with ten fraction bits and holds at
0 and 127. error_code is the error slicer's trim plus the level's integer code.

The PRBS7 checker (x^7 + x^6 + 1) seeds its state from the last seven bits of a received word and then
predicts the following words. Eight error-free words in a row lock it, and from then on it runs free and
counts each wrong bit once, saturating at 65535. A word that differs during the confirmation seeds it again.
It restarts on entering tracking and on the PRBS restart bit.

## Checks

`make lint` runs Verilator with all warnings and Yosys (`read_slang`, then `synth`) on the sources and fails
on any warning. The synthesised top level has about 4500 generic gates, 638 of them flip-flops.

The reset test (bench `reset`, `python3 -m dumrx.reset_test`) builds the top level and `benches/reset_tb.sv`
with Icarus. The testbench drives PRBS7 on q and qe, shortens the bias wait and the calibration by register,
and checks every output bit and all 16 registers for X or Z on each word clock from the first rising edge
after reset is released, for 400 words, then again for 100 words after a second reset. It prints
`unknown_outputs` and `checked_bits`, 0 and 190500 in `signoff sim signoff/lane.toml reset`, which took
2.1 s (0.04 CPU minutes).
