"""Lane with one seed's mismatch"""

import dataclasses
import re
import resource
import sys

import numpy as np

from dumrx import lane, offset, runner
from dumrx.cosim import CosimFailed
from dumrx.runner import ROOT, SimulationFailed, progress, report

SEED = offset.WORST_SEED

# data-path instances of the lane subcircuit that carry the seed's mismatch, and their cells
DATA_PATH = {"xafe": "afe", **offset.SLICERS, "xdemux": "demux"}

# The model's offsets come from a finer ramp than the offset bench's, because the logic's trims
# follow them to within a step.
MODEL_RAMPS = ((24e-3, 1e-3), (96e-3, 4e-3))


def mismatched_lane(text, cells, clock_file):
    """The lane subcircuit with every data-path instance on its mismatched copy, and the clock path
    included from clock_file."""
    text, found = re.subn(r"^\.include\s+clock\.sp\s*$", f".include {clock_file}", text, flags=re.M | re.I)
    if found != 1:
        raise SimulationFailed(f"the lane includes clock.sp {found} times, not once")
    for instance, copy in cells.items():
        cell = DATA_PATH[instance] if isinstance(DATA_PATH[instance], str) else DATA_PATH[instance][0]
        pattern = rf"^({re.escape(instance)}\s(?:[^\n=]*\s)?){re.escape(cell)}(?=(\s[^\n]*)?$)"
        text, found = re.subn(pattern, lambda match: match.group(1) + copy, text, flags=re.M | re.I)
        if found != 1:
            raise SimulationFailed(f"the lane instantiates {instance} as {cell} {found} times, not once")
    return text


def seed_offsets(corner, netlist, seed):
    """Each slicer's offset at mid-scale, front end plus own, in slicer order, from the seed's ramps."""
    groups, copies = offset.front_ends(corner, netlist, [seed])
    middle = {(seed, name): offset.TRIM_ZERO for name in offset.SLICERS}
    found = offset.ramp_offsets(corner, "mismatch_untrimmed", copies, groups, middle, {seed: 0.0}, MODEL_RAMPS)
    return np.array([found[seed, name] for name in offset.SLICERS])


def main():
    started = runner.cpu_seconds(resource.RUSAGE_SELF) + runner.cpu_seconds()
    try:
        corner = runner.Corner.from_environment()
        if SEED not in offset.SEEDS:
            raise SimulationFailed(f"the offset bench runs no seed {SEED}")

        # model stage, then the seed's offsets on it
        result, supply = lane.model_and_supply(corner)
        netlist = offset.front_end_netlist(corner)
        offsets = seed_offsets(corner, netlist, SEED)
        for name, value in zip(offset.SLICERS, offsets):
            report(f"offset_{name[1:]}_mv", value * 1e3)
        parameters = dataclasses.replace(result.parameters, offset=offsets)
        result = dataclasses.replace(result, parameters=parameters)

        # mismatched copies of the data path inside the lane
        drawn = netlist.sample(SEED, DATA_PATH)
        copies = corner.folder / f"lane_seed{SEED}.spice"
        lane_text = mismatched_lane((ROOT / "spice" / "lane.sp").read_text(), drawn.cells, ROOT / "spice" / "clock.sp")
        copies.write_text(f"* lane, data path with mismatch seed {SEED}\n{drawn.text}\n{lane_text}")
        progress(f"lane: data path with seed {SEED}'s mismatch in {len(drawn.shifts)} devices")
        report("mismatch_devices", len(drawn.shifts))

        # logic codes on the model, then the transistor lane
        lane.lane_stage(corner, result, supply, lane_file=copies)
    except (SimulationFailed, CosimFailed, ValueError, OSError) as failure:
        print(f"mismatched lane bench failed: {failure}", file=sys.stderr)
        return 1
    report("seed", SEED)
    report("cpu_minutes", (runner.cpu_seconds(resource.RUSAGE_SELF) + runner.cpu_seconds() - started) / 60)
    return 0


if __name__ == "__main__":
    sys.exit(main())
