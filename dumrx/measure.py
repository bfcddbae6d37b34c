"""Lane measurements"""

from dataclasses import dataclass

import numpy as np

from dumrx.stimulus import prbs7


def _check_waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("waveform needs matching time and value arrays of two or more points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise ValueError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise ValueError("waveform time must rise")
    return time, value


def eye(time, value, bits, first, ui, delays):
    """Eye height and width of a waveform carrying the given bits.

    Bit k of `bits` is judged at time first + k * ui + delay, for every delay in `delays` (a fine,
    evenly spaced scan). The height is the largest, over delays, of the lowest one minus the highest
    zero. The width is the longest run of delays at which every bit lies on its own side of 0 V,
    in units of ui. Returns (height, width, best delay).
    """
    time, value = _check_waveform(time, value)
    bits = np.asarray(bits)
    delays = np.asarray(delays, dtype=float)
    if bits.size < 2 or not np.all((bits == 0) | (bits == 1)) or bits.min() == bits.max():
        raise ValueError("eye needs both ones and zeros")
    if delays.size < 2 or np.any(np.diff(delays) <= 0):
        raise ValueError("delays must be an evenly rising scan")
    spacing = np.diff(delays)
    if np.ptp(spacing) > 1e-6 * spacing.mean():
        raise ValueError("delays must be evenly spaced")
    moments = first + np.arange(bits.size) * ui
    if moments[0] + delays[0] < time[0] or moments[-1] + delays[-1] > time[-1]:
        raise ValueError("the waveform does not cover every judged bit")

    ones = bits == 1
    heights = np.empty(delays.size)
    open_flags = np.empty(delays.size, dtype=bool)
    for index, delay in enumerate(delays):
        samples = np.interp(moments + delay, time, value)
        lowest_one = samples[ones].min()
        highest_zero = samples[~ones].max()
        heights[index] = lowest_one - highest_zero
        open_flags[index] = lowest_one > 0 and highest_zero < 0

    best = int(np.argmax(heights))
    longest = run = 0
    for flag in open_flags:
        run = run + 1 if flag else 0
        longest = max(longest, run)
    width = longest * spacing.mean() / ui
    return heights[best], width, delays[best]


def align_prbs(received, period_pattern):
    """Align received bits with a periodic pattern: (offset, errors) for the offset with fewest errors.

    The received bit i is compared with period_pattern[(i + offset) % period]. An inverted stream is
    not accepted as aligned: it counts as errors.
    """
    received = np.asarray(received)
    pattern = np.asarray(period_pattern)
    if received.size == 0 or pattern.size == 0:
        raise ValueError("nothing to compare")
    for name, values in (("received", received), ("pattern", pattern)):
        if not np.all((values == 0) | (values == 1)):
            raise ValueError(f"{name} bits must be 0 or 1")
    period = pattern.size
    index = np.arange(received.size)
    errors = [int(np.count_nonzero(received != pattern[(index + offset) % period])) for offset in range(period)]
    offset = int(np.argmin(errors))
    return offset, errors[offset]


def bit_errors(received, period_pattern):
    """Bit errors of received bits against a PRBS7 period, after alignment."""
    return align_prbs(received, period_pattern)[1]


def prbs7_period():
    return prbs7(127)


def sample_logic(time, value, moments, threshold):
    """Logic levels (0 or 1) of a waveform at the given moments."""
    time, value = _check_waveform(time, value)
    moments = np.asarray(moments, dtype=float)
    if moments.size and (moments.min() < time[0] or moments.max() > time[-1]):
        raise ValueError("a sampling moment lies outside the waveform")
    return (np.interp(moments, time, value) > threshold).astype(np.int8)


def rising_edges(time, value, threshold):
    """Times at which the waveform rises through the threshold, by linear interpolation."""
    time, value = _check_waveform(time, value)
    above = value > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossings(time, value, threshold=0.0):
    """Times at which the waveform crosses the threshold either way, by linear interpolation."""
    time, value = _check_waveform(time, value)
    threshold = np.asarray(threshold, dtype=float)
    if threshold.ndim != 0 or not np.isfinite(threshold):
        raise ValueError("the threshold must be one finite number")
    value = value - float(threshold)
    above = value > 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = -value[index] / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


@dataclass
class SlicerMargin:
    """Smallest time (s) from a slicer's sampling instants back to the previous data crossing and on to
    the next, and the smallest distance (V) of the input from the threshold at those instants."""

    before: float
    after: float
    volts: float

    @property
    def smallest(self):
        return min(self.before, self.after)


def slicer_margin(time, value, instants, threshold=0.0):
    """Sampling margin of one slicer on the differential input at its sampling instants, about its
    threshold (V) on that input.

    Every instant needs a crossing of the threshold before and after it inside the waveform, otherwise the margin
    on that side is unknown and the measurement fails.
    """
    time, value = _check_waveform(time, value)
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size == 0 or not np.all(np.isfinite(instants)):
        raise ValueError("a slicer margin needs one or more finite sampling instants")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("a sampling instant lies outside the waveform")
    found = crossings(time, value, threshold)
    threshold = float(threshold)
    previous = np.searchsorted(found, instants, side="right") - 1
    following = np.searchsorted(found, instants, side="left")
    if previous.min() < 0 or following.max() >= found.size:
        raise ValueError("a sampling instant has no data crossing before or after it")
    before = instants - found[previous]
    after = found[following] - instants
    volts = np.abs(np.interp(instants, time, value) - threshold)
    return SlicerMargin(float(before.min()), float(after.min()), float(volts.min()))


def smallest_margin(margins):
    """Smallest time to a crossing, before or after, over the slicers' margins."""
    if len(margins) == 0:
        raise ValueError("no slicer margin to judge")
    return min(margin.smallest for margin in margins)


def average(time, value, start, stop):
    """Time average of a waveform over [start, stop], trapezoidal."""
    time, value = _check_waveform(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("averaging window lies outside the waveform")
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    level = np.interp(grid, time, value)
    return np.trapezoid(level, grid) / (stop - start)


def energy_per_bit(time, current, supply, start, stop, bit_rate):
    """Energy per bit (J) from the supply current drawn over [start, stop] at a fixed supply voltage."""
    if bit_rate <= 0 or supply <= 0:
        raise ValueError("bit rate and supply must be positive")
    drawn = average(time, current, start, stop)
    if drawn <= 0:
        raise ValueError("the supply current does not flow into the circuit")
    return drawn * supply / bit_rate


def span(values):
    """Peak-to-peak of the values."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("span needs finite values")
    return values.max() - values.min()
