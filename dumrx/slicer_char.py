"""Slicer sampling instant and trim step"""

import resource
import sys
from dataclasses import dataclass

import numpy as np

from dumrx import codes, measure, runner, stimulus

PERIOD = stimulus.CLOCK_PERIOD

# error slicer as instantiated in the lane
ERROR_PARAMS = "trimpair=4 trimload=1.25"
VARIANTS = {"data": "", "error": ERROR_PARAMS}

# stimulus
FIRST_EDGE = 100e-12
CLOCK_RAMP = 10e-12 / 0.6
INPUT_EDGE = 5e-12
INPUT_OHMS = 100
LEVEL_CHANGE = -80e-12
DECISION_DELAY = 290e-12
COMMON_MODE = 0.44
AMPLITUDE = 0.1
OUTPUT_LOAD = "2f"

# A 2 ps maximum step moves the decision time by 0.03 ps against 1 ps and halves the run. At 3 or
# 4 ps the runs stopped on a time step too small at typ and fast.
MAX_STEP = "2p"

# Search by count. The trim gates settle under the clocked pair's kickback over about four clock
# periods, so every group of trials follows a warm-up. Single decisions from the operating point
# read the data slicer's step 20% low.
TRIALS = 6
PASSES = 3
WARMUP = 4
LOW_CODE = 112
MID_CODE = 128
HIGH_CODE = 144

# First windows, wide enough for every corner. The error slicer's trim compresses towards the
# ends of the code range, so its window spans a fourfold spread of steps.
DELAY_WINDOW = (-40e-12, 60e-12)
STEP_SPREAD = {"data": (1.0e-3, 3.5e-3), "error": (2.5e-3, 14e-3)}
OFFSET_SPREAD = {"data": 0.01, "error": 0.02}
INPUT_LIMIT = 0.7


def flip(values, decisions, before):
    """Bracket (low, high) of the value at which the decisions change from `before` to the other.

    The trials may come in any order. Where the decisions are not monotonic, the bracket spans
    every trial that disagrees, from the last value before the first changed decision to the first
    value after the last unchanged one.
    """
    values = np.asarray(values, dtype=float)
    decisions = np.asarray(decisions)
    if values.ndim != 1 or values.shape != decisions.shape or values.size < 2:
        raise ValueError("flip needs matching values and decisions, two or more")
    if not np.all(np.isfinite(values)) or not np.all((decisions == 0) | (decisions == 1)):
        raise ValueError("flip needs finite values and decisions of 0 or 1")
    order = np.argsort(values, kind="stable")
    values, decisions = values[order], decisions[order]
    if np.any(np.diff(values) <= 0):
        raise ValueError("flip needs distinct values")
    if decisions[0] != before or decisions[-1] == before:
        raise ValueError(f"no flip from {before} between {values[0]:.4g} and {values[-1]:.4g}")
    changed = np.nonzero(decisions != before)[0]
    unchanged = np.nonzero(decisions == before)[0]
    return float(values[changed[0] - 1]), float(values[unchanged[-1] + 1])


class Search:
    """N-ary search for the flip of a monotonic decision: every pass places its trials evenly
    inside the bracket that the last pass left."""

    def __init__(self, window, before, count=TRIALS):
        self.low, self.high = window
        self.before = before
        self.count = count
        self.first = True

    def trials(self):
        if self.first:
            return np.linspace(self.low, self.high, self.count)
        return self.low + (self.high - self.low) * np.arange(1, self.count + 1) / (self.count + 1)

    def update(self, values, decisions):
        values, decisions = list(values), list(decisions)
        if not self.first:
            values = [self.low] + values + [self.high]
            decisions = [self.before] + decisions + [1 - self.before]
        self.low, self.high = flip(values, decisions, self.before)
        self.first = False

    @property
    def value(self):
        return (self.low + self.high) / 2

    @property
    def width(self):
        return self.high - self.low


@dataclass
class Cycle:
    """One clock period: the trim code, the differential input before and after a step at
    `delay` from the clock edge, and the search that its decision feeds (None in a warm-up)."""
    code: int
    start: float
    end: float
    delay: float = 0.0
    search: Search = None
    value: float = 0.0


