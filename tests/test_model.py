"""Bit-level model tests"""

import math

import numpy as np
import pytest
from scipy import optimize, special

from dumrx import measure, model
from dumrx.stimulus import prbs7

UI = model.UI
PERIOD = model.PERIOD
GRID = 0.25e-12
TABLE = np.arange(64) * 5e-12

# de Bruijn sequence, with every three-bit run once and as many ones as zeros
DE_BRUIJN = np.array([0, 0, 0, 1, 0, 1, 1, 1])

# PRBS7 with one zero added, so that the symbols are exactly +-1/2
BALANCED = np.append(prbs7(127), 0)


def parameters(pulse_time, pulse, **changes):
    values = dict(pulse_time=pulse_time, pulse=pulse, compression_limit=99.0, supply_gain=0.0, clock_displacement=0.0,
                  clock_displacement_previous=0.0, phase_i=TABLE, phase_q=TABLE, aperture=np.zeros(5),
                  offset=np.zeros(5), trim_step=np.array([1.875e-3] * 4 + [3.75e-3]), output_noise=0.0,
                  clock_jitter=0.0)
    values.update(changes)
    return model.ModelParameters(**values)


def two_tap(main=0.2, post=0.1, centre=2 * UI):
    """Triangles of one UI half-width: main at the centre, post one UI later."""
    time = np.arange(0, 6 * UI + GRID / 2, GRID)

    def triangle(middle):
        return np.clip(1 - np.abs(time - middle) / UI, 0, None)

    return time, main * triangle(centre) + post * triangle(centre + UI)


def rectangle(height=0.2):
    time = np.arange(0, 2 * UI + GRID / 2, GRID)
    return time, np.where(time < UI - GRID / 2, height, 0.0)


def ramp(slope=1e9):
    time = np.arange(0, 2 * UI + GRID / 2, GRID)
    return time, np.where(time < UI - GRID / 2, slope * time, 0.0)


def test_two_tap_eye_known_by_hand():
    print("two-tap pulse, 0.2 V main and 0.1 V post cursor")
    pulse_time, pulse = two_tap()
    noiseless = parameters(pulse_time, pulse)
    bits = np.tile(DE_BRUIJN, 4)
    time = np.arange(0, bits.size * UI, GRID)
    wave = model.waveform(noiseless, bits, time)

    # worst one 1/2 (main - post), open from -1/4 UI (a 0-0-1 run) to +1/2 UI (0-1-0) about the main cursor
    delays = np.arange(UI, 3 * UI, 0.5e-12)
    height, width, best = measure.eye(time, wave, bits[8:24], 8 * UI, UI, delays)
    assert height == pytest.approx(0.1, abs=1e-5)
    assert best == pytest.approx(2 * UI, abs=0.3e-12)
    assert width == pytest.approx(0.75, abs=0.01)
    assert model.noise_eye_width_ui(noiseless, DE_BRUIJN) == pytest.approx(0.75, abs=0.01)

    # a 20 mV margin closes the right side by 20 / 100 UI and the left by 40 / 400 UI
    margin = 0.02
    noisy = parameters(pulse_time, pulse, output_noise=margin / model.q_factor(1e-6))
    assert model.q_factor(1e-6) == pytest.approx(4.753, abs=1e-3)
    assert model.noise_eye_width_ui(noisy, DE_BRUIJN) == pytest.approx(0.45, abs=0.01)


def test_eye_width_takes_the_worst_bit_in_either_order():
    print("two-tap pulse, patterns with and without an isolated bit")
    pulse_time, pulse = two_tap()
    noiseless = parameters(pulse_time, pulse)

    # without an isolated bit the eye spans -1/4 to 3/4 UI, however short the repeating pattern
    pairs = np.array([1, 1, 0, 0] * 4)
    assert model.noise_eye_width_ui(noiseless, pairs) == pytest.approx(1.0, abs=0.01)
    assert model.noise_eye_width_ui(noiseless, pairs[:4]) == pytest.approx(1.0, abs=0.01)

    # an isolated one and an isolated zero close it to 3/4 UI wherever they stand
    isolated = np.concatenate([[1, 0, 1, 1, 0, 0], pairs])
    widths = [model.noise_eye_width_ui(noiseless, pattern)
              for pattern in (isolated, isolated[::-1], np.roll(isolated, 7), np.roll(isolated, -3))]
    print(f"widths {widths}")
    assert widths == pytest.approx([0.75] * 4, abs=0.01)


