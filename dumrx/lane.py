"""Lane and model benches"""

import argparse
import dataclasses
import math
import re
import resource
import sys
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from dumrx import bring_up, codes, jtol, measure, model, phase, slicer_char, stage_store, stimulus
from dumrx.cosim import CosimFailed
from dumrx.runner import (DECK_CPU, ROOT, Corner, SimulationFailed, bench_deck, bench_figures, cpu_seconds,
                          for_corner, progress, read_table, report, run_deck, simulator_counts,
                          with_max_step)
UI = stimulus.UI
PERIOD = stimulus.CLOCK_PERIOD
BIT_RATE = stimulus.BAUD

# run lengths, by count
DISCARDED_BITS = 32
JUDGED_BITS = 127

# The tail carries the last judged bit through the front end and the demux, about 1.45 ns.
TAIL_BITS = 24
LANE_BITS = DISCARDED_BITS + JUDGED_BITS + TAIL_BITS

# bench clocks
CLOCK_SWING = 0.4
CLOCK_COMMON = 0.45
CLOCK_EDGE = 25e-12
CLOCK_SOURCE_OHMS = 50
REFERENCE_CURRENT = stimulus.REFERENCE_CURRENT
RESET_RELEASE = 2.45e-9

# The DC-coupled clock buffers hold clk0 within 0.1 ps of its final phase from the fifth edge on,
# about 1.4 ns after the clocks are released.
CLOCK_SETTLE = 1.4e-9

# Clock-path runs with the package: trapezoidal integration, the step by process. At 2 ps no clk0 edge moved by
# more than 0.15 ps against 1 ps, and at 3 ps the model stage's run moved clk0 by 0.1 ps against 2 ps at
# typ. Gear at 2 ps stopped on a time step too small in the package inductor at fast, trapezoidal
# integration at 3 ps did so at fast and at 4 ps at typ, always at the package node vdd_mid.
CLOCK_BENCH_OPTIONS = ".options method=trap klu"
CLOCK_BENCH_STEP = {"tt": "3p", "ss": "3p", "ff": "2p"}


# data lines held 10 mV apart, so every slicer decides the same way each period
CLOCK_DATA_COMMON = 0.45
CLOCK_DATA_INPUT = 10e-3

# The model stage's clock-path run fits the clock's supply response on the first FIT_EDGES settled
# edges and judges it on the later ones only, because a fit always comes close to its own points.
LOADED_SETTLE = CLOCK_SETTLE
FIT_EDGES = 8
JUDGED_EDGES = 6
LOADED_STOP = LOADED_SETTLE + (FIT_EDGES + JUDGED_EDGES + 0.5) * stimulus.CLOCK_PERIOD

# An edge 5 ps off the fit, more than the clock bench's whole displacement, means an unsettled path.
LOADED_RESIDUAL = 5e-12
LOADED_FILE = "loaded.dat"

# settings that only the clock-path and lane runs read, left out of the block runs' digest
AGGRESSOR_SETTINGS = ("aggr_mvpp",)

# The clock buffers' cross-coupled pairs leave every clock at mid-rail in the operating point, where the
# slicer and demux latches give Newton no start. The clocks are held low for the operating point
# only and released at time zero.
CLOCK_START = """* clocks low for the operating point
.ic v({prefix}clk0)=0 v({prefix}clk90)=0 v({prefix}clk180)=0 v({prefix}clk270)=0"""

# Gear integration, KLU being faster than the sparse solver on the whole lane. The model stage's pulse
# runs take a 2 ps maximum step, which halved the block decks' time against 1 ps at typ.
TRANSIENT_OPTIONS = ".options method=gear klu"
MAX_STEP = "2p"

# The code sweep runs at an 8 ps maximum step. Against 4 ps at typ it moved the tables by at most
# 1.0 ps, a fifth of a code step, and cut the run from 99 to 61 CPU s.
SWEEP_MAX_STEP = "8p"

# Maximum step of the lane, by process, with gear integration. At fast, 3 ps and 4 ps stopped on a
# time step too small at the package node xpackage.vdd_mid, and so did 2 ps with the 70 mVpp
# aggressor of random dwells, at 9.33 ns. Trapezoidal integration at 2 ps let the die's common mode
# against the board ground ring by up to 180 mV.
LANE_MAX_STEP = {"tt": "2p", "ss": "2p", "ff": "1.5p"}

# Processes whose lanes take bench clocks as B sources and an aggressor without the points inside its
# flat runs.
# Every PWL corner is a breakpoint, after which the simulator restarts at a tenth of its step, and at
# fast this took about 15% of the lane's Newton iterations.
FEW_BREAKPOINTS = {"ff"}

# Shunt every node to ground through 1 Gohm on ff devices. Without it the lane with 70 mVpp of aggressor
# and no clock breakpoints took 8 Newton iterations a point and stopped at 1.494 ns on a time step
# too small at xpackage.vdd_mid. The shunts draw about a nanoamp a node.
LANE_OPTIONS = {"tt": TRANSIENT_OPTIONS, "ss": TRANSIENT_OPTIONS, "ff": f"{TRANSIENT_OPTIONS} rshunt=1e9"}

# written photocurrent node, ahead of the optical channel
CHANNEL_INPUT = "channel_in"

# Pulse runs, from the operating point at the mean photocurrent. The step to the zero level settles
# within 3 UI at slow, so five zero bits lead the one. The pulse settles within 3 UI of its bit at
# typ, leaving only the coupling's slow undershoot, so 10 bits of tail keep slow's wider pulse.
PULSE_LEAD_BITS = 5
PULSE_TAIL_BITS = 10

# bias block of the block decks, on an ideal supply
BIAS = """Xbias iref vdd 0 ib_tia ib_ch1 ib_ch2 ib_ch3 ib_s0 ib_s1 ib_s2 ib_s3 ib_se ib_rxi ib_rxq ib_pii ib_piq
+ ib_d90 ib_d180 ib_d270 bias"""

# aggressor seed, fixed
AGGRESSOR_SEED = 20261219

# linear pulse amplitude, a tenth of the full swing
SMALL_PULSE = 10e-6
SWING_RATIO = stimulus.SWING / SMALL_PULSE

TRIM_ZERO = 128

# The error slicer's threshold from code 128 against the code's distance from it, measured at typ. It
# only places the extra codes at which the corner's own thresholds are measured, at LEVEL_SHIFTS from
# its guess, with code 128 measured too. The shifts lean upwards because the DAC compresses more at
# slow and fast, where the level's code lay 9 and 4 codes above the guess (1 at typ).
ERROR_CURVE_CODES = np.array([0, 16, 32, 48, 64, 80, 96, 112, 127])
ERROR_CURVE_VOLTS = np.array([0.0, 0.161, 0.239, 0.295, 0.349, 0.402, 0.456, 0.511, 0.566])
LEVEL_SHIFTS = (0, 16)

