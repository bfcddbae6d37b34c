"""Interpolator crossing bench"""

import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dumrx import codes, crossing, lane, phase, runner
from dumrx.runner import ROOT, SimulationFailed, progress, report

PERIOD = phase.PERIOD
STEP = phase.STEP
UI = phase.UI
WORD = 8 * PERIOD
HALF_WORD = WORD / 2
CELLS = codes.CELLS

TESTBENCH = ROOT / "benches" / "pi_cross_tb.sv"
TOP = "pi_cross_tb"

# Each boundary is named by the first I code above it. Its cycle steps up across it and back, and each of
# the two sign changes has its own skew of both paths' sign lines and its own placement: the window
# between a sign line's own edge and its skewed edge is centred on a clk0 rising crossing or in the middle
# of clk0's high time. Over the two boundaries of each sign line, every direction meets both skews, and the
# four boundaries hold every direction, skew and placement once.
PLAN = {
    16: (("early", "on"), ("late", "away")),
    32: (("early", "away"), ("late", "on")),
    48: (("late", "away"), ("early", "on")),
    0: (("late", "on"), ("early", "away")),
}
DIRECTIONS = ("up", "down")
SKEW = {"early": -30e-12, "late": 30e-12}

# words of the RTL run: the walk from reset to the start code, the cycle, one to close
WALK_WORDS = 40
CYCLE_WORDS = 3
CLOSING_WORDS = 1

# bench timing: the clocks settle within 1.4 ns, the first cell moves after seven periods
JUDGED_FROM = 1.4e-9
FIRST_MOVE = 7 * PERIOD
TAIL = 5 * PERIOD
LINE_EDGE = 10e-12
RESET_RELEASE = 1.0e-9

# Phases are read on the last edges of a state, 1.5 periods after it began, when the interpolator's two
# 75 ps poles have left about 1% of a step.
PHASE_EDGES = 3
PHASE_SETTLE = 1.5 * PERIOD

# Placement is judged on the run: an 'on' window must hold a clk0 rising crossing and an 'away' window
# must lie this far from every clk0 crossing.
AWAY_DISTANCE = 50e-12

CALIBRATION_STOP = JUDGED_FROM + 4 * PERIOD
MAX_STEP = "4p"

# The demux by process. At fast every deck with the demux stopped on a time step too small at a node of the
# clock path (0.18 to 4.8 ns, gear at 3 and 4 ps with either form of bench clock, and with a 1 Gohm shunt,
# KLU, trapezoidal integration or no initial condition), while the same decks without it ran through.
# At fast the phases carry the interpolator bench's 5 fF, and clkq is not judged.
DEMUX = {"tt": True, "ss": True, "ff": False}

LINES = (["sii", "sqi"] + [f"w{k}i" for k in range(CELLS)]
         + ["siq", "sqq"] + [f"w{k}q" for k in range(CELLS)])
SIGN_LINES = ("sii", "sqi", "siq", "sqq")
COLUMNS = [("refi", "v(clki_p)-v(clki_n)"), ("clk0", "v(clk0)"), ("clk90", "v(clk90)"), ("clkq", "v(clkq)")]

DEMUX_LOADS = f"""* phase loads of the interpolator bench, the demux in place of its 2 fF
Cl0 clk0 0 {{3f*cscale}}
Cl90 clk90 0 {{3f*cscale}}
Cl180 clk180 0 {{3f*cscale}}
Cl270 clk270 0 {{3f*cscale}}
Vrstb rstb 0 PWL(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 20e-12:.4e} {{vdd}})
Xdemux 0 0 0 0 0 clk0 clk90 clk180 clk270 rstb q0 q1 q2 q3 q4 q5 q6 q7 qe0 qe1 clkq vddmux 0 demux

* Load the demux outputs with their routes, as the demux bench does. Unloaded, the run at typ stopped
* on a time step too small at 3.35 ns.
""" + "\n".join([f"Cq{index} q{index} 0 {{1f*cscale}}" for index in range(8)]
                + ["Cqe0 qe0 0 {1f*cscale}", "Cqe1 qe1 0 {1f*cscale}", "Cclkq clkq 0 {2f*cscale}"])


