"""Slicer offset trim bench"""

import re
import resource
import sys
from dataclasses import dataclass

import numpy as np

from dumrx import codes, lane, measure, mismatch, runner, slicer_char, stimulus
from dumrx.runner import ROOT, SimulationFailed, progress, report

SEEDS = range(1, 21)

# The mismatched lane carries this seed, so the bench reports when another seed becomes the worst.
WORST_SEED = 13

TRIM_ZERO = 128
TRIM_BITS = 8
BIAS_CURRENT = stimulus.REFERENCE_CURRENT
FRONT_END_BIASES = stimulus.FRONT_END_BIASES

# lane instance paths of the slicers, the error slicer at its own sizing
SLICERS = {"xslicer0": "slicer", "xslicer1": "slicer", "xslicer2": "slicer", "xslicer3": "slicer",
           "xslicere": ("slicer", {"trimpair": 4, "trimload": 1.25})}
DATA_SLICERS = ("xslicer0", "xslicer1", "xslicer2", "xslicer3")

# slicer runs
PERIOD = stimulus.CLOCK_PERIOD
INPUT_OHMS = slicer_char.INPUT_OHMS
OUTPUT_LOAD = slicer_char.OUTPUT_LOAD
DECISION_DELAY = slicer_char.DECISION_DELAY
# Without the shunts the slicers' operating point fell back to gmin and source stepping, which
# took half of a trial's CPU time. With KLU, two trials of seed 6 stopped at the first time point on
# the trim reference node at slow, with the front end's offset at 12.6 mV about 428.9 mV, one with a
# starting guess of 0.33 V and the other with 0.334 V or none. The default solver ran both, and on
# three trials that KLU also finished it gave the same waveforms within 0.1 mV.
SLICER_OPTIONS = ".options method=gear rshunt=1e9"

# With the shunts alone, seed 6's operating point failed on the trim reference node at slow. A
# starting guess near its value there (334 mV) lets it converge.
BIAS_NODESET = 0.33

# A 3 ps maximum step gave the same codes and turning points as 2 ps on seed 1 at slow for 20% less
# CPU time. At 5 ps the run stopped on a time step too small.
SLICER_MAX_STEP = "3p"

# The trim gates settle under the clocked pair's kickback over a few clock periods. A trial reads
# one decision after three cycles at its codes, which gave the same codes on seed 1 as three
# decisions after four cycles, where one or two warm-up cycles moved three codes by one.
WARMUP_CYCLES = 3
TRIAL_CYCLES = 1

# Ramps rise by a fixed step a clock period, about zero differential input for the untrimmed
# offsets and about the front end's idle output for the residuals. Where a slicer does not turn
# inside its ramp, its seed runs again on the wider one, and a turn outside that fails the bench.
RAMP_WARMUP_CYCLES = 2
UNTRIMMED_RAMPS = ((21e-3, 3e-3), (96e-3, 8e-3))
RESIDUAL_RAMPS = ((4e-3, 1e-3), (48e-3, 4e-3))

# front-end operating point
FRONT_END_SETTLE = 20e-12


def search(decide, count):
    """Trim codes of `count` slicers from the calibration's bit search.

    `decide(trims)` returns, for each slicer, whether it reads mostly ones with those codes. Each
    trial starts from the codes kept so far with the next lower bit set, and the trial bit is kept
    where the slicer still reads ones, MSB first from 128.
    """
    trims = [TRIM_ZERO] * count
    trial = 1 << (TRIM_BITS - 1)
    while trial:
        ones = list(decide(list(trims)))
        if len(ones) != count:
            raise ValueError(f"the comparator answered {len(ones)} decisions for {count} slicers")
        trims = [(code if one else code & ~trial) | (trial >> 1) for code, one in zip(trims, ones)]
        trial >>= 1
    return trims


