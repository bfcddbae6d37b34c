"""Crossing bench measurement tests"""

import numpy as np
import pytest

from dumrx import crossing
from waves import trapezoid

PERIOD = 320e-12
VDD = 0.7
EDGE = 10e-12
STEP = 0.25e-12


def square(rises, falls, span, low=0.0, high=VDD):
    """Clock on a fine grid with EDGE-long ramps centred on the given crossings."""
    return trapezoid(rises, falls, low, high, span, EDGE, STEP)


def regular(count=12, start=100e-12, high_share=0.5, moved=None):
    """count clock periods; moved maps an edge index to a shift of that rising edge."""
    rises = start + PERIOD * np.arange(count)
    for index, shift in (moved or {}).items():
        rises[index] += shift
    falls = start + PERIOD * np.arange(count) + high_share * PERIOD
    return rises, falls, start + PERIOD * (count + 1)


# periods and high and low shares

def test_timing_of_a_clean_clock():
    print("timing: clean 320 ps clock at 50%")
    time, value = square(*regular())
    timing = crossing.clock_timing(time, value, VDD / 2, 0, time[-1])
    assert timing.period_min == pytest.approx(PERIOD, abs=0.01e-12)
    assert timing.period_max == pytest.approx(PERIOD, abs=0.01e-12)
    assert timing.high_min == pytest.approx(0.5, abs=1e-4)
    assert timing.low_min == pytest.approx(0.5, abs=1e-4)
    assert timing.periods == 11


def test_timing_of_a_moved_edge():
    print("timing: one rising edge 7 ps early gives 313 and 327 ps")
    time, value = square(*regular(moved={5: -7e-12}))
    timing = crossing.clock_timing(time, value, VDD / 2, 0, time[-1])
    assert timing.period_min == pytest.approx(313e-12, abs=0.01e-12)
    assert timing.period_max == pytest.approx(327e-12, abs=0.01e-12)
    assert timing.low_min == pytest.approx(153e-12 / 313e-12, abs=1e-4)
    assert timing.high_min == pytest.approx(0.5, abs=1e-4)


def test_timing_of_a_half_rate_clock():
    print("timing: a clock at twice the period is caught")
    rises = 100e-12 + 2 * PERIOD * np.arange(6)
    time, value = square(rises, rises + PERIOD, rises[-1] + 2 * PERIOD)
    timing = crossing.clock_timing(time, value, VDD / 2, 0, time[-1])
    assert timing.period_min == pytest.approx(2 * PERIOD, abs=0.01e-12)


@pytest.mark.parametrize("high_share", [0.42, 0.58])
def test_timing_reads_high_and_low_apart(high_share):
    print(f"timing: high time {high_share:.0%} of the period")
    time, value = square(*regular(high_share=high_share))
    timing = crossing.clock_timing(time, value, VDD / 2, 0, time[-1])
    assert timing.high_min == pytest.approx(high_share, abs=1e-4)
    assert timing.low_min == pytest.approx(1 - high_share, abs=1e-4)


def test_timing_of_an_inverted_clock_swaps_high_and_low():
    print("timing: inverted 40% clock reads 60% high")
    time, value = square(*regular(high_share=0.4))
    timing = crossing.clock_timing(time, VDD - value, VDD / 2, 0, time[-1])
    assert timing.high_min == pytest.approx(0.6, abs=1e-4)
    assert timing.low_min == pytest.approx(0.4, abs=1e-4)


@pytest.mark.parametrize("order", [(3, 8), (8, 3)])
def test_timing_picks_the_worst_edge_in_either_order(order):
    print(f"timing: edges {order} moved by 4 and 9 ps")
    time, value = square(*regular(moved={order[0]: 4e-12, order[1]: -9e-12}))
    timing = crossing.clock_timing(time, value, VDD / 2, 0, time[-1])
    assert timing.period_min == pytest.approx(311e-12, abs=0.01e-12)
    assert timing.period_max == pytest.approx(329e-12, abs=0.01e-12)


def test_timing_keeps_to_its_window():
    print("timing: a moved edge outside the window is not read")
    time, value = square(*regular(moved={2: -9e-12}))
    timing = crossing.clock_timing(time, value, VDD / 2, 100e-12 + 3.5 * PERIOD, time[-1])
    assert timing.period_min == pytest.approx(PERIOD, abs=0.01e-12)


def test_timing_fails_without_edges():
    print("timing: flat waveform")
    time = np.arange(0, 3e-9, STEP)
    with pytest.raises(ValueError):
        crossing.clock_timing(time, np.zeros_like(time), VDD / 2, 0, time[-1])


@pytest.mark.parametrize("garble", ["nan", "short", "backwards"])
def test_timing_fails_on_garbled_waves(garble):
    print(f"timing: garbled input ({garble})")
    time, value = square(*regular())
    if garble == "nan":
        value[100] = np.nan
    elif garble == "short":
        value = value[:-1]
    else:
        time = time[::-1].copy()
    with pytest.raises(ValueError):
        crossing.clock_timing(time, value, VDD / 2, 0, 4e-9)


# runts

def test_no_runt_on_a_clean_clock():
    print("runts: clean clock")
    time, value = square(*regular())
    assert crossing.runts(time, value, VDD, 0, time[-1]) == 0


@pytest.mark.parametrize("top", [0.3, 0.5])
def test_runt_from_low(top):
    print(f"runts: low pulse reaching {top:.0%} of the supply")
    time, value = square(*regular())
    # a bump between two rising edges, while the clock is low
    middle = 100e-12 + 5.75 * PERIOD
    bump = np.clip(1 - np.abs(time - middle) / 20e-12, 0, None) * top * VDD
    assert crossing.runts(time, value + bump, VDD, 0, time[-1]) == 1