class SequenceFailed(RuntimeError):
    pass


@dataclass
class Row:
    edge: str
    word: int
    code_i: int
    code_q: int
    lines: dict


@dataclass
class Crossing:
    boundary: int
    direction: str
    skew: str
    placement: str
    line_time: float
    sign_time: float
    settled_from: float
    settled_to: float
    code_i: int
    code_q: int


# RTL sequence

def schedule(boundary):
    """Targets of the held loop, one a word: walk to the code below the boundary, then cross and return."""
    below = (boundary - 1) % codes.STEPS
    return [below] * WALK_WORDS + [boundary, below, below] + [below] * CLOSING_WORDS


def parse_trace(text, words):
    """The testbench's printed control lines, one Row an edge; a short, unfinished or garbled trace raises."""
    if f"{TOP}: finished after {words} words" not in text:
        raise SequenceFailed("the RTL run did not finish")
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("rise", "fall"):
            continue
        if len(fields) != 11:
            raise SequenceFailed(f"garbled trace line: {line!r}")
        try:
            word, code_i, code_q = int(fields[1]), int(fields[3]), int(fields[4])
            bits = [int(fields[index], 2) for index in (5, 6, 8, 9)]
            cells = [int(fields[index], 16) for index in (7, 10)]
        except ValueError:
            raise SequenceFailed(f"garbled trace line: {line!r}") from None
        if any(bit not in (0, 1) for bit in bits) or any(not 0 <= cell < 1 << CELLS for cell in cells):
            raise SequenceFailed(f"trace line out of range: {line!r}")
        lines = {"sii": bits[0], "sqi": bits[1], "siq": bits[2], "sqq": bits[3]}
        for path, value in (("i", cells[0]), ("q", cells[1])):
            for k in range(CELLS):
                lines[f"w{k}{path}"] = (value >> k) & 1
        rows.append(Row(fields[0], word, code_i, code_q, lines))
    expected = [(edge, word) for word in range(words) for edge in ("rise", "fall")]
    if [(row.edge, row.word) for row in rows] != expected:
        raise SequenceFailed("the trace does not hold one rising and one falling edge a word")
    return rows


def run_rtl(folder, targets):
    """Run the logic's interpolator drive through the targets in Icarus; the trace as Rows."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise SequenceFailed("no SystemVerilog source in rtl/")
    if any(not isinstance(target, int) or not 0 <= target < codes.STEPS for target in targets):
        raise SequenceFailed("every target must be a code of 0 to 63")
    targets_file = folder / "pi_cross_targets.hex"
    targets_file.write_text("".join(f"{target:02x}\n" for target in targets))
    image = folder / "pi_cross_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(image), *map(str, sources), str(TESTBENCH)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise SequenceFailed(f"iverilog exited with {build.returncode}: {build.stderr.strip()[-2000:]}")
    run = subprocess.run(["vvp", "-n", str(image), f"+schedule={targets_file}", f"+words={len(targets)}"],
                         capture_output=True, text=True)
    (folder / "pi_cross_rtl.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SequenceFailed(f"vvp exited with {run.returncode}: {run.stderr.strip()[-2000:]}")
    return parse_trace(run.stdout, len(targets))


# bench timing

def cycle_offset(boundary, skew, placement, clock_phase, away):
    """Delay of the word clock that centres a sign window where the placement asks.

    clock_phase is clk0's rising crossing at code 0, modulo the period, and away the shift from a rising
    crossing to the middle of clk0's high time. The sign lines switch while the I
    code is at the boundary, where clk0 lies boundary steps later, and every word is a whole number of
    periods long.
    """
    target = clock_phase + STEP * boundary + (away if placement == "away" else 0.0)
    return (target - SKEW[skew] / 2 - FIRST_MOVE - HALF_WORD) % PERIOD


def away_shift(high):
    """Shift from a rising crossing to the middle of the high time.

    The middle of the high time rather than of the low time, because at slow a sign change there moved
    the next clk0 edge further.
    """
    if not 0 < high < PERIOD:
        raise ValueError(f"a high time of {high * 1e12:.1f} ps does not fit the period")
    return high / 2


def part(row):
    """0 for the edges of the cycle's first word, where the code steps up, 1 for the later ones."""
    return 0 if row.word - WALK_WORDS <= 0 else 1