def majority(decisions):
    """True where most of a slicer's decisions are ones; an even split or an empty list fails."""
    decisions = np.asarray(decisions)
    if decisions.ndim != 1 or decisions.size == 0 or not np.all((decisions == 0) | (decisions == 1)):
        raise ValueError(f"decisions must be a list of 0 and 1: {decisions}")
    ones = int(decisions.sum())
    if 2 * ones == decisions.size:
        raise ValueError("as many ones as zeros")
    return 2 * ones > decisions.size


def turning_point(values, decisions):
    """Input at which a rising ramp's decisions turn from 0 to 1, the middle of the bracket that
    slicer_char.flip gives. A ramp whose decisions never turn fails."""
    low, high = slicer_char.flip(values, decisions, 0)
    return (low + high) / 2


def worst(residuals, untrimmed=None):
    """(seed, slicer, value) of the largest absolute residual in {seed: {slicer: volts}}.

    The ramp reads residuals in 1 mV steps, so several slicers can share the largest one. Among
    those, the one with the largest untrimmed offset in `untrimmed` (the same layout) is taken, and
    then the first in order.
    """
    found, found_key = None, None
    for seed, by_slicer in residuals.items():
        for name, value in by_slicer.items():
            if not np.isfinite(value):
                raise ValueError(f"seed {seed} {name}: residual {value} is not finite")
            tie = 0.0
            if untrimmed is not None:
                if name not in untrimmed.get(seed, {}) or not np.isfinite(untrimmed[seed][name]):
                    raise ValueError(f"seed {seed} {name}: no untrimmed offset to break a tie")
                tie = abs(float(untrimmed[seed][name]))
            key = (round(abs(float(value)), 9), tie)
            if found is None or key > found_key:
                found, found_key = (seed, name, float(value)), key
    if found is None:
        raise ValueError("no residual to judge")
    return found


def read_decisions(table, count, vdd, names):
    """Each slicer's decision in every clock cycle of a run, read from q before the next edge."""
    time = table["time"]
    try:
        edges = measure.rising_edges(time, table["clock"], vdd / 2)
    except (KeyError, ValueError) as problem:
        raise SimulationFailed(f"the slicer run's clock is unreadable: {problem}")
    planned = slicer_char.edge_times(count)
    if edges.size != count or np.max(np.abs(edges - planned)) > 2e-12:
        raise SimulationFailed(f"the slicer run shows {edges.size} clock edges, {count} planned")
    moments = edges + DECISION_DELAY
    if moments[-1] > time[-1]:
        raise SimulationFailed("the slicer run stops before its last decision")
    found = {}
    for name in names:
        if name not in table:
            raise SimulationFailed(f"the slicer run wrote no output of {name}")
        levels = np.interp(moments, time, table[name])
        unresolved = (levels > 0.2 * vdd) & (levels < 0.8 * vdd)
        if np.any(unresolved):
            raise SimulationFailed(f"{name} left {np.count_nonzero(unresolved)} decisions between the rails")
        found[name] = (levels > vdd / 2).astype(int)
    return edges, found


def front_end_point(corner, netlist, seed):
    """Differential output offset and output common mode of the front end with the seed's mismatch,
    the photodiode at the pattern's mean current and the slicers as load."""
    drawn = netlist.sample(seed, {"xafe": "afe"})
    copies = corner.folder / f"offset_afe_seed{seed}.spice"
    copies.write_text(f"* front end, mismatch seed {seed}\n{drawn.text}")
    biases = stimulus.bias_sources("vdd_ref")
    body = f"""
.include {copies.name}

* supplies
Vfe vdd 0 {{vdd}}
Vsl vdd_slicer 0 {{vdd}}
Vref vdd_ref 0 {{vdd}}

* bias currents
{biases}

* photodiode at the pattern's mean photocurrent
{stimulus.idle_photodiode()}

* front end
Xafe padp padn outp outn vdd 0 {' '.join(FRONT_END_BIASES)} {drawn.cells['xafe']}

* slicers and dummies as load, clocks low, trims at mid-scale
{lane.slicer_loads('outp', 'outn', 'vdd_slicer', '0')}

.tran 1p {FRONT_END_SETTLE:.4e}
"""
    table = runner.run_deck(corner, f"offset_afe_seed{seed}", body, FRONT_END_SETTLE,
                            [("outp", "v(outp)"), ("outn", "v(outn)")])
    plus, minus = table["outp"][0], table["outn"][0]
    if abs(table["outp"][-1] - plus) > 1e-4 or abs(table["outn"][-1] - minus) > 1e-4:
        raise SimulationFailed(f"seed {seed}: the front end's idle output moves in its settle run")
    return float(plus - minus), float((plus + minus) / 2)