# data slicers' clocks in the lane, d0 to d3
DATA_CLOCKS = ("clk0", "clk90", "clk180", "clk270")

# model eye on the lane's bits
MODEL_GRID = 0.5e-12
EYE_DELAYS = np.arange(0, 6 * UI, 0.5e-12)





def lane_max_step(corner):
    return for_corner(LANE_MAX_STEP, corner)


def bench_clocks(stop=None):
    """Quadrature bench clocks behind 50 ohm per side, Q a quarter period after I.

    The clocks start from their common mode so that the operating point has no differential input
    and the clock buffers start balanced. The I clock rises through zero at 320 ps and
    every period after it.

    Given a stop time, each clock is a B source that lists its corners up to the stop. It is the same
    waveform, but a B source sets no breakpoints, and the simulator restarts at a tenth of its step
    after every breakpoint.
    """
    low = CLOCK_COMMON - CLOCK_SWING / 4
    high = CLOCK_COMMON + CLOCK_SWING / 4
    half = CLOCK_EDGE / 2
    lines = ["* bench clocks"]
    for axis, delay in (("i", 0.0), ("q", PERIOD / 4)):
        for side, (first, second) in (("p", (high, low)), ("n", (low, high))):
            node = f"clk{axis}_{side}"
            if stop is None:
                points = [(0, CLOCK_COMMON), (half, first), (PERIOD / 2 - half, first),
                          (PERIOD / 2 + half, second), (PERIOD - half, second), (PERIOD + half, first)]
                words = " ".join(f"{moment:.4e} {level:.4g}" for moment, level in points)
                lines.append(f"Vclk{axis}{side} {node}_source 0 PWL({words}) r={half:.4e} td={delay:.4e}")
            else:
                corners = ((half, first), (PERIOD / 2 - half, first), (PERIOD / 2 + half, second),
                           (PERIOD - half, second))
                points = [(0.0, CLOCK_COMMON), (delay, CLOCK_COMMON)][:1 if delay == 0 else 2]
                for period in range(math.ceil(stop / PERIOD) + 1):
                    points += [(delay + period * PERIOD + moment, level) for moment, level in corners]
                # seven digits, so that corners past 10 ns keep their half picoseconds
                words = [f"{moment:.7e}, {level:.4g}" for moment, level in points]
                rows = [", ".join(words[start:start + 6]) for start in range(0, len(words), 6)]
                lines.append(f"Bclk{axis}{side} {node}_source 0 V=pwl(time,\n+ " + ",\n+ ".join(rows) + ")")
            lines.append(f"Rclk{axis}{side} {node}_source {node} {CLOCK_SOURCE_OHMS}")
    return "\n".join(lines)


def without_flat_points(time, value):
    """A PWL's points less those inside a flat run, which change nothing but each set a breakpoint."""
    time, value = np.asarray(time), np.asarray(value)
    flat = (value[1:-1] == value[:-2]) & (value[1:-1] == value[2:])
    keep = np.concatenate([[True], ~flat, [True]])
    return time[keep], value[keep]


def clock_phases(time, reference, clock, level):
    """Rising clock edges that follow a rising reference crossing, with their delays after the latest one,
    modulo one clock period."""
    edges = measure.rising_edges(time, clock, level)
    references = phase.crossings(time, reference, 0.0, rising=True)
    if edges.size == 0 or references.size == 0:
        raise SimulationFailed("no clock edge or no bench clock crossing")
    kept, delays = [], []
    for edge in edges:
        earlier = references[references <= edge]
        if earlier.size:
            kept.append(edge)
            delays.append(edge - earlier[-1])
    if not kept:
        raise SimulationFailed("no clock edge follows a bench clock crossing")
    return np.array(kept), np.array(delays) % PERIOD


def clock_loads(plus, minus, supply, ground):
    """The five slicers, three clock-load dummies and the demux that load the four clock phases in the
    lane, on data lines held at plus and minus."""
    trims = " ".join(supply if bit else ground for bit in codes.trim_bits(TRIM_ZERO))
    return f"""Xslicer0 {plus} {minus} clk0 {trims} d0 {supply} {ground} ib_s0 slicer
Xslicer1 {plus} {minus} clk90 {trims} d1 {supply} {ground} ib_s1 slicer
Xslicer2 {plus} {minus} clk180 {trims} d2 {supply} {ground} ib_s2 slicer
Xslicer3 {plus} {minus} clk270 {trims} d3 {supply} {ground} ib_s3 slicer
Xslicere {plus} {minus} clk0 {trims} e {supply} {ground} ib_se slicer {slicer_char.ERROR_PARAMS}
Xdummy90 {plus} {minus} clk90 {trims} dummy_q90 {supply} {ground} ib_d90 slicer
Xdummy180 {plus} {minus} clk180 {trims} dummy_q180 {supply} {ground} ib_d180 slicer
Xdummy270 {plus} {minus} clk270 {trims} dummy_q270 {supply} {ground} ib_d270 slicer
Vrstb rstb {ground} PWL(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 20e-12:.4e} {{vdd}})
Xdemux d0 d1 d2 d3 e clk0 clk90 clk180 clk270 rstb q0 q1 q2 q3 q4 q5 q6 q7 qe0 qe1 clkq {supply} {ground} demux"""


def code_ports(code_i, trims, high, low):
    """Lane control ports for an I-path interpolator code and five trim codes."""
    words = []
    for code in (code_i, codes.quadrature_code(code_i)):
        si, sq, weights = codes.pi_controls(code)
        words += [high if bit else low for bit in [si, sq] + weights]
    for trim in trims:
        words += [high if bit else low for bit in codes.trim_bits(trim)]
    return " ".join(words)


# model stage: block simulations at the corner

