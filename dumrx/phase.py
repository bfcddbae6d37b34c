# Interpolator phase measurement

import os
import sys
from pathlib import Path

import numpy as np

PERIOD = 320e-12
UI = 80e-12
CODES = 64
STEP = PERIOD / CODES
Q_OFFSET = 16
WAVE_FILE = "pi_clocks.txt"
COLUMNS = ("time", "code", "refi", "refq", "clk0", "clk90", "clk180", "clk270", "supply")


def read_waves(path, columns=COLUMNS):
    path = Path(path)
    text = path.read_text()
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: too few lines")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise ValueError(f"{path}: missing columns {missing}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: garbled number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ValueError(f"{path}: ragged rows")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    waves = {name: data[:, header.index(name)] for name in columns}
    if np.any(np.diff(waves["time"]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return waves


def crossings(t, v, level, rising=True):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("time and value must be 1-D arrays of equal length")

    # find samples that leave one side, counting a sample at the level as above it
    above = v >= 0
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    # interpolate linearly between the two samples
    v0 = v[index]
    v1 = v[index + 1]
    return t[index] + (t[index + 1] - t[index]) * (-v0) / (v1 - v0)


def code_intervals(t, code):
    # Accept a code only where the monitor sits within 0.01 of an integer, to skip its own edges.
    nearest = np.rint(code)
    settled = np.abs(code - nearest) < 0.01
    intervals = {}
    for value in np.unique(nearest[settled]).astype(int):
        inside = np.nonzero(settled & (nearest == value))[0]
        intervals[value] = (t[inside[0]], t[inside[-1]])
    return intervals


def code_phase_table(t, code, ref, clk, level, code_offset=0, period=PERIOD, settle=0.75 * PERIOD):
    """Return (codes, phases) with the phase of clk's last rising edge in each code, unwrapped."""
    ref_edges = crossings(t, ref, 0.0, rising=True)
    clk_edges = crossings(t, clk, level, rising=True)
    if len(ref_edges) == 0 or len(clk_edges) == 0:
        raise ValueError("no reference or clock edges")

    # take the last clock edge of each code, at least one settling time after the code arrived
    codes = []
    phases = []
    for value, (start, end) in sorted(code_intervals(t, code).items()):
        edges = clk_edges[(clk_edges >= start + settle) & (clk_edges <= end)]
        before = ref_edges[ref_edges <= edges[-1]] if len(edges) else []
        if len(edges) == 0 or len(before) == 0:
            continue
        codes.append((value + code_offset) % CODES)
        phases.append((edges[-1] - before[-1]) % period)

    # unwrap over the period in code order
    order = np.argsort(codes)
    codes = np.array(codes, dtype=int)[order]
    phases = np.array(phases, dtype=float)[order]
    if len(phases):
        phases = np.unwrap(phases, period=period)
        phases -= period * np.floor(phases[0] / period)
    return codes, phases


def table_steps(codes, phases, period=PERIOD):
    steps = np.diff(phases)
    consecutive = np.diff(codes) == 1
    steps = steps[consecutive]

    # close the circle when both ends of a whole table are present
    if len(codes) == CODES and codes[0] == 0 and codes[-1] == CODES - 1:
        steps = np.append(steps, phases[0] + period - phases[-1])
    return steps


def table_figures(codes, phases, step=STEP):
    codes = np.asarray(codes)
    phases = np.asarray(phases, dtype=float)
    if len(codes) < 2:
        raise ValueError("fewer than two codes measured")
    error = phases - step * codes
    error -= error.mean()
    steps = table_steps(codes, phases)
    inner = np.diff(phases)[np.diff(codes) == 1]
    return {
        "steps": len(codes),
        "nonmonotonic_steps": int(np.sum(steps <= 0)),
        "inl": float(np.max(np.abs(error))),
        "dnl": float(np.max(np.abs(steps - step))),
        "step": float(np.mean(inner)) if len(inner) else float("nan"),
    }


def worst_figures(tables, step=STEP, ui=UI):
    figures = [table_figures(codes, phases, step) for codes, phases in tables]
    worst_step = max((f["step"] for f in figures), key=lambda value: abs(value - step))
    return {
        "steps": min(f["steps"] for f in figures),
        "nonmonotonic_steps": sum(f["nonmonotonic_steps"] for f in figures),
        "inl_ui": max(f["inl"] for f in figures) / ui,
        "dnl_ui": max(f["dnl"] for f in figures) / ui,
        "step_ps": worst_step * 1e12,
    }


def phase_spacing(edges, period=PERIOD):
    """Worst deviation from period/4 of the spacings between clk0, clk90, clk180 and clk270."""
    if len(edges) != 4:
        raise ValueError("need the rising edges of four phases")
    offsets = (np.asarray(edges, dtype=float) - edges[0]) % period
    spacings = np.diff(np.append(offsets, period))
    return float(np.max(np.abs(spacings - period / 4)))


def spacing_at_code(waves, level, code=0, settle=0.75 * PERIOD):
    start, end = code_intervals(waves["time"], waves["code"])[code]
    edges = []
    for name in ("clk0", "clk90", "clk180", "clk270"):
        times = crossings(waves["time"], waves[name], level, rising=True)
        times = times[(times >= start + settle) & (times <= end)]
        if len(times) == 0:
            raise ValueError(f"{name} has no rising edge in code {code}")
        edges.append(times[-1])
    return phase_spacing(edges)


def edge_timing(waves, level, start):
    """Shortest and longest period and shortest pulse over the four phases after start."""
    periods = []
    pulses = []
    for name in ("clk0", "clk90", "clk180", "clk270"):
        rising = crossings(waves["time"], waves[name], level, rising=True)
        falling = crossings(waves["time"], waves[name], level, rising=False)
        rising = rising[rising >= start]
        falling = falling[falling >= start]
        if len(rising) < 2 or len(falling) < 2:
            raise ValueError(f"{name} has too few edges")
        edges = np.sort(np.concatenate([rising, falling]))
        periods.append(np.diff(rising))
        pulses.append(np.diff(edges))
    periods = np.concatenate(periods)
    pulses = np.concatenate(pulses)
    return float(periods.min()), float(periods.max()), float(pulses.min())


def measure(waves):
    level = 0.5 * float(np.median(waves["supply"]))
    arguments = (waves["time"], waves["code"], waves["refi"])
    table_i = code_phase_table(*arguments, waves["clk0"], level)
    table_q = code_phase_table(*arguments, waves["clk90"], level, code_offset=Q_OFFSET)
    figures = worst_figures([table_i, table_q])
    figures["spacing_err_ps"] = spacing_at_code(waves, level) * 1e12
    if table_i[0][0] != 0:
        raise ValueError("code 0 of the I path was not measured")
    figures["delay_ps"] = table_i[1][0] * 1e12

    # judge glitches from the end of the first code on
    start = code_intervals(waves["time"], waves["code"])[0][1]
    shortest, longest, pulse = edge_timing(waves, level, start)
    figures["period_min_ps"] = shortest * 1e12
    figures["period_max_ps"] = longest * 1e12
    figures["pulse_min_ps"] = pulse * 1e12
    return figures, table_i, table_q


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / WAVE_FILE
    print(f"phase: reading {path}", file=sys.stderr)
    waves = read_waves(path)
    figures, table_i, table_q = measure(waves)

    # keep the tables beside the waves for the lane model
    with open(folder / "pi_table.csv", "w") as table:
        table.write("code,phase_i_ps,phase_q_ps\n")
        phase_q = dict(zip(table_q[0], table_q[1]))
        for code, phase in zip(*table_i):
            table.write(f"{code},{phase * 1e12:.3f},{phase_q.get(code, float('nan')) * 1e12:.3f}\n")
    print(f"phase: {len(table_i[0])} I codes and {len(table_q[0])} Q codes measured", file=sys.stderr)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
