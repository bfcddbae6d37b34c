"""Stimulus tests"""

from pathlib import Path

import numpy as np
import pytest
from scipy import signal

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


def test_nrz_points_two_a_transition():
    time, level = stimulus.nrz_points([0, 1, 1, 0, 0], edge=2e-12)
    ui = stimulus.UI
    assert np.allclose(time, [0, ui - 1e-12, ui + 1e-12, 3 * ui - 1e-12, 3 * ui + 1e-12, 5 * ui], rtol=0, atol=1e-18)
    assert list(level) == [0, 0, 1, 1, 0, 0]
    with pytest.raises(ValueError):
        stimulus.nrz_points([0, 1], edge=stimulus.UI)
    with pytest.raises(ValueError):
        stimulus.nrz_points([0, 2, 1])


def test_channel_output_matches_the_filtered_nrz():
    bits = stimulus.prbs7(60)
    time, level = stimulus.nrz_points(bits, edge=2e-12)
    grid, output = stimulus.channel_output(time, level, bits.size * stimulus.UI)
    reference_time, reference = stimulus.filtered_nrz(bits)
    # the sampled NRZ rises over the picosecond before each boundary, the written one over the
    # picosecond either side of it
    late = np.interp(grid[:reference.size] - 0.5e-12, reference_time, reference)
    assert np.abs(output[:reference.size] - late).max() < 2e-3
    assert np.abs(output[:reference.size] - reference).max() < 0.02
    delayed = np.interp(grid[:reference.size] - 41e-12, reference_time, reference)
    assert np.abs(output[:reference.size] - delayed).max() > 0.3


def test_channel_output_starts_settled():
    grid, output = stimulus.channel_output([0.0, 1e-9], [5.0, 5.0], 2e-9)
    assert np.allclose(output, 5.0, rtol=0, atol=1e-12)
    grid, output = stimulus.channel_output([0.0, 100e-12, 101e-12], [2.0, 2.0, -1.0], 2e-9)
    assert output[grid < 100e-12] == pytest.approx(2.0, abs=1e-12)
    assert output[-1] == pytest.approx(-1.0, abs=1e-6)
    with pytest.raises(ValueError):
        stimulus.channel_output([1e-12, 2e-12], [0.0, 1.0], 1e-9)
    with pytest.raises(ValueError):
        stimulus.channel_output([0.0, 2e-12, 1e-12], [0.0, 1.0, 0.0], 1e-9)
    with pytest.raises(ValueError):
        stimulus.channel_output([0.0, 1e-12, 2e-12], [0.0, np.nan, 0.0], 1e-9)


def test_photocurrent_points_span_mean_and_ramp():
    bits = stimulus.prbs7(200)
    stop = 200 * stimulus.UI + 0.5e-9
    time, current = stimulus.photocurrent_points(bits, stop)
    transitions = np.count_nonzero(np.diff(bits))
    assert time.size == 2 * transitions + 4
    assert time[-1] == pytest.approx(stop, abs=1e-18)
    assert current[0] == pytest.approx(stimulus.MEAN_LEVEL, rel=1e-9)
    assert stimulus.MEAN_LEVEL == pytest.approx(83.5e-6, rel=0.01)
    # the channel's overshoot leaves the written current about 1% short of the swing
    assert 0.98 * stimulus.SWING < current.max() - current.min() < 0.995 * stimulus.SWING
    grid, reaching = stimulus.channel_output(time, current, stop)
    assert reaching.max() - reaching.min() == pytest.approx(stimulus.SWING, rel=1e-9)
    # the ramp starts at the mean and reaches the full excursion after RAMP
    early = np.abs(current[time < 0.2 * stimulus.RAMP] - stimulus.MEAN_LEVEL).max()
    late = np.abs(current[time > stimulus.RAMP] - stimulus.MEAN_LEVEL).max()
    assert early < 0.2 * late
    with pytest.raises(ValueError):
        stimulus.photocurrent_points(bits, 100 * stimulus.UI)
    with pytest.raises(ValueError):
        stimulus.photocurrent_points(np.ones(200, dtype=int), stop)