def pulse_response(corner, amplitude, stem):
    """Differential slicer-input response to PULSE_LEAD_BITS zero bits, one one bit and PULSE_TAIL_BITS
    zero bits of the given swing, against the operating point at the pattern's mean photocurrent, by
    transient on the front end with every slicer as load. Returns the time grid, the response and the
    one bit's start.

    The photodiode's bias loops hold the mean photocurrent, so in the lane the chain swings about its
    operating point, and the zero bits before the one settle it at the zero level.
    """
    lead_bits, tail_bits = PULSE_LEAD_BITS, PULSE_TAIL_BITS
    pattern = np.zeros(lead_bits + 1 + tail_bits, dtype=int)
    pattern[lead_bits] = 1
    time, level = stimulus.nrz_points(pattern)
    time = np.concatenate([[0.0, stimulus.EDGE], time[1:]])
    level = np.concatenate([[0.5, 0.0], level[1:]])
    card = corner.folder / f"{stem}_current.inc"
    stimulus.write_pwl(card, "photo", "0", CHANNEL_INPUT, time, stimulus.MEAN_LEVEL + amplitude * (level - 0.5))
    stop = pattern.size * UI
    body = f"""
.include {ROOT}/spice/afe.sp
Vdd vdd 0 {{vdd}}
Iref vdd iref {REFERENCE_CURRENT}
{BIAS}

* photocurrent through the optical channel
.include {card.name}
{stimulus.channel_deck(CHANNEL_INPUT, "pd_k", "pd_a")}

* photodiode and bond wires
Cpd pd_k pd_a 240f
Lbond_k pd_k bond_k 0.2n
Rbond_k bond_k padp 0.1
Lbond_a pd_a bond_a 0.2n
Rbond_a bond_a padn 0.1
Xafe padp padn outp outn vdd 0 ib_tia ib_ch1 ib_ch2 ib_ch3 afe

* slicers and dummies as load, clock held low
{slicer_loads('outp', 'outn', 'vdd', '0')}
{TRANSIENT_OPTIONS}
.tran 0.5p {stop:.4e} 0 {MAX_STEP}
"""
    table = run_deck(corner, stem, body, stop, [("outp", "v(outp)"), ("outn", "v(outn)")])
    differential = table["outp"] - table["outn"]
    grid = np.arange(0, stop, MODEL_GRID)
    response = np.interp(grid, table["time"], differential) - differential[0]
    return grid, response, lead_bits * UI


def isolated_pulse(grid, response, start):
    """The one bit's pulse from the zero level just before it, on a grid from its start."""
    if not grid[0] <= start < grid[-1]:
        raise SimulationFailed(f"the pulse start {start:.4g} s lies outside the response")
    offsets = np.arange(0, grid[-1] - start, MODEL_GRID)
    return offsets, np.interp(start + offsets, grid, response) - np.interp(start, grid, response)


def slicer_loads(plus, minus, supply, ground):
    """The five slicers and three clock-load dummies that sit on the data lines in the lane."""
    trims = " ".join(supply if bit else ground for bit in codes.trim_bits(TRIM_ZERO))
    lines = []
    for index, bias in enumerate(("ib_s0", "ib_s1", "ib_s2", "ib_s3", "ib_se", "ib_d90", "ib_d180", "ib_d270")):
        variant = f" {slicer_char.ERROR_PARAMS}" if bias == "ib_se" else ""
        lines.append(f"Xload{index} {plus} {minus} {ground} {trims} load_q{index} {supply} {ground} {bias} slicer"
                     + variant)
    return "\n".join(lines)


def front_end_current(corner):
    """The front end's supply current in amperes at the corner, from an operating point at the pattern's
    mean photocurrent with the slicers and dummies as load. The clock-path runs draw it as a DC load in
    place of the front end, which is the only block of the lane that they leave out."""
    biases = stimulus.bias_sources("vdd_ref")
    body = f"""
.include {ROOT}/spice/afe.sp

* front end on its own supply
Vfe vdd 0 {{vdd}}
Vsl vdd_slicer 0 {{vdd}}
Vref vdd_ref 0 {{vdd}}
{biases}
Ipd padp padn dc {stimulus.MEAN_LEVEL:.6g}
Xafe padp padn outp outn vdd 0 ib_tia ib_ch1 ib_ch2 ib_ch3 afe
{slicer_loads('outp', 'outn', 'vdd_slicer', '0')}

.control
op
let front_end_ma = -i(vfe)*1000
print front_end_ma
.endc
"""
    run_deck(corner, "front_end_op", body, None, None)
    current = bench_figures(corner.folder / "front_end_op.log", ["front_end_ma"])["front_end_ma"] * 1e-3
    if current <= 0:
        raise SimulationFailed(f"the front end draws {current:.4g} A")
    report("front_end_ma", current * 1e3)
    return current


def clock_sweep(corner):
    """Code-to-phase tables of both interpolators from the interpolator bench deck, with capacitor loads."""
    deck = with_max_step(bench_deck("benches/pi.sp"), SWEEP_MAX_STEP)
    waves = corner.folder / phase.WAVE_FILE
    waves.unlink(missing_ok=True)
    run_deck(corner, "sweep", deck, None, None)
    figures, table_i, table_q = phase.measure(phase.read_waves(waves))
    return figures, table_i, table_q


def clock_bench_deck(corner, aggressor_card, rest, code=0, clocks=None):
    """Clock path at one code with every slicer, dummy and the demux as load, the board supply with its
    aggressor in series, the package and the decap to the die, a DC load of rest amperes for the front
    end. The bench clocks are bench_clocks() unless given. The deck has no .tran line."""
    controls = code_ports(code, [], "vdd_die", "vss_die")
    plus = CLOCK_DATA_COMMON + CLOCK_DATA_INPUT / 2
    minus = CLOCK_DATA_COMMON - CLOCK_DATA_INPUT / 2
    return f"""
.include {ROOT}/spice/clock.sp
.include {ROOT}/benches/package.sp

* board supply with its aggressor in series, package to the die
Vboard board_source 0 {{vdd}}
.include {aggressor_card.name}
Xpackage board_vdd 0 vdd_die vss_die package
Xdecap vdd_die vss_die decap
Irest vdd_die vss_die {rest:.6g}

* bias, the front-end outputs into resistors
Iref vdd_die iref {REFERENCE_CURRENT}
Xbias iref vdd_die vss_die ib_tia ib_ch1 ib_ch2 ib_ch3 ib_s0 ib_s1 ib_s2 ib_s3 ib_se ib_rxi ib_rxq ib_pii ib_piq
+ ib_d90 ib_d180 ib_d270 bias
Rtia ib_tia vss_die 10k
Rch1 ib_ch1 vss_die 10k
Rch2 ib_ch2 vss_die 10k
Rch3 ib_ch3 vss_die 10k

{clocks or bench_clocks()}

* clock path at code {code}
Xclock clki_p clki_n clkq_p clkq_n {controls}
+ clk0 clk90 clk180 clk270 vdd_die vss_die ib_rxi ib_rxq ib_pii ib_piq clock

* slicers, dummies and demux as clock load
Vdata_p data_p vss_die {plus}
Vdata_n data_n vss_die {minus}
{clock_loads('data_p', 'data_n', 'vdd_die', 'vss_die')}
Cr_d0 d0 vss_die {{1f*cscale}}
Cr_d1 d1 vss_die {{1f*cscale}}
Cr_d2 d2 vss_die {{1f*cscale}}
Cr_d3 d3 vss_die {{1f*cscale}}
Cr_e e vss_die {{1f*cscale}}

{CLOCK_START.format(prefix="")}
{CLOCK_BENCH_OPTIONS}
"""


