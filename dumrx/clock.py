"""Clock path supply bench"""

import sys

import numpy as np

from dumrx import lane, measure, runner, stimulus

PERIOD = stimulus.CLOCK_PERIOD
UI = stimulus.UI

# run length, by count, measured from 1.6 ns, after lane.CLOCK_SETTLE
SETTLE_PERIODS = 5
MEASURED_PERIODS = 64

WAVE_STEM = "clock"
COLUMNS = [("reference", "v(clki_p)-v(clki_n)"), ("clk0", "v(clk0)-v(vss_die)"),
           ("clk90", "v(clk90)-v(vss_die)"), ("clk180", "v(clk180)-v(vss_die)"),
           ("clk270", "v(clk270)-v(vss_die)"), ("die", "v(vdd_die)-v(vss_die)"), ("supply", "i(vboard)")]


def displacement(time, reference, clock, level, start, count):
    """Displacement of `count` clk edges after `start` from their circular mean phase, in seconds."""
    edges, delays = lane.clock_phases(time, reference, clock, level)
    chosen = delays[edges > start][:count]
    if chosen.size < count:
        raise ValueError(f"only {chosen.size} clock edges after {start * 1e9:.3g} ns, {count} needed")
    angle = np.angle(np.mean(np.exp(2j * np.pi * chosen / PERIOD)))
    centre = angle / (2 * np.pi) * PERIOD
    return (chosen - centre + PERIOD / 2) % PERIOD - PERIOD / 2


def figures(moved):
    """Peak-to-peak in UI and rms in ps of a displacement series."""
    moved = np.asarray(moved, dtype=float)
    if moved.size < 2 or not np.all(np.isfinite(moved)):
        raise ValueError("displacement needs two or more finite values")
    return {"displacement_ui_pp": measure.span(moved) / UI, "displacement_ps_rms": float(np.std(moved)) * 1e12}


def spacing(time, table, level, start, count):
    """Mean delay of each phase after clk0, less its nominal quarter-period multiple, in seconds."""
    edges0 = measure.rising_edges(time, table["clk0"], level)
    edges0 = edges0[edges0 > start][:count]
    errors = {}
    for quarter, name in ((1, "clk90"), (2, "clk180"), (3, "clk270")):
        edges = measure.rising_edges(time, table[name], level)
        following = np.searchsorted(edges, edges0)
        if following.size == 0 or following[-1] >= edges.size:
            raise ValueError(f"{name} has no edge after the last clk0 edge")
        delay = np.mean(edges[following] - edges0)
        errors[name] = delay - quarter * PERIOD / 4
    return errors


def edge_time(time, clock, supply, start, count):
    """Mean 20-80% rise time of the clock edges after `start`."""
    low, high = 0.2 * supply, 0.8 * supply
    lows = measure.rising_edges(time, clock, low)
    highs = measure.rising_edges(time, clock, high)
    lows = lows[lows > start][:count]
    following = np.searchsorted(highs, lows)
    if lows.size == 0 or following[-1] >= highs.size:
        raise ValueError("clock edges do not reach 80% of the supply")
    return float(np.mean(highs[following] - lows))


def analyse(path, vdd, start, count):
    """Figures of a clock bench waveform file."""
    table = runner.read_table(path, [name for name, _ in COLUMNS])
    time = table["time"]
    level = vdd / 2
    moved = displacement(time, table["reference"], table["clk0"], level, start, count)
    results = figures(moved)

    # die supply over the measured edges
    edges = measure.rising_edges(time, table["clk0"], level)
    window = (time > start) & (time <= edges[edges > start][count - 1])
    results["die_pp_mv"] = measure.span(table["die"][window]) * 1e3
    results["die_min_v"] = float(table["die"][window].min())
    results["edge_ps"] = edge_time(time, table["clk0"], vdd, start, count) * 1e12
    for name, error in spacing(time, table, level, start, count).items():
        results[f"{name}_spacing_ps"] = error * 1e12
    results["board_ma"] = -measure.average(time, table["supply"], start, time[-1]) * 1e3
    return results


def main():
    try:
        corner = runner.Corner.from_environment()
        start = SETTLE_PERIODS * PERIOD
        stop = (SETTLE_PERIODS + MEASURED_PERIODS + 1.5) * PERIOD
        aggressor_time, aggressor = stimulus.aggressor(stop, corner.aggressor_volts, lane.AGGRESSOR_SEED)
        aggressor_card = corner.folder / "aggressor.inc"

        # Write the aggressor's edges only, since every flat point sets a breakpoint.
        stimulus.write_pwl(aggressor_card, "aggressor", "board_vdd", "board_source",
                           *lane.without_flat_points(aggressor_time, aggressor), kind="V")
        _, written = stimulus.read_pwl(aggressor_card)
        runner.report("aggressor_mvpp", measure.span(written) * 1e3)

        step = runner.for_corner(lane.CLOCK_BENCH_STEP, corner)
        # Bench clocks as B sources, which set no breakpoints. With PWL clocks the 64-edge run stopped
        # on a time step too small at a clock corner at 15.6 ns at fast (2 ps step).
        clocks = lane.bench_clocks(stop)
        rest = lane.front_end_current(corner)
        body = lane.clock_bench_deck(corner, aggressor_card, rest, clocks=clocks) + f".tran 0.5p {stop:.4e} 0 {step}\n"
        runner.progress(f"clock: {SETTLE_PERIODS + MEASURED_PERIODS} periods, code 0")
        runner.run_deck(corner, WAVE_STEM, body, stop, COLUMNS, usage=True)
        results = analyse(corner.folder / f"{WAVE_STEM}.dat", corner.vdd, start, MEASURED_PERIODS)
        points, iterations = runner.simulator_counts(corner, WAVE_STEM)
        results["clock_cpu_min"] = runner.DECK_CPU[WAVE_STEM] / 60
        results["points_per_period"] = points / (stop / PERIOD)
        results["iterations_per_point"] = iterations / points
    except (runner.SimulationFailed, ValueError, OSError) as failure:
        print(f"clock bench failed: {failure}", file=sys.stderr)
        return 1
    for name, value in results.items():
        runner.report(name, value)
    runner.report("edges", MEASURED_PERIODS)
    return 0


if __name__ == "__main__":
    sys.exit(main())
