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

# bench reference current of the bias block
REFERENCE_CURRENT = 20e-6

# written photocurrent, two points a transition
EDGE = 2e-12

# optical channel in the deck, volts per amp of the written current
CHANNEL_OHMS = 1e3
CHANNEL_OUTPUT = "channel_out"

# supply aggressor, dwell times drawn between the two limits
AGGRESSOR_SHORTEST = 160e-12
AGGRESSOR_LONGEST = 480e-12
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


def nrz_points(bits, edge=EDGE):
    """Corner points (time, level) of a unit NRZ of the bits, bit k starting at k UI, with a linear edge
    of the given duration centred on each boundary where the bit changes."""
    bits = np.asarray(bits)
    if not 0 < edge < UI:
        raise ValueError(f"edge {edge} is not shorter than a unit interval")
    if bits.size < 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("NRZ needs bits of 0 and 1")
    changes = np.nonzero(np.diff(bits))[0] + 1
    time = [0.0]
    level = [bits[0]]
    for index in changes:
        boundary = index * UI
        time += [boundary - edge / 2, boundary + edge / 2]
        level += [bits[index - 1], bits[index]]
    time.append(bits.size * UI)
    level.append(bits[-1])
    return np.array(time), np.array(level, dtype=float)


def channel_output(time, value, stop, step=1e-12):
    """The optical channel's output for a piecewise-linear input (time, value) held after its last point,
    sampled every step from 0 to stop. The channel starts settled on the input's first value."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.shape != value.shape or np.any(np.diff(time) <= 0) or time[0] != 0:
        raise ValueError("channel input needs rising times from 0")
    if not np.all(np.isfinite(value)):
        raise ValueError("channel input holds a non-finite value")
    count = int(round(stop / step))
    if count < 2:
        raise ValueError(f"stop {stop} is shorter than two steps")
    grid = np.arange(count + 1) * step
    samples = np.interp(grid, time, value) - value[0]

    # time in nanoseconds, as in filtered_nrz
    zeros, poles, gain = channel_zpk()
    scale = 1e-9
    system = (zeros * scale, poles * scale, gain * scale ** (poles.size - zeros.size))
    _, response, _ = signal.lsim(system, samples, grid / scale, X0=None)
    return grid, response + value[0]


def photocurrent_points(bits, stop):
    """Points (time, amps) of the photocurrent as written, before the optical channel: NRZ corners, the
    end of the start-up ramp and the stop.

    The current holds the pattern's mean from time 0 and ramps into the pattern over RAMP, so the AC
    coupling starts on its own baseline. It is scaled so that the channel's output over [0, stop]
    spans exactly SWING around the mean of the two extinction levels.
    """
    bits = np.asarray(bits)
    if bits.size < 2 or not np.all((bits == 0) | (bits == 1)) or bits.min() == bits.max():
        raise ValueError("photocurrent needs both ones and zeros")
    time, level = nrz_points(bits)
    if stop < time[-1]:
        raise ValueError(f"stop {stop} falls before the last bit")
    extra = [moment for moment in (RAMP, stop) if not np.any(np.isclose(time, moment, rtol=0, atol=1e-15))]
    level = np.interp(np.union1d(time, extra), time, level)
    time = np.union1d(time, extra)
    whole = bits.size - bits.size % 127 if bits.size >= 127 else bits.size
    pattern_mean = bits[:whole].mean()
    weight = np.clip(time / RAMP, 0.0, 1.0)
    excursion = weight * (level - pattern_mean)
    _, response = channel_output(time, excursion, stop)
    span = response.max() - response.min()
    if span <= 0:
        raise ValueError("the pattern has no transitions")
    return time, MEAN_LEVEL + excursion * SWING / span


def photocurrent(bits, step=1e-12, stop=None):
    """Photocurrent (time, amps) that reaches the photodiode for the bits, sampled every step until stop
    (the end of the last bit unless given)."""
    stop = np.asarray(bits).size * UI if stop is None else stop
    time, current = photocurrent_points(bits, stop)
    return channel_output(time, current, stop, step)


def channel_deck(source, plus, minus):
    """Deck lines of the optical channel from the photocurrent as written to the photodiode.

    The written current flows into node `source` and CHANNEL_OHMS. That voltage passes the photodiode
    pole and the Bessel-Thomson's two pole pairs, each an RC or RLC section behind a unity buffer, to
    CHANNEL_OUTPUT. A transconductance of 1 / CHANNEL_OHMS drives the current from plus to minus.
    """
    _, poles, _ = channel_zpk()
    sections = sorted(poles, key=lambda pole: pole.imag)[-3:]
    farads = 1e-12
    lines = ["* optical channel", f"Rchannel {source} 0 {CHANNEL_OHMS:g}"]
    node = source
    for index, pole in enumerate(sections, start=1):
        output = CHANNEL_OUTPUT if index == len(sections) else f"channel{index}"
        lines.append(f"Echannel{index} channel_drive{index} 0 {node} 0 1")
        if pole.imag == 0:
            ohms = -1 / (pole.real * farads)
            lines.append(f"Rchannel{index} channel_drive{index} {output} {ohms:.9e}")
        else:
            square = abs(pole) ** 2
            ohms = -2 * pole.real / (square * farads)
            henries = 1 / (square * farads)
            lines.append(f"Rchannel{index} channel_drive{index} channel_coil{index} {ohms:.9e}")
            lines.append(f"Lchannel{index} channel_coil{index} {output} {henries:.9e}")
        lines.append(f"Cchannel{index} {output} 0 {farads:g}")
        node = output
    lines.append(f"Gchannel {plus} {minus} {node} 0 {1 / CHANNEL_OHMS:g}")
    return "\n".join(lines)


def rail_overshoot(bits, step=1e-12):
    """Overshoot of the filtered steady-state pattern beyond each rail, as a fraction of the swing (low, high)."""
    _, response = steady_pattern(bits, step)
    return -response.min(), response.max() - 1.0


def aggressor(duration, amplitude, seed):
    """Two-level supply aggressor (time, volts) centred on zero, covering at least `duration`.

    Each dwell lasts between AGGRESSOR_SHORTEST and AGGRESSOR_LONGEST, drawn from the seed, and ends
    on an edge of AGGRESSOR_EDGE towards a level drawn afresh, so that a level can persist over several
    dwells. Every dwell's end is written, flat or not. Dwells and levels come from two streams of the
    seed, one number a dwell each, so a shorter run sees the start of a longer one's aggressor.
    """
    if amplitude < 0:
        raise ValueError("aggressor amplitude must not be negative")
    if not duration > 0:
        raise ValueError("aggressor duration must be positive")
    dwell_stream, level_stream = (np.random.default_rng(child) for child in np.random.SeedSequence(seed).spawn(2))

    # dwells until the last one ends beyond the duration
    count = int(np.ceil(duration / AGGRESSOR_SHORTEST)) + 1
    ends = np.cumsum(dwell_stream.uniform(AGGRESSOR_SHORTEST, AGGRESSOR_LONGEST, count))
    ends = ends[:int(np.searchsorted(ends, duration)) + 1]
    levels = (level_stream.random(ends.size + 1) < 0.5).astype(int)

    # Force the first two dwells apart, so that the written file spans the full amplitude.
    levels[0], levels[1] = 0, 1
    volts = (levels - 0.5) * amplitude
    times = [0.0]
    values = [volts[0]]
    for index, end in enumerate(ends):
        times += [end, end + AGGRESSOR_EDGE]
        values += [volts[index], volts[index + 1]]
    return np.array(times), np.array(values)


def aggressor_deck_lines(duration, seed, name="ah", per_line=6):
    """Continuation lines of a deck's PWL for the aggressor at unit amplitude, each level written as the
    parameter {name} or {-name} for half the amplitude and each time in picoseconds."""
    time, volts = aggressor(duration, 2.0, seed)
    words = [f"{moment * 1e12:.1f}p {{{'-' if level < 0 else ''}{name}}}" for moment, level in zip(time, volts)]
    return ["+ " + " ".join(words[start:start + per_line]) for start in range(0, len(words), per_line)]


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


def idle_photodiode(ac=0):
    """The photodiode at the pattern's mean photocurrent on its bond wires to padp and padn, as the
    front end sees it while its input is idle, with an AC magnitude where a bench sweeps from it."""
    return (f"Ipd pdp pdn dc {MEAN_LEVEL:.6g}{f' ac {ac:g}' if ac else ''}\n"
            "Cpd pdp pdn 240f\n"
            "Lbondp pdp bondp 0.2n\n"
            "Rbondp bondp padp 0.1\n"
            "Lbondn pdn bondn 0.2n\n"
            "Rbondn bondn padn 0.1")


# bias inputs of the front end and of the slicers and clock-load dummies on its output
FRONT_END_BIASES = ("ib_tia", "ib_ch1", "ib_ch2", "ib_ch3")
SLICER_BIASES = ("ib_s0", "ib_s1", "ib_s2", "ib_s3", "ib_se", "ib_d90", "ib_d180", "ib_d270")
# bias outputs into the clock path, which the front end's benches leave out
CLOCK_BIASES = ("ib_rxi", "ib_rxq", "ib_pii", "ib_piq")


def clock_bias_loads():
    """The bias block's clock-path outputs, each ending in the 2-fin diode of clk_rx and pi."""
    return "\n".join(f"N{name}_ref {name} {name} 0 0 nmos_slvt l=20n nfin=2" for name in CLOCK_BIASES)


def bias_sources(supply, names=FRONT_END_BIASES + SLICER_BIASES):
    """Ideal reference currents from `supply` into each named bias input, for block benches."""
    return "\n".join(f"Iib_{name[3:]} {supply} {name} {REFERENCE_CURRENT}" for name in names)