def clock_loaded(corner):
    """The clock's supply response from the clock bench's deck at code 0, shorter, at its step, with
    every slicer, dummy and the demux as load: a ClockFit whose phase is clk0's at the d0 slicer at
    the die supply's mean."""
    stop = LOADED_STOP
    aggressor_time, aggressor = stimulus.aggressor(stop, corner.aggressor_volts, AGGRESSOR_SEED)
    card = corner.folder / "loaded_aggressor.inc"
    stimulus.write_pwl(card, "aggressor", "board_vdd", "board_source", aggressor_time, aggressor, kind="V")
    body = clock_bench_deck(corner, card, front_end_current(corner)) + f".tran 0.5p {stop:.4e} 0 {for_corner(CLOCK_BENCH_STEP, corner)}\n"
    table = run_deck(corner, "loaded", body, stop, [("reference", "v(clki_p)-v(clki_n)"),
                                                    ("clk0", "v(clk0)-v(vss_die)"),
                                                    ("die", "v(vdd_die)-v(vss_die)")])
    report("loaded_cpu_s", DECK_CPU["loaded"])
    edges, phases = clock_phases(table["time"], table["reference"], table["clk0"], corner.vdd / 2)
    settled = table["time"] > LOADED_SETTLE
    report("loaded_die_pp_mv", measure.span(table["die"][settled]) * 1e3)
    return supply_response(edges, phases, table["time"], table["die"])


@dataclass
class ClockFit:
    """Clock phase (s) at the die supply's mean, gains (s/V) on the supply at each edge and one clock
    period before it, the largest residual (s) on the fitted edges and the judgement on the later ones."""

    phase: float
    now: float
    previous: float
    residual: float
    model_pp: float
    measured_pp: float
    error_pct: float
    judged: int


def supply_response(edges, phases, time, die, settle=LOADED_SETTLE):
    """Fit the clock's supply response on the first FIT_EDGES edges after the settle time and judge
    it on the later ones, at least JUDGED_EDGES of them.

    edges are clk0's rising edges (s) and phases their delays after the bench clock, modulo the
    period. The die supply (time, die) counts from its mean after the settle time.
    """
    edges, phases = np.asarray(edges, dtype=float), np.asarray(phases, dtype=float)
    time, die = np.asarray(time, dtype=float), np.asarray(die, dtype=float)
    if edges.shape != phases.shape or edges.ndim != 1:
        raise SimulationFailed("clock edges and phases do not match")
    settled = edges > settle
    if np.count_nonzero(settled) < FIT_EDGES + JUDGED_EDGES:
        raise SimulationFailed(f"{np.count_nonzero(settled)} settled clock edges, "
                               f"{FIT_EDGES + JUDGED_EDGES} needed")
    try:
        deviation = die - measure.average(time, die, settle, time[-1])
    except ValueError as failure:
        raise SimulationFailed(f"die supply: {failure}")
    fitted, held = slice(0, FIT_EDGES), slice(FIT_EDGES, None)
    edges, phases = edges[settled], phases[settled]
    phase, now, previous, residual = displacement_fit(edges[fitted], phases[fitted], time, deviation)
    report("clock_displacement_residual_ps", residual * 1e12)

    # An unsettled path can hide in the fit's gains, so the held-back edges are checked as well.
    try:
        moves = model.clock_moves(now, previous, edges[held], time, deviation)
    except ValueError as failure:
        raise SimulationFailed(f"clock fit: {failure}")
    strays = (phases[held] - phase - moves + PERIOD / 2) % PERIOD - PERIOD / 2
    held_residual = float(np.max(np.abs(strays)))
    report("clock_held_residual_ps", held_residual * 1e12)
    if max(residual, held_residual) > LOADED_RESIDUAL:
        raise SimulationFailed(f"clk0 strays {max(residual, held_residual) * 1e12:.2f} ps from its fit against "
                               "the die supply")
    model_pp, measured_pp, error_pct = displacement_judgement(now, previous, edges[held], phases[held], time,
                                                              deviation)
    return ClockFit(phase, now, previous, residual, model_pp, measured_pp, error_pct, int(edges[held].size))


def _about_centre(phases):
    """Circular mean of clock phases and the phases unwrapped about it."""
    centre = np.angle(np.mean(np.exp(2j * np.pi * phases / PERIOD))) / (2 * np.pi) * PERIOD
    return centre, (phases - centre + PERIOD / 2) % PERIOD - PERIOD / 2


def _supply_columns(edges, time, deviation):
    try:
        return model.clock_supply_taps(edges, time, deviation)
    except ValueError as failure:
        raise SimulationFailed(f"die supply: {failure}")


# An edge's delay follows the supply while the edge passes the DC-coupled clock path, and also the
# supply at the previous edge of the same clock, a clock period earlier, for a reason not traced. A
# gain behind a first-order lag missed the agreement row at slow and fast, where the two taps pass.
def displacement_fit(edges, phases, time, deviation):
    """Phase at zero deviation, gains (s/V) on the die supply's deviation at each edge and one clock
    period before it, and the largest residual, of a least-squares fit to clock phases.

    The phases are unwrapped about their circular mean, so a phase near the period's ends fits too.
    """
    edges, phases = np.asarray(edges, dtype=float), np.asarray(phases, dtype=float)
    if phases.shape != edges.shape or phases.ndim != 1 or phases.size < 4:
        raise SimulationFailed(f"{phases.size} clock edges against the die supply, four or more needed")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(edges))):
        raise SimulationFailed("a clock edge or phase is not finite")
    columns = _supply_columns(edges, time, deviation)
    centre, moved = _about_centre(phases)
    matrix = np.column_stack([np.ones(edges.size), columns])
    solution, _, rank, _ = np.linalg.lstsq(matrix, moved, rcond=None)
    if rank < 3:
        raise SimulationFailed("the die supply does not move the clock edges' two taps apart")
    intercept, now, previous = solution
    residual = float(np.max(np.abs(moved - matrix @ solution)))
    return float((centre + intercept) % PERIOD), float(now), float(previous), residual


def displacement_judgement(now, previous, edges, phases, time, deviation):
    """The model's displacement pp (s) at the clock edges, from its gains (s/V) on the die supply's
    deviation, the measured phases' pp (s) and the model's error in % of the measured pp."""
    edges, phases = np.asarray(edges, dtype=float), np.asarray(phases, dtype=float)
    if edges.shape != phases.shape or edges.ndim != 1 or edges.size < 2:
        raise SimulationFailed(f"{edges.size} clock edges and {phases.size} phases, two or more matching needed")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(phases))):
        raise SimulationFailed("a clock edge or phase is not finite")
    try:
        moves = model.clock_moves(now, previous, edges, time, deviation)
    except ValueError as failure:
        raise SimulationFailed(f"die supply: {failure}")
    _, moved = _about_centre(phases)
    model_pp, measured_pp = measure.span(moves), measure.span(moved)
    if measured_pp <= 0:
        raise SimulationFailed("the judged clock edges do not move")
    return float(model_pp), float(measured_pp), float(abs(model_pp - measured_pp) / measured_pp * 100)


