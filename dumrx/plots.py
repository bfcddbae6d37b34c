"""Datasheet plots"""

import argparse
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from dumrx import jtol, lane, model, stimulus  # noqa: E402

DOC = Path("doc")


def channel_plot(path):
    """Step and frequency response of the optical channel and one period of the photocurrent."""
    frequency = np.linspace(0.05e9, 30e9, 600)
    response = stimulus.channel_response(frequency)
    time, current = stimulus.photocurrent(stimulus.prbs7(200))

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3))
    left.plot(frequency / 1e9, 20 * np.log10(np.abs(response)))
    left.axhline(-3, color="grey", linewidth=0.5)
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("gain (dB)")
    left.set_ylim(-20, 2)
    left.set_title("Bessel-Thomson 9.375 GHz and 25 GHz pole")
    shown = (time > 3e-9) & (time < 6e-9)
    right.plot(time[shown] * 1e9, current[shown] * 1e6)
    right.set_xlabel("time (ns)")
    right.set_ylabel("photocurrent (uA)")
    right.set_title("PRBS7 at 12.5 Gb/s, 100 uApp, 6 dB ER")
    figure.suptitle("Optical channel, computed by dumrx.stimulus", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def read_columns(path, names):
    """The named columns of a wrdata file with vector names, by the names in its heading."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no waveform file at {path}")
    with open(path) as handle:
        heading = handle.readline().split()
        values = np.loadtxt(handle, ndmin=2)
    if values.shape[1] != len(heading) or values.shape[0] < 2:
        raise ValueError(f"{path}: {values.shape[1]} columns under a heading of {len(heading)}")
    missing = [name for name in names if name not in heading]
    if missing:
        raise ValueError(f"{path} holds no column {missing}")
    return {name: values[:, heading.index(name)] for name in ["time"] + list(names)}


def eye_plot(folder, path, label):
    """Slicer-input eye of a lane run folder, folded over two unit intervals."""
    table = read_columns(Path(folder) / "lane.dat", ["v(xlane.outp)", "v(xlane.outn)"])
    time = table["time"]
    differential = table["v(xlane.outp)"] - table["v(xlane.outn)"]
    start = lane.DISCARDED_BITS * lane.UI
    stop = start + lane.JUDGED_BITS * lane.UI
    grid = np.arange(start, stop, 0.5e-12)
    wave = np.interp(grid, time, differential)
    phase = (grid - start) % (2 * lane.UI)
    breaks = np.nonzero(np.diff(phase) < 0)[0] + 1

    figure, axis = plt.subplots(figsize=(5, 3.2))
    for segment_time, segment in zip(np.split(phase, breaks), np.split(wave, breaks)):
        axis.plot(segment_time * 1e12, segment * 1e3, color="tab:blue", linewidth=0.4, alpha=0.5)
    axis.set_xlabel("time modulo 2 UI (ps)")
    axis.set_ylabel("slicer input (mV, differential)")
    axis.set_title(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def bathtub_plot(run, path, label):
    """Estimated error rate against sampling phase from a model bench run's parameters."""
    _, parameters, _ = jtol.find_run_files(run)
    offsets = np.arange(-model.UI, model.UI + 0.125e-12, 0.25e-12)
    rate = np.clip(model.bathtub(parameters, offsets), 1e-300, None)

    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.semilogy(offsets / model.UI, rate, linewidth=0.9)
    for level in (model.EYE_ERROR_RATE, model.SENSITIVITY_ERROR_RATE):
        axis.axhline(level, color="grey", linewidth=0.5, linestyle="--")
    axis.set_ylim(1e-16, 1)
    axis.set_xlabel("sampling phase from the pulse peak (UI)")
    axis.set_ylabel("estimated bit error rate")
    axis.set_title(label, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


STATE_NAMES = ("reset", "bias wait", "offset calibration", "level start", "acquisition", "tracking")


def read_training(path):
    """Columns of a logic bench training trace, by name."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no training trace at {path}")
    with open(path) as handle:
        header = handle.readline().strip().split(",")
    table = np.loadtxt(path, delimiter=",", skiprows=1, dtype=np.int64, ndmin=2)
    needed = {"word", "state", "code_i", "code_mean", "error_code", "trim0", "trim1", "trim2", "trim3"}
    if table.shape[0] < 2 or table.shape[1] != len(header) or not needed <= set(header):
        raise ValueError(f"{path} is not a training trace with columns {sorted(needed)}")
    return {name: table[:, index] for index, name in enumerate(header)}


def training_plot(folder, path):
    """Codes, error code and trims against words through bring-up, from a logic bench run folder."""
    trace = read_training(Path(folder) / "training.csv")
    word = trace["word"]
    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)

    # sequencer states as bands
    changes = np.flatnonzero(np.diff(trace["state"])) + 1
    starts = np.concatenate([[0], changes])
    stops = np.concatenate([changes, [word.size]])
    for start, stop in zip(starts, stops):
        state = int(trace["state"][start])
        for axis in axes:
            axis.axvspan(word[start], word[stop - 1], color=f"C{state}", alpha=0.08, linewidth=0)
        if stop - start > word.size / 30:
            axes[0].text((word[start] + word[stop - 1]) / 2, 66, STATE_NAMES[state], ha="center", fontsize=7)

    axes[0].plot(word, trace["code_i"], linewidth=0.6, label="code_i")
    axes[0].plot(word, trace["code_mean"], linewidth=0.9, label="code_mean")
    axes[0].set_ylim(-2, 72)
    axes[0].set_ylabel("interpolator code")
    axes[0].legend(fontsize=7, loc="center left")
    axes[1].plot(word, trace["error_code"], linewidth=0.8, color="C3")
    axes[1].set_ylabel("error_code (trim + dLev)")
    for slicer in range(4):
        axes[2].plot(word, trace[f"trim{slicer}"], linewidth=0.8, label=f"d{slicer}")
    axes[2].set_ylabel("data trim code")
    axes[2].set_xlabel("word")
    axes[2].legend(fontsize=7, ncol=4)
    figure.suptitle("Logic bring-up on the model, typical corner, from the logic bench", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="dumrx datasheet plots")
    parser.add_argument("--eye", action="append", default=[], metavar="CORNER=FOLDER",
                        help="a lane bench run folder holding lane.dat, drawn as doc/eye_CORNER.png")
    parser.add_argument("--bathtub", metavar="FOLDER", help="a model bench run folder at the slow corner")
    parser.add_argument("--source", default="a lane bench run", help="the run that made the data, for the titles")
    parser.add_argument("--training", help="a logic bench run folder holding training.csv; draws this plot alone")
    options = parser.parse_args(argv)
    DOC.mkdir(exist_ok=True)
    if options.training:
        print(f"plots: training trace from {options.training}", flush=True)
        training_plot(options.training, DOC / "training_typ.png")
        return 0
    print("plots: optical channel", flush=True)
    channel_plot(DOC / "channel.png")
    for entry in options.eye:
        corner, _, folder = entry.partition("=")
        if corner not in ("typ", "slow", "fast") or not folder:
            parser.error(f"--eye {entry}: give CORNER=FOLDER with a locked corner")
        print(f"plots: {corner} eye from {folder}", flush=True)
        eye_plot(folder, DOC / f"eye_{corner}.png", f"Slicer-input eye on transistors, {corner} corner, {options.source}")
    if options.bathtub:
        print(f"plots: bathtub from {options.bathtub}", flush=True)
        bathtub_plot(options.bathtub, DOC / "bathtub_slow.png",
                     "Model estimate at slow, 100 uApp, whole-band noise (an upper bound),\n"
                     f"0.5 ps rms jitter, {options.source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