@dataclass
class Group:
    """One seed's slicers in a batch run: their copies, and the front end's idle output."""
    seed: int
    offset: float
    common: float
    cells: dict


def seed_copies(netlist, seed):
    """Text of the five slicers' copies with the seed's mismatch, named apart from other seeds', and the
    copy of each instance path."""
    drawn = netlist.sample(seed, SLICERS)
    text = drawn.text
    cells = {}
    for instance, name in drawn.cells.items():
        cells[instance] = f"{name}__seed{seed}"
        text, found = re.subn(rf"(?<![\w.]){re.escape(name)}(?![\w.])", cells[instance], text)
        if found != 2:
            raise SimulationFailed(f"seed {seed}: the copy {name} is named {found} times, not twice")
    return text, cells


def ramp_levels(count, warmup, start, step):
    """Ramp input at each clock edge: `start` through the warm-up, then rising by `step` a period."""
    return start + step * np.maximum(0, np.arange(count) - warmup)


def ramp_points(count, warmup, start, step):
    """PWL points of the ramp, and its end time."""
    edges = slicer_char.edge_times(count)
    first = edges[warmup]
    stop = edges[-1] + DECISION_DELAY + 10e-12
    return [(0.0, start), (first, start), (stop, start + step * (stop - first) / PERIOD)], stop


def column(seed, instance):
    return f"q_{instance[1:]}_{seed}"


def batch_deck(copies, groups, trims, count, warmup, ramps, vdd):
    """Deck body of one batch run: every group's slicers on one clock, each behind its own source
    resistors from its seed's input, trims held at their codes.

    ramps maps a seed to its ramp (centre, start, step), added to the centre, in volts.
    """
    stop = ramp_points(count, warmup, 0.0, 0.0)[1]
    lines = [f".include {copies}",
             "Vdd vdd 0 {vdd}",
             slicer_char.pwl("Vclk", "clk", "0", slicer_char.clock_points(count, vdd))]
    for group in groups:
        seed = group.seed
        centre, start, step = ramps[seed]
        points, _ = ramp_points(count, warmup, start, step)
        words = " ".join(f"{moment:.6e} {centre + level:.6g}" for moment, level in points)
        lines += [f"* seed {seed}",
                  f"Vcommon_{seed} common_{seed} 0 {group.common:.6g}",
                  f"Vdifference_{seed} difference_{seed} 0 PWL({words})",
                  f"Eplus_{seed} plus_{seed} common_{seed} difference_{seed} 0 0.5",
                  f"Eminus_{seed} minus_{seed} common_{seed} difference_{seed} 0 -0.5"]
        for instance, cell in group.cells.items():
            name = f"{instance[1:]}_{seed}"
            given = SLICERS[instance][1] if not isinstance(SLICERS[instance], str) else {}
            parameters = " ".join(f"{key}={value:g}" for key, value in given.items())
            bits = " ".join("vdd" if bit else "0" for bit in codes.trim_bits(trims[seed, instance]))
            lines += [f"Iib_{name} vdd ib_{name} {BIAS_CURRENT}",
                      f".nodeset v(ib_{name})={BIAS_NODESET}",
                      f"Rplus_{name} plus_{seed} inp_{name} {INPUT_OHMS}",
                      f"Rminus_{name} minus_{seed} inn_{name} {INPUT_OHMS}",
                      f"X{name} inp_{name} inn_{name} clk {bits} q_{name} vdd 0 ib_{name} {cell} {parameters}".rstrip(),
                      f"Cq_{name} q_{name} 0 {OUTPUT_LOAD}"]
    lines += [SLICER_OPTIONS, f".tran 1p {stop:.6e} 0 {SLICER_MAX_STEP}"]
    return "\n".join(lines) + "\n", stop