def clock_table(corner, sweep):
    """clk0 phase at d0 by I code and clk90 phase by Q code: the swept tables of clock_sweep moved by the
    load correction of clk0 at code 0."""
    figures, (codes_i, phases_i), (codes_q, phases_q) = sweep
    for name, measured in (("I", codes_i), ("Q", codes_q)):
        if list(measured) != list(range(codes.STEPS)):
            raise SimulationFailed(f"interpolator sweep measured {name} codes {list(measured)}")
    loaded = clock_loaded(corner)
    correction = (loaded.phase - phases_i[0] + PERIOD / 2) % PERIOD - PERIOD / 2
    report("clock_load_correction_ps", correction * 1e12)
    report("clock_displacement_ps_per_mv", loaded.now * 1e12 * 1e-3)
    report("clock_displacement_previous_ps_per_mv", loaded.previous * 1e12 * 1e-3)
    report("clock_judged_edges", loaded.judged)
    report("clock_model_displacement_ps_pp", loaded.model_pp * 1e12)
    report("clock_measured_displacement_ps_pp", loaded.measured_pp * 1e12)
    report("clock_model_error_pct", loaded.error_pct)
    report("pi_inl_ui", figures["inl_ui"])

    # Move the Q table by clk0's correction too, until a loaded run of clk90 gives its own.
    return ((np.asarray(phases_i) + correction) % PERIOD, (np.asarray(phases_q) + correction) % PERIOD, loaded)


def choose_code(clock_times, peak_time):
    """Interpolator code whose clk0 edge falls on the pulse peak, modulo a unit interval."""
    residual = (clock_times - peak_time + UI / 2) % UI - UI / 2
    code = int(np.argmin(np.abs(residual)))
    return code, residual[code]


def compression_limit(linear, large):
    """Limit L of the front end's compression L * tanh(x / L), fitted by least squares to the large
    response over the linear one scaled to the same swing, both against the operating point.

    A chain that does not compress fits the largest limit that the model takes, 100 V.
    """
    linear, large = np.asarray(linear, dtype=float), np.asarray(large, dtype=float)
    if linear.shape != large.shape or linear.ndim != 1 or linear.size < 3:
        raise SimulationFailed("the linear and large responses do not match")
    if not (np.all(np.isfinite(linear)) and np.all(np.isfinite(large))):
        raise SimulationFailed("the linear or large response is not finite")
    if np.ptp(linear) <= 0 or np.ptp(large) <= 0:
        raise SimulationFailed("the linear or large response is flat")

    def misfit(log_limit):
        limit = np.exp(log_limit)
        return float(np.sum((limit * np.tanh(linear / limit) - large) ** 2))

    low, high = np.log(1e-3), np.log(100.0)
    found = optimize.minimize_scalar(misfit, bounds=(low, high), method="bounded",
                                     options={"xatol": 1e-6, "maxiter": 500})
    if not found.success:
        raise SimulationFailed(f"the compression fit did not converge: {found.message}")
    return float(np.exp(found.x))


def compression_db(small_peak, large_peak, ratio=SWING_RATIO):
    """Large pulse peak over `ratio` times the small one, in dB: negative when the chain compresses."""
    if not (small_peak > 0 and large_peak > 0 and math.isfinite(small_peak) and math.isfinite(large_peak)):
        raise SimulationFailed(f"pulse peaks {small_peak!r} V and {large_peak!r} V are not positive levels")
    return 20 * math.log10(large_peak / (ratio * small_peak))


# front-end AC bench figures, the slicer-input noise by band limit
FRONT_END_FIGURES = ("zt_dbohm", "noise_mv_rms_to_9g375", "noise_mv_rms_to_20g", "noise_mv_rms_to_60g",
                     "noise_mv_rms", "noise_mv_rms_above_20g", "noise_ua_rms", "supply_gain_db")


def front_end_figures(corner):
    """Transimpedance, slicer-input noise in bands and nominal supply gain from the front-end AC bench deck."""
    run_deck(corner, "afe", bench_deck("benches/afe.sp"), None, None)
    return bench_figures(corner.folder / "afe.log", FRONT_END_FIGURES)


def front_end_noise(front):
    """The model's noise fields from the front-end figures.

    The slicer sees the whole-band noise, to 100 GHz, which is an upper bound, because its aperture
    filters part of it. The input-referred figure is the same noise over the mid-band transimpedance,
    and the model checks that the two agree.
    """
    return {"output_noise": front["noise_mv_rms"] * 1e-3, "input_noise": front["noise_ua_rms"] * 1e-6,
            "transimpedance": 10 ** (front["zt_dbohm"] / 20)}


def threshold_table(figures, variant="error"):
    """Measured threshold (V) against trim code of one slicer, from the characterisation figures."""
    pattern = re.compile(rf"^{variant}_slicer_threshold_(\d+)_mv$")
    table = sorted((int(match.group(1)), value * 1e-3) for name, value in figures.items()
                   if (match := pattern.match(name)))
    if len(table) < 2:
        raise SimulationFailed(f"the {variant} slicer's thresholds were measured at {len(table)} codes")
    codes_found = np.array([code for code, _ in table], dtype=float)
    thresholds = np.array([level for _, level in table])
    if not np.all(np.isfinite(thresholds)) or np.any(np.diff(thresholds) <= 0):
        raise SimulationFailed(f"the {variant} slicer's threshold does not rise with its code: "
                               f"{dict(zip(codes_found.astype(int), np.round(thresholds * 1e3, 1)))} mV")
    return codes_found, thresholds


def level_code_from(codes_found, thresholds, level):
    """Trim code whose threshold lies nearest the level, by interpolation in the measured table."""
    if not thresholds[0] <= level <= thresholds[-1]:
        raise SimulationFailed(f"level {level * 1e3:.1f} mV lies outside the measured thresholds "
                               f"{thresholds[0] * 1e3:.1f} to {thresholds[-1] * 1e3:.1f} mV")
    return int(round(float(np.interp(level, thresholds, codes_found))))


def threshold_at(codes_found, thresholds, code):
    if not codes_found[0] <= code <= codes_found[-1]:
        raise SimulationFailed(f"code {code} lies outside the measured codes")
    return float(np.interp(code, codes_found, thresholds))