def test_eye_width_is_the_longest_open_span():
    print("rectangular pulse with a 10 ps notch in its middle")
    pulse_time, pulse = rectangle(0.2)
    pulse[(pulse_time > 35e-12) & (pulse_time < 45e-12)] = 0.0
    notched = parameters(pulse_time, pulse, output_noise=1e-3)
    assert model.noise_eye_width_ui(notched, BALANCED) == pytest.approx(35 / 80, abs=0.01)


def test_one_interpolator_step_moves_the_sample_by_5ps():
    print("ramp pulse, codes 3 and 4")
    slope = 1e9
    pulse_time, pulse = ramp(slope)
    ramped = parameters(pulse_time, pulse)
    runs = {}
    for code in (3, 4):
        lane = model.LaneModel(ramped, pattern=BALANCED)
        runs[code] = lane.advance(8, code, (code + 16) % 64, [128] * 4, 128)
    early, late = runs[3], runs[4]
    assert np.allclose(late.times - early.times, 5e-12, rtol=0, atol=1e-18)

    # each sample lies on its own bit's ramp, 15 and 20 ps into it
    signs = np.where(BALANCED[(early.times // UI).astype(int) % BALANCED.size] == 1, 0.5, -0.5)
    limit = ramped.compression_limit
    expected = limit * np.tanh(signs * slope * 20e-12 / limit) - limit * np.tanh(signs * slope * 15e-12 / limit)
    assert np.allclose(late.values - early.values, expected, rtol=0, atol=1e-9)
    assert np.allclose(np.abs(late.values - early.values), slope * 5e-12 / 2, rtol=1e-6)

    # moving the I code alone leaves clk90 and clk270 where they were
    lane = model.LaneModel(ramped, pattern=BALANCED)
    moved = lane.advance(8, 4, 19, [128] * 4, 128)
    shift = (moved.times - early.times).reshape(-1, 4)
    assert np.allclose(shift[:, [0, 2]], 5e-12, atol=1e-18)
    assert np.allclose(shift[:, [1, 3]], 0, atol=1e-18)

    # clk90 and clk270 follow the Q table, clk180 half a period after clk0
    skewed = parameters(pulse_time, pulse, phase_q=(TABLE + 3e-12) % PERIOD)
    edges = model.LaneModel(skewed, pattern=BALANCED).advance(2, 4, 20, [128] * 4, 128).times.reshape(-1, 4)
    assert np.allclose(edges - edges[:, [0]], [0, UI + 3e-12, 2 * UI, 3 * UI + 3e-12], atol=1e-18)


def quarter_rate_errors(data, error, pattern):
    """Errors of the data against the pattern after alignment, and of the error slicer against d0."""
    return measure.align_prbs(data, pattern)[1], int(np.count_nonzero(error != data[0::4]))


def test_quarter_rate_assignment():
    print("rectangular pulse, PRBS7, no noise")
    pulse_time, pulse = rectangle()
    clean = parameters(pulse_time, pulse)
    pattern = prbs7(127)
    run = model.LaneModel(clean).advance(16, 8, 24, [128] * 4, 128)
    data, error = run.data[32:], run.error[8:]

    # bit k on slicer k mod 4, and the error slicer beside d0
    assert quarter_rate_errors(data, error, pattern) == (0, 0)
    assert np.array_equal(np.diff(run.cursor), np.ones(run.cursor.size - 1))
    assert np.count_nonzero(error != data[1::4]) > 10

    # clk90 and clk270 swapped in the stream fail the same check
    swapped = data.reshape(-1, 4)[:, [0, 3, 2, 1]].ravel()
    assert quarter_rate_errors(swapped, error, pattern)[0] > 20
    assert quarter_rate_errors(data, data[1::4], pattern)[1] > 10

    # an offset on one slicer shows on its own bits alone
    for slicer in range(5):
        offset = np.zeros(5)
        offset[slicer] = 0.5
        biased = model.LaneModel(parameters(pulse_time, pulse, offset=offset)).advance(16, 8, 24, [128] * 4, 128)
        columns = biased.data.reshape(-1, 4)
        for column in range(4):
            expected = np.ones(columns.shape[0]) if column == slicer else run.data.reshape(-1, 4)[:, column]
            assert np.array_equal(columns[:, column], expected)
        assert np.array_equal(biased.error, np.ones(run.error.size) if slicer == 4 else run.error)

    # the error level sits above every one at code 128 + 0.11 V / 3.75 mV and below them at 128 - 30
    above = model.LaneModel(clean).advance(16, 8, 24, [128] * 4, 158)
    below = model.LaneModel(clean).advance(16, 8, 24, [128] * 4, 98)
    assert not above.error.any() and below.error.all()


def test_noise_error_count_follows_the_gaussian_tail():
    print("rectangular pulse, +-29.7 mV samples, 10 mV rms noise, 200,000 bits")
    sigma, half = 0.01, 0.0297
    pulse_time, pulse = rectangle(2 * half)
    noisy = parameters(pulse_time, pulse, output_noise=sigma)
    run = model.LaneModel(noisy, pattern=BALANCED, seed=5).advance(6250, 8, 24, [128] * 4, 128)
    judged = run.cursor >= 0
    errors = run.bit_errors()
    expected = np.count_nonzero(judged) * 0.5 * special.erfc(half / sigma / math.sqrt(2))
    print(f"errors {errors}, expected {expected:.1f}")
    assert 200 < expected < 400
    assert abs(errors - expected) < 4 * math.sqrt(expected)
    assert np.std(run.values - np.where(run.sent == 1, half, -half)) == pytest.approx(sigma, rel=0.01)


def test_chunks_give_the_same_run():
    print("noise and jitter on, four words at once and one at a time")
    pulse_time, pulse = two_tap()
    noisy = parameters(pulse_time, pulse, output_noise=0.03, clock_jitter=2e-12)
    codes = np.array([10, 11, 12, 12])
    whole = model.LaneModel(noisy, seed=9).advance(4, codes, (codes + 16) % 64, [128] * 4, 150)
    lane = model.LaneModel(noisy, seed=9)
    parts = [lane.advance(1, int(code), int(code + 16) % 64, [128] * 4, 150) for code in codes]
    assert np.array_equal(whole.data, np.concatenate([part.data for part in parts]))
    assert np.array_equal(whole.error, np.concatenate([part.error for part in parts]))
    assert np.allclose(whole.values, np.concatenate([part.values for part in parts]), rtol=0, atol=1e-15)


def test_code_wrap_keeps_the_clock_continuous():
    print("I code stepping from 62 through 63 to 1")
    pulse_time, pulse = rectangle()
    lane = model.LaneModel(parameters(pulse_time, pulse))
    codes = np.array([62, 63, 0, 1])
    run = lane.advance(4, codes, (codes + 16) % 64, [128] * 4, 128)
    clk0 = run.times[0::4]
    steps = np.diff(clk0)[7::8]
    assert np.allclose(steps, PERIOD + 5e-12, atol=1e-18)
    assert np.allclose(np.delete(np.diff(clk0), np.arange(7, 31, 8)), PERIOD, atol=1e-18)


def test_supply_moves_the_waveform_and_the_clock():
    print("ramp pulse, die supply stepping 20 mV about its mean")
    slope = 1e9
    pulse_time, pulse = ramp(slope)
    supply = (np.array([0, 1.1e-9, 1.1e-9 + 1e-15, 2.2e-9]), np.array([0.69, 0.69, 0.71, 0.71]))
    quiet = model.LaneModel(parameters(pulse_time, pulse), pattern=BALANCED).advance(8, 8, 24, [128] * 4, 128)
    shifted = model.LaneModel(parameters(pulse_time, pulse, supply_gain=0.5), pattern=BALANCED,
                              supply=supply).advance(8, 8, 24, [128] * 4, 128)
    deviation = np.where(quiet.times % 2.2e-9 < 1.1e-9, -0.01, 0.01)
    assert np.allclose(shifted.values - quiet.values, 0.5 * deviation, atol=1e-9)

    moved = model.LaneModel(parameters(pulse_time, pulse, clock_displacement=2e-10), pattern=BALANCED,
                            supply=supply).advance(8, 8, 24, [128] * 4, 128)
    assert np.allclose(moved.times - quiet.times, 2e-10 * deviation, atol=1e-18)


def test_clock_follows_the_supply_at_the_edge_and_a_period_before():
    print("die supply stepping 20 mV at 1.1 ns: edges within a period after the step move by the first gain only")
    pulse_time, pulse = ramp()
    supply = (np.array([0, 1.1e-9, 1.1e-9 + 1e-15, 2.2e-9]), np.array([0.69, 0.69, 0.71, 0.71]))
    quiet = model.LaneModel(parameters(pulse_time, pulse), pattern=BALANCED).advance(8, 8, 24, [128] * 4, 128)
    moved = model.LaneModel(parameters(pulse_time, pulse, clock_displacement=2e-10, clock_displacement_previous=-6e-11),
                            pattern=BALANCED, supply=supply).advance(8, 8, 24, [128] * 4, 128)
    nominal = quiet.times % 2.2e-9
    shift = moved.times - quiet.times
    level = np.where(nominal < 1.1e-9, -0.01, 0.01)
    earlier = np.where((nominal - PERIOD) % 2.2e-9 < 1.1e-9, -0.01, 0.01)

    # Leave out edges whose earlier tap falls exactly on a step of the supply or its wrap.
    on_step = np.abs(((nominal - PERIOD) + 0.55e-9) % 1.1e-9 - 0.55e-9) < 1e-13
    assert 0 < np.count_nonzero(on_step) < 8
    assert np.allclose(shift[~on_step], (2e-10 * level - 6e-11 * earlier)[~on_step], atol=1e-18)
    just_after = (nominal > 1.1e-9) & (nominal < 1.1e-9 + PERIOD)
    assert np.allclose(shift[just_after], 2e-12 + 6e-13, atol=1e-18)
    settled = (nominal > 1.1e-9 + PERIOD)
    assert np.allclose(shift[settled], 2e-12 - 6e-13, atol=1e-18)

    # the first edges read the supply a period before them from the waveform's end
    first = quiet.times < PERIOD
    assert np.allclose(shift[first], -2e-12 - 6e-13, atol=1e-18)


def test_clock_moves_known_answer_and_garbled_input():
    print("supply ramp: the two taps read it at the edge and 320 ps before")
    time = np.array([0.0, 4e-9])
    deviation = np.array([-0.02, 0.02])
    moments = np.array([1e-9, 2.5e-9])
    taps = model.clock_supply_taps(moments, time, deviation)
    assert np.allclose(taps, [[-0.01, -0.0132], [0.005, 0.0018]], atol=1e-12)
    assert np.allclose(model.clock_moves(-1e-10, 5e-11, moments, time, deviation),
                       -1e-10 * taps[:, 0] + 5e-11 * taps[:, 1], atol=1e-20)
    for arguments in [(moments, time[::-1], deviation), (moments, time, deviation[:1]),
                      (np.array([0.2e-9]), time, deviation), (np.array([4e-9]), time, deviation),
                      (np.array([np.nan]), time, deviation), (moments, time, np.array([0.0, np.inf]))]:
        with pytest.raises(ValueError):
            model.clock_supply_taps(*arguments)
    with pytest.raises(ValueError):
        model.clock_moves(float("nan"), 0.0, moments, time, deviation)


def test_frequency_offset_and_sinusoidal_jitter():
    print("1000 ppm over 40,000 bits, then 0.4 UIpp at 100 MHz")
    pulse_time, pulse = rectangle()
    fast = model.LaneModel(parameters(pulse_time, pulse), ppm=1000).advance(1250, 8, 24, [128] * 4, 128)
    sent = fast.cursor[-1] - fast.cursor[0]
    assert abs(sent - 1.001 * (fast.cursor.size - 1)) <= 1
    centred = np.abs(fast.phase_error) < UI / 4
    assert np.array_equal(fast.data[centred], fast.sent[centred])
    wobbly = model.LaneModel(parameters(pulse_time, pulse), sj_uipp=0.4, sj_frequency=100e6).advance(
        16, 8, 24, [128] * 4, 128)
    assert np.ptp(wobbly.phase_error) / UI == pytest.approx(0.4, abs=0.002)


def test_sensitivity_known_answer():
    print("rectangular pulse, 2.5 uA rms into 4 kohm")
    pulse_time, pulse = rectangle(0.2)
    noisy = parameters(pulse_time, pulse, output_noise=None, input_noise=2.5e-6, transimpedance=4e3)
    result = model.sensitivity_uapp(noisy, BALANCED, jitter=0.0)
    # 1e-12 needs 7.03 sigma: half the swing times 0.2 V per 100 uA against 10 mV rms
    expected = 2 * 7.034 * 0.01 / 0.2 * 100
    assert result.uapp == pytest.approx(expected, rel=1e-3)
    assert (result.output_noise, result.input_noise, result.jitter) == (0.01, 2.5e-6, 0.0)
    doubled = parameters(pulse_time, pulse, output_noise=0.02)
    assert model.sensitivity_uapp(doubled, BALANCED, jitter=0.0).uapp == pytest.approx(2 * expected, rel=1e-3)

    # half the bits at 50 mV and half at 150 mV per 100 uA, judged at the main cursor
    pulse_time, pulse = two_tap()
    sloped = parameters(pulse_time, pulse, output_noise=0.01)
    def mixed(swing):
        return 0.5 * special.ndtr(-0.05 * swing / 100 / 0.01) + 0.5 * special.ndtr(-0.15 * swing / 100 / 0.01)

    expected = optimize.brentq(lambda swing: math.log(mixed(swing) / 1e-12), 50, 500)
    result = model.sensitivity_uapp(sloped, DE_BRUIJN, jitter=0.0)
    print(f"two levels: {result.uapp:.3f} uApp, expected {expected:.3f}")
    assert result.uapp == pytest.approx(expected, rel=1e-3)
    assert result.phase == pytest.approx(2 * UI, abs=0.2e-12)

    # jitter on a sloped pulse costs swing
    still = model.sensitivity_uapp(sloped, jitter=0.0)
    shaken = model.sensitivity_uapp(sloped, jitter=3e-12)
    assert shaken.uapp > 1.02 * still.uapp


def test_bathtub_known_answer():
    print("rectangular pulse, 0.2 V per 100 uA against 10 mV rms")
    pulse_time, pulse = rectangle(0.2)
    noisy = parameters(pulse_time, pulse, output_noise=0.01)
    offsets = np.arange(-10e-12, 10.5e-12, 0.5e-12)
    rate = model.bathtub(noisy, offsets, BALANCED, jitter=0.0)
    # every bit lies 0.1 V from the threshold inside the unit interval, 10 sigma
    assert rate[offsets.size // 2] == pytest.approx(special.ndtr(-10.0), rel=1e-4)
    doubled = parameters(pulse_time, pulse, output_noise=0.02)
    assert model.bathtub(doubled, offsets, BALANCED, jitter=0.0)[offsets.size // 2] == pytest.approx(
        special.ndtr(-5.0), rel=1e-4)

    # the two-tap pulse: half the bits at 0.05 V and half at 0.15 V at the main cursor
    pulse_time, pulse = two_tap()
    sloped = parameters(pulse_time, pulse, output_noise=0.01)
    peak = model.bathtub(sloped, np.array([0.0, 0.5e-12]), DE_BRUIJN, jitter=0.0)[0]
    assert peak == pytest.approx(0.5 * special.ndtr(-5.0) + 0.5 * special.ndtr(-15.0), rel=1e-4)

    # the rate rises either side of the peak, and jitter raises it at the peak
    offsets = np.arange(-40e-12, 40.5e-12, 0.5e-12)
    still = model.bathtub(sloped, offsets, DE_BRUIJN, jitter=0.0)
    shaken = model.bathtub(sloped, offsets, DE_BRUIJN, jitter=3e-12)
    assert still[0] > still[offsets.size // 2] < still[-1]
    assert shaken[offsets.size // 2] > still[offsets.size // 2]


def test_bathtub_garbled_input_raises():
    pulse_time, pulse = rectangle(0.2)
    noisy = parameters(pulse_time, pulse, output_noise=0.01)
    quiet = parameters(pulse_time, pulse)
    with pytest.raises(ValueError):
        model.bathtub(noisy, np.array([1e-12, 0.0]), BALANCED)
    with pytest.raises(ValueError):
        model.bathtub(noisy, np.array([0.0]), BALANCED)
    with pytest.raises(ValueError):
        model.bathtub(quiet, np.array([0.0, 1e-12]), BALANCED)
    with pytest.raises(ValueError):
        model.bathtub(noisy, np.array([0.0, 1e-12, 3e-12]), BALANCED, jitter=1e-12)


def test_sensitivity_of_a_closed_eye_raises():
    print("three equal cursors close the eye of 0-1-0 at every swing")
    pulse_time = np.arange(0, 6 * UI, 0.5e-12)
    pulse = np.where(pulse_time < 3 * UI, 0.1, 0.0)
    closed = parameters(pulse_time, pulse, output_noise=0.01)
    with pytest.raises(model.EyeClosed):
        model.sensitivity_uapp(closed, DE_BRUIJN, jitter=0.0)


def test_missing_or_garbled_parameters_raise():
    print("missing, non-finite and garbled fields")
    pulse_time, pulse = rectangle()
    good = dict(pulse_time=pulse_time, pulse=pulse, compression_limit=0.3, supply_gain=0.05, clock_displacement=1e-10,
                clock_displacement_previous=-4e-11, phase_i=TABLE, phase_q=TABLE, aperture=np.zeros(5),
                offset=np.zeros(5), trim_step=np.full(5, 2e-3),
                output_noise=0.01)
    assert model.ModelParameters.from_mapping(good).noise_sigma == 0.01
    garbled = [
        {"pulse": None},
        {"compression_limit": float("nan")},
        {"compression_limit": -0.3},
        {"supply_gain": "0.05"},
        {"clock_displacement": True},
        {"clock_displacement_previous": float("nan")},
        {"clock_displacement_previous": None},
        {"clock_displacement_previous": 1.0},
        {"phase_i": TABLE[:63]},
        {"phase_q": TABLE * 1e12},
        {"aperture": np.array([0, 0, 0, np.inf, 0])},
        {"offset": ["a"] * 5},
        {"trim_step": np.zeros(5)},
        {"pulse_time": pulse_time[::-1]},
        {"pulse": pulse[:-1]},
        {"output_noise": None},
        {"output_noise": None, "input_noise": 2e-6},
        {"input_noise": 2e-6, "transimpedance": 4e3},
        {"clock_jitter": -1e-12},
    ]
    for change in garbled:
        with pytest.raises(model.ModelParameterError):
            model.ModelParameters(**{**good, **change})
    with pytest.raises(model.ModelParameterError):
        model.ModelParameters.from_mapping({key: value for key, value in good.items() if key != "offset"})
    with pytest.raises(model.ModelParameterError):
        model.ModelParameters.from_mapping({**good, "ofset": np.zeros(5)})

    # codes out of range or of the wrong shape
    lane = model.LaneModel(model.ModelParameters(**good))
    for arguments in [(1, 64, 16, [128] * 4, 128), (1, 0, 16, [128] * 3, 128), (1, 0, 16, [128] * 4, 256),
                      (0, 0, 16, [128] * 4, 128), (1, 0.5, 16, [128] * 4, 128), (2, [0, 1, 2], 16, [128] * 4, 128)]:
        with pytest.raises(ValueError):
            lane.advance(*arguments)
