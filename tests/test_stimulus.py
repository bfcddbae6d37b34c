"""Stimulus tests"""

import numpy as np
import pytest

from dumrx import stimulus


def test_prbs7_period_and_weight():
    bits = stimulus.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    # no shorter period
    assert all(not np.array_equal(bits[:127], np.roll(bits[:127], shift)) for shift in range(1, 127))


def test_prbs7_longest_runs():
    bits = stimulus.prbs7(127)
    doubled = np.concatenate([bits, bits])
    runs = {0: 0, 1: 0}
    run = 1
    for index in range(1, doubled.size):
        run = run + 1 if doubled[index] == doubled[index - 1] else 1
        runs[int(doubled[index])] = max(runs[int(doubled[index])], run)
    assert runs == {0: 6, 1: 7}


def test_prbs7_rejects_zero_seed():
    with pytest.raises(ValueError):
        stimulus.prbs7(10, seed=0)


def test_channel_overshoot_is_half_a_percent():
    low, high = stimulus.rail_overshoot(stimulus.prbs7(127))
    assert low == pytest.approx(0.0050, abs=0.0002)
    assert high == pytest.approx(0.0050, abs=0.0002)


def test_channel_dc_gain_and_bandwidth():
    assert stimulus.channel_response(np.array([0.0]))[0] == pytest.approx(1.0)
    # the Bessel-Thomson corner alone is at -3 dB, the photodiode pole adds about 0.6 dB more
    magnitude_db = 20 * np.log10(abs(stimulus.channel_response(np.array([stimulus.BESSEL_CORNER]))[0]))
    assert magnitude_db == pytest.approx(-3.01 - 10 * np.log10(1 + (9.375 / 25) ** 2), abs=0.05)


def test_channel_step_settles_at_one():
    bits = np.zeros(80, dtype=int)
    bits[8:] = 1
    time, response = stimulus.filtered_nrz(bits)
    assert response[time < 8 * stimulus.UI].max() == pytest.approx(0.0, abs=1e-12)
    settled = response[time > 60 * stimulus.UI]
    assert np.abs(settled - 1.0).max() < 1e-6


def test_channel_step_is_late_by_its_group_delay():
    bits = np.zeros(40, dtype=int)
    bits[8:] = 1
    time, response = stimulus.filtered_nrz(bits)
    half = time[np.argmax(response > 0.5)] - 8 * stimulus.UI
    # fourth-order Bessel-Thomson at 9.375 GHz and a 25 GHz pole: about 41 ps to the 50% point
    assert 37e-12 < half < 45e-12


def test_photocurrent_span_mean_and_ramp():
    bits = stimulus.prbs7(381)
    time, current = stimulus.photocurrent(bits)
    assert current.max() - current.min() == pytest.approx(100e-6, rel=1e-9)
    assert current[0] == pytest.approx(stimulus.MEAN_LEVEL, rel=1e-9)
    assert stimulus.MEAN_LEVEL == pytest.approx(83.5e-6, rel=0.01)
    settled = time > 2e-9
    whole = int(254 * stimulus.UI / (time[1] - time[0]))
    tail = current[settled][:whole]
    assert tail.mean() == pytest.approx(stimulus.MEAN_LEVEL, rel=0.01)
    # every settled bit sits on its own side of the mean near the eye centre, which the channel's
    # group delay places about 80 ps after the start of the bit
    step = time[1] - time[0]
    centres = ((np.arange(40, 380) + 1.0) * stimulus.UI / step).round().astype(int)
    assert np.array_equal(current[centres] > stimulus.MEAN_LEVEL, bits[40:380] == 1)
    early = ((np.arange(40, 380) + 0.25) * stimulus.UI / step).round().astype(int)
    assert not np.array_equal(current[early] > stimulus.MEAN_LEVEL, bits[40:380] == 1)


def test_photocurrent_written_coarser_keeps_exact_span():
    time, current = stimulus.photocurrent(stimulus.prbs7(300), step=1e-12, output_step=5e-12)
    assert time[1] - time[0] == pytest.approx(5e-12)
    assert current.max() - current.min() == pytest.approx(100e-6, rel=1e-9)
    with pytest.raises(ValueError):
        stimulus.photocurrent(stimulus.prbs7(300), step=2e-12, output_step=5e-12)


def test_photocurrent_rejects_garbage():
    with pytest.raises(ValueError):
        stimulus.photocurrent([0, 2, 1])
    with pytest.raises(ValueError):
        stimulus.photocurrent([1, 1, 1, 1])


def test_aggressor_levels_and_edges():
    time, volts = stimulus.aggressor(10e-9, 0.035, seed=5)
    assert volts.max() - volts.min() == pytest.approx(0.035)
    assert set(np.round(volts * 1e4).astype(int)) == {-175, 175}
    edges = np.diff(time)
    assert edges.min() == pytest.approx(20e-12)
    assert time[-1] >= 10e-9
    again_time, again_volts = stimulus.aggressor(10e-9, 0.035, seed=5)
    assert np.array_equal(volts, again_volts)


def test_pwl_round_trip(tmp_path):
    path = tmp_path / "card.inc"
    time = np.array([0, 1e-12, 3e-12])
    value = np.array([1e-6, 2e-6, -1e-6])
    stimulus.write_pwl(path, "test", "a", "b", time, value)
    back_time, back_value = stimulus.read_pwl(path)
    assert np.allclose(back_time, time) and np.allclose(back_value, value)


def test_pwl_cut_short_or_garbled_fails(tmp_path):
    path = tmp_path / "card.inc"
    stimulus.write_pwl(path, "test", "a", "b", [0, 1e-12, 2e-12], [0, 1, 0])
    text = path.read_text()
    path.write_text(text.replace("+ )\n", ""))
    with pytest.raises(ValueError):
        stimulus.read_pwl(path)
    path.write_text(text.replace("1.000000e-12", "1.0e-12 7"))
    with pytest.raises(ValueError):
        stimulus.read_pwl(path)
    with pytest.raises(FileNotFoundError):
        stimulus.read_pwl(tmp_path / "missing.inc")
