"""Slow loop stability bench"""

import sys

import numpy as np

from dumrx import lane, mismatch, runner, stimulus
from dumrx.runner import ROOT, SimulationFailed, progress, report

# Each loop is opened at one gate, or at a pair driven in opposite phase: the front-end instance, its
# cell and the devices whose gates are cut.
LOOPS = {
    "pd_source": ("xtia", "tia", "mspb"),
    "pd_sink": ("xtia", "tia", "mkn"),
    "cgm1": ("xch1", "ch_stage", "mr2"),
    "cgm2": ("xch2", "ch_stage", "mr2"),
    "cgm3": ("xch3", "ch_stage", "mr2"),
    "tia_p": ("xtia", "tia", "mnp"),
    "tia_n": ("xtia", "tia", "mnn"),
    "tia_cm": ("xtia", "tia", "mca"),
    "ti1": ("xch1", "ch_stage", ("m3", "-m4")),
    "ti2": ("xch2", "ch_stage", ("m3", "-m4")),
    "ti3": ("xch3", "ch_stage", ("m3", "-m4")),
}

# Each slicer's trim common-mode loop is opened in one data slicer and in the error slicer: the load
# instance, its clock, low (precharge) or high (decided, latch at the rails), and the cut device. The cut
# at Mpass also opens the Miller loop through Cc, while the cut at Moa opens the path through Cc from the
# first stage to tc, which the cut at Mpass leaves closed.
SLICER_LOOPS = {
    "trim_d0_clock_low": ("xload0", "low", "mpass"),
    "trim_d0_clock_high": ("xload0", "high", "mpass"),
    "trim_d0_at_moa": ("xload0", "low", "moa"),
    "trim_e_clock_low": ("xload4", "low", "mpass"),
    "trim_e_clock_high": ("xload4", "high", "mpass"),
    "trim_e_at_moa": ("xload4", "low", "moa"),
}

START = 1.0
STOP = 100e9
POINTS_PER_DECADE = 40
FRONT_END_BIASES = stimulus.FRONT_END_BIASES
SLICER_BIASES = stimulus.SLICER_BIASES

# The cut gate follows the node that fed it through a low-pass of 1 ohm and 1 MF, whose corner lies
# at 0.16 uHz, seven decades below START. The filter's node is isolated by voltage sources, so its
# large admittance does not reach the circuit's matrix.
FILTER_RESISTANCE = 1.0
FILTER_CAPACITANCE = 1e6

# The supply ramp's step, and the wanted state's core voltages at which the second operating point
# starts its search: vbn near the weak-inversion gate voltage, vbp this far below vdd.
STARTUP_STEP = 0.005
WANTED_VBN = 0.25
WANTED_VBP_DROP = 0.3
WANTED_SR_MV = 10.0
STARTUP_RATIO_BAND = 0.01
STARTUP_OUTPUT_MV = 2.0

# The transient start-up ramps the supply and the reference current over RAMP_TIME and is read at the
# end of the logic's bias wait of 2^10 words of 2.56 ns, counted from the start of the ramp.
RAMP_TIME = 100e-9
BIAS_WAIT = 1024 * 2.56e-9
TRANSIENT_MAX_STEP = 2e-9

OPEN_GATE = "loop_gate"
OPEN_AFE = "afe_open"


