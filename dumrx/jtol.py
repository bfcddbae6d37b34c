"""Jitter tolerance on the model"""

import argparse
import pickle
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dumrx import cosim, model
from dumrx.runner import cpu_seconds, progress, report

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


# jitter case of row 7
SJ_UIPP = 0.3
SJ_FREQUENCY = 20e6
PPM = 200
JUDGED_WORDS = 31250
DITHER_WORDS = 1024
CASE_SEED = 7
CASES_MODULE = "dumrx.jtol_cases"


def case_settings(folder, supply, **changes):
    """Settings of the jitter and dither cases, with the die supply written beside them."""
    settings = {"sj_uipp": SJ_UIPP, "sj_frequency": SJ_FREQUENCY, "ppm": PPM, "words": JUDGED_WORDS,
                "dither_words": DITHER_WORDS, "seed": CASE_SEED, "supply": ""}
    if supply is not None:
        time, volts = (np.asarray(part, dtype=float) for part in supply)
        path = Path(folder) / "supply.npz"
        path.parent.mkdir(parents=True, exist_ok=True)
        np.savez(path, time=time, volts=volts)
        settings["supply"] = str(path.resolve())
    unknown = set(changes) - set(settings) - {"kp_shift", "ki_shift"}
    if unknown:
        raise ValueError(f"unknown case settings {sorted(unknown)}")
    settings.update(changes)
    return settings


@dataclass
class CaseResult:
    """Figures of one jitter case: counts, peak phase error and margins in UI, and the loop's gain shifts
    (kp_shift, ki_shift) as read back from the logic."""

    errors: int
    model_errors: int
    bits: int
    lock_word: int
    peak_phase_error_ui: float
    margins_ui: np.ndarray
    gains: tuple

    @property
    def margin_ui(self):
        return float(self.margins_ui.min())


def case_result(parameters, recorded):
    """The jitter case's figures from its recorded result, the margins worked out here."""
    figures = recorded.get("figures", {})
    try:
        earliest, latest = np.array(figures["earliest"], dtype=float), np.array(figures["latest"], dtype=float)
        trims = np.array(figures["trims"], dtype=np.int64)
        errors, model_errors, bits = int(figures["errors"]), int(figures["model_errors"]), int(figures["bits"])
        lock_word = int(figures["lock_word"])
        gains = int(figures["kp_shift"]), int(figures["ki_shift"])
    except (KeyError, TypeError, ValueError) as failure:
        raise cosim.CosimFailed(f"the jitter case did not run to its end ({recorded.get('note', '')}), "
                                f"{failure} missing") from failure
    if earliest.shape != (DATA_SLICERS,) or latest.shape != (DATA_SLICERS,) or bits <= 0:
        raise cosim.CosimFailed("the jitter case recorded no phase errors")
    extremes = np.stack([earliest, latest]).ravel()
    margins = slicer_margins(parameters, extremes, trims) / UI
    return CaseResult(errors, model_errors, bits, lock_word, peak_phase_error(extremes) / UI, margins, gains)


def run_cases(folder, parameters, supply, testcase=None, **changes):
    """Run the jitter and dither cases (or one of them) in the logic's loop; the recorded results."""
    settings = case_settings(folder, supply, **changes)
    return cosim.simulate(folder, parameters, CASES_MODULE, settings=settings, testcase=testcase)


def jitter_case(corner, parameters, supply):
    """Row 7's jitter case and the dither without jitter at the corner, with the figures printed."""
    started = cpu_seconds(resource.RUSAGE_SELF) + cpu_seconds()
    progress(f"jtol: {SJ_UIPP} UIpp at {SJ_FREQUENCY / 1e6:.0f} MHz and {PPM} ppm, {JUDGED_WORDS} words after lock")
    recorded = run_cases(corner.folder / "jtol", parameters, supply)
    for name in ("jitter", "dither"):
        if name not in recorded:
            raise cosim.CosimFailed(f"the {name} case left no result")
    result = case_result(parameters, recorded["jitter"])
    dither = recorded["dither"]
    if "code_pp_steps" not in dither["figures"]:
        raise cosim.CosimFailed(f"the dither case did not run to its end: {dither['note']}")

    report("jtol_prbs_locked", recorded["jitter"]["figures"]["prbs_locked"])
    report("jtol_errors", result.errors)
    report("jtol_model_errors", result.model_errors)
    report("jtol_bits", result.bits)
    report("jtol_lock_word", result.lock_word)
    report("jtol_kp_shift", result.gains[0])
    report("jtol_ki_shift", result.gains[1])
    report("jtol_peak_phase_error_ui", result.peak_phase_error_ui)
    for slicer, margin in enumerate(result.margins_ui):
        report(f"jtol_margin_d{slicer}_ui", margin)
    report("jtol_margin_ui", result.margin_ui)
    report("dither_steps_pp", dither["figures"]["code_pp_steps"])
    report("jtol_cpu_min", (cpu_seconds(resource.RUSAGE_SELF) + cpu_seconds() - started) / 60)
    return result


# sweep on the model at one corner
SWEEP_FREQUENCIES = (1e6, 4e6, 10e6, 20e6, 40e6)
SWEEP_AMPLITUDES = (0.15, 0.3, 0.6)
SWEEP_GAINS = ((1, None), (2, None), (3, None), (None, 1), (None, 3), (None, 4), (None, 5), (None, 6))
SWEEP_WORDS = 6250


