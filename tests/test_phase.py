# Interpolator phase measurement tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dumrx import phase

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 320e-12
SETTLE = 2e-9
HOLD = 2 * PERIOD
VDD = 0.7


def clock(x, rise=20e-12, period=PERIOD):
    # trapezoid between 0 and 1 whose rising crossing of 0.5 sits at x = 0
    x = np.mod(x, period)
    knots = [0, rise / 2, period / 2 - rise / 2, period / 2 + rise / 2, period - rise / 2, period]
    return np.interp(x, knots, [0.5, 1, 1, 0, 0, 0.5])


def bench_waves(phase_i, phase_q, delay, skew=None, dt=1e-12):
    # build the deck's columns for given code-to-phase tables of both paths
    codes = len(phase_i)
    t = np.arange(0, SETTLE + codes * HOLD, dt)
    code = np.clip(np.floor((t - SETTLE) / HOLD), 0, codes - 1)
    skew = skew or {}
    shift_i = delay + np.asarray(phase_i)[code.astype(int)]
    shift_q = delay + np.asarray(phase_q)[code.astype(int)]
    return {
        "time": t,
        "code": code,
        "refi": 0.4 * (clock(t) - 0.5),
        "refq": 0.4 * (clock(t - PERIOD / 4) - 0.5),
        "clk0": VDD * clock(t - shift_i - skew.get("clk0", 0)),
        "clk90": VDD * clock(t - shift_q - skew.get("clk90", 0)),
        "clk180": VDD * clock(t - shift_i - PERIOD / 2 - skew.get("clk180", 0)),
        "clk270": VDD * clock(t - shift_q - PERIOD / 2 - skew.get("clk270", 0)),
        "supply": np.full_like(t, VDD),
    }


