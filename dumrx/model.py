"""Bit-level lane model"""

import math
from dataclasses import MISSING, dataclass, fields

import numba
import numpy as np
from scipy import special

from dumrx import codes, stimulus

UI = stimulus.UI
PERIOD = stimulus.CLOCK_PERIOD
SWING = stimulus.SWING
STEPS = codes.STEPS
BITS_PER_WORD = 32
PERIODS_PER_WORD = BITS_PER_WORD // 4
TRIM_ZERO = 128
TRIM_CODES = 256
SLICERS = ("d0", "d1", "d2", "d3", "e")

# Assumed, since no bench gives it: ngspice's devices are silent in transient, so the random jitter
# of the bench clocks, clk_rx, pi and clk_buf is taken as 0.5 ps rms at every clock edge.
CLOCK_JITTER = 0.5e-12

NOISE_SEED = 1
EYE_ERROR_RATE = 1e-6
SENSITIVITY_ERROR_RATE = 1e-12


# highest photocurrent swing that the sensitivity search tries
SENSITIVITY_CEILING = 1e-2


class ModelParameterError(ValueError):
    pass


class EyeClosed(ValueError):
    """ISI or jitter hold the error rate above its target at every swing that the search tries."""


def q_factor(error_rate):
    """Gaussian margin in sigmas for a one-sided error rate, about 4.75 at 1e-6."""
    if not 0 < error_rate < 0.5:
        raise ValueError(f"error rate {error_rate} is not between 0 and 0.5")
    return float(-special.ndtri(error_rate))


def _number(name, value, low=None, high=None, low_open=False):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ModelParameterError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelParameterError(f"{name} is not finite: {value}")
    if low is not None and (value < low or (low_open and value == low)):
        raise ModelParameterError(f"{name} = {value:.6g} lies below its range")
    if high is not None and value >= high:
        raise ModelParameterError(f"{name} = {value:.6g} lies above its range")
    return value


def _numbers(name, value, shape=None):
    if value is None:
        raise ModelParameterError(f"{name} is missing")
    array = np.asarray(value)
    if array.dtype.kind not in "iuf":
        raise ModelParameterError(f"{name} is not numeric: {array.dtype}")
    array = array.astype(float)
    if shape is not None and array.shape != shape:
        raise ModelParameterError(f"{name} has shape {array.shape}, expected {shape}")
    if not np.all(np.isfinite(array)):
        raise ModelParameterError(f"{name} holds a non-finite value")
    return array