@dataclass
class SweepPoint:
    """SJ frequency (Hz) and amplitude (UIpp), and the loop's gain shifts, None for the logic's reset value."""

    sj_frequency: float
    sj_uipp: float
    kp_shift: int = None
    ki_shift: int = None

    def changes(self):
        changes = {"sj_frequency": self.sj_frequency, "sj_uipp": self.sj_uipp}
        for name in ("kp_shift", "ki_shift"):
            if getattr(self, name) is not None:
                changes[name] = getattr(self, name)
        return changes


def sweep_points():
    """SJ frequency against amplitude at the loop's own gains, then each gain shift at row 7's jitter."""
    points = [SweepPoint(frequency, amplitude) for frequency in SWEEP_FREQUENCIES for amplitude in SWEEP_AMPLITUDES]
    return points + [SweepPoint(SJ_FREQUENCY, SJ_UIPP, kp, ki) for kp, ki in SWEEP_GAINS]


def sweep_row(point, result=None, failure=""):
    """One line of the sweep's table, a case that did not run included."""
    if result is None:
        gains = " | ".join("reset" if shift is None else str(shift) for shift in (point.kp_shift, point.ki_shift))
        return f"| {point.sj_frequency / 1e6:g} | {point.sj_uipp:g} | {gains} | | | | | | did not run: {failure} |"
    gains = " | ".join(str(shift) for shift in result.gains)
    head = f"| {point.sj_frequency / 1e6:g} | {point.sj_uipp:g} | {gains} |"
    return (f"{head} {result.errors} | {result.model_errors} | {result.bits} | {result.peak_phase_error_ui:.3f} | "
            f"{result.margin_ui:.3f} | |")


def find_run_files(run):
    """Parameters and die supply that a model bench run left in its jitter case folder."""
    found = sorted(Path(run).glob(f"**/jtol/{cosim.PARAMETERS_NAME}"))
    if len(found) != 1:
        raise FileNotFoundError(f"{run} holds {len(found)} jitter case folders, one expected")
    folder = found[0].parent
    try:
        with open(found[0], "rb") as handle:
            parameters = pickle.load(handle)
    except (pickle.UnpicklingError, EOFError) as failure:
        raise ValueError(f"{found[0]} cannot be read: {failure}") from failure
    if not isinstance(parameters, model.ModelParameters):
        raise ValueError(f"{found[0]} holds no model parameters")
    supply = None
    if (folder / "supply.npz").exists():
        with np.load(folder / "supply.npz") as stored:
            supply = stored["time"], stored["volts"]
    return folder, parameters, supply


def sweep(run, out, document, words=SWEEP_WORDS, command=""):
    """Run every sweep point on a model bench run's parameters and write the table to the document."""
    folder, parameters, supply = find_run_files(run)
    rows = []
    for index, point in enumerate(sweep_points()):
        progress(f"jtol sweep: point {index}, {point}")
        try:
            recorded = run_cases(Path(out) / f"point{index}", parameters, supply, testcase="jitter", words=words,
                                 **point.changes())
            rows.append(sweep_row(point, case_result(parameters, recorded["jitter"])))
        except (cosim.CosimFailed, KeyError) as failure:
            rows.append(sweep_row(point, failure=str(failure).replace("|", "/")[:120]))
        progress(f"jtol sweep: {rows[-1]}")
    heading = ("| SJ (MHz) | SJ (UIpp) | kp_shift | ki_shift | PRBS errors | Model errors | Bits | "
               "Peak phase error (UI) | Margin (UI) | Note |")
    lines = [
        "# Jitter tolerance sweep on the model",
        "",
        f"This file is generated by `make jtol-sweep` ({command}) from the parameters and die supply of the "
        f"model bench run in `{folder}`, and each run rewrites it. Every point runs the logic's bring-up with the "
        f"model in its loop, then {words} words ({words * model.BITS_PER_WORD} bits) after the PRBS checker has "
        f"locked, with {PPM} ppm, the model's noise and clock jitter and the die supply. The proportional path "
        "adds 1/16 of a code step a vote divided by 2 to the power kp_shift, and the integral path 1/1024 of a "
        "step a word per vote divided by 2 to the power ki_shift, both as read back from the logic. The margin "
        "is the smallest over the four data slicers, so a negative figure lies outside the 1e-6 noise eye.",
        "",
        heading,
        "|" + "---|" * heading.count(" |"),
        *rows,
        "",
    ]
    Path(document).write_text("\n".join(lines))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="jitter tolerance sweep on the model")
    parser.add_argument("--run", required=True, help="a model bench run folder")
    parser.add_argument("--out", required=True, help="folder for the sweep's co-simulations")
    parser.add_argument("--doc", required=True, help="markdown file for the table")
    parser.add_argument("--words", type=int, default=SWEEP_WORDS)
    parser.add_argument("--command", default="python3 -m dumrx.jtol", help="how the run was made, for the table")
    options = parser.parse_args(argv)
    try:
        sweep(options.run, options.out, options.doc, options.words, options.command)
    except (cosim.CosimFailed, FileNotFoundError, ValueError) as failure:
        print(f"jtol sweep failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
