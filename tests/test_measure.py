"""Measurement tests"""

import numpy as np
import pytest

from dumrx import measure
from dumrx.stimulus import prbs7

UI = 80e-12


def nrz_wave(bits, high, low, edge, step=0.5e-12):
    """NRZ with linear edges of the given 0-100% duration, centred on the bit boundaries."""
    time = np.arange(0, (len(bits) + 1) * UI, step)
    value = np.full(time.size, low, dtype=float)
    levels = np.where(np.asarray(bits) == 1, high, low)
    for index, level in enumerate(levels):
        value[time >= index * UI] = level
    # soften each boundary into a ramp of the given duration
    kernel = max(1, int(round(edge / step)))
    smooth = np.convolve(np.pad(value, (kernel, kernel), mode="edge"), np.ones(kernel) / kernel, mode="same")
    return time, smooth[kernel:-kernel]


def test_eye_known_height_and_width():
    bits = prbs7(127)
    time, value = nrz_wave(bits, 0.2, -0.1, edge=20e-12)
    delays = np.arange(0, UI, 0.5e-12)
    height, width, best = measure.eye(time, value, bits[1:-1], UI, UI, delays)
    assert height == pytest.approx(0.3, abs=1e-6)
    # a rising ramp crosses 0 V a third of the way in, a falling one two thirds in, so the phases
    # open for every bit span one UI less a third of the edge
    crossing = 0.1 / 0.3
    expected = (UI - 20e-12 * (1 - 2 * crossing)) / UI
    assert expected == pytest.approx(0.9167, abs=1e-3)
    assert width == pytest.approx(expected, abs=0.02)


def test_eye_closed_when_sign_swapped():
    bits = prbs7(127)
    time, value = nrz_wave(bits, 0.2, -0.2, edge=10e-12)
    delays = np.arange(0, UI, 1e-12)
    height, width, _ = measure.eye(time, -value, bits[1:-1], UI, UI, delays)
    assert height < 0 and width == 0


def test_eye_finds_a_late_eye():
    bits = prbs7(127)
    time, value = nrz_wave(bits, 0.1, -0.1, edge=10e-12)
    delays = np.arange(0, 2 * UI, 1e-12)
    height, _, best = measure.eye(time + 2 * UI, value, bits[1:-1], UI, UI, delays + 2 * UI)
    assert height == pytest.approx(0.2, abs=1e-6)
    assert 2 * UI + 5e-12 <= best <= 3 * UI - 5e-12


def test_eye_height_takes_worst_bits():
    bits = np.array([1, 0, 1, 0, 1, 0])
    time = np.arange(0, 8 * UI, 1e-12)
    levels = np.array([0.3, -0.1, 0.2, -0.25, 0.25, -0.2])
    value = np.interp(time, (np.arange(6) + 0.5) * UI, levels)
    height, _, _ = measure.eye(time, value, bits, 0.5 * UI, UI, np.linspace(-1e-12, 1e-12, 3))
    assert height == pytest.approx(0.2 - (-0.1), abs=1e-3)
    # the same levels in the other order give the same worst case
    value = np.interp(time, (np.arange(6) + 0.5) * UI, levels[::-1] * -1)
    height, _, _ = measure.eye(time, value, bits, 0.5 * UI, UI, np.linspace(-1e-12, 1e-12, 3))
    assert height == pytest.approx(0.2 - (-0.1), abs=1e-3)


def test_eye_rejects_bad_input():
    bits = prbs7(20)
    time, value = nrz_wave(bits, 0.1, -0.1, edge=10e-12)
    delays = np.arange(0, UI, 1e-12)
    with pytest.raises(ValueError):
        measure.eye(time, value, np.ones(10), 0, UI, delays)
    with pytest.raises(ValueError):
        measure.eye(time, value, bits, 2 * UI, UI, delays)  # runs past the end
    bad = value.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        measure.eye(time, bad, bits[1:-2], UI, UI, delays)
    with pytest.raises(ValueError):
        measure.eye(time[::-1], value, bits[1:-2], UI, UI, delays)


def test_align_prbs_counts_errors_and_offset():
    pattern = prbs7(127)
    received = np.roll(np.tile(pattern, 2), -37)[:200].copy()
    offset, errors = measure.align_prbs(received, pattern)
    assert (offset, errors) == (37, 0)
    received[[3, 150]] ^= 1
    assert measure.align_prbs(received, pattern) == (37, 2)


