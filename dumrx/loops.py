"""Slow loop stability bench"""

import sys

import numpy as np

from dumrx import lane, mismatch, runner, stimulus
from dumrx.runner import ROOT, SimulationFailed, progress, report

# Each loop is opened at one gate: the front-end instance, its cell and the device whose gate is cut.
LOOPS = {
    "pd_source": ("xtia", "tia", "mspb"),
    "pd_sink": ("xtia", "tia", "mkn"),
    "cm1": ("xch1", "ch_stage", "mca"),
    "cm2": ("xch2", "ch_stage", "mca"),
    "cm3": ("xch3", "ch_stage", "mca"),
}

START = 1.0
STOP = 100e9
POINTS_PER_DECADE = 40
BIAS_CURRENT = 20e-6
FRONT_END_BIASES = ("ib_tia", "ib_ch1", "ib_ch2", "ib_ch3")
SLICER_BIASES = ("ib_s0", "ib_s1", "ib_s2", "ib_s3", "ib_se", "ib_d90", "ib_d180", "ib_d270")

# The cut gate follows the node that fed it through a low-pass of 1 ohm and 1 MF, whose corner lies
# at 0.16 uHz, seven decades below START. The filter's node is isolated by voltage sources, so its
# large admittance does not reach the circuit's matrix.
FILTER_RESISTANCE = 1.0
FILTER_CAPACITANCE = 1e6

OPEN_GATE = "loop_gate"
OPEN_AFE = "afe_open"


def open_cell(netlist, cell, device):
    """Copy of a cell with one device's gate cut, returning (name, text, gate node).

    The cut gate is driven by the injected AC voltage on top of the low-passed voltage of the node that
    fed it, so that the loop stays closed at DC only. That node keeps its load through a copy of the
    device whose drain, source and bulk follow the original's by voltage sources, so that it carries
    the gate's capacitances, Miller effect and leakage without adding drain current to the circuit.
    """
    if cell not in netlist.subcircuits:
        raise SimulationFailed(f"the netlist has no subcircuit {cell}")
    subcircuit = netlist.subcircuits[cell]
    name = f"{cell}_open_{device}"
    heading = subcircuit.heading.split(None, 2)
    body = [" ".join([heading[0], name] + heading[2:])]
    gate = None
    for where, words in subcircuit.lines:
        # signoff's cells carry each transistor as an N instance of the OSDI model (NMspb for Mspb)
        if words[0].lower() not in (device, f"n{device}"):
            body.append(" ".join(words))
            continue
        if gate is not None:
            raise SimulationFailed(f"{cell} holds {device} twice")
        drain, gate, source, bulk = words[1:5]
        body.append(" ".join([words[0], drain, OPEN_GATE, source, bulk] + words[5:]))
        body += [
            f"Eloop_follow loop_follow 0 {gate} 0 1",
            f"Rloop loop_follow loop_filter {FILTER_RESISTANCE:g}",
            f"Cloop loop_filter 0 {FILTER_CAPACITANCE:g}",
            f"Eloop {OPEN_GATE} loop_drive loop_filter 0 1",
            "Vloop loop_drive 0 dc 0 ac 1",
            f"{words[0]}_load loop_drain {gate} loop_source loop_bulk " + " ".join(words[5:]),
            f"Eloop_drain loop_drain 0 {drain} 0 1",
            f"Eloop_source loop_source 0 {source} 0 1",
            f"Eloop_bulk loop_bulk 0 {bulk} 0 1",
        ]
    if gate is None:
        raise SimulationFailed(f"{cell} holds no device {device}")
    body.append(f".ends {name}")
    return name, "\n".join(body), gate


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


def deck_body(cells):
    """Opened front end at the photodiode's mean current, slicers as in the lane, AC from START to STOP."""
    biases = "\n".join(f"Iib_{name[3:]} vdd {name} {BIAS_CURRENT}" for name in FRONT_END_BIASES + SLICER_BIASES)
    return f"""
.include {ROOT}/spice/afe.sp
{cells}

* supply and bias currents
Vdd vdd 0 {{vdd}}
{biases}

* photodiode at the pattern's mean photocurrent
Ipd pdp pdn dc {stimulus.MEAN_LEVEL:.6g}
Cpd pdp pdn 240f
Lbondp pdp bondp 0.2n
Rbondp bondp padp 0.1
Lbondn pdn bondn 0.2n
Rbondn bondn padn 0.1

* front end with one loop opened
Xafe padp padn outp outn vdd 0 {' '.join(FRONT_END_BIASES)} {OPEN_AFE}

* slicers and dummies as load, clocks low, trims at mid-scale
{lane.slicer_loads('outp', 'outn', 'vdd', '0')}

* A 1e12 ohm shunt on every node lets gmin stepping reach the operating point, which the opened first
* common-mode loop did not find without it at fast. It is 1e-5 of the highest node resistance, 15 Mohm.
.options rshunt=1e12
.ac dec {POINTS_PER_DECADE} {START:g} {STOP:g}
"""


def probes(instance, gate):
    """wrdata columns of the loop gain T = -v(return)/v(injected), real and imaginary parts."""
    ratio = f"-v(xafe.{instance}.{gate})/v(xafe.{instance}.{OPEN_GATE})"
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


def main():
    try:
        corner = runner.Corner.from_environment()
        netlist = mismatch.Netlist(corner.netlist.read_text(), str(corner.netlist))
        netlist.add((ROOT / "spice" / "afe.sp").read_text(), "spice/afe.sp")

        # open each loop in turn
        margins, results = {}, {}
        for name, (instance, cell, device) in LOOPS.items():
            opened, text, gate = open_cell(netlist, cell, device)
            cells = f"{text}\n{open_front_end(netlist, instance, opened)}"
            stem = f"loop_{name}"
            runner.run_deck(corner, stem, deck_body(cells), STOP, probes(instance, gate))
            frequency, gain = read_loop(corner.folder / f"{stem}.dat")
            margins[name], results[f"worst_frequency_hz_{name}"] = modulus_margin(frequency, gain)
            results[f"dc_loop_gain_db_{name}"] = 20 * np.log10(abs(gain[0]))
            results[f"peak_loop_gain_db_{name}"] = 20 * np.log10(np.max(np.abs(gain)))
            progress(f"{name}: modulus margin {margins[name]:.3f} at {results[f'worst_frequency_hz_{name}']:.3g} Hz")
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