def threshold_window(variant, code):
    """Differential input range that holds the threshold at a trim code on every corner."""
    low, high = sorted((code - MID_CODE) * step for step in STEP_SPREAD[variant])
    spread = OFFSET_SPREAD[variant]
    return max(low - spread, -INPUT_LIMIT), min(high + spread, INPUT_LIMIT)


def threshold_codes(variant, extra_codes=()):
    """Trim codes at which a slicer's threshold is searched. The data slicer's step and offset come from
    codes 112 and 144, and so do the error slicer's without extra codes. With extra codes about its
    level, the error slicer's offset comes from mid-scale instead."""
    if variant == "data" or not extra_codes:
        return [LOW_CODE, HIGH_CODE]
    return [MID_CODE] + list(extra_codes)


def new_searches(variant, extra_codes=()):
    """Threshold searches keyed by trim code, and the rising and falling step searches."""
    trims = threshold_codes(variant, extra_codes)
    if len(set(trims)) != len(trims) or not all(0 <= code <= 255 and int(code) == code for code in trims):
        raise ValueError(f"threshold codes {trims} must be distinct codes of 0 to 255")
    searches = {int(code): Search(threshold_window(variant, code), 0) for code in trims}
    searches["rise"] = Search(DELAY_WINDOW, 1)
    searches["fall"] = Search(DELAY_WINDOW, 0)
    return searches


def schedule(searches, amplitude):
    """Cycles of one pass for one slicer: thresholds at each code, then steps at mid-scale
    alternating in direction, each group after its warm-up."""
    cycles = []

    # thresholds, ascending levels
    for code in (key for key in searches if isinstance(key, int)):
        levels = searches[code].trials()
        cycles += [Cycle(code, levels[0], levels[0]) for _ in range(WARMUP)]
        cycles += [Cycle(code, level, level, search=searches[code], value=level) for level in levels]

    # alternating decisions before the steps, ending low
    for index in range(WARMUP):
        level = amplitude if (WARMUP - index) % 2 == 0 else -amplitude
        cycles.append(Cycle(MID_CODE, level, level))

    # rising and falling steps in turn
    for rise, fall in zip(searches["rise"].trials(), searches["fall"].trials()):
        cycles.append(Cycle(MID_CODE, -amplitude, amplitude, rise, searches["rise"], rise))
        cycles.append(Cycle(MID_CODE, amplitude, -amplitude, fall, searches["fall"], fall))
    return cycles


def padded(plans):
    """The plans, each filled up to the longest with idle cycles at mid-scale on its last level, so that
    every slicer runs on the one clock."""
    count = max(len(cycles) for cycles in plans.values())
    filled = {}
    for variant, cycles in plans.items():
        last = cycles[-1].end
        filled[variant] = cycles + [Cycle(MID_CODE, last, last) for _ in range(count - len(cycles))]
    return filled


def edge_times(count):
    return FIRST_EDGE + PERIOD * np.arange(count)


def clock_points(count, vdd):
    """Clock PWL: rising 50% crossings at the edge times, 50% duty."""
    points = [(0.0, 0.0)]
    for edge in edge_times(count):
        for moment, level in ((edge - CLOCK_RAMP / 2, 0.0), (edge + CLOCK_RAMP / 2, vdd),
                              (edge + PERIOD / 2 - CLOCK_RAMP / 2, vdd), (edge + PERIOD / 2 + CLOCK_RAMP / 2, 0.0)):
            points.append((moment, level))
    return points


def input_points(cycles):
    """Differential input PWL: each level changes in the precharge before its edge, each step at
    its delay from the edge."""
    if not all(LEVEL_CHANGE + INPUT_EDGE < cycle.delay < PERIOD / 2 for cycle in cycles):
        raise ValueError("a step lies outside its clock period")
    level = cycles[0].start
    points = [(0.0, level)]
    for edge, cycle in zip(edge_times(len(cycles)), cycles):
        for moment, target in ((edge + LEVEL_CHANGE, cycle.start), (edge + cycle.delay, cycle.end)):
            if target != level:
                points += [(moment - INPUT_EDGE / 2, level), (moment + INPUT_EDGE / 2, target)]
                level = target
    return points