@dataclass
class ModelParameters:
    """Block results of one corner that the model runs on.

    | Field | Unit | Meaning |
    |---|---|---|
    | pulse_time, pulse | s, V | differential slicer input for one 100 uA bit from the bit's start, evenly spaced |
    | compression_limit | V | L of the front end L * tanh(x / L) on the linear sum |
    | supply_gain | V/V | die supply to differential slicer input |
    | clock_displacement | s/V | every sampling instant against the die supply's deviation from its mean at the edge |
    | clock_displacement_previous | s/V | the same against the deviation one clock period before the edge |
    | phase_i, phase_q | s | clk0 at d0 by I code, clk90 by Q code, modulo the period after the bench I clock |
    | aperture | s | each slicer's sampling instant after its clock edge, d0 to d3 then e |
    | offset | V | each slicer's own input offset |
    | trim_step | V/code | each slicer's threshold step from code 128 |
    | input_noise, transimpedance | A rms, ohm | input-referred noise and the gain that carries it to the slicer |
    | output_noise | V rms | noise at the slicer input, alone or equal to the product of the two above |
    | clock_jitter | s rms | random jitter of every clock edge |
    """

    pulse_time: np.ndarray
    pulse: np.ndarray
    compression_limit: float
    supply_gain: float
    clock_displacement: float
    clock_displacement_previous: float
    phase_i: np.ndarray
    phase_q: np.ndarray
    aperture: np.ndarray
    offset: np.ndarray
    trim_step: np.ndarray
    input_noise: float = None
    transimpedance: float = None
    output_noise: float = None
    clock_jitter: float = CLOCK_JITTER

    def __post_init__(self):
        # pulse response
        self.pulse_time = _numbers("pulse_time", self.pulse_time)
        self.pulse = _numbers("pulse", self.pulse)
        if self.pulse_time.ndim != 1 or self.pulse_time.size < 3 or self.pulse.shape != self.pulse_time.shape:
            raise ModelParameterError("pulse_time and pulse must be matching 1-D arrays of three or more points")
        step = np.diff(self.pulse_time)
        if abs(self.pulse_time[0]) > 1e-15 or np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
            raise ModelParameterError("pulse_time must rise evenly from 0 s")
        if not 0 < self.pulse.max() < 5.0:
            raise ModelParameterError(f"pulse peak {self.pulse.max():.4g} V is not a slicer-input level")
        self.compression_limit = _number("compression_limit", self.compression_limit, 0.0, 100.0, low_open=True)

        # supply coupling
        self.supply_gain = _number("supply_gain", self.supply_gain, -100.0, 100.0)
        self.clock_displacement = _number("clock_displacement", self.clock_displacement, -PERIOD, PERIOD)
        self.clock_displacement_previous = _number("clock_displacement_previous", self.clock_displacement_previous,
                                                   -PERIOD, PERIOD)

        # clock tables and slicers
        for name in ("phase_i", "phase_q"):
            table = _numbers(name, getattr(self, name), (STEPS,))
            if np.any(table < 0) or np.any(table >= PERIOD):
                raise ModelParameterError(f"{name} must lie in [0, {PERIOD * 1e12:.0f} ps)")
            setattr(self, name, table)
        self.aperture = _numbers("aperture", self.aperture, (len(SLICERS),))
        if np.any(np.abs(self.aperture) >= PERIOD):
            raise ModelParameterError("aperture must lie within one clock period of the clock edge")
        self.offset = _numbers("offset", self.offset, (len(SLICERS),))
        if np.any(np.abs(self.offset) >= 1.0):
            raise ModelParameterError("offset must lie within 1 V")
        self.trim_step = _numbers("trim_step", self.trim_step, (len(SLICERS),))
        if np.any(self.trim_step == 0) or np.any(np.abs(self.trim_step) >= 0.1):
            raise ModelParameterError("trim_step must be nonzero and below 0.1 V a code")

        # noise, in either form
        given = [name for name in ("input_noise", "transimpedance", "output_noise") if getattr(self, name) is not None]
        if given not in (["input_noise", "transimpedance"], ["output_noise"],
                         ["input_noise", "transimpedance", "output_noise"]):
            raise ModelParameterError(f"noise needs input_noise with transimpedance, or output_noise; given {given}")
        if self.input_noise is not None:
            self.input_noise = _number("input_noise", self.input_noise, 0.0, 1e-3)
            self.transimpedance = _number("transimpedance", self.transimpedance, 0.0, 1e9, low_open=True)
        if self.output_noise is not None:
            self.output_noise = _number("output_noise", self.output_noise, 0.0, 1.0)
        if len(given) == 3 and not math.isclose(self.input_noise * self.transimpedance, self.output_noise,
                                                rel_tol=0.01, abs_tol=1e-9):
            raise ModelParameterError("input_noise times transimpedance disagrees with output_noise")
        self.clock_jitter = _number("clock_jitter", self.clock_jitter, 0.0, UI)

    @classmethod
    def from_mapping(cls, values):
        """Parameters from a mapping of field names, rejecting a missing or unknown name."""
        names = {item.name for item in fields(cls)}
        required = {item.name for item in fields(cls) if item.default is MISSING}
        unknown = sorted(set(values) - names)
        missing = sorted(required - set(values))
        if unknown or missing:
            raise ModelParameterError(f"model parameters: missing {missing}, unknown {unknown}")
        return cls(**values)

    @property
    def step(self):
        return float(self.pulse_time[1] - self.pulse_time[0])

    @property
    def span(self):
        return float(self.pulse_time[-1])

    @property
    def peak_time(self):
        """Middle of the first run of samples at the pulse's maximum, so that a flat top counts at its centre."""
        top = self.pulse >= self.pulse.max() * (1 - 1e-9)
        first = int(np.argmax(top))
        last = first + int(np.argmin(top[first:])) - 1 if not top[first:].all() else top.size - 1
        return float((self.pulse_time[first] + self.pulse_time[last]) / 2)

    @property
    def noise_sigma(self):
        """Noise at the slicer input (V rms)."""
        if self.output_noise is not None:
            return self.output_noise
        return self.input_noise * self.transimpedance


