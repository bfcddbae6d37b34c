"""Clock measurements of the crossing bench"""

from dataclasses import dataclass

import numpy as np

from dumrx import phase

PERIOD = phase.PERIOD
UI = phase.UI

# A swing that leaves one rail band and comes back without reaching the other band is a runt.
RUNT_LOW = 0.2
RUNT_HIGH = 0.8


@dataclass
class Timing:
    period_min: float
    period_max: float
    high_min: float
    low_min: float
    periods: int


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise ValueError("a waveform needs equal 1-D time and value arrays of three or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    return time, value


def wrap(delta, period=PERIOD):
    """A phase difference folded into [-period/2, period/2)."""
    return (np.asarray(delta, dtype=float) + period / 2) % period - period / 2


def clock_timing(time, value, level, start, stop):
    """Shortest and longest period and the smallest high and low time as shares of their own period.

    Each period runs from one rising crossing of the level to the next, and its high time ends at the
    falling crossing between them.
    """
    time, value = _check(time, value)
    rising = phase.crossings(time, value, level, rising=True)
    falling = phase.crossings(time, value, level, rising=False)
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 3:
        raise ValueError(f"{rising.size} rising edges between {start * 1e9:.3g} and {stop * 1e9:.3g} ns, 3 needed")

    # one falling crossing lies between two rising ones, since crossings of one level alternate
    periods = np.diff(rising)
    index = np.searchsorted(falling, rising[:-1])
    if index[-1] >= falling.size:
        raise ValueError("the last period has no falling edge")
    falls = falling[index]
    if np.any(falls >= rising[1:]):
        raise ValueError("a period holds no falling edge")
    high = (falls - rising[:-1]) / periods
    low = (rising[1:] - falls) / periods
    return Timing(float(periods.min()), float(periods.max()), float(high.min()), float(low.min()), periods.size)


def runts(time, value, supply, start, stop):
    """Swings between start and stop that leave a rail band and return to it without reaching the other."""
    time, value = _check(time, value)
    if supply <= 0:
        raise ValueError("the supply must be positive")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise ValueError("too few samples in the judged window")
    time, value = time[inside], value[inside]
    low, high = RUNT_LOW * supply, RUNT_HIGH * supply

    # label every crossing of either band edge and walk them in time order
    marks = []
    for threshold, name in ((low, "low"), (high, "high")):
        for rising in (True, False):
            for moment in phase.crossings(time, value, threshold, rising=rising):
                marks.append((moment, name, rising))
    marks.sort()
    if value[0] < low:
        state = "low"
    elif value[0] > high:
        state = "high"
    else:
        state = "between"
    count = 0
    left = None
    for _, name, rising in marks:
        if name == "low" and rising:
            if state == "low":
                left = "low"
            state = "between"
        elif name == "high" and not rising:
            if state == "high":
                left = "high"
            state = "between"
        elif name == "low" and not rising:
            count += left == "low"
            left = None
            state = "low"
        else:
            count += left == "high"
            left = None
            state = "high"
    return count


def settled_phase(time, reference, clock, level, stop, count=3, since=None, period=PERIOD):
    """Circular mean phase of the last `count` clock rising edges before stop, after the reference's last
    rising zero crossing ahead of each edge. Edges before `since` are not taken."""
    time, clock = _check(time, clock)
    _, reference = _check(time, reference)
    edges = phase.crossings(time, clock, level, rising=True)
    edges = edges[edges < stop]
    if since is not None:
        edges = edges[edges >= since]
    if edges.size < count:
        raise ValueError(f"{edges.size} clock edges before {stop * 1e9:.4g} ns, {count} needed")
    edges = edges[-count:]
    references = phase.crossings(time, reference, 0.0, rising=True)
    before = np.searchsorted(references, edges) - 1
    if before[0] < 0:
        raise ValueError("a clock edge has no reference crossing ahead of it")
    delays = (edges - references[before]) % period
    angle = np.angle(np.mean(np.exp(2j * np.pi * delays / period)))
    return float(angle / (2 * np.pi) * period % period)


def table_offset(codes, phases, step=phase.STEP, period=PERIOD):
    """Circular mean of phase less step times code: the offset of the ideal line through settled codes."""
    codes = np.asarray(codes, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if codes.size == 0 or codes.shape != phases.shape:
        raise ValueError("the table needs one phase a code")
    angle = np.angle(np.mean(np.exp(2j * np.pi * (phases - step * codes) / period)))
    return float(angle / (2 * np.pi) * period % period)


def phase_errors(codes, phases, offset, step=phase.STEP, period=PERIOD):
    """Each phase against the ideal line offset + step * code, folded into half a period either way."""
    codes = np.asarray(codes, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if codes.size == 0 or codes.shape != phases.shape:
        raise ValueError("one phase a code is needed")
    return wrap(phases - offset - step * codes, period)


def divider_phase(fast_edges, slow_edges, ratio=2):
    """Slips of a divided clock against its source and the divided edges' delays after their source edges.

    Every divided rising edge is tied to the last source rising edge ahead of it. A slip is a divided period
    that spans other than `ratio` source periods.
    """
    fast_edges = np.asarray(fast_edges, dtype=float)
    slow_edges = np.asarray(slow_edges, dtype=float)
    if slow_edges.size < 2 or fast_edges.size < ratio + 1:
        raise ValueError("too few edges to judge the divider")
    if np.any(np.diff(fast_edges) <= 0) or np.any(np.diff(slow_edges) <= 0):
        raise ValueError("edges must increase")
    source = np.searchsorted(fast_edges, slow_edges) - 1
    if source[0] < 0:
        raise ValueError("a divided edge comes before every source edge")
    slips = int(np.count_nonzero(np.diff(source) != ratio))
    delays = slow_edges - fast_edges[source]
    return slips, delays


def window_distance(start, stop, crossings):
    """Distance from the window [start, stop] to the nearest crossing, 0 when one lies inside it."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size == 0:
        raise ValueError("no crossings")
    if stop < start:
        start, stop = stop, start
    inside = (crossings >= start) & (crossings <= stop)
    if np.any(inside):
        return 0.0
    return float(min(np.min(np.abs(crossings - start)), np.min(np.abs(crossings - stop))))