def code_points(cycles, bit, vdd):
    """PWL of one trim bit, changing in the precharge before the cycle that needs it."""
    state = codes.trim_bits(cycles[0].code)[bit]
    points = [(0.0, state * vdd)]
    for edge, cycle in zip(edge_times(len(cycles)), cycles):
        target = codes.trim_bits(cycle.code)[bit]
        if target != state:
            moment = edge + LEVEL_CHANGE
            points += [(moment - INPUT_EDGE / 2, state * vdd), (moment + INPUT_EDGE / 2, target * vdd)]
            state = target
    return points


def pwl(name, plus, minus, points, shift=0.0, scale=1.0):
    words = " ".join(f"{moment:.6e} {shift + scale * level:.6g}" for moment, level in points)
    return f"{name} {plus} {minus} PWL({words})"


def deck(plans, vdd, common_mode):
    """Deck body: one slicer of each variant with its own reference, code and input, one clock."""
    count = len(next(iter(plans.values())))
    stop = edge_times(count)[-1] + DECISION_DELAY + 10e-12
    lines = ["Vdd vdd 0 {vdd}", pwl("Vclk", "clk", "0", clock_points(count, vdd))]
    for variant, cycles in plans.items():
        points = input_points(cycles)
        lines += [f"* {variant} slicer",
                  f"Iib_{variant} vdd ib_{variant} {stimulus.REFERENCE_CURRENT}",
                  pwl(f"Vip_{variant}", f"ips_{variant}", "0", points, common_mode, 0.5),
                  pwl(f"Vin_{variant}", f"ins_{variant}", "0", points, common_mode, -0.5),
                  f"Rip_{variant} ips_{variant} inp_{variant} {INPUT_OHMS}",
                  f"Rin_{variant} ins_{variant} inn_{variant} {INPUT_OHMS}"]
        lines += [pwl(f"Vt{bit}_{variant}", f"t{bit}_{variant}", "0", code_points(cycles, bit, vdd))
                  for bit in range(8)]
        trims = " ".join(f"t{bit}_{variant}" for bit in range(8))
        lines += [f"X{variant} inp_{variant} inn_{variant} clk {trims} q_{variant} vdd 0 ib_{variant} slicer "
                  f"{VARIANTS[variant]}".rstrip(),
                  f"Cq_{variant} q_{variant} 0 {OUTPUT_LOAD}"]
    lines.append(f".tran 1p {stop:.6e} 0 {MAX_STEP}")
    return "\n".join(lines) + "\n", stop


def decisions(table, plans, vdd):
    """Decision of every cycle of every slicer, read from q before the next clock edge, and the
    clock's measured 50% crossings less the planned ones."""
    try:
        time, clock = table["time"], table["clock"]
        outputs = {variant: table[variant] for variant in plans}
    except KeyError as missing:
        raise runner.SimulationFailed(f"the slicer run wrote no {missing} column")
    count = len(next(iter(plans.values())))
    try:
        edges = measure.rising_edges(time, clock, vdd / 2)
    except ValueError as problem:
        raise runner.SimulationFailed(f"the slicer run's clock is unreadable: {problem}")
    planned = edge_times(count)
    if edges.size != count or np.max(np.abs(edges - planned)) > 2e-12:
        raise runner.SimulationFailed(f"the slicer run shows {edges.size} clock edges, {count} planned")
    found = {}
    for variant, output in outputs.items():
        if output.shape != time.shape or not np.all(np.isfinite(output)):
            raise runner.SimulationFailed(f"the {variant} slicer's output is garbled")
        moments = edges + DECISION_DELAY
        if moments[-1] > time[-1]:
            raise runner.SimulationFailed("the slicer run stops before its last decision")
        levels = np.interp(moments, time, output)
        judged = np.array([cycle.search is not None for cycle in plans[variant]])
        unresolved = judged & (levels > 0.2 * vdd) & (levels < 0.8 * vdd)
        if np.any(unresolved):
            raise runner.SimulationFailed(f"the {variant} slicer left {np.count_nonzero(unresolved)} decisions "
                                        "between the rails")
        found[variant] = (levels > vdd / 2).astype(int)
    return found, float(np.median(edges - planned))