def batch_run(corner, stem, copies, groups, trims, count, warmup, ramps):
    """Decisions of every slicer of every group in each cycle of one run, keyed by (seed, instance)."""
    body, stop = batch_deck(copies, groups, trims, count, warmup, ramps, corner.vdd)
    keys = [(group.seed, instance) for group in groups for instance in group.cells]
    columns = [("clock", "v(clk)")] + [(column(*key), f"v({column(*key)})") for key in keys]
    table = runner.run_deck(corner, stem, body, stop, columns)
    _, found = read_decisions(table, count, corner.vdd, [column(*key) for key in keys])
    return {key: found[column(*key)] for key in keys}


def ramp_offsets(corner, stem, copies, groups, trims, centres, settings):
    """Offset at each slicer's input, front end plus own less the trim's threshold, from rising ramps.

    centres maps a seed to the differential input about which its ramp runs. Seeds with a slicer
    that does not turn run again on the next, wider ramp of settings.
    """
    offsets, left = {}, list(groups)
    for attempt, (span, step) in enumerate(settings):
        count = RAMP_WARMUP_CYCLES + int(round(2 * span / step)) + 1
        ramps = {group.seed: (centres[group.seed], -span, step) for group in left}
        found = batch_run(corner, f"{stem}{attempt}", copies, left, trims, count, RAMP_WARMUP_CYCLES, ramps)
        levels = ramp_levels(count, RAMP_WARMUP_CYCLES, -span, step)[RAMP_WARMUP_CYCLES:]
        missed = set()
        for (seed, instance), decisions in found.items():
            try:
                turn = turning_point(levels, decisions[RAMP_WARMUP_CYCLES:])
            except ValueError as problem:
                progress(f"seed {seed} {instance}: {problem} on the {span * 1e3:g} mV ramp")
                missed.add(seed)
                continue
            offsets[seed, instance] = -(centres[seed] - groups_offset(groups, seed) + turn)
        left = [group for group in left if group.seed in missed]
        if not left:
            return offsets
    raise SimulationFailed(f"{stem}: seeds {[group.seed for group in left]} do not turn inside the widest ramp")


def groups_offset(groups, seed):
    return next(group.offset for group in groups if group.seed == seed)


def front_ends(corner, netlist, seeds):
    """Groups of the seeds, with their front ends' idle output and their slicers' copies in one file."""
    groups, texts = [], []
    for seed in seeds:
        offset, common = front_end_point(corner, netlist, seed)
        text, cells = seed_copies(netlist, seed)
        texts.append(f"* slicers, mismatch seed {seed}\n{text}")
        groups.append(Group(seed, offset, common, cells))
        progress(f"seed {seed}: front end {offset * 1e3:.2f} mV about {common * 1e3:.1f} mV")
    copies = corner.folder / f"offset_slicers_seed{'_'.join(str(seed) for seed in seeds)}.spice"
    copies.write_text("\n".join(texts))
    return groups, copies.name


def untrimmed_offsets(corner, groups, copies):
    """Each slicer's offset at mid-scale, front end plus own, by (seed, instance)."""
    middle = {(group.seed, instance): TRIM_ZERO for group in groups for instance in group.cells}
    return ramp_offsets(corner, f"offset_untrimmed{stem(groups)}_", copies, groups, middle, {group.seed: 0.0 for group in groups},
                        UNTRIMMED_RAMPS)