def level_codes_to_measure(level):
    """Extra codes for the error slicer's thresholds, either side of the level on the typical curve."""
    guess = int(round(np.interp(abs(level), ERROR_CURVE_VOLTS, ERROR_CURVE_CODES)))
    guess = TRIM_ZERO + (guess if level >= 0 else -guess)
    shifts = LEVEL_SHIFTS if level >= 0 else [-shift for shift in LEVEL_SHIFTS]
    wanted = {int(np.clip(guess + shift, 0, 255)) for shift in shifts}
    return sorted(wanted - {slicer_char.MID_CODE})


@dataclass
class ModelResult:
    code: int
    residual: float
    clock_times: np.ndarray
    level_code: int
    parameters: model.ModelParameters
    eye_height: float
    eye_width: float


def model_stage(corner):
    """The model stage at the corner, from the store when a run with the same inputs made it."""

    # Stored as fields, because this module also runs as __main__.
    def make():
        result = simulate_model_stage(corner)
        return {field.name: getattr(result, field.name) for field in dataclasses.fields(result)}

    return ModelResult(**stage_store.reuse(corner, "model", make, files=[LOADED_FILE]))


def block_stage(corner):
    """The model stage's block runs, into which no supply aggressor enters: the front end's pulses and AC
    figures, the slicers and the interpolators' code sweep."""
    progress("model: front-end pulse response, linear and at full swing")
    grid, small, start = pulse_response(corner, SMALL_PULSE, "pulse_small")
    _, large, _ = pulse_response(corner, stimulus.SWING, "pulse_large")
    pulse_time, small_pulse = isolated_pulse(grid, small, start)
    _, large_pulse = isolated_pulse(grid, large, start)
    pulse = small_pulse * SWING_RATIO
    peak_index = int(np.argmax(pulse))
    peak_time, peak = pulse_time[peak_index], pulse[peak_index]
    if peak <= 0:
        raise SimulationFailed("the front end gives no positive pulse")
    limit = compression_limit(small * SWING_RATIO, large)
    level = limit * np.tanh(peak / 2 / limit)
    report("pulse_peak_mv", peak * 1e3)
    report("pulse_peak_ps", peak_time * 1e12)
    report("pulse_large_peak_mv", large_pulse.max() * 1e3)
    report("compression_limit_mv", limit * 1e3)
    report("compression_db", compression_db(small_pulse.max(), large_pulse.max()))
    report("level_mv", level * 1e3)

    # front end AC, noise and supply gain
    progress("model: front-end AC, noise and supply sweep")
    front = front_end_figures(corner)
    for name, value in front.items():
        report(f"afe_{name}", value)

    # slicer sampling instants, trim steps and the error slicer's thresholds near the level
    extra = level_codes_to_measure(level)
    progress(f"model: slicer characterisation, error thresholds also at codes {extra}")
    slicers = slicer_char.characterise(corner, extra_codes=extra)
    for name, value in slicers.items():
        report(name, value)

    progress("model: interpolator code sweep")
    sweep = clock_sweep(corner)
    return {"pulse_time": pulse_time, "pulse": pulse, "limit": limit, "level": level, "front": front,
            "slicers": slicers, "sweep": sweep}


def simulate_model_stage(corner):
    started = cpu_seconds(resource.RUSAGE_SELF) + cpu_seconds()
    blocks = stage_store.reuse(corner, "blocks", lambda: block_stage(corner), ignore=AGGRESSOR_SETTINGS)
    pulse_time, pulse, limit, level = blocks["pulse_time"], blocks["pulse"], blocks["limit"], blocks["level"]
    front, slicers = blocks["front"], blocks["slicers"]
    peak_time = pulse_time[int(np.argmax(pulse))]
    error_codes, error_thresholds = threshold_table(slicers, "error")
    level_code = level_code_from(error_codes, error_thresholds, level)

    # clock tables and the code whose data sampling instant falls on the pulse peak
    progress("model: loaded clock against the die supply")
    phase_i, phase_q, loaded = clock_table(corner, blocks["sweep"])
    data_aperture = slicers["data_slicer_sample_ps"] * 1e-12
    error_aperture = slicers["error_slicer_sample_ps"] * 1e-12
    code, residual = choose_code(phase_i + data_aperture, peak_time)
    report("pi_code", code)
    report("pi_residual_ps", residual * 1e12)
    report("level_code", level_code)
    steps = np.diff(np.unwrap(phase_i / PERIOD * 2 * np.pi) / (2 * np.pi) * PERIOD)
    report("pi_table_step_ps", steps.mean() * 1e12)


    # The error slicer's step is the secant through its level code, so that the model's error threshold
    # there matches the measured one on the compressed DAC.
    offsets = [slicers[f"{variant}_slicer_offset_mv"] * 1e-3 for variant in ("data", "error")]
    error_step = slicers["error_slicer_step_mv"] * 1e-3
    if level_code != TRIM_ZERO:
        error_step = ((threshold_at(error_codes, error_thresholds, level_code) + offsets[1])
                      / (level_code - TRIM_ZERO))
    report("error_step_at_level_mv", error_step * 1e3)

    # The supply gain is the sweep's largest, taken as flat over frequency and in phase with the
    # supply, which is the worst case.
    parameters = model.ModelParameters(
        pulse_time=pulse_time, pulse=pulse, compression_limit=limit,
        supply_gain=10 ** (front["supply_gain_db"] / 20), clock_displacement=loaded.now,
        clock_displacement_previous=loaded.previous,
        phase_i=phase_i, phase_q=phase_q,
        aperture=np.array([data_aperture] * 4 + [error_aperture]),
        offset=np.array([offsets[0]] * 4 + [offsets[1]]),
        trim_step=np.array([slicers["data_slicer_step_mv"] * 1e-3] * 4 + [error_step]),
        clock_jitter=model.CLOCK_JITTER, **front_end_noise(front))

    # model figures: noise eye, sensitivity and the eye on the lane's bits
    progress("model: eye with the whole-band noise, an upper bound, sensitivity and the eye on the lane's bits")
    report("noise_eye_width_ui", model.noise_eye_width_ui(parameters))
    try:
        sensitivity = model.sensitivity_uapp(parameters)
        report("sensitivity_uapp", sensitivity.uapp)
        report("sensitivity_noise_mv", sensitivity.output_noise * 1e3)
        report("sensitivity_input_noise_ua", sensitivity.input_noise * 1e6)
        report("sensitivity_jitter_ps", sensitivity.jitter * 1e12)
    except model.EyeClosed as closed:
        # Print the search's ceiling, below the true figure, so that the row fails as it should.
        progress(f"model: {closed}, sensitivity printed as the ceiling")
        report("sensitivity_uapp", model.SENSITIVITY_CEILING * 1e6)
    bits = stimulus.prbs7(LANE_BITS)
    grid = np.arange(0, LANE_BITS * UI, MODEL_GRID)
    wave = model.waveform(parameters, bits, grid)
    judged = bits[DISCARDED_BITS:DISCARDED_BITS + JUDGED_BITS]
    height, width, _ = measure.eye(grid, wave, judged, DISCARDED_BITS * UI, UI, EYE_DELAYS)
    report("model_eye_height_mv", height * 1e3)
    report("model_eye_width_ui", width)
    report("model_cpu_min", (cpu_seconds(resource.RUSAGE_SELF) + cpu_seconds() - started) / 60)
    return ModelResult(code, residual, phase_i, level_code, parameters, height, width)