def open_cell(netlist, cell, device):
    """Copy of a cell with the gates of one or more devices cut, returning (name, text, gates).

    Each cut gate is driven by the injected AC voltage on top of the low-passed voltage of the node that
    fed it, so that the loop stays closed at DC only. A device named with a leading minus is driven in
    opposite phase from its own node, which opens a differential loop. Each fed node keeps its load
    through a copy of every cut device whose drain, source and bulk follow the original's by voltage
    sources, so that it carries the gates' capacitances, Miller effect and leakage without adding drain
    current to the circuit. gates lists (fed node, driven node), the in-phase one first.
    """
    devices = (device,) if isinstance(device, str) else tuple(device)
    phases = {item.lstrip("-"): item.startswith("-") for item in devices}
    if cell not in netlist.subcircuits:
        raise SimulationFailed(f"the netlist has no subcircuit {cell}")
    subcircuit = netlist.subcircuits[cell]
    name = f"{cell}_open_{'_'.join(phases)}"
    heading = subcircuit.heading.split(None, 2)
    body = [" ".join([heading[0], name] + heading[2:])]
    drives, cut = {}, []
    for where, words in subcircuit.lines:
        # signoff's cells carry each transistor as an N instance of the OSDI model (NMspb for Mspb)
        matched = [item for item in phases if words[0].lower() in (item, f"n{item}")]
        if not matched:
            body.append(" ".join(words))
            continue
        if matched[0] in cut:
            raise SimulationFailed(f"{cell} holds {matched[0]} twice")
        drain, gate, source, bulk = words[1:5]
        inverted = phases[matched[0]]
        if inverted not in drives:
            if any(fed == gate for fed, _ in drives.values()):
                raise SimulationFailed(f"{cell}: {gate} is driven in both phases")
            mark = "_inverted" if inverted else ""
            drives[inverted] = (gate, f"{OPEN_GATE}{mark}")
            body += [
                f"Eloop_follow{mark} loop_follow{mark} 0 {gate} 0 1",
                f"Rloop{mark} loop_follow{mark} loop_filter{mark} {FILTER_RESISTANCE:g}",
                f"Cloop{mark} loop_filter{mark} 0 {FILTER_CAPACITANCE:g}",
                f"Eloop{mark} {OPEN_GATE}{mark} loop_drive{mark} loop_filter{mark} 0 1",
                f"Vloop{mark} loop_drive{mark} 0 dc 0 ac 1" + (" 180" if inverted else ""),
            ]
        elif drives[inverted][0] != gate:
            raise SimulationFailed(f"{cell}: {matched[0]} has its gate on {gate}, not on {drives[inverted][0]}")
        suffix = f"_{len(cut)}" if cut else ""
        cut.append(matched[0])
        body.append(" ".join([words[0], drain, drives[inverted][1], source, bulk] + words[5:]))
        body += [
            f"{words[0]}_load loop_drain{suffix} {gate} loop_source{suffix} loop_bulk{suffix} " + " ".join(words[5:]),
            f"Eloop_drain{suffix} loop_drain{suffix} 0 {drain} 0 1",
            f"Eloop_source{suffix} loop_source{suffix} 0 {source} 0 1",
            f"Eloop_bulk{suffix} loop_bulk{suffix} 0 {bulk} 0 1",
        ]
    missing = [item for item in phases if item not in cut]
    if missing:
        raise SimulationFailed(f"{cell} holds no device {', '.join(missing)}")
    if True in drives and False not in drives:
        raise SimulationFailed(f"{cell}: every cut gate is inverted")
    body.append(f".ends {name}")
    return name, "\n".join(body), [drives[phase] for phase in (False, True) if phase in drives]


def open_front_end(netlist, instance, opened):
    """Copy of the front end whose named instance uses the opened cell."""
    if "afe" not in netlist.subcircuits:
        raise SimulationFailed("the netlist has no subcircuit afe")
    subcircuit = netlist.subcircuits["afe"]
    heading = subcircuit.heading.split(None, 2)
    body = [" ".join([heading[0], OPEN_AFE] + heading[2:])]
    found = False
    for where, words in subcircuit.lines:
        if words[0].lower() == instance:
            nodes, _, parameters = mismatch.instance_parts(words, where)
            words = [words[0]] + nodes + [opened] + parameters
            found = True
        body.append(" ".join(words))
    if not found:
        raise SimulationFailed(f"the front end holds no instance {instance}")
    body.append(f".ends {OPEN_AFE}")
    return "\n".join(body)


def slicer_loads(opened=None, instance=None, clock="low"):
    """The lane's slicers and dummies on the front end's outputs, one of them optionally opened and clocked."""
    if clock not in ("low", "high"):
        raise SimulationFailed(f"a slicer clock is low or high, not {clock}")
    lines, found = [], False
    for line in lane.slicer_loads("outp", "outn", "vdd", "0").splitlines():
        words = line.split()
        nodes, cell, parameters = mismatch.instance_parts(words, "slicer loads")
        if words[0].lower() == instance:
            cell = opened or cell
            nodes[2] = "vdd" if clock == "high" else nodes[2]
            found = True
        lines.append(" ".join([words[0]] + nodes + [cell] + parameters))
    if instance is not None and not found:
        raise SimulationFailed(f"the slicer loads hold no instance {instance}")
    if clock == "high":
        # start the clocked slicer's latch decided, since its balanced state is metastable
        lines.append(f".nodeset v({instance}.op)={{vdd}} v({instance}.on)=0 v({instance}.xp)=0 v({instance}.xn)=0")
    return "\n".join(lines)