@numba.njit(cache=False)
def _linear_at(moment, bit_times, symbols, pulse, step):
    """Sum of the pulse responses of every bit that reaches the moment. bit_times must rise."""
    bit = np.searchsorted(bit_times, moment - (pulse.size - 1) * step)
    total = 0.0
    while bit < bit_times.size and bit_times[bit] <= moment:
        position = (moment - bit_times[bit]) / step
        cell = min(int(position), pulse.size - 2)
        fraction = position - cell
        total += symbols[bit] * (pulse[cell] + fraction * (pulse[cell + 1] - pulse[cell]))
        bit += 1
    return total


@numba.njit(cache=False)
def linear_sum(times, bit_times, symbols, pulse, step):
    """Linear slicer input at each time: every bit's symbol times its pulse response."""
    result = np.empty(times.size)
    for index in range(times.size):
        result[index] = _linear_at(times[index], bit_times, symbols, pulse, step)
    return result


@numba.njit(cache=False)
def _supply_at(moment, supply_time, supply_deviation):
    """Die supply deviation at a moment, the waveform repeating from its start."""
    if supply_time.size < 2:
        return 0.0
    position = moment % supply_time[-1]
    right = min(max(np.searchsorted(supply_time, position, side="right"), 1), supply_time.size - 1)
    left = right - 1
    fraction = (position - supply_time[left]) / (supply_time[right] - supply_time[left])
    return supply_deviation[left] + fraction * (supply_deviation[right] - supply_deviation[left])


@numba.njit(cache=False)
def _clock_move(nominal, supply_time, supply_deviation, now, previous):
    """Displacement of a clock edge from the die supply at the edge and one clock period before it."""
    return (now * _supply_at(nominal, supply_time, supply_deviation)
            + previous * _supply_at(nominal - PERIOD, supply_time, supply_deviation))


