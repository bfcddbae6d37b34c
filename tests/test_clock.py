"""Clock bench measurement tests"""

import numpy as np
import pytest

from dumrx import clock, lane, runner
from waves import trapezoid as grid_trapezoid

PERIOD = 320e-12
UI = 80e-12
VDD = 0.7
DELAY = 200e-12
EDGE = 10e-12
STEP = 0.5e-12


def trapezoid(rises, falls, low, high, span):
    """Waveform on a fine grid with linear EDGE-long ramps centred on the given rising and falling crossings."""
    return grid_trapezoid(rises, falls, low, high, span, EDGE, STEP)


def waves(moved, delay=DELAY, periods=None):
    """Reference and clk0 with each clk0 rising edge displaced by `moved` (seconds); falling edges stay put."""
    periods = periods or len(moved) + 2
    span = (periods + 1) * PERIOD
    starts = np.arange(1, periods) * PERIOD
    time, reference = trapezoid(starts, starts + PERIOD / 2, -0.2, 0.2, span)
    shifts = np.zeros(starts.size)
    shifts[:len(moved)] = moved
    _, clk0 = trapezoid(starts + delay + shifts, starts + delay + PERIOD / 2, 0.0, VDD, span)
    return time, reference, clk0


def test_known_pattern_gives_pp_and_rms():
    moved = np.array([3, -2, 0, 1, -3, 2, 0.5, -1]) * 1e-12
    time, reference, clk0 = waves(moved)
    found = clock.displacement(time, reference, clk0, VDD / 2, 0.5 * PERIOD, moved.size)
    assert found == pytest.approx(moved - moved.mean(), abs=0.05e-12)
    figures = clock.figures(found)
    assert figures["displacement_ui_pp"] == pytest.approx(6e-12 / UI, abs=1e-3)
    assert figures["displacement_ps_rms"] == pytest.approx(np.std(moved) * 1e12, abs=0.02)


def test_edges_before_start_are_left_out():
    moved = np.array([20, 0, 1, -1, 0, 1]) * 1e-12
    time, reference, clk0 = waves(moved)
    found = clock.displacement(time, reference, clk0, VDD / 2, 2 * PERIOD, 5)
    assert clock.figures(found)["displacement_ui_pp"] == pytest.approx(2e-12 / UI, abs=1e-3)


def test_phase_near_the_period_wraps():
    moved = np.array([2, -2, 1, -1, 0]) * 1e-12
    time, reference, clk0 = waves(moved, delay=PERIOD - 1e-12)
    found = clock.displacement(time, reference, clk0, VDD / 2, 0.5 * PERIOD, moved.size - 1)
    assert clock.figures(found)["displacement_ui_pp"] < 5e-12 / UI


def test_too_few_edges_fails():
    time, reference, clk0 = waves(np.zeros(4))
    with pytest.raises(ValueError):
        clock.displacement(time, reference, clk0, VDD / 2, 0.5 * PERIOD, 40)


def test_flat_clock_fails():
    time, reference, _ = waves(np.zeros(4))
    with pytest.raises(runner.SimulationFailed, match="no clock edge"):
        clock.displacement(time, reference, np.zeros_like(time), VDD / 2, 0.5 * PERIOD, 2)


def write_table(path, columns):
    names = ["time"] + [name for name, _ in clock.COLUMNS]
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")


def bench_table(moved):
    time, reference, clk0 = waves(moved)
    table = {"time": time, "reference": reference, "clk0": clk0}
    for quarter, name in ((1, "clk90"), (2, "clk180"), (3, "clk270")):
        table[name] = np.interp(time - quarter * PERIOD / 4, time, clk0, left=0.0)
    table["die"] = VDD + 0.025 * np.sign(np.sin(2 * np.pi * time / (3 * PERIOD)))
    table["supply"] = np.full(time.size, -15e-3)
    return table


def test_file_figures(tmp_path):
    moved = np.array([1, -1, 2, -2, 0, 0]) * 1e-12
    path = tmp_path / "clock.dat"
    write_table(path, bench_table(moved))
    results = clock.analyse(path, VDD, 0.5 * PERIOD, moved.size)
    assert results["displacement_ui_pp"] == pytest.approx(4e-12 / UI, abs=1e-3)
    assert results["die_pp_mv"] == pytest.approx(50, abs=0.5)
    assert results["board_ma"] == pytest.approx(15, abs=0.01)
    assert results["edge_ps"] == pytest.approx(0.6 * EDGE * 1e12, abs=0.2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(runner.SimulationFailed):
        clock.analyse(tmp_path / "clock.dat", VDD, 0.5 * PERIOD, 4)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "clock.dat"
    write_table(path, bench_table(np.zeros(4)))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises((ValueError, runner.SimulationFailed)):
        clock.analyse(path, VDD, 0.5 * PERIOD, 4)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "clock.dat"
    table = bench_table(np.zeros(4))
    write_table(path, table)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises((ValueError, runner.SimulationFailed)):
        clock.analyse(path, VDD, 0.5 * PERIOD, 4)


def test_die_supply_is_read_over_the_measured_edges(tmp_path):
    moved = np.zeros(8)
    table = bench_table(moved)
    table["die"] = np.full(table["time"].size, VDD)
    edges = 1.0 * PERIOD + DELAY + np.arange(8) * PERIOD
    for moment, bump in ((0.3 * PERIOD, 0.08), (edges[2] - 0.3 * PERIOD, 0.02), (edges[4] + 0.3 * PERIOD, 0.05)):
        table["die"][np.abs(table["time"] - moment) < 10e-12] += bump
    path = tmp_path / "clock.dat"
    write_table(path, table)
    assert clock.analyse(path, VDD, 0.5 * PERIOD, 4)["die_pp_mv"] == pytest.approx(20, abs=0.1)
    assert clock.analyse(path, VDD, 0.5 * PERIOD, 6)["die_pp_mv"] == pytest.approx(50, abs=0.1)


def corner_in(folder, name="slow"):
    return runner.Corner(name, 0.665, folder / "header.spice", folder / "cells.spice", folder)


def test_deck_draws_the_given_front_end_current(tmp_path):
    card = tmp_path / "aggressor.inc"
    deck = lane.clock_bench_deck(corner_in(tmp_path), card, 8.82e-3)
    assert "Irest vdd_die vss_die 0.00882" in deck.splitlines()
    assert "10.9e-3" not in deck and "0.0109" not in deck


def fake_operating_point(text):
    def run(corner, stem, body, stop, columns):
        assert "\nop\n" in body and "Xafe padp padn outp outn vdd 0" in body and "trimpair=4 trimload=1.25" in body
        (corner.folder / f"{stem}.log").write_text(text)
    return run


def test_front_end_current_read_from_its_operating_point(tmp_path, monkeypatch):
    monkeypatch.setattr(lane, "run_deck", fake_operating_point("Circuit\nfront_end_ma = 8.824157e+00\n"))
    assert lane.front_end_current(corner_in(tmp_path)) == pytest.approx(8.824157e-3)


@pytest.mark.parametrize("text", ["Circuit\n", "front_end_ma = nan\n", "front_end_ma = -1.2e+01\n",
                                  "front_end_ma = 8.8\nfront_end_ma = 9.1\n"])
def test_missing_or_unusable_front_end_current_fails(tmp_path, monkeypatch, text):
    monkeypatch.setattr(lane, "run_deck", fake_operating_point(text))
    with pytest.raises(runner.SimulationFailed):
        lane.front_end_current(corner_in(tmp_path))
