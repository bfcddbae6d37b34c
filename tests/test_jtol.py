"""Jitter tolerance margin tests"""

import numpy as np
import pytest

from dumrx import jtol, model

UI = model.UI
GRID = 0.25e-12
OFFSETS = np.arange(-40e-12, 40e-12 + GRID / 2, GRID)
TABLE = np.arange(64) * 5e-12

# de Bruijn sequence, with every three-bit run once and as many ones as zeros
DE_BRUIJN = np.array([0, 0, 0, 1, 0, 1, 1, 1])


def open_between(early, late):
    return (OFFSETS >= early - GRID / 4) & (OFFSETS <= late + GRID / 4)


def two_tap_parameters(noise):
    """Triangles of one UI half-width: 0.2 V main at 2 UI, 0.1 V post one UI later."""
    time = np.arange(0, 6 * UI + GRID / 2, GRID)
    pulse = 0.2 * np.clip(1 - np.abs(time - 2 * UI) / UI, 0, None) + 0.1 * np.clip(1 - np.abs(time - 3 * UI) / UI,
                                                                                      0, None)
    return model.ModelParameters(pulse_time=time, pulse=pulse, compression_limit=99.0, supply_gain=0.0,
                                 clock_displacement=0.0, clock_displacement_previous=0.0, phase_i=TABLE,
                                 phase_q=TABLE, aperture=np.zeros(5),
                                 offset=np.array([0.0, 0.002, 0.0, 0.0, 0.0]),
                                 trim_step=np.array([1.875e-3] * 4 + [3.75e-3]), output_noise=noise,
                                 clock_jitter=0.0)


def test_margin_takes_the_nearer_edge_in_either_order():
    print("eye open from -10 to +20 ps")
    flags = open_between(-10e-12, 20e-12)

    # the early edge is nearer, then the late one
    assert jtol.span_margin(OFFSETS, flags, [-4e-12, 1e-12, 6e-12]) == pytest.approx(6e-12, abs=1e-18)
    assert jtol.span_margin(OFFSETS, flags, [6e-12, -4e-12]) == pytest.approx(6e-12, abs=1e-18)
    assert jtol.span_margin(OFFSETS, flags, [2e-12, 17e-12]) == pytest.approx(3e-12, abs=1e-18)
    assert jtol.span_margin(OFFSETS, flags, [17e-12, 2e-12]) == pytest.approx(3e-12, abs=1e-18)

    # the same excursions in a mirrored eye give the other side
    mirrored = open_between(-20e-12, 10e-12)
    assert jtol.span_margin(OFFSETS, mirrored, [-6e-12, 4e-12]) == pytest.approx(6e-12, abs=1e-18)

    # an excursion past an edge is negative by its overshoot
    assert jtol.span_margin(OFFSETS, flags, [-12.5e-12, 0.0]) == pytest.approx(-2.5e-12, abs=1e-18)


def test_margin_reads_the_open_span_that_holds_the_errors():
    print("two open spans split by a notch, and a closed centre")
    flags = open_between(-30e-12, -5e-12) | open_between(5e-12, 30e-12)
    assert jtol.span_margin(OFFSETS, flags, [10e-12, 22e-12]) == pytest.approx(5e-12, abs=1e-18)
    assert jtol.span_margin(OFFSETS, flags, [-22e-12, -10e-12]) == pytest.approx(5e-12, abs=1e-18)

    # errors across the notch: half their spread plus 5 ps to the nearest open phase
    assert jtol.span_margin(OFFSETS, flags, [-8e-12, 8e-12]) == pytest.approx(-13e-12, abs=1e-18)

    # a fully closed eye costs a unit interval more
    closed = np.zeros(OFFSETS.size, dtype=bool)
    assert jtol.span_margin(OFFSETS, closed, [0.0, 2e-12]) == pytest.approx(-1e-12 - UI, abs=1e-18)


def test_garbled_input_fails():
    print("missing, non-finite and mismatched input")
    flags = open_between(-10e-12, 20e-12)
    for offsets, open_flags, errors in [
        (OFFSETS, flags, []),
        (OFFSETS, flags, [0.0, np.nan]),
        (OFFSETS, flags[:-1], [0.0]),
        (OFFSETS, flags.astype(int), [0.0]),
        (OFFSETS[::-1], flags, [0.0]),
        (OFFSETS, flags, [50e-12]),
        (OFFSETS, flags, [[0.0, 1e-12]]),
    ]:
        with pytest.raises(ValueError):
            jtol.span_margin(offsets, open_flags, errors)
    parameters = two_tap_parameters(0.0)
    for errors, trims in [(np.zeros(6), [128] * 4), (np.zeros(8), [128] * 3), (np.zeros(8), [128, 128, 128, 256]),
                          (np.zeros(8), [128.0] * 4), (np.zeros(0), [128] * 4)]:
        with pytest.raises(ValueError):
            jtol.slicer_margins(parameters, errors, np.array(trims))
    with pytest.raises(ValueError):
        jtol.peak_phase_error([])
    with pytest.raises(ValueError):
        jtol.peak_phase_error([0.0, np.inf])


