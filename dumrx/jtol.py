"""Jitter tolerance on the model"""

import numpy as np

from dumrx import model

UI = model.UI
TRIM_ZERO = model.TRIM_ZERO
DATA_SLICERS = 4

# noise eye grid, as in the noise eye width
EYE_RESOLUTION = 0.25e-12
EYE_OFFSETS = np.arange(-UI, UI + EYE_RESOLUTION / 2, EYE_RESOLUTION)


def span_margin(offsets, open_flags, phase_errors):
    """Smallest distance (s) by which the phase errors stay inside the noise eye's open span.

    The span is the run of open phases that holds the midpoint of the errors' extremes, and the margin
    is the smaller of its latest phase less the latest error and the earliest error less its earliest
    phase. When the midpoint itself is closed, the margin is negative: half the errors' spread plus the
    distance to the nearest open phase, or a unit interval when none is open.
    """
    offsets = np.asarray(offsets, dtype=float)
    flags = np.asarray(open_flags)
    errors = np.asarray(phase_errors, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or np.any(np.diff(offsets) <= 0) or not np.all(np.isfinite(offsets)):
        raise ValueError("the eye's phases must rise along a 1-D grid")
    if flags.dtype != bool or flags.shape != offsets.shape:
        raise ValueError("the eye needs one open flag a phase")
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("the phase errors must be a non-empty 1-D array of finite times")
    lowest, highest = float(errors.min()), float(errors.max())
    centre = (lowest + highest) / 2
    if not offsets[0] <= centre <= offsets[-1]:
        raise ValueError(f"the phase errors' centre {centre * 1e12:.2f} ps lies outside the eye's grid")

    # closed at the centre
    index = int(np.argmin(np.abs(offsets - centre)))
    if not flags[index]:
        opened = offsets[flags]
        reach = float(np.min(np.abs(opened - centre))) if opened.size else UI
        return -(highest - lowest) / 2 - reach

    # edges of the open run
    left = index
    while left > 0 and flags[left - 1]:
        left -= 1
    right = index
    while right < flags.size - 1 and flags[right + 1]:
        right += 1
    return min(float(offsets[right]) - highest, lowest - float(offsets[left]))


def slicer_thresholds(parameters, trims):
    """Slicer-input voltage at which each data slicer's decision turns, for its trim code."""
    trims = np.asarray(trims)
    if trims.shape != (DATA_SLICERS,) or trims.dtype.kind not in "iu" or trims.min() < 0 or trims.max() > 255:
        raise ValueError(f"four data trim codes of 0 to 255 expected, not {trims!r}")
    return (parameters.trim_step[:DATA_SLICERS] * (trims - TRIM_ZERO)
            - parameters.offset[:DATA_SLICERS])


def slicer_margins(parameters, phase_errors, trims, pattern=None, offsets=EYE_OFFSETS):
    """Margin (s) of each data slicer: its noise eye at its own threshold against its phase errors.

    phase_errors holds the data samples' phase errors in the model's order, d0 to d3 of each period in
    turn, so that sample k belongs to slicer k mod 4. The eye is that of the repeating pattern, PRBS7
    by default.
    """
    errors = np.asarray(phase_errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or errors.size % DATA_SLICERS:
        raise ValueError(f"{errors.size} phase errors do not fill whole clock periods")
    by_slicer = errors.reshape(-1, DATA_SLICERS)
    margins = []
    for slicer, threshold in enumerate(slicer_thresholds(parameters, trims)):
        flags = model.noise_eye_open(parameters, offsets, threshold, pattern)
        margins.append(span_margin(offsets, flags, by_slicer[:, slicer]))
    return np.array(margins)


def peak_phase_error(phase_errors):
    """Largest |sampling instant - pulse peak| of the data samples (s)."""
    errors = np.asarray(phase_errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("the phase errors must be a non-empty array of finite times")
    return float(np.max(np.abs(errors)))