def edge_time(row, offsets):
    """Bench time of a trace row's edge, the cycle's first cell move falling at FIRST_MOVE plus its offset.

    The word clock moves by the difference of the two offsets at the second word's rising edge, where
    no line changes.
    """
    relative = row.word - WALK_WORDS
    return FIRST_MOVE + relative * WORD + (HALF_WORD if row.edge == "fall" else 0.0) + offsets[part(row)]


def line_events(rows, boundary, offsets):
    """Initial level of each control line and its changes as (time, level), with the skews on the signs."""
    start = rows[2 * WALK_WORDS - 1]
    if start.code_i != (boundary - 1) % codes.STEPS:
        raise SequenceFailed(f"the walk ended at code {start.code_i}, not below boundary {boundary}")
    initial = dict(start.lines)
    events = {name: [] for name in LINES}
    plan = PLAN[boundary]
    for previous, row in zip(rows[2 * WALK_WORDS - 1:], rows[2 * WALK_WORDS:]):
        for name in LINES:
            if row.lines[name] == previous.lines[name]:
                continue
            if row.word - WALK_WORDS >= CYCLE_WORDS:
                raise SequenceFailed(f"{name} changes after the cycle, word {row.word}")
            moment = edge_time(row, offsets)
            if name in SIGN_LINES:
                moment += SKEW[plan[part(row)][0]]
            events[name].append((moment, row.lines[name]))
    return initial, events


def crossings_of(rows, boundary, offsets, stop):
    """The cycle's crossings: each sign edge, its own time and the span of the state that follows.

    Going up the cell moves first and the sign follows, going down the sign leads and the cell follows,
    so the state after a down crossing begins with its cell move.
    """
    plan = PLAN[boundary]
    moments = []
    for previous, row in zip(rows[2 * WALK_WORDS - 1:], rows[2 * WALK_WORDS:]):
        changed = [name for name in LINES if row.lines[name] != previous.lines[name]]
        own = edge_time(row, offsets)
        if any(name in SIGN_LINES for name in changed):
            moments.append(("sign", own + SKEW[plan[part(row)][0]], own, row))
        if any(name not in SIGN_LINES for name in changed):
            moments.append(("cell", own, own, row))
    moments.sort(key=lambda item: item[1])
    ends = [item[1] for item in moments[1:]] + [stop]

    found = []
    for index, (kind, moment, own, row) in enumerate(moments):
        if kind != "sign":
            continue
        skew, placement = plan[part(row)]
        if index > 0 and moments[index - 1][0] == "cell":
            direction, follows = "up", index
        else:
            later = [position for position in range(index + 1, len(moments)) if moments[position][0] == "cell"]
            if not later:
                raise SequenceFailed(f"boundary {boundary}: a sign change leads no cell move")
            direction, follows = "down", later[0]
        if direction != DIRECTIONS[part(row)]:
            raise SequenceFailed(f"boundary {boundary}: the {direction} crossing fell in the wrong word")
        after = moments[follows][3]
        found.append(Crossing(boundary, direction, skew, placement, own, moment, moments[follows][1], ends[follows],
                              after.code_i, after.code_q))
    return found


# decks

def pwl_source(name, initial, events):
    """A control line's source: DC, or a PWL with a LINE_EDGE ramp centred on each event."""
    if not events:
        return f"V{name} {name} 0 {{{initial}*vdd}}"
    points = [f"0 {{{initial}*vdd}}"]
    level = initial
    for moment, value in events:
        points.append(f"{moment - LINE_EDGE / 2:.7e} {{{level}*vdd}}")
        points.append(f"{moment + LINE_EDGE / 2:.7e} {{{value}*vdd}}")
        level = value
    return f"V{name} {name} 0 PWL(" + " ".join(points) + ")"