def trim_search(corner, groups, copies):
    """Codes of every slicer from the bit search on their own decisions, by (seed, instance)."""
    keys = [(group.seed, instance) for group in groups for instance in group.cells]
    ramps = {group.seed: (group.offset, 0.0, 0.0) for group in groups}
    trials = []

    def decide(trims):
        name = f"offset_trial{stem(groups)}_{len(trials)}"
        trials.append(trims)
        found = batch_run(corner, name, copies, groups, dict(zip(keys, trims)), WARMUP_CYCLES + TRIAL_CYCLES,
                          WARMUP_CYCLES, ramps)
        try:
            return [majority(found[key][WARMUP_CYCLES:]) for key in keys]
        except ValueError as problem:
            raise SimulationFailed(f"{name}: {problem}")

    return dict(zip(keys, search(decide, len(keys))))


def residual_offsets(corner, groups, copies, trims):
    """Offset left at each data slicer's input at its final code, by (seed, instance)."""
    data = [Group(group.seed, group.offset, group.common, {name: group.cells[name] for name in DATA_SLICERS})
            for group in groups]
    return ramp_offsets(corner, f"offset_residual{stem(groups)}_", copies, data, trims, {group.seed: group.offset for group in groups},
                        RESIDUAL_RAMPS)


def stem(groups):
    return "_seed" + "_".join(str(group.seed) for group in groups)


def front_end_netlist(corner):
    netlist = mismatch.Netlist(corner.netlist.read_text(), str(corner.netlist))
    netlist.add((ROOT / "spice" / "afe.sp").read_text(), "spice/afe.sp")
    return netlist


def main():
    try:
        corner = runner.Corner.from_environment()
        netlist = front_end_netlist(corner)

        # One seed a run. Runs of several seeds cost more a slicer, because the simulator's
        # steps follow every slicer's regeneration.
        groups, untrimmed, trims, residual = [], {}, {}, {}
        for seed in SEEDS:
            group, copies = front_ends(corner, netlist, [seed])
            groups += group
            untrimmed.update(untrimmed_offsets(corner, group, copies))
            trims.update(trim_search(corner, group, copies))
            residual.update(residual_offsets(corner, group, copies, trims))
            progress(f"seed {seed}: codes " + " ".join(str(trims[seed, name]) for name in SLICERS)
                     + ", untrimmed " + " ".join(f"{untrimmed[seed, name] * 1e3:.1f}" for name in SLICERS)
                     + " mV, residual " + " ".join(f"{residual[seed, name] * 1e3:.2f}" for name in DATA_SLICERS)
                     + " mV")

        # worst data slicer
        by_seed = {}
        for (seed, name), value in residual.items():
            by_seed.setdefault(seed, {})[name] = value
        untrimmed_data = {}
        for (seed, name), value in untrimmed.items():
            if name in DATA_SLICERS:
                untrimmed_data.setdefault(seed, {})[name] = value
        worst_seed, worst_name, worst_value = worst(by_seed, untrimmed_data)
        _, _, worst_untrimmed = worst(untrimmed_data)
        _, _, worst_front_end = worst({group.seed: {"xafe": group.offset} for group in groups})
    except (SimulationFailed, ValueError, OSError) as failure:
        print(f"offset bench failed: {failure}", file=sys.stderr)
        return 1
    cpu = runner.cpu_seconds() + runner.cpu_seconds(resource.RUSAGE_SELF)
    report("residual_mv", abs(worst_value) * 1e3)
    report("samples", len(groups))
    report("worst_seed", worst_seed)
    report("worst_slicer", DATA_SLICERS.index(worst_name))
    report("worst_seed_moved", int(worst_seed != WORST_SEED))
    report("untrimmed_mv", abs(worst_untrimmed) * 1e3)
    report("front_end_offset_mv", abs(worst_front_end) * 1e3)
    report("cpu_minutes", cpu / 60)
    return 0


if __name__ == "__main__":
    sys.exit(main())
