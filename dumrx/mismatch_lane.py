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

# Each slicer's step is the secant from mid-scale to the code that the logic is expected to reach.
# That code is kept at least this far from mid-scale, so that the ramp's 1 mV resolution moves the
# step by no more than 0.03 mV a code.
STEP_SPAN = 32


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


def seed_offsets(corner, groups, copies):
    """Each slicer's offset at mid-scale, front end plus own, in slicer order, from the seed's ramps."""
    seed = groups[0].seed
    middle = {(seed, name): offset.TRIM_ZERO for name in offset.SLICERS}
    found = offset.ramp_offsets(corner, "mismatch_untrimmed", copies, groups, middle, {seed: 0.0}, MODEL_RAMPS)
    return np.array([found[seed, name] for name in offset.SLICERS])


def step_codes(offsets, nominal, level_code):
    """Code of each slicer's second ramp: where the logic is expected to bring it on the model with the
    nominal steps, the data slicers to their balance and the error slicer to the level, and at least
    STEP_SPAN codes from mid-scale."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (len(offset.SLICERS),) or not np.all(np.isfinite(offsets)):
        raise ValueError(f"step codes need {len(offset.SLICERS)} finite offsets: {offsets}")
    expected = offset.TRIM_ZERO + offsets / nominal.trim_step
    expected[-1] = level_code + (offsets[-1] - nominal.offset[-1]) / nominal.trim_step[-1]
    found = []
    for target in np.clip(np.round(expected), 0, 2 ** offset.TRIM_BITS - 1).astype(int):
        if abs(target - offset.TRIM_ZERO) < STEP_SPAN:
            target = offset.TRIM_ZERO + (STEP_SPAN if target >= offset.TRIM_ZERO else -STEP_SPAN)
        found.append(int(target))
    return found


def secant_steps(middle, far, codes):
    """Each slicer's trim step (V a code) from its offsets at mid-scale and at its second code. A
    step that is not positive fails, because the trim would then move the threshold the wrong way."""
    span = np.asarray(codes) - offset.TRIM_ZERO
    if np.any(span == 0):
        raise ValueError(f"a second code lies at mid-scale: {codes}")
    steps = (np.asarray(middle) - np.asarray(far)) / span
    if steps.shape != (len(offset.SLICERS),) or not np.all(np.isfinite(steps)) or np.any(steps <= 0):
        raise ValueError(f"the trim steps read {steps}, not positive")
    return steps


def seed_steps(corner, group, copies, offsets, nominal, level_code):
    """Each slicer's trim step from a second ramp at its step code, with the codes, one slicer a run."""
    codes = step_codes(offsets, nominal, level_code)
    far = []
    for (name, cell), code, total, step in zip(group.cells.items(), codes, offsets, nominal.trim_step):
        # Centre the ramp on the input at which the nominal step would turn the slicer.
        own = total - group.offset
        alone = offset.Group(group.seed, group.offset, group.common, {name: cell})
        centre = step * (code - offset.TRIM_ZERO) - own
        found = offset.ramp_offsets(corner, f"mismatch_step_{name[1:]}_", copies, [alone], {(group.seed, name): code},
                                    {group.seed: centre}, MODEL_RAMPS)
        far.append(found[group.seed, name])
    return secant_steps(offsets, far, codes), codes


def main():
    started = runner.cpu_seconds(resource.RUSAGE_SELF) + runner.cpu_seconds()
    try:
        corner = runner.Corner.from_environment()
        if SEED not in offset.SEEDS:
            raise SimulationFailed(f"the offset bench runs no seed {SEED}")

        # model stage, then the seed's offsets on it
        result, supply = lane.model_and_supply(corner)
        netlist = offset.front_end_netlist(corner)
        groups, slicer_copies = offset.front_ends(corner, netlist, [SEED])
        offsets = seed_offsets(corner, groups, slicer_copies)
        for name, value in zip(offset.SLICERS, offsets):
            report(f"offset_{name[1:]}_mv", value * 1e3)

        # each slicer's own step, from a second ramp
        steps_started = runner.cpu_seconds(resource.RUSAGE_SELF) + runner.cpu_seconds()
        steps, codes = seed_steps(corner, groups[0], slicer_copies, offsets, result.parameters, result.level_code)
        for name, code, step in zip(offset.SLICERS, codes, steps):
            report(f"step_code_{name[1:]}", code)
            report(f"step_{name[1:]}_mv", step * 1e3)
        report("step_cpu_minutes",
               (runner.cpu_seconds(resource.RUSAGE_SELF) + runner.cpu_seconds() - steps_started) / 60)
        report("front_end_offset_mv", groups[0].offset * 1e3)
        parameters = dataclasses.replace(result.parameters, offset=offsets, trim_step=steps)
        result = dataclasses.replace(result, parameters=parameters)

        # mismatched copies of the data path inside the lane
        drawn = netlist.sample(SEED, DATA_PATH)
        copies = corner.folder / f"lane_seed{SEED}.spice"
        lane_text = mismatched_lane((ROOT / "spice" / "lane.sp").read_text(), drawn.cells, ROOT / "spice" / "clock.sp")
        copies.write_text(f"* lane, data path with mismatch seed {SEED}\n{drawn.text}\n{lane_text}")
        progress(f"lane: data path with seed {SEED}'s mismatch in {len(drawn.shifts)} devices")
        report("mismatch_devices", len(drawn.shifts))

        # logic codes on the model, then the transistor lane
        lane.lane_stage(corner, result, supply, lane_file=copies, front_end_offset=groups[0].offset)
    except (SimulationFailed, CosimFailed, ValueError, OSError) as failure:
        print(f"mismatched lane bench failed: {failure}", file=sys.stderr)
        return 1
    report("seed", SEED)
    report("cpu_minutes", (runner.cpu_seconds(resource.RUSAGE_SELF) + runner.cpu_seconds() - started) / 60)
    return 0


if __name__ == "__main__":
    sys.exit(main())