def clock_supply_taps(moments, time, deviation):
    """The die supply's deviation (time, deviation) at each moment and a clock period before it, as the
    model's clock edges read it. Both must lie within the waveform."""
    time = np.asarray(time, dtype=float)
    deviation = np.asarray(deviation, dtype=float)
    moments = np.asarray(moments, dtype=float)
    if time.ndim != 1 or time.shape != deviation.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("the die supply needs rising times and matching values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(deviation)) and np.all(np.isfinite(moments))):
        raise ValueError("the die supply or a moment is not finite")
    if moments.ndim != 1 or not np.all((moments - PERIOD >= time[0]) & (moments < time[-1])):
        raise ValueError("a moment or the one a clock period before it lies outside the die supply waveform")
    start = time - time[0]
    return np.array([[_supply_at(moment - time[0], start, deviation),
                      _supply_at(moment - time[0] - PERIOD, start, deviation)] for moment in moments]).reshape(-1, 2)


def clock_moves(now, previous, moments, time, deviation):
    """The model's displacement of clock edges at the moments, with gains now and previous (s/V)."""
    gains = np.array([_number("now", now, -PERIOD, PERIOD), _number("previous", previous, -PERIOD, PERIOD)])
    return clock_supply_taps(moments, time, deviation) @ gains


@numba.njit(cache=False)
def _slice_periods(first, phase, quadrature, trims, level, draws, bit_times, symbols, bit_first, peak_time, ui,
                   pulse, step, limit, supply_time, supply_deviation, supply_gain, clock_displacement,
                   clock_displacement_previous, jitter, sigma, aperture, offset, trim_step, data, error, times, values,
                   error_values, cursor, phase_error):
    """Sample and decide every clock period of a run of words.

    phase (clk0, unwrapped), quadrature (clk90 after clk0), trims and level hold one entry a word.
    draws holds four edge jitters and four noise samples a period, in standard units.
    """
    for period in range(draws.shape[0]):
        word = period // PERIODS_PER_WORD
        start = (first + period) * PERIOD + phase[word]
        for slicer in range(4):
            # clock edge, moved by the die supply and jitter
            nominal = start + (slicer // 2) * (PERIOD / 2) + (slicer % 2) * quadrature[word]
            edge = nominal + _clock_move(nominal, supply_time, supply_deviation, clock_displacement,
                                         clock_displacement_previous)
            edge += jitter * draws[period, slicer]

            # slicer input: compressed front end, supply ripple and noise
            moment = edge + aperture[slicer]
            linear = _linear_at(moment, bit_times, symbols, pulse, step)
            noise = sigma * draws[period, 4 + slicer]
            value = limit * np.tanh(linear / limit) + supply_gain * _supply_at(moment, supply_time, supply_deviation)
            value += noise
            index = 4 * period + slicer
            times[index] = moment
            values[index] = value
            data[index] = value + offset[slicer] > trim_step[slicer] * (trims[word, slicer] - TRIM_ZERO)

            # sent bit whose pulse peak lies nearest
            after = np.searchsorted(bit_times, moment - peak_time)
            after = min(max(after, 1), bit_times.size - 1)
            if moment - peak_time - bit_times[after - 1] < bit_times[after] - (moment - peak_time):
                after -= 1
            phase_error[index] = moment - peak_time - bit_times[after]
            cursor[index] = bit_first + after
            if cursor[index] == 0 and phase_error[index] < -ui / 2:
                cursor[index] = -1

            # error slicer on the same clk0 edge, sharing the node's noise sample
            if slicer == 0:
                moment = edge + aperture[4]
                linear = _linear_at(moment, bit_times, symbols, pulse, step)
                value = limit * np.tanh(linear / limit) + supply_gain * _supply_at(moment, supply_time,
                                                                                   supply_deviation)
                value += noise
                error_values[period] = value
                error[period] = value + offset[4] > trim_step[4] * (level[word] - TRIM_ZERO)


def front_end(parameters, linear):
    """Compression of the front end on the linear sum."""
    limit = parameters.compression_limit
    return limit * np.tanh(linear / limit)


def _check_bits(bits, name="bits"):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2 or bits.dtype.kind not in "iub":
        raise ValueError(f"{name} must be a 1-D array of 0 and 1")
    bits = bits.astype(np.int8)
    if not np.all((bits == 0) | (bits == 1)) or bits.min() == bits.max():
        raise ValueError(f"{name} must hold both ones and zeros, and nothing else")
    return bits


def waveform(parameters, bits, time, mean=None, swing=SWING):
    """Noiseless slicer input for bits that start at 0 s, one a unit interval, on a time grid.

    Each bit adds its pulse response times (bit - mean), mean being the bits' own mean unless given,
    and the front end compresses the sum. The die supply is taken as quiet.
    """
    bits = _check_bits(bits)
    time = np.asarray(time, dtype=float)
    if not np.all(np.isfinite(time)):
        raise ValueError("time holds a non-finite value")
    mean = bits.mean() if mean is None else float(mean)
    symbols = (bits - mean) * (swing / SWING)
    linear = linear_sum(time.ravel(), np.arange(bits.size) * UI, symbols, parameters.pulse, parameters.step)
    return front_end(parameters, linear).reshape(time.shape)


def _steady_samples(parameters, pattern, phases, swing=SWING, compress=True):
    """Slicer input at k * UI + phase for each bit k of one period of a repeating pattern, in steady state.

    Returns an array of (pattern bits, phases).
    """
    size = pattern.size
    history = int(math.ceil((parameters.span + max(0.0, -phases.min())) / (size * UI))) + 1
    future = int(math.ceil(max(0.0, phases.max()) / (size * UI))) + 1
    bits = np.tile(pattern, history + 1 + future)
    judged = history * size + np.arange(size)
    times = judged[:, None] * UI + phases[None, :]
    symbols = (bits - pattern.mean()) * (swing / SWING)
    linear = linear_sum(times.ravel(), np.arange(bits.size) * UI, symbols, parameters.pulse, parameters.step)
    values = front_end(parameters, linear) if compress else linear
    return values.reshape(times.shape)


def _longest_run(flags):
    longest = run = 0
    for flag in flags:
        run = run + 1 if flag else 0
        longest = max(longest, run)
    return longest


def noise_eye_width_ui(parameters, pattern=None, error_rate=EYE_ERROR_RATE, resolution=0.25e-12):
    """Eye width (UI) at the slicer input with the model's noise, for a repeating pattern (PRBS7 by default).

    A sampling phase is open when every bit of the pattern lies at least q_factor(error_rate) noise
    sigmas on its own side of 0 V. Phases are scanned one unit interval either side of the pulse peak.
    """
    pattern = _check_bits(stimulus.prbs7(127) if pattern is None else pattern, "pattern")
    if not 0 < resolution <= UI / 16:
        raise ValueError("resolution must be positive and at most 1/16 UI")
    phases = parameters.peak_time + np.arange(-UI, UI + resolution / 2, resolution)
    values = _steady_samples(parameters, pattern, phases)
    signed = values * np.where(pattern == 1, 1.0, -1.0)[:, None]
    margin = q_factor(error_rate) * parameters.noise_sigma
    worst = signed.min(axis=0)
    return _longest_run(worst >= margin) * resolution / UI


def noise_eye_open(parameters, offsets, threshold=0.0, pattern=None, error_rate=EYE_ERROR_RATE):
    """Whether the noise eye of noise_eye_width_ui is open at each sampling phase (s after the pulse peak),
    for a slicer whose threshold lies at the given slicer-input voltage."""
    pattern = _check_bits(stimulus.prbs7(127) if pattern is None else pattern, "pattern")
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size == 0 or not np.all(np.isfinite(offsets)):
        raise ValueError("the phases must be a 1-D array of finite times")
    threshold = _number("threshold", threshold, -1.0, 1.0)
    values = _steady_samples(parameters, pattern, parameters.peak_time + offsets) - threshold
    signed = values * np.where(pattern == 1, 1.0, -1.0)[:, None]
    return signed.min(axis=0) >= q_factor(error_rate) * parameters.noise_sigma


def bathtub(parameters, offsets, pattern=None, jitter=None):
    """Estimated error rate at each sampling phase (s after the pulse peak), at the lane's 100 uApp.

    Each bit of the repeating pattern (PRBS7 by default) sees the compressed front end's output, Gaussian
    noise of the model's sigma and Gaussian jitter on its instant, and the rate is the mean over the bits.
    The offsets must be evenly spaced when there is jitter.
    """
    pattern = _check_bits(stimulus.prbs7(127) if pattern is None else pattern, "pattern")
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or not np.all(np.isfinite(offsets)) or np.any(np.diff(offsets) <= 0):
        raise ValueError("the phases must rise along a 1-D grid of finite times")
    jitter = parameters.clock_jitter if jitter is None else _number("jitter", jitter, 0.0, UI)
    sigma = parameters.noise_sigma
    if sigma <= 0:
        raise ValueError("the bathtub needs a nonzero noise")

    # widen the grid by the jitter kernel's reach
    resolution = float(offsets[1] - offsets[0])
    reach = int(math.ceil(8 * jitter / resolution)) if jitter > 0 else 0
    if reach and not np.allclose(np.diff(offsets), resolution, rtol=1e-6, atol=1e-18):
        raise ValueError("jitter needs evenly spaced phases")
    wide = offsets[0] + np.arange(-reach, offsets.size + reach) * resolution
    values = _steady_samples(parameters, pattern, parameters.peak_time + wide)
    signed = values * np.where(pattern == 1, 1.0, -1.0)[:, None]
    rate = special.ndtr(-signed / sigma).mean(axis=0)
    if reach:
        kernel = np.exp(-0.5 * (np.arange(-reach, reach + 1) * resolution / jitter) ** 2)
        rate = np.convolve(rate, kernel / kernel.sum(), mode="valid")
    return rate


@dataclass
class Sensitivity:
    """Estimated sensitivity with what it assumed: noise at the slicer input (V rms) and at the input
    (A rms, when given), jitter (s rms), and the best phase (s after the bit's start)."""

    uapp: float
    error_rate: float
    output_noise: float
    input_noise: float
    jitter: float
    phase: float


def sensitivity_uapp(parameters, pattern=None, error_rate=SENSITIVITY_ERROR_RATE, jitter=None,
                     resolution=0.1e-12):
    """Photocurrent swing (uApp) at which the model estimates the error rate at its best sampling phase.

    The front end is taken as linear at that swing. Each bit of the repeating pattern (PRBS7 by
    default) sees Gaussian noise at the slicer input and Gaussian jitter on its sampling instant,
    and the error rate at a phase is the mean over the bits. Returns the figure with the noise and
    jitter assumed.
    """
    pattern = _check_bits(stimulus.prbs7(127) if pattern is None else pattern, "pattern")
    jitter = parameters.clock_jitter if jitter is None else _number("jitter", jitter, 0.0, UI)
    sigma = parameters.noise_sigma
    if sigma <= 0:
        raise ValueError("the sensitivity needs a nonzero noise")
    if not 0 < error_rate < 0.5:
        raise ValueError(f"error rate {error_rate} is not between 0 and 0.5")

    # signed linear margins at 100 uApp, with room for the jitter kernel
    reach = int(math.ceil(8 * jitter / resolution))
    centre = np.arange(-UI, UI + resolution / 2, resolution)
    phases = parameters.peak_time + np.arange(centre[0] - reach * resolution, centre[-1] + (reach + 0.5) * resolution,
                                              resolution)
    values = _steady_samples(parameters, pattern, phases, compress=False)
    signed = values * np.where(pattern == 1, 1.0, -1.0)[:, None]
    if reach:
        offsets = np.arange(-reach, reach + 1) * resolution
        kernel = np.exp(-0.5 * (offsets / jitter) ** 2)
        kernel /= kernel.sum()

    # error rate over phases at one swing
    def rate(swing):
        per_phase = special.ndtr(-signed * (swing / SWING) / sigma).mean(axis=0)
        if reach:
            per_phase = np.convolve(per_phase, kernel, mode="valid")
        return per_phase

    # bisect the swing on a log scale
    low, high = 1e-8, SENSITIVITY_CEILING
    if rate(high).min() > error_rate:
        raise EyeClosed(f"no swing up to {high * 1e6:.0f} uApp reaches {error_rate:g}; jitter or ISI limits it")
    if rate(low).min() < error_rate:
        raise ValueError("the error rate is reached below 0.01 uApp; the noise is not plausible")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if rate(middle).min() > error_rate:
            low = middle
        else:
            high = middle
    best = int(np.argmin(rate(high)))
    return Sensitivity(high * 1e6, error_rate, sigma, parameters.input_noise, jitter,
                       float(parameters.peak_time + centre[best]))


def _wrap(interval):
    return (interval + PERIOD / 2) % PERIOD - PERIOD / 2


@dataclass
class Decisions:
    """Slicer decisions of a run of words, with what each data sample saw.

    data holds d0, d1, d2, d3 of each clock period in turn (32 a word), error one bit-0 sample a
    period (8 a word). cursor is the index of the sent bit whose pulse peak lies nearest each data
    sample (-1 before the first bit), sent its value, and phase_error the sampling instant minus
    that peak.
    """

    data: np.ndarray
    error: np.ndarray
    times: np.ndarray
    values: np.ndarray
    error_values: np.ndarray
    cursor: np.ndarray
    sent: np.ndarray
    phase_error: np.ndarray

    def bit_errors(self):
        judged = self.cursor >= 0
        return int(np.count_nonzero(self.data[judged] != self.sent[judged]))


class LaneModel:
    """The lane at one corner, advanced word by word.

    The sent bits repeat a pattern (PRBS7 by default) from 0 s, one a unit interval of the sender.
    They may carry a frequency offset (ppm, positive when the sender is fast) and sinusoidal jitter
    (sj_uipp, sj_frequency). Before the first bit the input sits at the pattern's mean, as in the
    lane bench. The die supply is a waveform (time, volts) that repeats from its start, or quiet. An
    edge in the first clock period reads the supply one period before it from the waveform's end.
    """

    def __init__(self, parameters, pattern=None, seed=NOISE_SEED, supply=None, sj_uipp=0.0, sj_frequency=0.0,
                 ppm=0.0, swing=SWING):
        if not isinstance(parameters, ModelParameters):
            raise TypeError("the model needs ModelParameters")
        self.parameters = parameters
        self.pattern = _check_bits(stimulus.prbs7(127) if pattern is None else pattern, "pattern")
        self.sj_amplitude = _number("sj_uipp", sj_uipp, 0.0, 1e4) * UI / 2
        self.sj_frequency = _number("sj_frequency", sj_frequency, 0.0, stimulus.BAUD / 2)
        self.sender_ui = UI / (1 + _number("ppm", ppm, -1e4, 1e4) * 1e-6)
        self.scale = _number("swing", swing, 0.0, 1e-2, low_open=True) / SWING
        if 2 * np.pi * self.sj_frequency * self.sj_amplitude >= 1:
            raise ValueError("the sinusoidal jitter is so steep that the sent bits would change order")
        self.generator = np.random.default_rng(seed)

        # die supply, as deviation from its own mean
        self.supply_time = np.zeros(0)
        self.supply_deviation = np.zeros(0)
        if supply is not None:
            time, volts = (np.asarray(part, dtype=float) for part in supply)
            if time.ndim != 1 or time.shape != volts.shape or time.size < 2 or np.any(np.diff(time) <= 0):
                raise ValueError("the die supply needs rising times and matching volts")
            if not np.all(np.isfinite(volts)) or not np.all(np.isfinite(time)):
                raise ValueError("the die supply holds a non-finite value")
            self.supply_time = time - time[0]
            mean = np.trapezoid(volts, time) / (time[-1] - time[0])
            self.supply_deviation = volts - mean

        # clock and bit history
        self.idle = False
        self.period = 0
        self.phase = None
        self.code_i = None
        self.next_bit = 0
        self.bit_first = 0
        self.bit_times = np.empty(0)
        self.bit_values = np.empty(0, dtype=np.int8)
        self.bit_symbols = np.empty(0)

    def _send_until(self, moment):
        """Extend the sent bits until one starts after the moment."""
        while self.bit_times.size == 0 or self.bit_times[-1] <= moment:
            count = max(64, int((moment - self.next_bit * self.sender_ui) / self.sender_ui) + 2)
            index = self.next_bit + np.arange(count)
            ideal = index * self.sender_ui
            times = ideal + self.sj_amplitude * np.sin(2 * np.pi * self.sj_frequency * ideal)
            self.bit_times = np.concatenate([self.bit_times, times])
            values = self.pattern[index % self.pattern.size]
            self.bit_values = np.concatenate([self.bit_values, values])
            scale = 0.0 if self.idle else self.scale
            self.bit_symbols = np.concatenate([self.bit_symbols, (values - self.pattern.mean()) * scale])
            self.next_bit += count

    def _forget_before(self, moment):
        keep = int(np.searchsorted(self.bit_times, moment))
        self.bit_times = self.bit_times[keep:]
        self.bit_values = self.bit_values[keep:]
        self.bit_symbols = self.bit_symbols[keep:]
        self.bit_first += keep

    def advance(self, words, code_i, code_q, trims, level, idle=False):
        """Run a number of words and return the Decisions.

        code_i and code_q (0 to 63) and level (the error slicer's code, 0 to 255) are one value or
        one a word. trims holds the four data slicers' codes (0 to 255), once or once a word. With
        idle the input carries no modulation from the first sample of these words on: bits that reach
        it send the pattern's mean, and modulation returns with the first bit sent after a run
        without idle.
        """
        parameters = self.parameters
        if isinstance(words, (bool, np.bool_)) or int(words) != words or words < 1:
            raise ValueError(f"words must be a positive whole number, not {words!r}")
        words = int(words)
        code_i = _per_word("code_i", code_i, words, STEPS)
        code_q = _per_word("code_q", code_q, words, STEPS)
        level = _per_word("level", level, words, TRIM_CODES)
        trims = _per_word("trims", trims, words, TRIM_CODES, (4,))

        # clk0 phase, unwrapped so that its edges move continuously when the code crosses the table's wrap
        table = parameters.phase_i[code_i]
        if self.phase is None:
            self.phase, self.code_i = float(table[0]), int(code_i[0])
        previous = np.concatenate([[parameters.phase_i[self.code_i]], table[:-1]])
        phase = self.phase + np.cumsum(_wrap(table - previous))
        quadrature = (parameters.phase_q[code_q] - table) % PERIOD

        # draw four edge jitters and four noise samples a period, so that any split into chunks gives the same run
        periods = words * PERIODS_PER_WORD
        draws = self.generator.standard_normal((periods, 8))

        # send every bit that the last sample can reach, with a margin for jitter and the supply
        self._send_until((self.period + periods + 1) * PERIOD + phase.max() + np.abs(parameters.aperture).max()
                         + (abs(parameters.clock_displacement) + abs(parameters.clock_displacement_previous))
                         * np.abs(self.supply_deviation).max(initial=0.0)
                         + 10 * parameters.clock_jitter)

        # silence the bits from the first sample on
        self.idle = bool(idle)
        if self.idle:
            quiet_from = self.period * PERIOD + phase[0] - parameters.peak_time
            self.bit_symbols[self.bit_times >= quiet_from] = 0.0

        # sample and decide
        data, error = np.empty(4 * periods, np.int8), np.empty(periods, np.int8)
        times, values, error_values = np.empty(4 * periods), np.empty(4 * periods), np.empty(periods)
        cursor, phase_error = np.empty(4 * periods, np.int64), np.empty(4 * periods)
        _slice_periods(self.period, phase, quadrature, trims, level, draws, self.bit_times, self.bit_symbols,
                       self.bit_first, parameters.peak_time, self.sender_ui, parameters.pulse, parameters.step,
                       parameters.compression_limit, self.supply_time, self.supply_deviation, parameters.supply_gain,
                       parameters.clock_displacement, parameters.clock_displacement_previous,
                       parameters.clock_jitter, parameters.noise_sigma,
                       parameters.aperture, parameters.offset, parameters.trim_step, data, error, times, values,
                       error_values, cursor, phase_error)
        sent = np.where(cursor >= 0, self.bit_values[np.maximum(cursor - self.bit_first, 0)], -1).astype(np.int8)
        decisions = Decisions(data, error, times, values, error_values, cursor, sent, phase_error)

        # keep the bits that the next words can still reach
        self.period += periods
        self.phase = float(phase[-1])
        self.code_i = int(code_i[-1])
        self._forget_before(self.period * PERIOD + self.phase - 2 * PERIOD - parameters.span)
        return decisions


def _per_word(name, value, words, limit, shape=()):
    """A control code given once or once a word, as an array of one row a word."""
    if isinstance(value, (int, np.integer)) and not isinstance(value, (bool, np.bool_)) and not shape:
        if not 0 <= value < limit:
            raise ValueError(f"{name} {value} does not lie in 0..{limit - 1}")
        return np.full(words, value, dtype=np.int64)
    array = np.asarray(value)
    if array.dtype.kind not in "iu":
        raise ValueError(f"{name} must be whole codes, not {array.dtype}")
    if array.shape == shape:
        array = np.broadcast_to(array, (words,) + shape)
    elif array.shape != (words,) + shape:
        raise ValueError(f"{name} has shape {array.shape}, expected {shape} or {(words,) + shape}")
    if array.min() < 0 or array.max() >= limit:
        raise ValueError(f"{name} must lie in 0..{limit - 1}")
    return np.ascontiguousarray(array, dtype=np.int64)
