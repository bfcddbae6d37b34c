"""Demux check tests"""

import numpy as np
import pytest

from dumrx import demux_check

VDD = 0.7
PERIOD = 320e-12
FIRST_EDGE = 100e-12
STEP = 1e-12


def pattern(periods=24, seed=5):
    rng = np.random.default_rng(seed)
    return rng.integers(0, 2, size=(periods, 4)), rng.integers(0, 2, size=periods)


def words(data, errors, offset=0):
    """Output words as a correct demux gives them, starting at sent period offset."""
    count = (len(data) - offset) // 2
    got_data = data[offset : offset + 2 * count].reshape(count, 8)
    got_errors = errors[offset : offset + 2 * count].reshape(count, 2)
    return got_data.copy(), got_errors.copy()


def waveforms(data, errors, latency_periods=4, word_change=None, wrong_decision=None):
    """A table like the bench writes, with ideal clocks, inputs, slicer outputs and demux outputs."""
    periods = len(data)
    decided = data.copy()
    if wrong_decision is not None:
        decided[wrong_decision] ^= 1
    time = np.arange(0, periods * PERIOD, STEP)
    table = {"time": time, "vsup": np.full_like(time, VDD)}

    # clocks and inputs
    for index, phase in enumerate(demux_check.PHASES):
        delay = FIRST_EDGE + index * PERIOD / 4
        table[phase] = VDD * (((time - delay) % PERIOD) < PERIOD / 2)
        decision = np.clip(np.floor((time - delay + PERIOD / 2) / PERIOD).astype(int), 0, periods - 1)
        table[demux_check.INPUTS[index]] = np.where(data[decision, index] > 0, 0.002, -0.002)
        resolved = np.clip(np.floor((time - delay - 60e-12) / PERIOD).astype(int), 0, periods - 1)
        table[demux_check.DECISIONS[index]] = VDD * decided[resolved, index]
    decision = np.clip(np.floor((time - FIRST_EDGE + PERIOD / 2) / PERIOD).astype(int), 0, periods - 1)
    table["vide"] = np.where(errors[decision] > 0, 0.175, -0.175)
    resolved = np.clip(np.floor((time - FIRST_EDGE - 60e-12) / PERIOD).astype(int), 0, periods - 1)
    table["de"] = VDD * errors[resolved]

    # reset and the divided clock
    table["rstb"] = VDD * (time > 200e-12)
    first_strobe = FIRST_EDGE + latency_periods * PERIOD + 30e-12
    table["clkq"] = VDD * ((time >= first_strobe) & (((time - first_strobe) % (2 * PERIOD)) < PERIOD))

    # outputs, changing where clkq falls
    got_data, got_errors = words(decided, errors) if word_change is None else word_change(*words(decided, errors))
    index = np.clip(np.floor((time - first_strobe + PERIOD) / (2 * PERIOD)).astype(int), 0, len(got_data) - 1)
    for bit, name in enumerate(demux_check.DATA_OUTPUTS):
        table[name] = VDD * got_data[index, bit]
    for bit, name in enumerate(demux_check.ERROR_OUTPUTS):
        table[name] = VDD * got_errors[index, bit]
    table["idmx"] = np.full_like(time, 100e-6)
    return table


def write(table, folder):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path = folder / demux_check.TABLE
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.6e")
    return path


def figures(output):
    found = {}
    for line in output.split("\n"):
        if " = " in line:
            name, value = line.split(" = ")
            found[name.strip()] = float(value)
    return found


def test_correct_order_matches_at_its_offset():
    print("compare, correct order")
    data, errors = pattern()
    got_data, got_errors = words(data, errors, offset=3)
    assert demux_check.compare(data, errors, got_data, got_errors) == (0, 3)


def test_two_swapped_bits_count_twice():
    print("compare, q1 and q2 swapped in one word")
    data, errors = pattern()
    got_data, got_errors = words(data, errors)
    word = next(index for index in range(len(got_data)) if got_data[index, 1] != got_data[index, 2])
    got_data[word, [1, 2]] = got_data[word, [2, 1]]
    assert demux_check.compare(data, errors, got_data, got_errors) == (2, 0)