def test_photocurrent_span_mean_and_eye_centre():
    bits = stimulus.prbs7(381)
    time, current = stimulus.photocurrent(bits)
    assert current.max() - current.min() == pytest.approx(100e-6, rel=1e-9)
    assert current[0] == pytest.approx(stimulus.MEAN_LEVEL, rel=1e-9)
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


def deck_response(deck, frequency):
    """Transfer of a channel deck from the written current to the photodiode current, from its elements."""
    values = {}
    for line in deck.splitlines():
        words = line.split()
        if words and words[0][0] in "RLCEG":
            values[words[0]] = words
    s = 2j * np.pi * np.asarray(frequency)
    gain = float(values["Rchannel"][3]) * float(values["Gchannel"][5])
    response = np.full(s.shape, gain, dtype=complex)
    for index in (1, 2, 3):
        ohms = float(values[f"Rchannel{index}"][3])
        farads = float(values[f"Cchannel{index}"][3])
        henries = float(values[f"Lchannel{index}"][3]) if f"Lchannel{index}" in values else 0.0
        response /= 1 + s * ohms * farads + s * s * henries * farads
    return response


def test_channel_deck_is_the_channel():
    deck = stimulus.channel_deck("channel_in", "pd_k", "pd_a")
    frequency = np.array([0.0, 1e9, 5e9, stimulus.BESSEL_CORNER, 20e9, 40e9])
    assert np.allclose(deck_response(deck, frequency), stimulus.channel_response(frequency), rtol=1e-8, atol=0)
    lines = {line.split()[0]: line.split() for line in deck.splitlines() if not line.startswith("*")}
    assert lines["Gchannel"][1:5] == ["pd_k", "pd_a", stimulus.CHANNEL_OUTPUT, "0"]
    assert lines["Rchannel"][1:3] == ["channel_in", "0"]
    assert lines["Echannel1"][3] == "channel_in"
    # a swapped inductor and capacitor, or a section left out, moves the response
    wrong = deck.replace("Lchannel2", "* Lchannel2")
    assert not np.allclose(deck_response(wrong, frequency[1:]), stimulus.channel_response(frequency[1:]), rtol=0.01)


def test_photocurrent_rejects_garbage():
    with pytest.raises(ValueError):
        stimulus.photocurrent([0, 2, 1])
    with pytest.raises(ValueError):
        stimulus.photocurrent([1, 1, 1, 1])


def old_aggressor(duration, amplitude, seed):
    """The former aggressor, a random level every 320 ps, as the spectral reference."""
    slot = 320e-12
    count = int(np.ceil(duration / slot)) + 1
    volts = (np.random.default_rng(seed).integers(0, 2, count) - 0.5) * amplitude
    time, value = [0.0], [volts[0]]
    for index in range(1, count):
        time += [index * slot, index * slot + stimulus.AGGRESSOR_EDGE]
        value += [volts[index - 1], volts[index]]
    return np.array(time), np.array(value)


def written_aggressor(path, duration, seed, amplitude=0.035):
    time, volts = stimulus.aggressor(duration, amplitude, seed)
    stimulus.write_pwl(path, "aggressor", "board_vdd", "board_source", time, volts, kind="V")
    return stimulus.read_pwl(path)


def density_near(time, volts, frequency, duration, step=5e-12):
    """Mean of averaged periodograms within 20 MHz of the frequency, from a resampled PWL."""
    grid = np.arange(0, duration, step)
    frequencies, density = signal.welch(np.interp(grid, time, volts), fs=1 / step, nperseg=40000)
    return density[np.abs(frequencies - frequency) < 20e6].mean()