def deck_body(initial, events, stop, demux=True):
    """The interpolator bench's clock path with the demux on its phases and the given control lines."""
    controls = "\n".join(pwl_source(name, initial[name], events.get(name, [])) for name in LINES)
    cells_i = " ".join(f"w{k}i" for k in range(CELLS))
    cells_q = " ".join(f"w{k}q" for k in range(CELLS))
    if demux:
        loads = DEMUX_LOADS
    else:
        loads = "\n".join(["* phase loads of the interpolator bench"]
                          + [f"Cl{name} clk{name} 0 {{5f*cscale}}" for name in ("0", "90", "180", "270")])
    return f"""
* supplies, one per block type
Vddrx vddrx 0 {{vdd}}
Vddpi vddpi 0 {{vdd}}
Vddbuf vddbuf 0 {{vdd}}
Vddmux vddmux 0 {{vdd}}
Iibrxi vddrx ibrxi 20u
Iibrxq vddrx ibrxq 20u
Iibpii vddpi ibpii 20u
Iibpiq vddpi ibpiq 20u

{lane.bench_clocks(stop)}

* clock receivers, one pair for each interpolator, and their routes
Xrxi clki_p clki_n rip rin vddrx 0 ibrxi clk_rx
Xrxq clkq_p clkq_n rqp rqn vddrx 0 ibrxq clk_rx
Xrxi2 clki_p clki_n rip2 rin2 vddrx 0 ibrxi clk_rx_copy
Xrxq2 clkq_p clkq_n rqp2 rqn2 vddrx 0 ibrxq clk_rx_copy
Crip rip 0 {{2f*cscale}}
Crin rin 0 {{2f*cscale}}
Crqp rqp 0 {{2f*cscale}}
Crqn rqn 0 {{2f*cscale}}
Crip2 rip2 0 {{2f*cscale}}
Crin2 rin2 0 {{2f*cscale}}
Crqp2 rqp2 0 {{2f*cscale}}
Crqn2 rqn2 0 {{2f*cscale}}

* interpolators
Xpii rip rin rqp rqn sii sqi {cells_i} pip pin vddpi 0 ibpii pi
Xpiq rip2 rin2 rqp2 rqn2 siq sqq {cells_q} pqp pqn vddpi 0 ibpiq pi
Cpip pip 0 {{1f*cscale}}
Cpin pin 0 {{1f*cscale}}
Cpqp pqp 0 {{1f*cscale}}
Cpqn pqn 0 {{1f*cscale}}

* clock buffers
Xbufi pip pin clk0 clk180 vddbuf 0 ibpii clk_buf
Xbufq pqp pqn clk90 clk270 vddbuf 0 ibpiq clk_buf

{loads}

* control lines from the RTL run
{controls}

* Hold the clocks low for the operating point only, which gives the demux latches a start.
.ic v(clk0)=0 v(clk90)=0 v(clk180)=0 v(clk270)=0
.options method=gear
.tran 1p {stop:.6e} 0 {MAX_STEP}
"""


def code_lines(code_i):
    """Control line levels of both paths held at one I code, from the code map."""
    lines = {}
    for path, code in (("i", code_i), ("q", codes.quadrature_code(code_i))):
        si, sq, weights = codes.pi_controls(code)
        lines[f"si{path}"] = si
        lines[f"sq{path}"] = sq
        for k, weight in enumerate(weights):
            lines[f"w{k}{path}"] = weight
    return lines


# measurement

def clock_phase_at_zero(table, vdd):
    """clk0's rising crossing modulo the period and its high time at code 0, from the calibration run's
    settled edges."""
    timing = crossing.clock_timing(table["time"], table["clk0"], vdd / 2, JUDGED_FROM, table["time"][-1])
    edges = phase.crossings(table["time"], table["clk0"], vdd / 2, rising=True)
    falls = phase.crossings(table["time"], table["clk0"], vdd / 2, rising=False)
    edges = edges[edges >= JUDGED_FROM]
    if edges.size < PHASE_EDGES or timing.periods < 2:
        raise SimulationFailed(f"calibration: {edges.size} settled clk0 edges, {PHASE_EDGES} needed")
    angle = np.angle(np.mean(np.exp(2j * np.pi * edges[-PHASE_EDGES:] / PERIOD)))
    following = falls[np.searchsorted(falls, edges[-2])]
    return float(angle / (2 * np.pi) * PERIOD % PERIOD), float(following - edges[-2])