def deck_body(cells, front_end=OPEN_AFE, loads=None):
    """Front end at the photodiode's mean current, slicers as in the lane, AC from START to STOP."""
    biases = stimulus.bias_sources("vdd")
    return f"""
.include {ROOT}/spice/afe.sp
{cells}

* supply and bias currents
Vdd vdd 0 {{vdd}}
{biases}

* photodiode at the pattern's mean photocurrent
{stimulus.idle_photodiode()}

* front end
Xafe padp padn outp outn vdd 0 {' '.join(FRONT_END_BIASES)} {front_end}

* slicers and dummies as load, clocks low unless set, trims at mid-scale
{loads if loads is not None else slicer_loads()}

* A 1e12 ohm shunt on every node lets gmin stepping reach the operating point, which the opened first
* common-mode loop did not find without it at fast. It is 1e-5 of the highest node resistance, 15 Mohm.
.options rshunt=1e12
.ac dec {POINTS_PER_DECADE} {START:g} {STOP:g}
"""


def reference_circuit(ramp=False):
    """Closed front end fed by the bias block, the photodiode at the pattern's mean current.

    The slicers are left out. At a supply below about 0.5 V their latches sent every point of the ramp
    into gmin stepping (178 CPU s at fast), and they draw no DC current from the outputs. With ramp the
    supply and the reference current rise together from zero over RAMP_TIME.
    """
    supply, reference = "{vdd}", f"{stimulus.REFERENCE_CURRENT:g}"
    if ramp:
        supply = f"pwl(0 0 {RAMP_TIME:g} {{vdd}})"
        reference = f"pwl(0 0 {RAMP_TIME:g} {stimulus.REFERENCE_CURRENT:g})"
    return f"""
.include {ROOT}/spice/afe.sp

* supply and reference current
Vdd vdd 0 {supply}
Iref vdd iref {reference}
Xbias iref vdd 0 {' '.join(FRONT_END_BIASES)} {' '.join(SLICER_BIASES[:5])} ib_rxi ib_rxq ib_pii ib_piq
+ {' '.join(SLICER_BIASES[5:])} bias

* photodiode at the pattern's mean photocurrent
Ipd pdp pdn dc {stimulus.MEAN_LEVEL:.6g}
Cpd pdp pdn 240f
Lbondp pdp padp 0.2n
Lbondn pdn padn 0.2n

* front end, closed
Xafe padp padn outp outn vdd 0 {' '.join(FRONT_END_BIASES)} afe
"""


def startup_body(vdd, step=STARTUP_STEP):
    """The reference circuit with its supply ramped from 0 to vdd, printing each stage's V(sr) at the end."""
    lines = ["let ramp_end = v(vdd)[length(v(vdd))-1]", 'echo "startup_ramp_end_v = $&ramp_end"']
    for stage in reference_stages():
        lines += [f"let ramped_{stage} = 1000*v(xafe.{stage}.sr)[length(v(xafe.{stage}.sr))-1]",
                  f'echo "startup_ramped_mv_{stage} = $&ramped_{stage}"']
    ramped = "\n".join(lines)
    return f"""{reference_circuit()}
.control
dc vdd 0 {vdd:.6g} {step:g}
{ramped}
.endc
"""


def wanted_body(vdd):
    """The reference circuit's operating point at vdd, searched from each core near its wanted state."""
    lines, nodesets = [], []
    for stage in reference_stages():
        nodesets.append(f".nodeset v(xafe.{stage}.vbn)={WANTED_VBN:g} v(xafe.{stage}.vbp)={vdd - WANTED_VBP_DROP:.6g}")
        lines += [f"let wanted_{stage} = 1000*v(xafe.{stage}.sr)", f'echo "startup_wanted_mv_{stage} = $&wanted_{stage}"']
    lines += ["let wanted_output = 1000*(v(outp)-v(outn))", 'echo "startup_wanted_output_mv = $&wanted_output"',
              "let wanted_common = 500*(v(outp)+v(outn))", 'echo "startup_wanted_common_mode_mv = $&wanted_common"']
    wanted = "\n".join(lines)
    return f"""{reference_circuit()}
{chr(10).join(nodesets)}
.control
op
{wanted}
.endc
"""


def transient_body():
    """The reference circuit powered up from zero, every capacitor discharged, to the end of the bias wait."""
    return f"""{reference_circuit(ramp=True)}

* Gear integration, because the trapezoidal rule stopped on a time step too small at iref just after the ramp.
.options method=gear
.tran 1n {BIAS_WAIT:.6g} 0 {TRANSIENT_MAX_STEP:g} uic
"""


