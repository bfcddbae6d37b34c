"""Bench stimulus"""

import numpy as np
from scipy import signal

BAUD = 12.5e9
UI = 1.0 / BAUD
CLOCK_PERIOD = 4 * UI

# optical channel
BESSEL_ORDER = 4
BESSEL_CORNER = 9.375e9
PHOTODIODE_POLE = 25e9

# photocurrent at a 6 dB extinction ratio
SWING = 100e-6
EXTINCTION = 10 ** (6 / 10)
LOW_LEVEL = SWING / (EXTINCTION - 1)
HIGH_LEVEL = LOW_LEVEL + SWING
MEAN_LEVEL = (LOW_LEVEL + HIGH_LEVEL) / 2
RAMP = 1e-9

# supply aggressor
AGGRESSOR_SLOT = 320e-12
AGGRESSOR_EDGE = 20e-12


def prbs7(count, seed=0x7F):
    """PRBS7 bits of x^7 + x^6 + 1, as an array of 0 and 1."""
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed {seed} is not a nonzero 7-bit state")
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[index] = new
    return bits


def channel_zpk():
    """Zeros, poles (rad/s) and gain of the fourth-order Bessel-Thomson at 9.375 GHz in series with the
    photodiode pole, normalised to unity DC gain."""
    zeros, poles, gain = signal.bessel(BESSEL_ORDER, 2 * np.pi * BESSEL_CORNER, analog=True, norm="mag",
                                       output="zpk")
    pole = -2 * np.pi * PHOTODIODE_POLE
    return zeros, np.append(poles, pole), gain * -pole


def channel_response(frequency):
    """Complex gain of the optical channel at the frequencies (Hz), as a product of pole factors."""
    zeros, poles, gain = channel_zpk()
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    response = np.full(s.shape, gain, dtype=complex)
    for zero in zeros:
        response *= s - zero
    for pole in poles:
        response /= s - pole
    return response


def filtered_nrz(bits, step=1e-12):
    """Unit-swing NRZ of the bits through the optical channel, sampled every step, bit k starting at k UI.

    The channel is simulated with time in nanoseconds. In seconds its polynomial coefficients reach
    1e54, and some scipy releases then lose the step response's final value.
    """
    bits = np.asarray(bits, dtype=float)
    samples_per_bit = int(round(UI / step))
    if abs(samples_per_bit * step - UI) > 1e-18:
        raise ValueError(f"step {step} does not divide the unit interval")
    nrz = np.repeat(bits, samples_per_bit)
    time = np.arange(nrz.size) * step
    zeros, poles, gain = channel_zpk()
    scale = 1e-9
    system = (zeros * scale, poles * scale, gain * scale ** (poles.size - zeros.size))
    _, response, _ = signal.lsim(system, nrz, time / scale, X0=None)
    return time, response


def steady_pattern(bits, step=1e-12):
    """One period of the filtered pattern in steady state: the pattern is run twice and the second pass kept."""
    bits = np.asarray(bits)
    time, response = filtered_nrz(np.concatenate([bits, bits]), step)
    half = response.size // 2
    return time[:half], response[half:]


def photocurrent(bits, step=1e-12, output_step=None):
    """Photocurrent waveform (time, amps) for the bits, filtered every step and written every output_step.

    The written pattern is scaled so that it spans exactly SWING, centred on the mean of the two
    extinction levels. It holds that mean from time 0 and ramps into the pattern over RAMP, so the
    AC coupling starts on its own baseline.
    """
    bits = np.asarray(bits)
    if bits.size < 2 or not np.all((bits == 0) | (bits == 1)) or bits.min() == bits.max():
        raise ValueError("photocurrent needs both ones and zeros")
    time, response = filtered_nrz(bits, step)
    if output_step is not None:
        stride = int(round(output_step / step))
        if stride < 1 or abs(stride * step - output_step) > 1e-18:
            raise ValueError(f"output step {output_step} is not a multiple of {step}")
        time, response = time[::stride], response[::stride]
    whole = bits.size - bits.size % 127 if bits.size >= 127 else bits.size
    pattern_mean = bits[:whole].mean()
    weight = np.clip(time / RAMP, 0.0, 1.0)
    excursion = weight * (response - pattern_mean)
    span = excursion.max() - excursion.min()
    if span <= 0:
        raise ValueError("the pattern has no transitions")
    current = MEAN_LEVEL + excursion * SWING / span
    return time, current


def rail_overshoot(bits, step=1e-12):
    """Overshoot of the filtered steady-state pattern beyond each rail, as a fraction of the swing (low, high)."""
    _, response = steady_pattern(bits, step)
    return -response.min(), response.max() - 1.0


def aggressor(duration, amplitude, seed):
    """Two-level supply aggressor (time, volts) centred on zero, switching at random every AGGRESSOR_SLOT."""
    if amplitude < 0:
        raise ValueError("aggressor amplitude must not be negative")
    slots = int(np.ceil(duration / AGGRESSOR_SLOT)) + 1
    generator = np.random.default_rng(seed)
    levels = generator.integers(0, 2, slots)

    # force both levels so the written file spans the full amplitude
    levels[0], levels[1] = 0, 1
    volts = (levels - 0.5) * amplitude
    times = [0.0]
    values = [volts[0]]
    for slot in range(1, slots):
        start = slot * AGGRESSOR_SLOT
        times += [start, start + AGGRESSOR_EDGE]
        values += [volts[slot - 1], volts[slot]]
    return np.array(times), np.array(values)


def write_pwl(path, name, plus, minus, time, value, kind="I", decimate=1):
    """Write a PWL source card (name plus minus PWL(...)) with continuation lines."""
    time = np.asarray(time)[::decimate]
    value = np.asarray(value)[::decimate]
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("PWL times must rise")
    lines = [f"{kind}{name} {plus} {minus} PWL("]
    for moment, level in zip(time, value):
        lines.append(f"+ {moment:.6e} {level:.9e}")
    lines.append("+ )")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_pwl(path):
    """Read back the (time, value) pairs of a PWL card written by write_pwl."""
    with open(path) as handle:
        lines = handle.read().split("\n")
    if not lines or "PWL(" not in lines[0]:
        raise ValueError(f"{path}: no PWL card")
    pairs = []
    closed = False
    for line in lines[1:]:
        text = line.strip()
        if not text:
            continue
        if text == "+ )":
            closed = True
            break
        words = text.lstrip("+").split()
        if len(words) != 2:
            raise ValueError(f"{path}: unreadable PWL line {line!r}")
        pairs.append((float(words[0]), float(words[1])))
    if not closed or len(pairs) < 2:
        raise ValueError(f"{path}: PWL card is cut short")
    data = np.array(pairs)
    return data[:, 0], data[:, 1]