def test_swapped_error_bits_count():
    print("compare, qe0 and qe1 swapped everywhere")
    data, errors = pattern()
    got_data, got_errors = words(data, errors)
    expected = 2 * int(np.sum(got_errors[:, 0] != got_errors[:, 1]))
    assert expected > 2
    count, offset = demux_check.compare(data, errors, got_data, got_errors[:, ::-1])
    assert (count, offset) == (expected, 0)


def test_stream_shifted_by_one_bit_fails():
    print("compare, stream shifted by one bit")
    data, errors = pattern()
    flat = data.reshape(-1)
    shifted = np.roll(flat, 1).reshape(data.shape)
    got_data, got_errors = words(shifted, errors)
    count, _ = demux_check.compare(data, errors, got_data[1:], got_errors[1:])
    assert count >= 10


def test_stream_shifted_by_one_period_is_latency():
    print("compare, stream one period late")
    data, errors = pattern()
    got_data, got_errors = words(data, errors, offset=1)
    assert demux_check.compare(data, errors, got_data, got_errors) == (0, 1)


def test_inverted_bit_counts_once():
    print("compare, one inverted bit")
    data, errors = pattern()
    got_data, got_errors = words(data, errors)
    got_data[4, 6] ^= 1
    assert demux_check.compare(data, errors, got_data, got_errors) == (1, 0)


def test_too_few_periods_raise():
    data, errors = pattern(periods=6)
    got_data, got_errors = words(*pattern(periods=10))
    with pytest.raises(ValueError):
        demux_check.compare(data, errors, got_data, got_errors)


def test_rising_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 0.2, 0.6, 0.2, 0.7])
    assert np.allclose(demux_check.rising_edges(time, wave, 0.35), [1.375, 3.3])


def test_whole_file_in_order(tmp_path, capsys):
    print("check, whole file in order")
    data, errors = pattern()
    write(waveforms(data, errors), tmp_path)
    assert demux_check.check(tmp_path) == 0
    found = figures(capsys.readouterr().out)
    assert found["order_errors"] == 0
    assert found["checked_data_bits"] == 4 * found["checked_error_bits"]
    assert found["checked_bits"] == found["checked_data_bits"] + found["checked_error_bits"]
    assert found["checked_data_bits"] >= 64
    assert found["latency_ps"] == pytest.approx(4 * 320 + 30, abs=2)
    assert found["valid_before_clkq_ps"] == pytest.approx(320, abs=2)
    assert found["held_after_clkq_ps"] == pytest.approx(320, abs=2)
    assert found["power_uw"] == pytest.approx(70, rel=1e-3)
    assert found["slicer_errors"] == 0
    assert found["retime_errors"] == 0
    assert found["capture_setup_ps"] == pytest.approx(160 - 60, abs=2)


def test_whole_file_with_a_wrong_decision(tmp_path, capsys):
    print("check, one slicer decision wrong and carried in order")
    data, errors = pattern()
    write(waveforms(data, errors, wrong_decision=(9, 2)), tmp_path)
    assert demux_check.check(tmp_path) == 1
    found = figures(capsys.readouterr().out)
    assert (found["order_errors"], found["slicer_errors"], found["retime_errors"]) == (1, 1, 0)


def test_whole_file_with_swapped_outputs(tmp_path, capsys):
    print("check, q0 and q4 wired the wrong way round")
    data, errors = pattern()

    def swap(got_data, got_errors):
        got_data[:, [0, 4]] = got_data[:, [4, 0]]
        return got_data, got_errors

    write(waveforms(data, errors, word_change=swap), tmp_path)
    assert demux_check.check(tmp_path) > 0


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        demux_check.check(tmp_path)


def test_garbled_file_raises(tmp_path):
    data, errors = pattern()
    path = write(waveforms(data, errors), tmp_path)
    lines = path.read_text().split("\n")
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        demux_check.check(tmp_path)


def test_missing_column_raises(tmp_path):
    data, errors = pattern()
    table = waveforms(data, errors)
    del table["qe1"]
    write(table, tmp_path)
    with pytest.raises(ValueError):
        demux_check.check(tmp_path)


def test_short_run_raises(tmp_path):
    data, errors = pattern()
    write(waveforms(data, errors), tmp_path)
    (tmp_path / "run.sp").write_text("* demux at typ\n.tran 1p 9000p 0 1p\n.end\n")
    with pytest.raises(ValueError):
        demux_check.check(tmp_path)


def test_main_exits_nonzero_without_a_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stopped:
        demux_check.main()
    assert stopped.value.code == 1