def transient_probes():
    """wrdata columns of the transient start-up: each stage's V(sr) and the differential output in mV."""
    columns = [(f"sr_{stage}", f"1000*v(xafe.{stage}.sr)") for stage in reference_stages()]
    return columns + [("output", "1000*(v(outp)-v(outn))"), ("common_mode", "500*(v(outp)+v(outn))")]


def transient_figures(table, wanted_log):
    """Each reference's V(sr) at the end of the bias wait over its wanted V(sr), the worst of them, the
    differential output's distance from its operating point, and the last time any of these stood outside
    the rows' limits (1% on a reference, STARTUP_OUTPUT_MV on the output)."""
    stages = reference_stages()
    names = [f"sr_{stage}" for stage in stages] + ["output", "common_mode"]
    time = np.asarray(table.get("time", []), dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise SimulationFailed(f"a start-up transient of {time.size} points that do not rise")
    if abs(time[-1] - BIAS_WAIT) > 1e-3 * BIAS_WAIT:
        raise SimulationFailed(f"the start-up transient ends at {time[-1]:.4g} s, not at {BIAS_WAIT:.4g} s")
    columns = {}
    for name in names:
        if name not in table:
            raise SimulationFailed(f"the start-up transient has no column {name}")
        columns[name] = np.asarray(table[name], dtype=float)
        if columns[name].shape != time.shape or not np.all(np.isfinite(columns[name])):
            raise SimulationFailed(f"the start-up transient's {name} is short or not finite")
    wanted = runner.bench_figures(wanted_log, [f"startup_wanted_mv_{stage}" for stage in stages]
                                  + ["startup_wanted_output_mv", "startup_wanted_common_mode_mv"])
    results, outside = {}, np.zeros(time.shape, dtype=bool)
    for stage in stages:
        reference = wanted[f"startup_wanted_mv_{stage}"]
        if reference < WANTED_SR_MV:
            raise SimulationFailed(f"{stage}: the reference's wanted state holds {reference:.4g} mV on Rs")
        ratio = columns[f"sr_{stage}"] / reference
        results[f"startup_transient_ratio_{stage}"] = float(ratio[-1])
        outside |= np.abs(ratio - 1) > STARTUP_RATIO_BAND
    distance = np.abs(columns["output"] - wanted["startup_wanted_output_mv"])
    outside |= distance > STARTUP_OUTPUT_MV
    worst = max(stages, key=lambda stage: abs(results[f"startup_transient_ratio_{stage}"] - 1))
    results["startup_transient_ratio"] = results[f"startup_transient_ratio_{worst}"]
    results["startup_output_mv"] = float(distance[-1])
    results["startup_output_op_mv"] = wanted["startup_wanted_output_mv"]
    results["startup_common_mode_mv"] = float(columns["common_mode"][-1] - wanted["startup_wanted_common_mode_mv"])
    late = np.flatnonzero(outside)
    results["startup_settle_ns"] = float(time[min(late[-1] + 1, time.size - 1)] * 1e9) if late.size else 0.0
    return results


def reference_stages():
    """Gain-stage instances whose constant-gm reference loop the bench opens."""
    return sorted({instance for instance, cell, device in LOOPS.values() if cell == "ch_stage" and device == "mr2"})


def startup_figures(ramp_log, wanted_log, vdd):
    """Each reference's V(sr) after the supply ramp over its wanted V(sr), and the smallest of them."""
    stages = reference_stages()
    figures = runner.bench_figures(ramp_log, ["startup_ramp_end_v"] + [f"startup_ramped_mv_{stage}" for stage in stages])
    if abs(figures["startup_ramp_end_v"] - vdd) > 1e-3:
        raise SimulationFailed(f"the supply ramp ends at {figures['startup_ramp_end_v']:.4g} V, not at {vdd:.4g} V")
    figures.update(runner.bench_figures(wanted_log, [f"startup_wanted_mv_{stage}" for stage in stages]))
    results = {}
    for stage in stages:
        wanted = figures[f"startup_wanted_mv_{stage}"]
        if wanted < WANTED_SR_MV:
            raise SimulationFailed(f"{stage}: the reference's wanted state holds {wanted:.4g} mV on Rs")
        results[f"startup_wanted_mv_{stage}"] = wanted
        results[f"startup_ratio_{stage}"] = figures[f"startup_ramped_mv_{stage}"] / wanted
    results["startup_ratio"] = min(results[f"startup_ratio_{stage}"] for stage in stages)
    return results


def probes(instance, gates, parent="xafe"):
    """wrdata columns of the loop gain T = -v(return)/v(injected), real and imaginary parts. With two
    gates the return and the injection are the differences of the in-phase and the inverted side."""
    path = f"{parent}.{instance}" if parent else instance

    def node(name):
        return f"v({path}.{name})"
    fed = "-".join(node(gate) for gate, _ in gates)
    driven = "-".join(node(drive) for _, drive in gates)
    ratio = f"-({fed})/({driven})" if len(gates) > 1 else f"-{fed}/{driven}"
    return [("real", f"real({ratio})"), ("imag", f"imag({ratio})")]


def modulus_margin(frequency, gain):
    """Smallest |1 + T| over the sweep and its frequency. The sweep must span START to STOP."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 2 * POINTS_PER_DECADE:
        raise SimulationFailed(f"a loop sweep of {frequency.size} points, {gain.size} gains")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise SimulationFailed("the loop sweep holds non-finite values")
    if np.any(np.diff(frequency) <= 0):
        raise SimulationFailed("the loop sweep's frequencies do not rise")
    if frequency[0] > START * (1 + 1e-6) or frequency[-1] < STOP * (1 - 1e-6):
        raise SimulationFailed(f"the loop sweep spans {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                               f"not {START:.4g} to {STOP:.4g} Hz")
    distance = np.abs(1 + gain)
    index = int(np.argmin(distance))
    return float(distance[index]), float(frequency[index])


def read_loop(path):
    """Frequency and complex loop gain from a wrdata file of probes()."""
    table = runner.read_table(path, ["real", "imag"])
    return table["time"], table["real"] + 1j * table["imag"]


def smallest(margins):
    """Name and value of the smallest modulus margin."""
    if not margins:
        raise SimulationFailed("no loop margins")
    values = {name: float(value) for name, value in margins.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise SimulationFailed(f"non-finite loop margins: {values}")
    name = min(values, key=values.get)
    return name, values[name]


def run_loop(corner, name, body, columns, results):
    """Run one opened loop's AC deck, add its figures to results and return its modulus margin."""
    stem = f"loop_{name}"
    runner.run_deck(corner, stem, body, STOP, columns)
    frequency, gain = read_loop(corner.folder / f"{stem}.dat")
    margin, results[f"worst_frequency_hz_{name}"] = modulus_margin(frequency, gain)
    results[f"dc_loop_gain_db_{name}"] = 20 * np.log10(abs(gain[0]))
    results[f"peak_loop_gain_db_{name}"] = 20 * np.log10(np.max(np.abs(gain)))
    progress(f"{name}: modulus margin {margin:.3f} at {results[f'worst_frequency_hz_{name}']:.3g} Hz")
    return margin


def main():
    try:
        corner = runner.Corner.from_environment()
        netlist = mismatch.Netlist(corner.netlist.read_text(), str(corner.netlist))
        netlist.add((ROOT / "spice" / "afe.sp").read_text(), "spice/afe.sp")

        # open each loop in turn
        margins, results = {}, {}
        for name, (instance, cell, device) in LOOPS.items():
            opened, text, gates = open_cell(netlist, cell, device)
            cells = f"{text}\n{open_front_end(netlist, instance, opened)}"
            margins[name] = run_loop(corner, name, deck_body(cells), probes(instance, gates), results)

        # open the trim loop of a data slicer and of the error slicer
        for name, (instance, clock, device) in SLICER_LOOPS.items():
            opened, text, gates = open_cell(netlist, "slicer", device)
            body = deck_body(text, "afe", slicer_loads(opened, instance, clock))
            margins[name] = run_loop(corner, name, body, probes(instance, gates, None), results)

        # ramp the supply for the references' start-up
        runner.run_deck(corner, "startup", startup_body(corner.vdd), None, None)
        runner.run_deck(corner, "wanted", wanted_body(corner.vdd), None, None)
        results.update(startup_figures(corner.folder / "startup.log", corner.folder / "wanted.log", corner.vdd))

        # power up the front end in time and read it at the end of the bias wait
        table = runner.run_deck(corner, "startup_transient", transient_body(), BIAS_WAIT, transient_probes())
        results.update(transient_figures(table, corner.folder / "wanted.log"))

        worst, value = smallest(margins)
        cpu = sum(runner.DECK_CPU.values())
    except (SimulationFailed, ValueError, OSError) as failure:
        print(f"loops bench failed: {failure}", file=sys.stderr)
        return 1
    for name, margin in margins.items():
        report(f"modulus_margin_{name}", margin)
    for name, figure in results.items():
        report(name, figure)
    report("modulus_margin", value)
    progress(f"smallest margin in loop {worst}")
    report("loops_cpu_s", cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