def test_align_prbs_rejects_inverted_and_swapped():
    pattern = prbs7(127)
    received = np.tile(pattern, 2)[:200]
    assert measure.bit_errors(1 - received, pattern) > 50
    swapped = received.copy()
    swapped[10], swapped[11] = received[11], received[10]
    expected = int(received[10] != received[11]) * 2
    assert measure.bit_errors(swapped, pattern) == expected


def test_align_prbs_rejects_garbage():
    with pytest.raises(ValueError):
        measure.align_prbs([], prbs7(127))
    with pytest.raises(ValueError):
        measure.align_prbs([0, 1, 2], prbs7(127))


def test_energy_per_bit_known_answer():
    time = np.linspace(0, 10e-9, 1001)
    current = 20e-3 + 5e-3 * np.sin(2 * np.pi * 1e9 * time)
    energy = measure.energy_per_bit(time, current, 0.7, 0, 10e-9, 12.5e9)
    assert energy == pytest.approx(20e-3 * 0.7 / 12.5e9, rel=1e-3)
    with pytest.raises(ValueError):
        measure.energy_per_bit(time, -current, 0.7, 0, 10e-9, 12.5e9)
    with pytest.raises(ValueError):
        measure.energy_per_bit(time, current, 0.7, 0, 11e-9, 12.5e9)


def test_rising_edges_and_sampling():
    time = np.linspace(0, 1e-9, 1001)
    clock = np.where((time % 320e-12) < 160e-12, 0.0, 0.7)
    edges = measure.rising_edges(time, clock, 0.35)
    assert np.allclose(edges, [160e-12, 480e-12, 800e-12], atol=1.1e-12)
    falling = measure.rising_edges(time, 0.7 - clock, 0.35)
    assert np.allclose(falling, [320e-12, 640e-12, 960e-12], atol=1.1e-12)
    levels = measure.sample_logic(time, clock, [100e-12, 200e-12], 0.35)
    assert list(levels) == [0, 1]
    with pytest.raises(ValueError):
        measure.sample_logic(time, clock, [2e-9], 0.35)


def test_span():
    assert measure.span([1.0, -2.5, 0.5]) == 3.5
    with pytest.raises(ValueError):
        measure.span([])


# sampling margins

def sine():
    """A sine of 0.2 V that crosses 0 V at every whole UI from 1 to 19, rising at even ones."""
    time = np.arange(1e-12, 19.9 * UI, 0.25e-12)
    return time, 0.2 * np.sin(np.pi * time / UI)


def test_crossings_of_a_sine_fall_on_every_ui():
    print("sine of 0.2 V crossing at every UI")
    time, value = sine()
    found = measure.crossings(time, value)
    assert found == pytest.approx(np.arange(1, 20) * UI, abs=0.01e-12)


def test_slicer_margin_known_answer():
    print("instants 0.3 UI after a crossing, 0.7 UI before the next")
    time, value = sine()
    instants = (np.arange(2, 10) + 0.3) * UI
    margin = measure.slicer_margin(time, value, instants)
    assert margin.before == pytest.approx(0.3 * UI, abs=0.01e-12)
    assert margin.after == pytest.approx(0.7 * UI, abs=0.01e-12)
    assert margin.volts == pytest.approx(0.2 * np.sin(0.3 * np.pi), rel=1e-4)
    assert margin.smallest == pytest.approx(0.3 * UI, abs=0.01e-12)


def test_slicer_margin_sides_follow_the_instants():
    print("instants late in the bit: after is the short side")
    time, value = sine()
    late = measure.slicer_margin(time, value, (np.arange(2, 10) + 0.8) * UI)
    assert late.before == pytest.approx(0.8 * UI, abs=0.01e-12)
    assert late.after == pytest.approx(0.2 * UI, abs=0.01e-12)


def test_slicer_margin_takes_the_worst_instant_each_side():
    print("one early and one late instant among centred ones")
    time, value = sine()
    instants = np.array([2.5, 3.1, 4.5, 5.85, 6.5]) * UI
    margin = measure.slicer_margin(time, value, instants)
    assert margin.before == pytest.approx(0.1 * UI, abs=0.01e-12)
    assert margin.after == pytest.approx(0.15 * UI, abs=0.01e-12)
    assert margin.volts == pytest.approx(0.2 * np.sin(0.1 * np.pi), rel=1e-4)
    reordered = measure.slicer_margin(time, value, instants[::-1])
    assert reordered == margin


