"""Test waveforms"""

import numpy as np


def trapezoid(rises, falls, low, high, span, edge, step):
    """Waveform on a grid of `step` with linear `edge`-long ramps centred on the given rising and falling
    crossings."""
    knots, levels = [0.0], [low]
    for rise, fall in zip(rises, falls):
        knots += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        levels += [low, high, high, low]
    knots.append(span)
    levels.append(low)
    time = np.arange(0, span, step)
    return time, np.interp(time, knots, levels)