def model_bits(result, bits, supply, judged_index, words, found):
    """Data decisions of the noiseless model on the lane's codes (the LogicCodes found), by sent bit index.

    The model runs the transistor lane's pattern and die supply with its noise and jitter off, and
    returns the decision of the first sample whose nearest pulse peak is each judged sent bit.
    """
    quiet = dataclasses.replace(result.parameters, input_noise=0.0, output_noise=0.0, clock_jitter=0.0)
    pattern = bits[:127]
    if not np.array_equal(np.resize(pattern, bits.size), bits):
        raise SimulationFailed("the lane's bits do not repeat one PRBS7 period")
    runner = model.LaneModel(quiet, pattern=pattern, supply=supply)
    decisions = runner.advance(words, found.code_mean, found.code_q_mean, list(found.trims), found.error_code)
    found = {}
    for cursor, decision in zip(decisions.cursor, decisions.data):
        found.setdefault(int(cursor), int(decision))
    return {index: found[index] for index in judged_index if index in found}


# lane stage: the whole lane on transistors

def report_codes(result, found):
    """The logic's codes, with the model stage's own choice beside them."""
    report("logic_code", found.code_mean)
    report("logic_code_q", found.code_q_mean)
    report("logic_code_mean_check", found.mean_check)
    for slicer, trim in enumerate(found.trims):
        report(f"logic_trim{slicer}", trim)
    report("logic_error_trim", found.error_trim)
    report("logic_error_code", found.error_code)
    report("logic_cal_timeouts", found.cal_timeout)
    report("logic_words_to_tracking", found.words_to_tracking)
    report("choice_code", result.code)
    report("choice_trim", TRIM_ZERO)
    report("choice_error_code", result.level_code)
    report("bring_up_cpu_s", found.cpu_seconds)


def lane_stage(corner, result, supply, lane_file=ROOT / "spice" / "lane.sp", front_end_offset=0.0):
    """The whole lane on transistors, on the codes that the logic finds on the model stage's result with the
    die supply (time, volts) of its clock-path run. lane_file defines the lane subcircuit, and
    front_end_offset (V) is the part of the model's offsets that its front end puts into the waveform."""
    folder = corner.folder

    # codes from the logic, brought up on the model
    found = bring_up.logic_codes(folder / "bring_up", result.parameters, supply)
    report_codes(result, found)

    bits = stimulus.prbs7(LANE_BITS)
    stop = LANE_BITS * UI
    time, current = stimulus.photocurrent_points(bits, stop)
    photo_card = folder / "photocurrent.inc"
    stimulus.write_pwl(photo_card, "photo", "0", CHANNEL_INPUT, time, current)
    step = lane_max_step(corner)
    few_breakpoints = corner.process in FEW_BREAKPOINTS
    aggressor_time, aggressor = stimulus.aggressor(stop, corner.aggressor_volts, AGGRESSOR_SEED)
    if few_breakpoints:
        aggressor_time, aggressor = without_flat_points(aggressor_time, aggressor)
    aggressor_card = folder / "aggressor.inc"
    stimulus.write_pwl(aggressor_card, "aggressor", "board_vdd", "board_source", aggressor_time, aggressor, kind="V")

    body = f"""
.include {ROOT}/spice/afe.sp
.include {lane_file}
.include {ROOT}/benches/package.sp

* board supply with its aggressor in series, package to the die
Vboard board_source 0 {{vdd}}
.include {aggressor_card.name}
Xpackage board_vdd 0 vdd_die vss_die package

* photocurrent through the optical channel
.include {photo_card.name}
{stimulus.channel_deck(CHANNEL_INPUT, "pd_k", "pd_a")}

* photodiode and bond wires
Cpd pd_k pd_a 240f
Lbond_k pd_k bond_k 0.2n
Rbond_k bond_k padp 0.1
Lbond_a pd_a bond_a 0.2n
Rbond_a bond_a padn 0.1

{bench_clocks(stop if few_breakpoints else None)}
Iref vdd_die iref {REFERENCE_CURRENT}
Vrstb rstb vss_die PWL(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 20e-12:.4e} {{vdd}})

Xlane padp padn clki_p clki_n clkq_p clkq_n iref rstb
+ {bring_up.control_words(found.code_mean, found.code_q_mean, found.lane_trims, 'vdd_die', 'vss_die')}
+ q0 q1 q2 q3 q4 q5 q6 q7 qe0 qe1 clkq vdd_die vss_die lane

{CLOCK_START.format(prefix="xlane.")}
{for_corner(LANE_OPTIONS, corner)}
.tran 0.5p {stop:.4e} 0 {step}
"""
    columns = [("outp", "v(xlane.outp)"), ("outn", "v(xlane.outn)")]
    columns += [(clock, f"v(xlane.{clock})") for clock in DATA_CLOCKS]
    columns += [("reference", "v(clki_p)-v(clki_n)"), ("clkq", "v(clkq)"), ("vdd_die", "v(vdd_die)"),
                ("vss_die", "v(vss_die)"), ("supply", "i(vboard)"), ("photodiode", f"v({stimulus.CHANNEL_OUTPUT})")]
    columns += [(f"q{index}", f"v(q{index})") for index in range(8)] + [("qe0", "v(qe0)"), ("qe1", "v(qe1)")]
    progress(f"lane: {LANE_BITS} bits on transistors, {step} maximum step")
    table = run_deck(corner, "lane", body, stop, columns, usage=True)
    points, iterations = simulator_counts(corner, "lane")
    report("lane_cpu_s_per_bit", DECK_CPU["lane"] / (stop / UI))
    report("lane_points_per_bit", points / (stop / UI))
    report("lane_iterations_per_point", iterations / points)
    return analyse_lane(corner, result, found, table, bits, photo_card, aggressor_card, front_end_offset)


def received_bits(table, threshold, after):
    """Bits at the demux outputs, q0 first, sampled at each clkq rising edge after `after`; with edge times."""
    time = table["time"]
    edges = measure.rising_edges(time, table["clkq"] - table["vss_die"], threshold)
    edges = edges[(edges > after) & (edges < time[-1] - 10e-12)]
    words = np.stack([measure.sample_logic(time, table[f"q{index}"] - table["vss_die"], edges, threshold)
                      for index in range(8)], axis=1)
    return words.reshape(-1), edges