def test_runt_from_high_and_a_full_glitch():
    print("runts: a dip from high counts, a full swing does not")
    time, value = square(*regular())
    middle = 100e-12 + 5.25 * PERIOD
    dip = np.clip(1 - np.abs(time - middle) / 20e-12, 0, None) * 0.5 * VDD
    assert crossing.runts(time, value - dip, VDD, 0, time[-1]) == 1
    full = np.clip(1 - np.abs(time - middle) / 20e-12, 0, None) * VDD
    assert crossing.runts(time, np.clip(value - full, 0, VDD), VDD, 0, time[-1]) == 0


def test_runts_fail_on_bad_supply():
    print("runts: zero supply")
    time, value = square(*regular())
    with pytest.raises(ValueError):
        crossing.runts(time, value, 0.0, 0, time[-1])


# settled phase, table and errors

def reference_wave(span):
    time = np.arange(0, span, STEP)
    return time, 0.2 * np.sin(2 * np.pi * time / PERIOD)


def test_settled_phase_of_a_known_delay():
    print("phase: clock 137 ps after the reference")
    rises, falls, span = regular(start=137e-12)
    time, clock = square(rises, falls, span)
    _, reference = reference_wave(span)
    phase = crossing.settled_phase(time, reference, clock, VDD / 2, span, count=3)
    assert phase == pytest.approx(137e-12, abs=0.02e-12)


def test_settled_phase_reads_the_last_edges():
    print("phase: the state's last edges, after a 5 ps step")
    rises, falls, span = regular(start=137e-12)
    rises[6:] += 5e-12
    falls[6:] += 5e-12
    time, clock = square(rises, falls, span)
    _, reference = reference_wave(span)
    before = crossing.settled_phase(time, reference, clock, VDD / 2, rises[6] - 1e-12, count=3)
    after = crossing.settled_phase(time, reference, clock, VDD / 2, span, count=3)
    assert before == pytest.approx(137e-12, abs=0.02e-12)
    assert after == pytest.approx(142e-12, abs=0.02e-12)


def test_settled_phase_wants_enough_edges():
    print("phase: too few edges after the settling time")
    rises, falls, span = regular()
    time, clock = square(rises, falls, span)
    _, reference = reference_wave(span)
    with pytest.raises(ValueError):
        crossing.settled_phase(time, reference, clock, VDD / 2, span, count=3, since=span - 2 * PERIOD)


def test_table_offset_and_errors():
    print("table: line through settled codes, one code 6 ps off")
    codes = np.array([15, 31, 47, 63])
    phases = (100e-12 + 5e-12 * codes) % PERIOD
    offset = crossing.table_offset(codes, phases)
    assert offset == pytest.approx(100e-12, abs=1e-16)
    errors = crossing.phase_errors([16, 32], [(100e-12 + 80e-12) % PERIOD, (100e-12 + 160e-12 + 6e-12) % PERIOD],
                                   offset)
    assert errors == pytest.approx([0.0, 6e-12], abs=1e-16)


def test_phase_errors_wrap_and_keep_sign():
    print("phase: errors across the period's end keep their sign")
    errors = crossing.phase_errors([0, 0], [PERIOD - 3e-12, 4e-12], 0.0)
    assert errors == pytest.approx([-3e-12, 4e-12], abs=1e-16)


def test_table_fails_when_empty():
    print("table: no codes")
    with pytest.raises(ValueError):
        crossing.table_offset([], [])


# divider

def test_divider_keeps_its_phase():
    print("divider: clkq on every second clk0 edge, 60 ps late")
    fast = 100e-12 + PERIOD * np.arange(20)
    slow = fast[1::2] + 60e-12
    slips, delays = crossing.divider_phase(fast, slow)
    assert slips == 0
    assert delays == pytest.approx(np.full(slow.size, 60e-12), abs=1e-16)


@pytest.mark.parametrize("where", [3, 6])
def test_divider_slip_is_counted(where):
    print(f"divider: one slip after divided edge {where}")
    fast = 100e-12 + PERIOD * np.arange(30)
    index = list(range(1, 30, 2))
    index = index[:where] + [value + 1 for value in index[where:] if value + 1 < 30]
    slow = fast[index] + 60e-12
    slips, _ = crossing.divider_phase(fast, slow)
    assert slips == 1


def test_divider_at_the_wrong_ratio():
    print("divider: clkq at the clk0 rate")
    fast = 100e-12 + PERIOD * np.arange(20)
    slips, _ = crossing.divider_phase(fast, fast[1:] + 60e-12)
    assert slips == 18


def test_divider_fails_on_bad_edges():
    print("divider: edges out of order")
    fast = 100e-12 + PERIOD * np.arange(20)
    with pytest.raises(ValueError):
        crossing.divider_phase(fast[::-1], fast[1::2])
    with pytest.raises(ValueError):
        crossing.divider_phase(fast, fast[:1])


# window placement

def test_window_distance():
    print("window: a crossing inside, and 12 ps beyond either end")
    crossings = np.array([100e-12, 420e-12])
    assert crossing.window_distance(90e-12, 120e-12, crossings) == 0.0
    assert crossing.window_distance(120e-12, 90e-12, crossings) == 0.0
    assert crossing.window_distance(112e-12, 142e-12, crossings) == pytest.approx(12e-12)
    assert crossing.window_distance(378e-12, 408e-12, crossings) == pytest.approx(12e-12)
    with pytest.raises(ValueError):
        crossing.window_distance(0, 1e-12, [])