def test_two_tap_noise_eye_margins_known_by_hand():
    print("two-tap pulse, 20 mV noise margin at 1e-6, one slicer's threshold 5 mV high")
    parameters = two_tap_parameters(0.02 / model.q_factor(1e-6))

    # open from -0.15 to +0.30 UI about the main cursor at a zero threshold
    flags = model.noise_eye_open(parameters, jtol.EYE_OFFSETS, 0.0, DE_BRUIJN)
    opened = jtol.EYE_OFFSETS[flags]
    assert opened.min() / UI == pytest.approx(-0.15, abs=0.005)
    assert opened.max() / UI == pytest.approx(0.30, abs=0.005)

    # d1 carries 2 mV of offset, so four codes either side of zero put its threshold at -9.5 and 5.5 mV
    trims = np.array([128, 124, 128, 128])
    thresholds = jtol.slicer_thresholds(parameters, trims)
    assert thresholds == pytest.approx([0.0, -0.0095, 0.0, 0.0], abs=1e-12)
    trims = np.array([128, 132, 128, 128])
    assert jtol.slicer_thresholds(parameters, trims) == pytest.approx([0.0, 0.0055, 0.0, 0.0], abs=1e-12)

    # at 5.5 mV the ones' worst margin is 25.5 mV, so the eye spans -(0.25 - 5 * 0.0255) to 0.5 - 10 * 0.0255 UI
    errors = np.tile(np.array([[-0.05, -0.05, -0.05, -0.05], [0.1, 0.1, 0.1, 0.1]]) * UI, (3, 1)).ravel()
    margins = jtol.slicer_margins(parameters, errors, trims, DE_BRUIJN) / UI
    print(f"margins {margins}")
    assert margins == pytest.approx([0.10, 0.10 - 5 * 0.0055, 0.10, 0.10], abs=0.005)

    # d3 alone swinging further late takes the smallest margin, and d1's offset alone costs 2 mV at its zeros
    late = errors.reshape(-1, 4).copy()
    late[0, 3] = 0.28 * UI
    margins = jtol.slicer_margins(parameters, late.ravel(), np.array([128] * 4), DE_BRUIJN) / UI
    assert margins == pytest.approx([0.10, 0.10 - 5 * 0.002, 0.10, 0.02], abs=0.005)
    assert jtol.peak_phase_error(late.ravel()) / UI == pytest.approx(0.28)
    assert jtol.peak_phase_error(-late.ravel()) / UI == pytest.approx(0.28)


def recorded_case(**changes):
    figures = {"errors": 0, "model_errors": 1, "bits": 1000, "lock_word": 300, "kp_shift": 1, "ki_shift": 2,
               "trims": [128, 132, 128, 128],
               "earliest": [-0.05 * UI] * 4, "latest": [0.1 * UI, 0.1 * UI, 0.1 * UI, 0.28 * UI]}
    figures.update(changes)
    return {"passed": True, "figures": figures, "note": "recorded by hand"}


def test_case_result_reads_the_recorded_extremes():
    print("recorded extremes of a jitter case, then garbled records")
    parameters = two_tap_parameters(0.02 / model.q_factor(1e-6))
    result = jtol.case_result(parameters, recorded_case())
    direct = jtol.slicer_margins(parameters, np.array([[-0.05] * 4, [0.1, 0.1, 0.1, 0.28]]).ravel() * UI,
                                 np.array([128, 132, 128, 128])) / UI
    assert result.margins_ui == pytest.approx(direct, abs=1e-12)
    assert result.margin_ui == pytest.approx(direct.min(), abs=1e-12)
    assert result.peak_phase_error_ui == pytest.approx(0.28)
    assert (result.errors, result.model_errors, result.bits, result.lock_word) == (0, 1, 1000, 300)
    assert result.gains == (1, 2)

    # the earliest error taken from the latest list would move d3's margin
    swapped = jtol.case_result(parameters, recorded_case(earliest=[-0.28 * UI] * 4, latest=[0.05 * UI] * 4))
    assert swapped.peak_phase_error_ui == pytest.approx(0.28)
    assert not np.allclose(swapped.margins_ui, result.margins_ui, atol=0.01)

    for change in ({"latest": None}, {"earliest": [0.0] * 3}, {"trims": [128] * 3}, {"bits": 0},
                   {"errors": "none"}, {"earliest": [np.nan] * 4}, {"kp_shift": None}):
        with pytest.raises((jtol.cosim.CosimFailed, ValueError)):
            jtol.case_result(parameters, recorded_case(**change))
    with pytest.raises(jtol.cosim.CosimFailed):
        jtol.case_result(parameters, {"passed": False, "figures": {"cpu_s": 1.0}, "note": "bring-up timed out"})


def test_sweep_rows_and_missing_run(tmp_path):
    print("a sweep row that ran, one that did not, and a run folder without a jitter case")
    parameters = two_tap_parameters(0.02 / model.q_factor(1e-6))
    result = jtol.case_result(parameters, recorded_case())
    point = jtol.SweepPoint(20e6, 0.3, kp_shift=1)
    row = jtol.sweep_row(point, result)
    assert row.startswith("| 20 | 0.3 | 1 | 2 | 0 | 1 | 1000 | 0.280 |")
    failed = jtol.sweep_row(point, failure="bring-up timed out")
    assert failed.startswith("| 20 | 0.3 | 1 | reset |") and "did not run: bring-up timed out" in failed
    assert failed.count("|") == row.count("|")
    assert point.changes() == {"sj_frequency": 20e6, "sj_uipp": 0.3, "kp_shift": 1}
    with pytest.raises(FileNotFoundError):
        jtol.find_run_files(tmp_path)
    (tmp_path / "jtol").mkdir()
    (tmp_path / "jtol" / "parameters.pkl").write_bytes(b"garbled")
    with pytest.raises(ValueError):
        jtol.find_run_files(tmp_path)