def test_aggressor_levels_and_edges(tmp_path):
    time, volts = written_aggressor(tmp_path / "aggressor.inc", 10e-9, seed=5)
    assert volts.max() - volts.min() == pytest.approx(0.035)
    assert set(np.round(volts * 1e4).astype(int)) == {-175, 175}
    assert np.diff(time)[1::2] == pytest.approx(np.full(time.size // 2, 20e-12), abs=1e-15)
    assert time[-1] >= 10e-9


def test_aggressor_dwell_times_spread_over_their_range(tmp_path):
    time, _ = written_aggressor(tmp_path / "aggressor.inc", 2e-6, seed=7)
    dwells = np.diff(np.concatenate([[0.0], time[1::2]]))
    assert dwells.size > 6000
    assert dwells.min() >= 160e-12 - 1e-14 and dwells.max() <= 480e-12 + 1e-14
    assert dwells.min() < 165e-12 and dwells.max() > 475e-12
    counts, _ = np.histogram(dwells, bins=4, range=(160e-12, 480e-12))
    assert np.all(np.abs(counts / dwells.size - 0.25) < 0.03)


def test_aggressor_level_persists_over_dwells(tmp_path):
    _, volts = written_aggressor(tmp_path / "aggressor.inc", 2e-6, seed=7)
    changes = volts[1::2] != volts[2::2]
    assert 0.45 < changes.mean() < 0.55


def test_aggressor_reaches_both_levels_in_every_file(tmp_path):
    for seed in range(40):
        _, volts = written_aggressor(tmp_path / f"aggressor{seed}.inc", 0.5e-9, seed)
        assert volts.max() - volts.min() == pytest.approx(0.035)


def test_aggressor_seed_sets_the_file(tmp_path):
    written_aggressor(tmp_path / "first.inc", 10e-9, seed=5)
    written_aggressor(tmp_path / "again.inc", 10e-9, seed=5)
    written_aggressor(tmp_path / "other.inc", 10e-9, seed=6)
    first = (tmp_path / "first.inc").read_text()
    assert (tmp_path / "again.inc").read_text() == first
    assert (tmp_path / "other.inc").read_text() != first


def test_aggressor_rejects_garbage():
    with pytest.raises(ValueError):
        stimulus.aggressor(10e-9, -0.035, seed=5)
    with pytest.raises(ValueError):
        stimulus.aggressor(0.0, 0.035, seed=5)


def test_aggressor_density_at_the_package_resonance(tmp_path):
    # The package resonance near 376 MHz carries the aggressor to the die.
    duration = 20e-6
    time, volts = written_aggressor(tmp_path / "aggressor.inc", duration, seed=20261219)
    reference_time, reference = old_aggressor(duration, 0.035, seed=20261219)
    ratio_db = 10 * np.log10(density_near(time, volts, 376e6, duration)
                             / density_near(reference_time, reference, 376e6, duration))
    assert abs(ratio_db) < 1.0


def test_density_check_sees_a_weaker_aggressor():
    # A level that changes at the end of every dwell sits about 10 dB lower at 376 MHz.
    duration = 20e-6
    time, volts = stimulus.aggressor(duration, 0.035, seed=20261219)
    alternating = np.where(np.arange(volts.size) % 4 < 2, -0.0175, 0.0175)
    reference_time, reference = old_aggressor(duration, 0.035, seed=20261219)
    ratio_db = 10 * np.log10(density_near(time, alternating, 376e6, duration)
                             / density_near(reference_time, reference, 376e6, duration))
    assert ratio_db < -6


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


def test_supply_bench_carries_the_lane_aggressor():
    from dumrx import lane
    deck = (Path(__file__).parents[1] / "benches" / "supply.sp").read_text().splitlines()
    start = next(index for index, line in enumerate(deck) if line.startswith("Vagg ")) + 1
    written = []
    for line in deck[start:]:
        if not line.startswith("+"):
            break
        written.append(line)
    expected = stimulus.aggressor_deck_lines(15.36e-9, lane.AGGRESSOR_SEED)
    expected[-1] += ")"
    assert written == expected


def test_shorter_aggressor_is_the_start_of_a_longer_one():
    short_time, short_volts = stimulus.aggressor(2.3e-9, 0.035, seed=20261219)
    long_time, long_volts = stimulus.aggressor(23e-9, 0.035, seed=20261219)
    assert np.array_equal(short_time, long_time[:short_time.size])
    assert np.array_equal(short_volts, long_volts[:short_volts.size])