def judge_placement(found, table, vdd):
    """Each crossing's distance from its sign window to clk0's nearest crossing; a missed placement raises."""
    level = vdd / 2
    rising = phase.crossings(table["time"], table["clk0"], level, rising=True)
    both = np.sort(np.concatenate([rising, phase.crossings(table["time"], table["clk0"], level, rising=False)]))
    distances = []
    for item in found:
        if item.placement == "on":
            distance = crossing.window_distance(item.line_time, item.sign_time, rising)
            if distance > 0:
                raise SimulationFailed(f"boundary {item.boundary} {item.direction}: the {item.skew} window misses "
                                       f"clk0's rising crossing by {distance * 1e12:.1f} ps")
        else:
            distance = crossing.window_distance(item.line_time, item.sign_time, both)
            if distance < AWAY_DISTANCE:
                raise SimulationFailed(f"boundary {item.boundary} {item.direction}: the {item.skew} window lies "
                                       f"{distance * 1e12:.1f} ps from a clk0 crossing")
        distances.append(distance)
    return distances


def clock_figures(prefix, timings, runt_count):
    periods = [timing.period_min for timing in timings] + [timing.period_max for timing in timings]
    return {
        f"{prefix}period_max_ps": max(periods) * 1e12,
        f"{prefix}period_min_ps": min(periods) * 1e12,
        f"{prefix}high_min_pct": min(timing.high_min for timing in timings) * 100,
        f"{prefix}low_min_pct": min(timing.low_min for timing in timings) * 100,
        f"{prefix}runts": runt_count,
    }


def analyse(runs, vdd, demux=True):
    """Figures over every boundary run: (boundary, table, crossings, first line change) each. clkq is
    judged only with the demux."""
    level = vdd / 2
    clocks = ("clk0", "clk90", "clkq") if demux else ("clk0", "clk90")
    timing = {name: [] for name in clocks}
    runt_count = {name: 0 for name in clocks}
    references = {"clk0": ([], []), "clk90": ([], [])}
    measured = []
    slips = 0
    delays = []
    for boundary, table, found, first in runs:
        time = table["time"]
        stop = time[-1]
        for name in timing:
            timing[name].append(crossing.clock_timing(time, table[name], level, JUDGED_FROM, stop))
            runt_count[name] += crossing.runts(time, table[name], vdd, JUDGED_FROM, stop)

        # settled phase of the start code ahead of the first cell move
        start_code = (boundary - 1) % codes.STEPS
        for name, code in (("clk0", start_code), ("clk90", codes.quadrature_code(start_code))):
            references[name][0].append(code)
            references[name][1].append(crossing.settled_phase(time, table["refi"], table[name], level,
                                                              first,
                                                              PHASE_EDGES, JUDGED_FROM))
        for item in found:
            phases = {}
            for name in ("clk0", "clk90"):
                phases[name] = crossing.settled_phase(time, table["refi"], table[name], level, item.settled_to,
                                                      PHASE_EDGES, item.settled_from + PHASE_SETTLE)
            measured.append((item, phases))

        # the divider's phase against clk0
        if not demux:
            continue
        clk0_edges = phase.crossings(time, table["clk0"], level, rising=True)
        clkq_edges = phase.crossings(time, table["clkq"], level, rising=True)
        clkq_edges = clkq_edges[clkq_edges >= JUDGED_FROM]
        run_slips, run_delays = crossing.divider_phase(clk0_edges, clkq_edges)
        slips += run_slips
        delays.extend(run_delays)

    figures = clock_figures("", timing["clk0"], runt_count["clk0"])
    figures.update(clock_figures("clk90_", timing["clk90"], runt_count["clk90"]))
    if demux:
        figures["clkq_period_max_ps"] = max(item.period_max for item in timing["clkq"]) * 1e12
        figures["clkq_period_min_ps"] = min(item.period_min for item in timing["clkq"]) * 1e12
        figures["clkq_runts"] = runt_count["clkq"]
        figures["clkq_slips"] = slips
        figures["clkq_delay_min_ps"] = min(delays) * 1e12
        figures["clkq_delay_max_ps"] = max(delays) * 1e12

    # each crossing's phase against the line through the settled start codes
    offsets = {name: crossing.table_offset(*references[name]) for name in references}
    worst = {"clk0": 0.0, "clk90": 0.0}
    rows = []
    for item, phases in measured:
        errors = {}
        for name, code in (("clk0", item.code_i), ("clk90", item.code_q)):
            errors[name] = float(crossing.phase_errors([code], [phases[name]], offsets[name])[0])
            worst[name] = max(worst[name], abs(errors[name]))
        rows.append((item, phases, errors))
    figures["phase_error_ui"] = worst["clk0"] / UI
    figures["clk90_phase_error_ui"] = worst["clk90"] / UI
    figures["crossings"] = len(measured)
    return figures, rows