def run_pass(plans, table, vdd):
    """Feed one pass's decisions to the searches that asked for them."""
    found, clock_error = decisions(table, plans, vdd)
    for variant, cycles in plans.items():
        trials = {}
        for cycle, decision in zip(cycles, found[variant]):
            if cycle.search is not None:
                trials.setdefault(id(cycle.search), (cycle.search, [], []))
                trials[id(cycle.search)][1].append(cycle.value)
                trials[id(cycle.search)][2].append(decision)
        for search, values, answers in trials.values():
            try:
                search.update(values, answers)
            except ValueError as problem:
                raise runner.SimulationFailed(f"{variant} slicer: {problem}")
    return clock_error


def characterise(corner, common_mode=COMMON_MODE, amplitude=AMPLITUDE, extra_codes=(), simulate=None):
    """Sampling instant after the clock's 50% rising crossing and mid-scale trim step of the
    data slicer and the error slicer at a corner, from short transients of both.

    Each extra code adds a threshold of the error slicer at that code, about 10 CPU seconds.
    `simulate(stem, body, stop, columns)` runs a deck and returns its table; by default the
    corner's ngspice through runner.run_deck. Returns a dict of figures, in ps and mV.
    """
    if simulate is None:
        def simulate(stem, body, stop, columns):
            return runner.run_deck(corner, stem, body, stop, columns)
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    searches = {variant: new_searches(variant, extra_codes) for variant in VARIANTS}
    columns = [("clock", "v(clk)")] + [(variant, f"v(q_{variant})") for variant in VARIANTS]

    # narrow every search together, one transient a pass
    clock_errors = []
    for index in range(PASSES):
        plans = {variant: schedule(searches[variant], amplitude) for variant in VARIANTS}
        plans = padded(plans)
        body, stop = deck(plans, corner.vdd, common_mode)
        runner.progress(f"slicer characterisation: pass {index + 1} of {PASSES}")
        table = simulate(f"slicer_char{index}", body, stop, columns)
        clock_errors.append(run_pass(plans, table, corner.vdd))

    # figures
    shift = float(np.mean(clock_errors))
    figures = {}
    for variant, found in searches.items():
        rise = found["rise"].value - shift
        fall = found["fall"].value - shift
        prefix = f"{variant}_slicer"
        figures[f"{prefix}_sample_ps"] = (rise + fall) / 2 * 1e12
        figures[f"{prefix}_sample_rise_ps"] = rise * 1e12
        figures[f"{prefix}_sample_fall_ps"] = fall * 1e12
        thresholds = {code: found[code].value for code in found if isinstance(code, int)}
        low, high = min(thresholds), max(thresholds)
        figures[f"{prefix}_step_mv"] = (thresholds[high] - thresholds[low]) / (high - low) * 1e3
        if MID_CODE in thresholds:
            figures[f"{prefix}_offset_mv"] = -thresholds[MID_CODE] * 1e3
        else:
            figures[f"{prefix}_offset_mv"] = -(thresholds[LOW_CODE] + thresholds[HIGH_CODE]) / 2 * 1e3
        for code, value in thresholds.items():
            figures[f"{prefix}_threshold_{code}_mv"] = value * 1e3
    figures["sample_resolution_ps"] = max(found[name].width for found in searches.values()
                                          for name in ("rise", "fall")) * 1e12
    figures["threshold_resolution_mv"] = max(found[name].width for found in searches.values()
                                             for name in found if isinstance(name, int)) * 1e3
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = (end.ru_utime + end.ru_stime) - (start.ru_utime + start.ru_stime)
    return figures


def main():
    try:
        corner = runner.Corner.from_environment()
        figures = characterise(corner)
    except (runner.SimulationFailed, ValueError) as failure:
        print(f"slicer characterisation failed: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        runner.report(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