def write_waves(path, waves):
    names = list(phase.COLUMNS)
    data = np.column_stack([waves[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments=" ", fmt="%.9e")


def ideal_tables(offset=0.0):
    codes = np.arange(64)
    return 5e-12 * codes + offset, 5e-12 * ((codes + 16) % 64) + offset


# crossings

def test_crossings_of_delayed_sine():
    print("crossings: sine delayed by 37 ps")
    t = np.arange(0, 2e-9, 1e-12)
    v = 0.3 + 0.2 * np.sin(2 * np.pi * (t - 37e-12) / PERIOD)
    rising = phase.crossings(t, v, 0.3)
    falling = phase.crossings(t, v, 0.3, rising=False)
    assert np.allclose(rising[:6], 37e-12 + PERIOD * np.arange(6), atol=0.01e-12)
    assert np.allclose(falling[:6], 37e-12 + PERIOD / 2 + PERIOD * np.arange(6), atol=0.01e-12)


def test_crossings_interpolate_between_samples():
    print("crossings: ramp between samples")
    t = np.array([0.0, 10e-12, 20e-12, 30e-12])
    v = np.array([0.0, 0.0, 1.0, 1.0])
    assert phase.crossings(t, v, 0.25) == pytest.approx([12.5e-12], abs=1e-18)
    assert len(phase.crossings(t, v, 0.25, rising=False)) == 0


def test_crossings_reject_mismatched_arrays():
    print("crossings: unequal arrays")
    with pytest.raises(ValueError):
        phase.crossings(np.arange(5), np.arange(4), 0.5)


# code-to-phase table

def test_table_recovers_known_phases():
    print("table: known phases with wrap past one period")
    phase_i, phase_q = ideal_tables()
    bump = np.zeros(64)
    bump[20] = 3e-12
    delay = 290e-12
    waves = bench_waves(phase_i + bump, phase_q, delay)
    level = VDD / 2
    codes, phases = phase.code_phase_table(waves["time"], waves["code"], waves["refi"], waves["clk0"], level)
    assert list(codes) == list(range(64))
    assert np.allclose(phases, delay + phase_i + bump, atol=0.05e-12)


def test_table_of_q_path_uses_offset_codes():
    print("table: Q path at code + 16")
    phase_i, phase_q = ideal_tables()
    waves = bench_waves(phase_i, phase_q, 100e-12)
    codes, phases = phase.code_phase_table(
        waves["time"], waves["code"], waves["refi"], waves["clk90"], VDD / 2, code_offset=16)
    assert list(codes) == list(range(64))
    assert np.allclose(phases, 100e-12 + 5e-12 * codes, atol=0.05e-12)


# figures of one table

def test_figures_of_table_with_known_error():
    print("figures: one backward step")
    codes = np.arange(64)
    phases = 5e-12 * codes + 50e-12
    phases[40] -= 6e-12
    figures = phase.table_figures(codes, phases)
    assert figures["steps"] == 64
    assert figures["nonmonotonic_steps"] == 1
    assert figures["inl"] == pytest.approx(6e-12 - 6e-12 / 64, rel=1e-9)
    assert figures["dnl"] == pytest.approx(6e-12, rel=1e-9)
    assert figures["step"] == pytest.approx(5e-12, rel=1e-9)


def test_figures_count_the_wrap_step():
    print("figures: step from code 63 back to code 0")
    codes = np.arange(64)
    phases = 5e-12 * codes
    phases[63] += 6e-12
    figures = phase.table_figures(codes, phases)
    assert figures["nonmonotonic_steps"] == 1


def test_figures_catch_half_step():
    print("figures: table at half the step")
    codes = np.arange(64)
    figures = phase.table_figures(codes, 2.5e-12 * codes)
    assert figures["step"] == pytest.approx(2.5e-12, rel=1e-9)
    assert figures["inl"] > 70e-12


# worst of both interpolators

@pytest.mark.parametrize("swap", [False, True])
def test_worst_of_both_tables(swap):
    print(f"worst: two tables, swapped={swap}")
    codes = np.arange(64)
    good = (codes, 5e-12 * codes)
    bent = 5.5e-12 * codes[:-1]
    bent[10] += 8e-12
    bent[11] -= 8e-12
    bad = (codes[:-1], bent)
    tables = [bad, good] if swap else [good, bad]
    figures = phase.worst_figures(tables)
    expected = phase.table_figures(*bad)
    assert figures["steps"] == 63
    assert figures["inl_ui"] == pytest.approx(expected["inl"] / 80e-12)
    assert figures["dnl_ui"] == pytest.approx(expected["dnl"] / 80e-12)
    assert figures["step_ps"] == pytest.approx(expected["step"] * 1e12)
    assert figures["nonmonotonic_steps"] == 1


def test_nonmonotonic_steps_add_over_both_tables():
    print("worst: backward steps of both tables add")
    codes = np.arange(64)
    first = 5e-12 * codes
    first[5] -= 6e-12
    second = 5e-12 * codes
    second[30] -= 6e-12
    second[50] -= 6e-12
    figures = phase.worst_figures([(codes, first), (codes, second)])
    assert figures["nonmonotonic_steps"] == 3


# phase spacing

def test_spacing_of_known_edges():
    print("spacing: one phase 3 ps late")
    assert phase.phase_spacing([0, 80e-12, 163e-12, 240e-12]) == pytest.approx(3e-12)
    assert phase.phase_spacing([10e-12, 410e-12, 490e-12, 570e-12]) == pytest.approx(0, abs=1e-18)


@pytest.mark.parametrize("late", ["clk90", "clk270"])
def test_spacing_on_waves_finds_late_phase(late):
    print(f"spacing: {late} 2 ps late")
    phase_i, phase_q = ideal_tables()
    waves = bench_waves(phase_i, phase_q, 120e-12, skew={late: 2e-12})
    assert phase.spacing_at_code(waves, VDD / 2) == pytest.approx(2e-12, abs=0.05e-12)


def test_spacing_catches_swapped_phases():
    print("spacing: clk90 and clk270 swapped")
    assert phase.phase_spacing([0, 240e-12, 160e-12, 80e-12]) > 70e-12


# periods and pulses

def test_edge_timing_of_clean_clocks():
    print("edge timing: clean clocks")
    phase_i, phase_q = ideal_tables()
    waves = bench_waves(phase_i, phase_q, 100e-12)
    shortest, longest, pulse = phase.edge_timing(waves, VDD / 2, SETTLE + HOLD)
    assert shortest == pytest.approx(PERIOD, abs=0.05e-12)
    assert longest == pytest.approx(PERIOD + 5e-12, abs=0.05e-12)
    assert pulse == pytest.approx(PERIOD / 2, abs=0.05e-12)


@pytest.mark.parametrize("name", ["clk0", "clk270"])
def test_edge_timing_finds_runt(name):
    print(f"edge timing: runt on {name}")
    phase_i, phase_q = ideal_tables()
    waves = bench_waves(phase_i, phase_q, 100e-12)
    fall = phase.crossings(waves["time"], waves[name], VDD / 2, rising=False)
    fall = fall[fall > 20e-9][0]
    glitch = (waves["time"] > fall + 40e-12) & (waves["time"] < fall + 70e-12)
    waves[name][glitch] = VDD
    shortest, _, pulse = phase.edge_timing(waves, VDD / 2, SETTLE + HOLD)
    assert pulse < 31e-12
    assert shortest < PERIOD - 100e-12


# whole measurement

def test_measure_ideal_bench(tmp_path):
    print("measure: ideal tables through a file")
    phase_i, phase_q = ideal_tables()
    write_waves(tmp_path / phase.WAVE_FILE, bench_waves(phase_i, phase_q, 130e-12))
    figures, _, _ = phase.measure(phase.read_waves(tmp_path / phase.WAVE_FILE))
    assert figures["steps"] == 64
    assert figures["nonmonotonic_steps"] == 0
    assert figures["inl_ui"] < 0.002
    assert figures["step_ps"] == pytest.approx(5.0, abs=0.01)
    assert figures["spacing_err_ps"] < 0.05
    assert figures["delay_ps"] == pytest.approx(130.0, abs=0.05)


def test_script_prints_figures(tmp_path):
    print("script: figures from a good file")
    phase_i, phase_q = ideal_tables()
    write_waves(tmp_path / phase.WAVE_FILE, bench_waves(phase_i, phase_q, 60e-12))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert int(figures["steps"]) == 64
    assert float(figures["delay_ps"]) == pytest.approx(60.0, abs=0.05)


# bad input

def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "dumrx.phase"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_script_fails_without_file(tmp_path):
    print("script: missing file")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_script_fails_on_garbled_file(tmp_path):
    print("script: garbled file")
    (tmp_path / phase.WAVE_FILE).write_text(" ".join(phase.COLUMNS) + "\n" + "1 2 x\n" * 5)
    assert run_script(tmp_path).returncode != 0


def test_read_rejects_missing_column(tmp_path):
    print("read: missing column")
    path = tmp_path / phase.WAVE_FILE
    path.write_text("time code refi\n0 0 0\n1 0 0\n2 0 0\n")
    with pytest.raises(ValueError):
        phase.read_waves(path)


def test_read_rejects_ragged_rows(tmp_path):
    print("read: ragged rows")
    path = tmp_path / phase.WAVE_FILE
    row = " ".join(["0"] * len(phase.COLUMNS))
    path.write_text(" ".join(phase.COLUMNS) + f"\n{row}\n{row} 0\n{row}\n")
    with pytest.raises(ValueError):
        phase.read_waves(path)


def test_read_rejects_missing_file(tmp_path):
    print("read: missing file")
    with pytest.raises(FileNotFoundError):
        phase.read_waves(tmp_path / "absent.txt")


def test_measure_fails_without_edges():
    print("measure: flat clocks")
    phase_i, phase_q = ideal_tables()
    waves = bench_waves(phase_i, phase_q, 100e-12)
    waves["clk0"] = np.zeros_like(waves["clk0"])
    with pytest.raises(ValueError):
        phase.measure(waves)