def write_crossing_table(path, rows, distances):
    with open(path, "w") as table:
        table.write("boundary,direction,skew,placement,sign_ps,window_to_clk0_ps,code_i,clk0_phase_ps,"
                    "clk0_error_ps,code_q,clk90_phase_ps,clk90_error_ps\n")
        for (item, phases, errors), distance in zip(rows, distances):
            table.write(f"{item.boundary},{item.direction},{item.skew},{item.placement},{item.sign_time * 1e12:.1f},"
                        f"{distance * 1e12:.1f},{item.code_i},{phases['clk0'] * 1e12:.2f},"
                        f"{errors['clk0'] * 1e12:.2f},{item.code_q},{phases['clk90'] * 1e12:.2f},"
                        f"{errors['clk90'] * 1e12:.2f}\n")


def main():
    try:
        corner = runner.Corner.from_environment()
        columns = COLUMNS

        # Calibrate the placement on clk0 at code 0, with the demux's load as a capacitor to save time.
        demux = runner.for_corner(DEMUX, corner)
        if not demux:
            columns = [column for column in columns if column[0] != "clkq"]
        calibration = deck_body(code_lines(0), {}, CALIBRATION_STOP, demux=False)
        progress("pi_cross: calibration at code 0")
        table = runner.run_deck(corner, "calibration", calibration, CALIBRATION_STOP,
                                [column for column in columns if column[0] != "clkq"])
        clock_phase, high = clock_phase_at_zero(table, corner.vdd)
        away = away_shift(high)
        progress(f"pi_cross: clk0 rises {clock_phase * 1e12:.1f} ps into the period at code 0, "
                 f"high for {high * 1e12:.1f} ps")

        runs = []
        distances = []
        for boundary, plan in PLAN.items():
            rows = run_rtl(corner.folder / "rtl", schedule(boundary))
            offsets = [cycle_offset(boundary, skew, placement, clock_phase, away) for skew, placement in plan]
            initial, events = line_events(rows, boundary, offsets)
            moments = [moment for changes in events.values() for moment, _ in changes]
            stop = max(moments) + TAIL
            found = crossings_of(rows, boundary, offsets, stop)
            if len(found) != len(DIRECTIONS):
                raise SequenceFailed(f"boundary {boundary}: {len(found)} crossings found, {len(DIRECTIONS)} planned")
            progress(f"pi_cross: boundary {boundary}, {len(found)} crossings, {stop * 1e9:.2f} ns")
            table = runner.run_deck(corner, f"cross{boundary}", deck_body(initial, events, stop, demux),
                                     stop, columns)
            distances += judge_placement(found, table, corner.vdd)
            runs.append((boundary, table, found, min(moments)))

        figures, rows = analyse(runs, corner.vdd, demux)
        write_crossing_table(corner.folder / "crossings.csv", rows, distances)

        # CPU time of this process and every child: Icarus, ngspice
        figures["ngspice_cpu_min"] = sum(runner.DECK_CPU.values()) / 60
        figures["cpu_min"] = (runner.cpu_seconds(resource.RUSAGE_SELF) + runner.cpu_seconds()) / 60
    except (SimulationFailed, SequenceFailed, ValueError, OSError, subprocess.SubprocessError) as failure:
        print(f"pi_cross bench failed: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        report(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
