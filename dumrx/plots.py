"""Datasheet plots"""

import argparse
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from dumrx import lane, stimulus  # noqa: E402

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


def eye_plot(folder, path, label):
    """Slicer-input eye of a lane run folder, folded over two unit intervals."""
    names = ["outp", "outn", "clk0", "reference", "clkq", "vdd_die", "vss_die", "supply", "photodiode"]
    names += [f"q{index}" for index in range(8)] + ["qe0", "qe1"]
    table = lane.read_table(Path(folder) / "lane.dat", names)
    time = table["time"]
    differential = table["outp"] - table["outn"]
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="dumrx datasheet plots")
    parser.add_argument("--lane-run", help="a lane bench run folder holding lane.dat")
    parser.add_argument("--label", default="lane bench, typical corner")
    options = parser.parse_args(argv)
    DOC.mkdir(exist_ok=True)
    print("plots: optical channel", flush=True)
    channel_plot(DOC / "channel.png")
    if options.lane_run:
        print(f"plots: eye from {options.lane_run}", flush=True)
        eye_plot(options.lane_run, DOC / "eye_typ.png", options.label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