def analyse_lane(corner, result, found, table, bits, photo_card, aggressor_card, front_end_offset=0.0):
    time = table["time"]
    threshold = corner.vdd / 2
    stream, edges = received_bits(table, threshold, RESET_RELEASE + 2 * PERIOD)
    period = measure.prbs7_period()

    # latency: the sent bit that each received bit carries, with the latency below one pattern period
    offset, _ = measure.align_prbs(stream, period)
    first_sent = offset + 127 * int(np.floor((edges[0] - offset * UI) / (127 * UI)))
    sent_index = first_sent + np.arange(stream.size)
    judged = (sent_index >= DISCARDED_BITS) & (sent_index < DISCARDED_BITS + JUDGED_BITS) & (sent_index < bits.size)
    if np.count_nonzero(judged) == 0:
        raise SimulationFailed("no received bit falls in the judged range")
    errors = int(np.count_nonzero(stream[judged] != bits[sent_index[judged]]))
    report("errors", errors)
    report("bits", int(np.count_nonzero(judged)))
    report("latency_ps", (edges[0] - first_sent * UI) * 1e12)

    # bits that the noiseless model decides on the same codes and die supply
    words = math.ceil(bits.size * UI / (model.PERIODS_PER_WORD * PERIOD)) + 1
    supply = (time, table["vdd_die"] - table["vss_die"])
    predicted = model_bits(result, bits, supply, sent_index[judged], words, found)
    compared = [(predicted[index], bit) for index, bit in zip(sent_index[judged], stream[judged]) if index in predicted]
    if not compared:
        raise SimulationFailed("the model decided none of the judged bits")
    report("model_bit_mismatches", sum(int(guess != bit) for guess, bit in compared))
    report("model_bits_compared", len(compared))

    # stimulus as the deck reads it, the photocurrent through the channel
    photo_time, photo = stimulus.read_pwl(photo_card)
    _, reaching = stimulus.channel_output(photo_time, photo, photo_time[-1])
    _, aggressor = stimulus.read_pwl(aggressor_card)
    report("photocurrent_uapp", measure.span(reaching) * 1e6)
    report("photodiode_uapp", measure.span(table["photodiode"]) / stimulus.CHANNEL_OHMS * 1e6)
    report("supply_noise_mvpp", measure.span(aggressor) * 1e3)

    # eye at the slicer input
    differential = table["outp"] - table["outn"]
    judged_bits = bits[DISCARDED_BITS:DISCARDED_BITS + JUDGED_BITS]
    delays = np.arange(0, 6 * UI, 0.5e-12)
    height, width, best = measure.eye(time, differential, judged_bits, DISCARDED_BITS * UI, UI, delays)
    report("eye_height_mv", height * 1e3)
    report("eye_width_ui", width)
    report("eye_centre_ps", best * 1e12)

    # model eye of the model stage, on the same bits
    model_height, model_width = result.eye_height, result.eye_width
    if height > 0 and width > 0:
        report("eye_height_err_pct", abs(model_height - height) / height * 100)
        report("eye_width_err_pct", abs(model_width - width) / width * 100)

    # Average the slicer input over the judged bits and over the last pattern period in the run. Every
    # period holds the same bits, so a settled baseline gives both the same mean.
    pattern = 127 * UI
    start = DISCARDED_BITS * UI + best
    last = np.floor((time[-1] - best) / UI) * UI + best - pattern
    report("mean_first_mv", measure.average(time, differential, start, start + pattern) * 1e3)
    report("mean_last_mv", measure.average(time, differential, last, last + pattern) * 1e3)
    report("mean_apart_bits", round((last - start) / UI))

    # die supply and energy over the judged bits
    window = (time >= start) & (time <= start + JUDGED_BITS * UI)
    die = table["vdd_die"][window] - table["vss_die"][window]
    report("die_min_v", die.min())
    report("die_pp_mv", measure.span(die) * 1e3)
    energy = measure.energy_per_bit(time, -table["supply"], corner.vdd, start, start + JUDGED_BITS * UI, BIT_RATE)
    report("energy_pj_per_bit", energy * 1e12)

    # sampling instant of the handed-over code against clk0 at the d0 slicer
    clock_edges, phases = clock_phases(time, table["reference"], table["clk0"] - table["vss_die"], threshold)
    measured = float(np.median(phases[clock_edges > start]))
    difference = (result.clock_times[found.code_mean] - measured + PERIOD / 2) % PERIOD - PERIOD / 2
    report("sample_offset_ps", difference * 1e12)

    # Judge each data slicer at its own clock edges plus its sampling instant, over the judged bits.
    # Read margins about each slicer's threshold. The front end's part of the model's offsets is already
    # in the waveform, so it is added back.
    first, last = start - UI / 2, start + (JUDGED_BITS - 0.5) * UI
    thresholds = jtol.slicer_thresholds(result.parameters, np.array(found.trims)) + front_end_offset
    margins = []
    for slicer, clock in enumerate(DATA_CLOCKS):
        edges = measure.rising_edges(time, table[clock] - table["vss_die"], threshold)
        instants = edges + result.parameters.aperture[slicer]
        instants = instants[(instants >= first) & (instants < last)]
        margin = measure.slicer_margin(time, differential, instants, thresholds[slicer])
        report(f"d{slicer}_threshold_mv", thresholds[slicer] * 1e3)
        report(f"d{slicer}_instants", instants.size)
        report(f"d{slicer}_before_ui", margin.before / UI)
        report(f"d{slicer}_after_ui", margin.after / UI)
        report(f"d{slicer}_min_mv", margin.volts * 1e3)
        margins.append(margin)
    report("sampling_margin_ui", measure.smallest_margin(margins) / UI)
    return errors


def loaded_supply(corner):
    """Die supply of the model stage's clock-path run from the clocks' settling on, starting at 0 s."""
    table = read_table(corner.folder / LOADED_FILE, ["reference", "clk0", "die"])
    settled = table["time"] >= LOADED_SETTLE
    return table["time"][settled] - LOADED_SETTLE, table["die"][settled]


def model_and_supply(corner):
    """The model stage and the die supply of its clock-path run."""
    return model_stage(corner), loaded_supply(corner)


def main(argv=None):
    parser = argparse.ArgumentParser(description="dumrx model and lane benches")
    parser.add_argument("--stage", choices=["model", "lane"], required=True)
    options = parser.parse_args(argv)
    try:
        corner = Corner.from_environment()
        result, supply = model_and_supply(corner)
        if options.stage == "model":
            jtol.jitter_case(corner, result.parameters, supply)
        if options.stage == "lane":
            lane_stage(corner, result, supply)
    except (SimulationFailed, CosimFailed, ValueError) as failure:
        print(f"lane bench failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
