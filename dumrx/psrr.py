"""Supply rejection bench"""

import statistics
import sys

import numpy as np

from dumrx import lane, mismatch, runner, stimulus
from dumrx.runner import ROOT, SimulationFailed, progress, report

SEEDS = range(1, 31)
# The row sets no lower end. The gain is flat below 1 kHz: within 0.01 dB from 1 Hz to 1 kHz on
# seeds 9, 13 and 25 at slow (diagnostic decks by hand), so the sweep starts there.
START = 1e3
STOP = 6e9
POINTS_PER_DECADE = 20
FRONT_END_BIASES = stimulus.FRONT_END_BIASES


def deck_body(copies, front_end, drive="supply"):
    """Front end with the sample's devices, the photodiode at its mean current, the bias block fed by the
    reference current, slicers as load, all on one die supply, and AC on that supply, or on the
    photodiode with drive="photodiode"."""
    if drive not in ("supply", "photodiode"):
        raise ValueError(f"no AC drive {drive}")
    supply_ac, photodiode_ac = (1, 0) if drive == "supply" else (0, 1)
    clock_loads = stimulus.clock_bias_loads()
    return f"""
.include {copies}

* die supply
* The front end, its bias block and the slicers share it, as in the lane, so that a supply sweep
* moves the bias currents with it.
Vfe vdd 0 dc {{vdd}} ac {supply_ac}

* bias block fed by the reference current, its clock-path outputs ending in the 2-fin diode of
* clk_rx and pi
Iref vdd iref {stimulus.REFERENCE_CURRENT:g}
{lane.BIAS}
{clock_loads}

* photodiode at the pattern's mean photocurrent, which sets the bias sources' operating point
{stimulus.idle_photodiode(photodiode_ac)}

* front end
Xafe padp padn outp outn vdd 0 {' '.join(FRONT_END_BIASES)} {front_end}

* slicers and dummies as load, clocks low, trims at mid-scale
{lane.slicer_loads('outp', 'outn', 'vdd', '0')}

* KLU solves these decks' operating point and sweep in less than half the CPU time of the default
* solver, with the same gains within 1e-4 dB
.options klu
.ac dec {POINTS_PER_DECADE} {START:.4g} {STOP:.4g}
"""


def check_span(frequency):
    """A sweep must cover START to STOP."""
    if frequency[0] > START * (1 + 1e-6) or frequency[-1] < STOP * (1 - 1e-6):
        raise SimulationFailed(f"the sweep spans {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                               f"not {START:.4g} to {STOP:.4g} Hz")


def worst_gain(table):
    """Highest supply-to-differential gain in dB over START to STOP, from a run_deck table."""
    # run_deck names the first column time whatever the sweep, here frequency
    check_span(table["time"])
    return float(np.max(table["gain"]))


def read_gain(path):
    """Worst gain of one sample from its wrdata file."""
    return worst_gain(runner.read_table(path, ["gain"]))


def rejection(gains):
    """psrr_db of the worst (highest-gain) sample and of the median one."""
    values = np.asarray(list(gains), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise SimulationFailed(f"no usable sample gains: {values}")
    return -float(values.max()), -float(statistics.median(values))


def sample_gain(corner, netlist, seed):
    """Worst gain of the front end with one seed's mismatch."""
    # write the front end's copies with this seed's thresholds
    drawn = netlist.sample(seed, {"xafe": "afe"})
    copies = corner.folder / f"mismatch_seed{seed}.spice"
    copies.write_text(f"* front end, mismatch seed {seed}\n{drawn.text}")

    # sweep from the die supply
    stem = f"psrr_seed{seed}"
    table = runner.run_deck(corner, stem, deck_body(copies.name, drawn.cells["xafe"]), STOP,
                          [("gain", "db(v(outp)-v(outn))")])
    return worst_gain(table)


def main():
    try:
        corner = runner.Corner.from_environment()

        # read the cells and the front end above them
        netlist = mismatch.Netlist(corner.netlist.read_text(), str(corner.netlist))
        netlist.add((ROOT / "spice" / "afe.sp").read_text(), "spice/afe.sp")

        # run each seed in turn
        gains = []
        for seed in SEEDS:
            gains.append(sample_gain(corner, netlist, seed))
            progress(f"seed {seed}: worst gain {gains[-1]:.2f} dB")
        worst, median = rejection(gains)
    except (SimulationFailed, ValueError, OSError) as failure:
        print(f"psrr bench failed: {failure}", file=sys.stderr)
        return 1
    report("psrr_db", worst)
    report("start_hz", START)
    report("samples", len(gains))
    report("psrr_median_db", median)
    return 0


if __name__ == "__main__":
    sys.exit(main())