def test_slicer_margin_skips_bits_without_a_crossing():
    print("a run of three ones: the crossing before is two UI back")
    time = np.arange(0, 10 * UI, 0.25e-12)
    bits = np.array([0, 0, 1, 1, 1, 0, 0, 1, 0, 0])
    value = np.interp(time, (np.arange(10) + 0.5) * UI, np.where(bits == 1, 0.1, -0.1))
    margin = measure.slicer_margin(time, value, [4.5 * UI])
    assert margin.before == pytest.approx(2.5 * UI, abs=0.01e-12)
    assert margin.after == pytest.approx(0.5 * UI, abs=0.01e-12)
    assert margin.volts == pytest.approx(0.1, rel=1e-6)


def test_slicer_margin_about_a_threshold_known_answer():
    print("threshold at 0.1 V: crossings at 1/6 and 5/6 of each high half")
    time, value = sine()
    margin = measure.slicer_margin(time, value, [2.3 * UI], 0.1)
    assert margin.before == pytest.approx((0.3 - 1 / 6) * UI, abs=0.01e-12)
    assert margin.after == pytest.approx((5 / 6 - 0.3) * UI, abs=0.01e-12)
    assert margin.volts == pytest.approx(0.2 * np.sin(0.3 * np.pi) - 0.1, rel=1e-4)
    low = measure.slicer_margin(time, value, [3.5 * UI], 0.1)
    assert low.before == pytest.approx(2 / 3 * UI, abs=0.01e-12)
    assert low.after == pytest.approx(2 / 3 * UI, abs=0.01e-12)
    assert low.volts == pytest.approx(0.3, rel=1e-4)


def test_slicer_margin_catches_the_threshold_sign():
    print("the same instant about +0.1 V and -0.1 V")
    time, value = sine()
    above = measure.slicer_margin(time, value, [2.5 * UI], 0.1)
    below = measure.slicer_margin(time, value, [2.5 * UI], -0.1)
    assert above.before == pytest.approx(UI / 3, abs=0.01e-12)
    assert above.volts == pytest.approx(0.1, rel=1e-4)
    assert below.before == pytest.approx(2 * UI / 3, abs=0.01e-12)
    assert below.after == pytest.approx(2 * UI / 3, abs=0.01e-12)
    assert below.volts == pytest.approx(0.3, rel=1e-4)
    assert measure.slicer_margin(time, value, [2.5 * UI], 0.0).before == pytest.approx(0.5 * UI, abs=0.01e-12)


def test_slicer_margin_fails_on_a_garbled_threshold():
    print("NaN, None, text, two values, and a threshold above the signal")
    time, value = sine()
    for threshold in (np.nan, np.inf, None, "high", [0.1, 0.2]):
        with pytest.raises(ValueError):
            measure.slicer_margin(time, value, [2.5 * UI], threshold)
    with pytest.raises(ValueError):
        measure.slicer_margin(time, value, [2.5 * UI], 0.25)


def test_smallest_margin_picks_the_worst_slicer_in_either_order():
    print("worst slicer first and last")
    wide = measure.SlicerMargin(0.4 * UI, 0.45 * UI, 0.1)
    early = measure.SlicerMargin(0.2 * UI, 0.5 * UI, 0.1)
    late = measure.SlicerMargin(0.5 * UI, 0.3 * UI, 0.1)
    assert measure.smallest_margin([early, wide, late]) == pytest.approx(0.2 * UI)
    assert measure.smallest_margin([wide, late, early]) == pytest.approx(0.2 * UI)
    assert measure.smallest_margin([late, wide]) == pytest.approx(0.3 * UI)
    assert measure.smallest_margin([wide, late]) == pytest.approx(0.3 * UI)


def test_slicer_margin_fails_on_missing_or_garbled_input():
    print("no instants, an instant outside, no crossing on one side, NaN, mismatched arrays")
    time, value = sine()
    with pytest.raises(ValueError):
        measure.slicer_margin(time, value, [])
    with pytest.raises(ValueError):
        measure.slicer_margin(time, value, [25 * UI])
    with pytest.raises(ValueError):
        measure.slicer_margin(time, value, [0.5 * UI])
    with pytest.raises(ValueError):
        measure.slicer_margin(time, value, [19.5 * UI])
    with pytest.raises(ValueError):
        measure.slicer_margin(time, value, [np.nan])
    with pytest.raises(ValueError):
        measure.slicer_margin(time, np.full(time.size, 0.1), [5.5 * UI])
    garbled = value.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        measure.slicer_margin(time, garbled, [5.5 * UI])
    with pytest.raises(ValueError):
        measure.slicer_margin(time, value[:-1], [5.5 * UI])
    with pytest.raises(ValueError):
        measure.smallest_margin([])
