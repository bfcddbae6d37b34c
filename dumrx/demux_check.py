"""Demux bit-order check"""

import os
import sys
from pathlib import Path

import numpy as np

TABLE = "demux.txt"
DATA_OUTPUTS = [f"q{index}" for index in range(8)]
ERROR_OUTPUTS = ["qe0", "qe1"]
PHASES = ["clk0", "clk90", "clk180", "clk270"]
INPUTS = ["vid0", "vid1", "vid2", "vid3", "vide"]
CAPTURE_PHASE = {"d0": "clk180", "de": "clk180", "d1": "clk270", "d2": "clk0", "d3": "clk90"}
RETIMED = ["a0", "a1", "a3", "ae"]
DECISIONS = ["d0", "d1", "d2", "d3", "de"]
SETTLED = 300e-12
REQUIRED = ["time", "vsup", "rstb", "clkq", *PHASES, *INPUTS, *DATA_OUTPUTS, *ERROR_OUTPUTS]
PERIOD = 320e-12


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise ValueError(f"{path}: a row is not numeric ({error})") from None
    if len(rows) < 2 or any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: expected rows of {len(names)} numbers under the header")
    values = np.array(rows)
    table = {name: values[:, column] for column, name in enumerate(names)}
    missing = [name for name in REQUIRED if name not in table]
    if missing:
        raise ValueError(f"{path}: missing columns {', '.join(missing)}")
    if np.any(np.diff(table["time"]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return table


def stop_time(deck):
    """Stop time of the deck's .tran line, or None without a deck."""
    if not Path(deck).exists():
        return None
    for line in Path(deck).read_text().split("\n"):
        words = line.lower().split()
        if words and words[0] == ".tran" and len(words) >= 3:
            return float(words[2].replace("ps", "e-12").replace("p", "e-12").replace("ns", "e-9").replace("n", "e-9"))
    raise ValueError(f"{deck}: no .tran line")


def rising_edges(time, wave, level):
    """Times where wave crosses level upwards, interpolated."""
    above = wave >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossings(time, wave, level):
    """Times where wave crosses level in either direction."""
    above = wave >= level
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sent_bits(table, level):
    """Signs of each slicer's input at its own clock edge, one row per clk0 period, and those edges."""
    time = table["time"]
    edges = {phase: rising_edges(time, table[phase], level) for phase in PHASES}
    rows = []
    for start in edges["clk0"]:
        instants = [start]
        for phase in PHASES[1:]:
            later = edges[phase][edges[phase] > start]
            if not len(later) or later[0] > start + PERIOD:
                break
            instants.append(later[0])
        else:
            rows.append(instants)
    if not rows:
        raise ValueError("no whole clock period in the table")
    instants = np.array(rows)
    data = np.array([np.interp(instants[:, index], time, table[name]) > 0 for index, name in enumerate(INPUTS[:4])]).T
    errors = np.interp(instants[:, 0], time, table["vide"]) > 0
    return data.astype(int), errors.astype(int), instants


def slicer_decisions(table, level, instants):
    """Each slicer's output once settled, 300 ps after its own clock edge, or None."""
    if any(name not in table for name in DECISIONS):
        return None
    time = table["time"]
    data = np.array([np.interp(instants[:, index] + SETTLED, time, table[name]) > level for index, name in enumerate(DECISIONS[:4])]).T
    errors = np.interp(instants[:, 0] + SETTLED, time, table["de"]) > level
    return data.astype(int), errors.astype(int)


def received_bits(table, level):
    """Outputs at each clkq rising edge after rstb rises, one row per clkq period."""
    time = table["time"]
    release = rising_edges(time, table["rstb"], level)
    if not len(release):
        raise ValueError("rstb never rises")
    strobes = rising_edges(time, table["clkq"], level)
    strobes = strobes[strobes > release[0]]
    if not len(strobes):
        raise ValueError("clkq never rises after reset")
    data = np.array([np.interp(strobes, time, table[name]) > level for name in DATA_OUTPUTS]).T
    errors = np.array([np.interp(strobes, time, table[name]) > level for name in ERROR_OUTPUTS]).T
    return data.astype(int), errors.astype(int), strobes


def compare(sent_data, sent_errors, got_data, got_errors):
    """Mismatches at the one period offset that fits best, and that offset."""
    words = len(got_data)
    best = None
    for offset in range(len(sent_data) - 2 * words + 1):
        expected_data = sent_data[offset : offset + 2 * words].reshape(words, 8)
        expected_errors = sent_errors[offset : offset + 2 * words].reshape(words, 2)
        count = int(np.sum(expected_data != got_data) + np.sum(expected_errors != got_errors))
        if best is None or count < best[0]:
            best = (count, offset)
    if best is None:
        raise ValueError(f"{words} words received but only {len(sent_data)} periods sent")
    return best


def setup_and_hold(time, waves, strobes, level):
    """Least time from the last output transition to a strobe, and from a strobe to the next one."""
    transitions = np.sort(np.concatenate([crossings(time, wave, level) for wave in waves]))
    setup, hold = [], []
    for strobe in strobes:
        before = transitions[transitions <= strobe]
        after = transitions[transitions > strobe]
        if len(before):
            setup.append(strobe - before[-1])
        if len(after):
            hold.append(after[0] - strobe)
    return min(setup, default=np.nan), min(hold, default=np.nan)


def _margins(time, edges, moves, setup, hold):
    """Add the time from the last move to each edge, and from each edge to the next move."""
    for edge in edges:
        before = moves[(moves <= edge) & (moves > edge - PERIOD)]
        later = moves[(moves > edge) & (moves < edge + PERIOD)]
        if len(before):
            setup.append(edge - before[-1])
        if len(later):
            hold.append(later[0] - edge)


def capture_margins(table, level, after):
    """Least setup and hold of each slicer output at its first capture edge, at the demux pins."""
    time = table["time"]
    setup, hold = [], []
    for name, phase in CAPTURE_PHASE.items():
        if name not in table:
            return np.nan, np.nan
        edges = rising_edges(time, table[phase], level)
        _margins(time, edges[edges > after], crossings(time, table[name], level), setup, hold)
    return min(setup, default=np.nan), min(hold, default=np.nan)


def retime_margins(table, level, after):
    """Least setup and hold of the first-capture registers at the inner clk0 edge, or None."""
    if "k0" not in table or any(name not in table for name in RETIMED):
        return None
    time = table["time"]
    edges = rising_edges(time, table["k0"], level)
    edges = edges[edges > after]
    setup, hold = [], []
    for name in RETIMED:
        _margins(time, edges, crossings(time, table[name], level), setup, hold)
    return min(setup, default=np.nan), min(hold, default=np.nan)


def power(table, start, stop):
    """Mean demux supply power between two instants."""
    time = table["time"]
    inside = (time >= start) & (time <= stop)
    if "idmx" not in table or np.count_nonzero(inside) < 2 or stop <= start:
        return None
    watts = table["idmx"][inside] * table["vsup"][inside]
    return np.trapezoid(watts, time[inside]) / (time[inside][-1] - time[inside][0])


def input_capacitance(table, phase, level, after):
    """Charge into one demux clock pin per rising edge, over the supply."""
    column = "i" + phase
    if column not in table:
        return None
    time = table["time"]
    charges = []
    for edge in rising_edges(time, table[phase], level):
        inside = (time >= edge - 60e-12) & (time <= edge + 100e-12)
        if edge > after and time[-1] > edge + 100e-12:
            charges.append(np.trapezoid(table[column][inside], time[inside]))
    if not charges:
        return None
    return float(np.mean(charges)) / (2 * level)


def check(folder):
    """Print the figures of one run folder."""
    path = Path(folder) / TABLE
    print(f"reading {path}")
    table = read_table(path)
    stop = stop_time(Path(folder) / "run.sp")
    if stop is not None and table["time"][-1] < 0.999 * stop:
        raise ValueError(f"the run ended at {table['time'][-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    level = float(np.median(table["vsup"])) / 2
    time = table["time"]

    sent_data, sent_errors, instants = sent_bits(table, level)
    starts = instants[:, 0]
    got_data, got_errors, strobes = received_bits(table, level)
    print(f"{len(sent_data)} periods sent, {len(got_data)} words received after reset")
    order_errors, offset = compare(sent_data, sent_errors, got_data, got_errors)
    latency = np.mean(strobes - starts[offset : offset + 2 * len(strobes) : 2])

    setup, hold = setup_and_hold(time, [table[name] for name in DATA_OUTPUTS + ERROR_OUTPUTS], strobes, level)
    release = rising_edges(time, table["rstb"], level)[0]
    capture_setup, capture_hold = capture_margins(table, level, release)

    print(f"order_errors = {order_errors}")
    print(f"checked_bits = {got_data.size + got_errors.size}")
    print(f"checked_data_bits = {got_data.size}")
    print(f"checked_error_bits = {got_errors.size}")
    decisions = slicer_decisions(table, level, instants)
    if decisions is not None:
        span = slice(offset, offset + 2 * len(got_data))
        slicer_errors = np.sum(decisions[0][span] != sent_data[span]) + np.sum(decisions[1][span] != sent_errors[span])
        retime_errors = np.sum(decisions[0][span].reshape(-1, 8) != got_data) + np.sum(decisions[1][span].reshape(-1, 2) != got_errors)
        print(f"slicer_errors = {slicer_errors}")
        print(f"retime_errors = {retime_errors}")
    print(f"latency_ps = {latency * 1e12:.1f}")
    print(f"valid_before_clkq_ps = {setup * 1e12:.1f}")
    print(f"held_after_clkq_ps = {hold * 1e12:.1f}")
    if not np.isnan(capture_setup):
        print(f"capture_setup_ps = {capture_setup * 1e12:.1f}")
        print(f"capture_hold_ps = {capture_hold * 1e12:.1f}")
    retime = retime_margins(table, level, release)
    if retime is not None:
        print(f"retime_setup_ps = {retime[0] * 1e12:.1f}")
        print(f"retime_hold_ps = {retime[1] * 1e12:.1f}")
    watts = power(table, strobes[0], strobes[-1])
    if watts is not None:
        print(f"power_uw = {watts * 1e6:.1f}")
    for phase in PHASES:
        farads = input_capacitance(table, phase, level, release)
        if farads is not None:
            print(f"cin_{phase}_ff = {farads * 1e15:.3f}")
    return order_errors


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        check(folder)
    except (OSError, ValueError, IndexError) as error:
        print(f"demux_check: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
