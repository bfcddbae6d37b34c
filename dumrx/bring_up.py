"""Codes that the logic finds on the model"""

import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dumrx import codes, cosim
from dumrx.runner import cpu_seconds, progress

STEPS = codes.STEPS
CELLS = codes.CELLS
DATA_SLICERS = 4
CASES_MODULE = "dumrx.bring_up_cases"
SEED = 1

# code_mean averages the last 64 codes, so the run tracks for twice that before the codes are read
MEAN_WORDS = 64
TRACKING_WORDS = 128


@dataclass
class LogicCodes:
    """Codes that the logic holds after bring-up and tracking.

    code_mean is the logic's own mean of code_i over its last 64 words, and mean_check the circular mean
    of the recorded code_i over the same words. error_code is the error slicer's trim plus the level.
    """

    code_mean: int
    skew: int
    trims: tuple
    error_code: int
    error_trim: int
    cal_timeout: int
    mean_check: float
    code_i: np.ndarray
    code_q: np.ndarray
    words_to_tracking: int
    cpu_seconds: float = 0.0

    @property
    def code_q_mean(self):
        """Q interpolator code that the logic drives beside code_mean: a quarter period on, plus the skew."""
        return (self.code_mean + CELLS + self.skew) % STEPS

    @property
    def lane_trims(self):
        """The lane's five trim codes, d0 to d3 then the error slicer."""
        return [*self.trims, self.error_code]


def _code(name, value, limit):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < limit:
        raise cosim.CosimFailed(f"the bring-up read back {name} = {value!r}, not a code of 0 to {limit - 1}")
    return value


def read_codes(recorded):
    """LogicCodes from the bring-up case's recorded result; CosimFailed when it is missing or garbled."""
    if "bring_up" not in recorded:
        raise cosim.CosimFailed("the bring-up case left no result")
    result = recorded["bring_up"]
    figures = result.get("figures", {})
    if not result.get("passed") or not figures:
        raise cosim.CosimFailed(f"the bring-up did not reach tracking: {result.get('note', '')}")
    try:
        code_mean = _code("code_mean", figures["code_mean"], STEPS)
        skew = _code("skew", figures["skew"], STEPS)
        trims = figures["trims"]
        if not isinstance(trims, list) or len(trims) != DATA_SLICERS:
            raise cosim.CosimFailed(f"the bring-up read back {trims!r} as the four data trims")
        trims = tuple(_code(f"trim{slicer}", trim, 256) for slicer, trim in enumerate(trims))
        error_code = _code("error_code", figures["error_code"], 256)
        error_trim = _code("error_trim", figures["error_trim"], 256)
        cal_timeout = _code("cal_timeout", figures["cal_timeout"], 32)
        words_to_tracking = int(figures["words_to_tracking"])
        code_i = np.array(figures["code_i"], dtype=np.int64)
        code_q = np.array(figures["code_q"], dtype=np.int64)
    except (KeyError, TypeError, ValueError) as failure:
        raise cosim.CosimFailed(f"the bring-up's result cannot be read: {failure!r}") from failure
    if code_i.ndim != 1 or code_i.size < MEAN_WORDS or code_q.shape != code_i.shape:
        raise cosim.CosimFailed(f"the bring-up recorded {code_i.size} tracking words, {MEAN_WORDS} needed")
    if error_code < error_trim:
        raise cosim.CosimFailed(f"error code {error_code} lies below the error trim {error_trim}")

    # The logic rounds its mean along the path of single steps, so it lies within a step of the recorded one.
    try:
        mean_check = cosim.circular_mean(code_i[-MEAN_WORDS:])
    except ValueError as failure:
        raise cosim.CosimFailed(f"the recorded code_i cannot be averaged: {failure}") from failure
    if abs(cosim.code_distance(round(mean_check) % STEPS, code_mean)) > 1:
        raise cosim.CosimFailed(f"the logic's code_mean {code_mean} lies more than a step from the mean "
                                f"{mean_check:.2f} of its last {MEAN_WORDS} codes")
    return LogicCodes(code_mean, skew, trims, error_code, error_trim, cal_timeout, mean_check, code_i, code_q,
                      words_to_tracking)


def control_words(code_i, code_q, trims, high, low):
    """Lane control ports, the I and Q interpolators then five trims, as high and low node names."""
    words = []
    for code in (code_i, code_q):
        si, sq, weights = codes.pi_controls(code)
        words += [high if bit else low for bit in [si, sq] + weights]
    if len(trims) != DATA_SLICERS + 1:
        raise ValueError(f"the lane takes five trim codes, not {len(trims)}")
    for trim in trims:
        words += [high if bit else low for bit in codes.trim_bits(trim)]
    return " ".join(words)


def logic_codes(folder, parameters, supply=None, seed=SEED, tracking_words=TRACKING_WORDS):
    """Bring the logic up on a model in Icarus and return the codes that it holds after tracking.

    parameters is the ModelParameters to run on, and supply an optional die supply (time, volts) that
    the model repeats. The run takes the logic's reset settings and a fixed noise seed.
    """
    if tracking_words < MEAN_WORDS:
        raise ValueError(f"tracking for {tracking_words} words leaves no {MEAN_WORDS}-word mean")
    started = cpu_seconds(resource.RUSAGE_SELF) + cpu_seconds()
    folder = Path(folder)
    settings = {"seed": int(seed), "tracking_words": int(tracking_words), "supply": ""}
    if supply is not None:
        time, volts = (np.asarray(part, dtype=float) for part in supply)
        folder.mkdir(parents=True, exist_ok=True)
        np.savez(folder / "supply.npz", time=time, volts=volts)
        settings["supply"] = str((folder / "supply.npz").resolve())
    progress(f"bring-up: the logic in Icarus on the model, then {tracking_words} words of tracking")
    found = read_codes(cosim.simulate(folder, parameters, CASES_MODULE, settings=settings))
    found.cpu_seconds = cpu_seconds(resource.RUSAGE_SELF) + cpu_seconds() - started
    return found
