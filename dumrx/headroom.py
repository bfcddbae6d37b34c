"""Headroom bench"""

import argparse
import csv
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from dumrx import lane, mismatch, stimulus
from dumrx.runner import ROOT, Corner, SimulationFailed, progress, report, run_deck

# The die supply is an ideal source at the die, held at the lowest die supply that the lane bench
# reports (die_min_v with 35 mVpp of aggressor, 0.639, 0.672 and 0.706 V at slow, typ and fast, each
# 26 to 29 mV under the board supply). The bench takes the board supply less 30 mV, rounded down to
# 5 mV: 0.635, 0.670 and 0.705 V. The row is read at slow, where the stacks have least room.
DIE_DROP_MV = 30


def die_supply(board_volts):
    """The die supply in volts for a board supply, DIE_DROP_MV under it and rounded down to 5 mV."""
    millivolts = round(board_volts * 1e3) - DIE_DROP_MV
    return (millivolts - millivolts % 5) * 1e-3

STEM = "headroom_op"
DEVICES_FILE = "headroom_devices.csv"
RECORD_FILE = "headroom_run.txt"

# A constant-gm reference below this voltage on Rs has settled in its zero-current state.
WANTED_SR_MV = 10.0

# Judge the front end, the bias block and the four data slicers and the error slicer. The three
# clock-load dummies sit on the data lines as in the lane but are left out of the figures, because
# they are copies of a data slicer at the same code, bias and inputs.
FRONT_END = "xafe"
BIAS = "xbias"
SLICERS = ("xload0", "xload1", "xload2", "xload3", "xload4")
STAGES = ("xch1", "xch2", "xch3")

CLOCK_BIASES = stimulus.CLOCK_BIASES

# block of each judged device, by cell
BLOCKS = {
    "tia": {
        "mspc": "pd_source", "mspb": "pd_source", "mcpc": "pd_source", "mcpb": "pd_source",
        "mknc": "pd_sink", "mkn": "pd_sink",
        "mnp": "tia", "mlp": "tia", "mnn": "tia", "mln": "tia",
        "mbias": "tia_bias", "mbmc": "tia_bias", "mbmcc": "tia_bias", "mpc": "tia_bias",
        "mrm": "tia_common_mode", "mrp": "tia_common_mode", "mrq": "tia_common_mode", "mrep": "tia_common_mode",
        "mtc": "tia_common_mode", "mca": "tia_common_mode", "mcb": "tia_common_mode",
        "mpa": "tia_common_mode", "mpb": "tia_common_mode",
    },
    "ch_stage": {
        "m1": "ch_pairs", "m2": "ch_pairs", "m3": "ch_pairs", "m4": "ch_pairs",
        "mtaila": "ch_tails", "mtailat": "ch_tails", "mtailb": "ch_tails", "mtailbt": "ch_tails",
        "mfeed": "ch_feed", "mfeedb": "ch_feed",
        "maip": "ch_inductors", "main": "ch_inductors",
        "mcm2": "ch_references", "mcm1": "ch_references", "mr1": "ch_references", "mrc": "ch_references",
        "mr2": "ch_references", "mr3": "ch_references", "mr3t": "ch_references", "mr4": "ch_references",
        "mr4t": "ch_references", "mr5": "ch_references", "mr5t": "ch_references", "mr6": "ch_references",
        "mr6t": "ch_references",
    },
    "slicer": {
        **{f"mk{bit}": "slicer_trim" for bit in range(8)},
        "mkc": "slicer_trim", "mib": "slicer_trim",
        "mot": "slicer_trim", "moa": "slicer_trim", "mob": "slicer_trim",
        "mpa": "slicer_trim", "mpb": "slicer_trim",
    },
}

# devices left out, by cell, with the reason
LEFT_OUT = {
    "tia": {
        "mdkp": "off copy of Mknc for capacitance balance, gate on its source",
    },
    "ch_stage": {
        "mstart": "start-up device, off once the reference runs",
    },
    "slicer": {
        **{name: "clocked, carries no current with the clock low and decides at the rails when high"
           for name in ("mtail", "minp", "minn", "mtrp", "mtrn", "mlnp", "mlnn", "mlpp", "mlpn",
                        "mrop", "mron", "mrxp", "mrxn")},
        **{name: "logic at the rails (output buffers, NOR latch, output driver)"
           for name in ("mbpp", "mbpn", "mbnp", "mbnn", "mna1", "mna2", "mna3", "mna4",
                        "mnb1", "mnb2", "mnb3", "mnb4", "mqp", "mqn", "mqdp", "mqdn")},
        **{f"ms{bit}{side}": "trim steering switch, in triode by design"
           for bit in range(8) for side in "ab"},
        "mscb": "always-on switch that matches the steering switches' drop, in triode by design",
        "mpass": "low-drop pass device of the trim loads' supply, in triode by design inside its loop",
        **{f"mi{bit}{side}": "trim bit inverter, logic at the rails" for bit in range(8) for side in "pn"},
    },
}

BLOCK_ORDER = ("pd_source", "pd_sink", "tia", "tia_bias", "tia_common_mode", "ch_pairs", "ch_tails", "ch_feed",
               "ch_inductors", "ch_references", "bias", "slicer_trim")

BLOCK_TITLES = {
    "pd_source": "Photodiode source",
    "pd_sink": "Photodiode sink",
    "tia": "TIA halves and their loads",
    "tia_bias": "TIA bias line and source cascode gate",
    "tia_common_mode": "TIA common-mode loop and its reference",
    "ch_pairs": "Cherry-Hooper input and transimpedance pairs",
    "ch_tails": "Cherry-Hooper tails",
    "ch_feed": "Cherry-Hooper supply feed-forward",
    "ch_inductors": "Cherry-Hooper active inductors",
    "ch_references": "Cherry-Hooper constant-gm, tail and feed-forward gate references",
    "bias": "Bias block mirrors",
    "slicer_trim": "Slicer trim sinks and common-mode amplifier",
}

_PRINTED = re.compile(r"^(v\([^)\s]+\)|@[^\s\[]+\[(?:vdssat|gds|gm)\]) = (\S+)\s*$", re.M)

# terminal count of each passive element, by its letter
PASSIVE_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "f": 2, "h": 2, "e": 4, "g": 4, "k": 0}

# the only elements that a self-cascode's middle node may carry besides the pair
WIRE_PREFIX = "cw_"


@dataclass
class Device:
    path: str
    block: str
    polarity: int
    drain: str
    source: str
    gate: str = ""
    bulk: str = ""
    model: str = ""
    fins: int = 0
    parameters: tuple = ()

    @property
    def simulator_name(self):
        # ngspice names an OSDI instance by its first letter and then the whole path
        *above, name = self.path.split(".")
        return ".".join(["n"] + above + [f"n{name}"])

    @property
    def family(self):
        return self.model.lower().split("_")[0]


@dataclass
class Composite:
    """A self-cascode judged as one device: the source-side device under the drain-side one."""
    bottom: Device
    top: Device

    @property
    def path(self):
        above, _, name = self.top.path.rpartition(".")
        if self.bottom.path.rpartition(".")[0] == above:
            return f"{self.bottom.path}+{name}"
        return f"{self.bottom.path}+{self.top.path}"

    @property
    def cell(self):
        return self.bottom.path.rpartition(".")[0]

    @property
    def block(self):
        return self.bottom.block

    @property
    def polarity(self):
        return self.bottom.polarity

    @property
    def drain(self):
        return self.top.drain

    @property
    def source(self):
        return self.bottom.source

    @property
    def fins(self):
        return self.bottom.fins + self.top.fins

    @property
    def probe_name(self):
        return "nprobe_" + self.bottom.path.replace(".", "_")


@dataclass
class Margin:
    device: object
    vds: float
    vdsat: float
    output_ohms: float = None

    @property
    def volts(self):
        return saturation_margin(self.device.polarity, self.vds, self.vdsat)


def saturation_margin(polarity, vds, vdsat):
    """vds - vdsat for an n device (polarity 1), -vds - vdsat for a p device (polarity -1), in volts.

    BSIM-CMG reports vdssat as a magnitude for both types. A device whose drain sits on the wrong side
    of its source gets a margin below -vdsat, so it counts as out of saturation.
    """
    if polarity not in (1, -1):
        raise SimulationFailed(f"polarity {polarity} is neither 1 nor -1")
    if not (math.isfinite(vds) and math.isfinite(vdsat)) or vdsat < 0:
        raise SimulationFailed(f"vds {vds} and vdsat {vdsat} give no margin")
    return polarity * vds - vdsat


def smallest(margins):
    """The margin with the least volts, the first of equal ones."""
    margins = list(margins)
    if not margins:
        raise SimulationFailed("no devices to judge")
    worst = margins[0]
    for margin in margins[1:]:
        if margin.volts < worst.volts:
            worst = margin
    return worst


def device_name(word):
    """The schematic's device name from a netlist line's first word (NMtaila as mtaila)."""
    name = word.lower()
    return name[1:] if name.startswith("nm") else name


def polarity_of(model, where):
    kind = model.lower().split("_")[0]
    if kind not in ("nmos", "pmos"):
        raise SimulationFailed(f"{where}: model {model} is neither nmos nor pmos")
    return 1 if kind == "nmos" else -1


def ports_of(heading):
    words = mismatch.tokens_of(heading, "heading")[2:]
    ports = []
    for word in words:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word.lower())
    return ports


@dataclass
class Element:
    path: str
    cell: str
    where: str
    words: list
    nodes: list
    values: dict


def elements(netlist, top):
    """Every transistor and passive element below each top-level instance, with its terminals as deck
    nodes and its instance's parameter values.

    `top` maps an instance name to (top-level nodes, cell) or (top-level nodes, cell, parameters).
    A transistor's path uses the schematic's device name (xafe.xch1.mtaila).
    """
    found = []

    def walk(cell, path, nodes, given):
        if cell not in netlist.subcircuits:
            raise SimulationFailed(f"{path}: subcircuit {cell} is not defined")
        subcircuit = netlist.subcircuits[cell]
        ports = ports_of(subcircuit.heading)
        if len(ports) != len(nodes):
            raise SimulationFailed(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {cell}")
        mapping = dict(zip(ports, nodes))
        values = {**netlist.defaults(cell), **given}

        def node(name):
            name = name.lower()
            if name in mapping:
                return mapping[name]
            return "0" if name == "0" else f"{path}.{name}"

        for where, words in subcircuit.lines:
            letter = words[0][0].lower()
            if letter == "x":
                inner, child, parameters = mismatch.instance_parts(words, where)
                walk(child.lower(), f"{path}.{words[0].lower()}", [node(item) for item in inner],
                     mismatch.parameter_values(parameters, where, values))
            elif letter in "mn":
                found.append(Element(f"{path}.{device_name(words[0])}", cell, where, words,
                                     [node(item) for item in words[1:5]], values))
            elif letter in PASSIVE_NODES:
                terminals = [word for word in words[1:1 + PASSIVE_NODES[letter]] if "=" not in word
                             and not word.startswith("{")]
                found.append(Element(f"{path}.{words[0].lower()}", cell, where, words,
                                     [node(item) for item in terminals], values))
            else:
                raise SimulationFailed(f"{where}: element {words[0]} is neither a transistor nor a known passive")

    for instance, (nodes, cell, *rest) in top.items():
        given = {key.lower(): float(value) for key, value in (rest[0] if rest else {}).items()}
        walk(cell.lower(), instance.lower(), [item.lower() for item in nodes], given)
    return found


def device_parameters(element):
    """A transistor line's parameters other than nfin, with brace expressions evaluated."""
    parameters = []
    for word in element.words[6:]:
        key, _, value = word.partition("=")
        if key.lower() == "nfin":
            continue
        if value.startswith("{") and value.endswith("}"):
            value = f"{mismatch.evaluate(value[1:-1], element.values, element.where):g}"
        parameters.append(f"{key.lower()}={value}")
    return tuple(parameters)


def flatten(netlist, top, blocks=BLOCKS, left_out=LEFT_OUT):
    """The judged devices below each top-level instance, with their terminals as deck nodes.

    `top` maps an instance name to (top-level nodes, cell) or (top-level nodes, cell, parameters). A
    cell in `blocks` must give every transistor a block or a reason in `left_out`, and a transistor in
    a cell that `blocks` does not name falls in the block named after its cell (the bias block).
    """
    devices = []
    for element in elements(netlist, top):
        if element.words[0][0].lower() not in "mn":
            continue
        cell, words, where = element.cell, element.words, element.where
        name = device_name(words[0])
        if name in left_out.get(cell, {}):
            continue
        if cell in blocks:
            if name not in blocks[cell]:
                raise SimulationFailed(f"{where}: {cell} device {name} has no block and no reason to leave it out")
            block = blocks[cell][name]
        else:
            block = cell
        drain, gate, source, bulk = element.nodes
        devices.append(Device(element.path, block, polarity_of(words[5], where), drain, source, gate, bulk,
                              words[5].lower(), mismatch.device_fins(words, where, element.values),
                              device_parameters(element)))
    if not devices:
        raise SimulationFailed("no devices to judge")
    return devices


def connections(netlist, top):
    """The element terminals on each deck node below the top-level instances, as (element path, index)."""
    found = {}
    for element in elements(netlist, top):
        for index, node in enumerate(element.nodes):
            found.setdefault(node, []).append((element.path, index))
    return found


def self_cascodes(devices, links):
    """Self-cascode pairs among the judged devices, found from the connections alone.

    A pair is two devices of one model family (nmos or pmos, of any flavour) on one gate node, the
    source-side device's drain being the drain-side device's source. Their middle node must carry
    nothing else but wire capacitors, and it must lie inside a cell, because a top-level node may
    carry elements of the deck that `links` does not list. A device that would belong to two pairs
    (a stack of three) is judged alone.
    """
    by_source = {}
    for device in devices:
        by_source.setdefault(device.source, []).append(device)
    pairs = []
    for bottom in devices:
        middle = bottom.drain
        if "." not in middle:
            continue
        for top in by_source.get(middle, []):
            if top is bottom or top.family != bottom.family or top.gate != bottom.gate:
                continue
            others = [(path, index) for path, index in links.get(middle, [])
                      if (path, index) not in ((bottom.path, 0), (top.path, 2))]
            if all(path.rpartition(".")[2].startswith(WIRE_PREFIX) for path, _ in others):
                pairs.append(Composite(bottom, top))

    # leave stacks of three to the single-device check
    counts = {}
    for pair in pairs:
        for device in (pair.bottom, pair.top):
            counts[device.path] = counts.get(device.path, 0) + 1
    composites = []
    for pair in pairs:
        if counts[pair.bottom.path] > 1 or counts[pair.top.path] > 1:
            progress(f"{pair.path} is part of a longer stack and is judged device by device")
            continue
        if pair.bottom.block != pair.top.block:
            raise SimulationFailed(f"self-cascode {pair.path} lies in blocks {pair.bottom.block} and {pair.top.block}")
        composites.append(pair)
    return composites


def judged_items(devices, composites):
    """The composites and every device that is not in one, in the devices' order."""
    members = {device.path: composite for composite in composites for device in (composite.bottom, composite.top)}
    items = []
    for device in devices:
        if device.path not in members:
            items.append(device)
        elif members[device.path].bottom is device:
            items.append(members[device.path])
    return items


def probes(devices, extra_nodes=(), composites=()):
    """Print lines for every drain and source voltage, every device's vdssat and, for each composite,
    its probe's vdssat and the small-signal values of its output resistance."""
    nodes = sorted({node for device in devices for node in (device.drain, device.source) if node != "0"}
                   | set(extra_nodes))
    lines = [f"print v({node})" for node in nodes]
    lines += [f"print @{device.simulator_name}[vdssat]" for device in devices]
    for composite in composites:
        lines += [f"print @{composite.probe_name}[vdssat]",
                  f"print @{composite.top.simulator_name}[gm]",
                  f"print @{composite.top.simulator_name}[gds]",
                  f"print @{composite.bottom.simulator_name}[gds]"]
    return "\n".join(lines)


def composite_probes(composites):
    """Deck lines of one probe device per composite, on copies of the composite's terminal voltages."""
    # Bias the probe at the pair's own vgs and vds, not at the pair's current. The pair saturates when
    # its drain-side device does, near the gate voltage less that device's threshold, whereas a probe
    # of the total fins carrying the pair's current would sit at a lower vgs and report a smaller
    # vdssat. Ideal controlled sources copy the four terminals, so the probe loads no node of the deck.
    copies = {"0": "0"}
    lines = []
    for composite in composites:
        for node in (composite.drain, composite.bottom.gate, composite.source, composite.bottom.bulk):
            if node not in copies:
                copies[node] = f"probe_copy{len(copies)}"
                lines.append(f"E{copies[node]} {copies[node]} 0 {node} 0 1")
    for composite in composites:
        terminals = [copies[node] for node in
                     (composite.drain, composite.bottom.gate, composite.source, composite.bottom.bulk)]
        lines.append(" ".join([f"N{composite.probe_name[1:]}", *terminals, composite.top.model,
                               *composite.top.parameters, f"nfin={composite.fins}"]))
    return "\n".join(lines)


def cascode_resistance(gm_top, gds_top, gds_bottom):
    """Output resistance in ohms of a device on top of another: 1/gds_top + 1/gds_bottom plus
    gm_top/(gds_top gds_bottom), the drain-side device's gain on the source-side device's resistance."""
    values = (gm_top, gds_top, gds_bottom)
    if not all(math.isfinite(value) for value in values) or gm_top < 0 or gds_top <= 0 or gds_bottom <= 0:
        raise SimulationFailed(f"gm {gm_top}, gds {gds_top} and {gds_bottom} give no output resistance")
    return 1 / gds_top + 1 / gds_bottom + gm_top / (gds_top * gds_bottom)


def kilohms(ohms):
    """Ohms as kOhm text with three significant digits and no exponent."""
    digits = max(0, 2 - math.floor(math.log10(ohms * 1e-3))) if ohms > 0 else 0
    return f"{ohms * 1e-3:.{digits}f}"


def printed_values(text):
    printed = {}
    for name, value in _PRINTED.findall(text):
        if name in printed:
            raise SimulationFailed(f"{name} is printed twice")
        printed[name] = value
    return printed


def printed_number(printed, name):
    if name not in printed:
        raise SimulationFailed(f"the operating point has no {name}")
    try:
        value = float(printed[name])
    except ValueError:
        raise SimulationFailed(f"{name} = {printed[name]} is not a number") from None
    if not math.isfinite(value):
        raise SimulationFailed(f"{name} is not finite")
    return value


def read_operating_point(text, devices, extra_nodes=(), composites=()):
    """Node voltages and vdssat from the printed operating point, as dicts. Every value must be printed
    once and be a finite number. A composite's vdssat is its probe's, under the composite's path."""
    printed = printed_values(text)
    voltages = {"0": 0.0}
    for device in devices:
        for node in (device.drain, device.source):
            if node not in voltages:
                voltages[node] = printed_number(printed, f"v({node})")
    for node in extra_nodes:
        voltages[node] = printed_number(printed, f"v({node})")
    vdsat = {}
    named = [(device.path, device.simulator_name) for device in devices]
    named += [(composite.path, composite.probe_name) for composite in composites]
    for path, simulator_name in named:
        vdsat[path] = printed_number(printed, f"@{simulator_name}[vdssat]")
        if vdsat[path] < 0:
            raise SimulationFailed(f"{path}: vdssat {vdsat[path]} is negative")
    return voltages, vdsat


def read_output_resistances(text, composites):
    """Each composite's output resistance in ohms from the printed gm and gds, by its path."""
    printed = printed_values(text)
    resistances = {}
    for composite in composites:
        top, bottom = composite.top.simulator_name, composite.bottom.simulator_name
        resistances[composite.path] = cascode_resistance(printed_number(printed, f"@{top}[gm]"),
                                                         printed_number(printed, f"@{top}[gds]"),
                                                         printed_number(printed, f"@{bottom}[gds]"))
    return resistances


def margins_of(items, voltages, vdsat, resistances=None):
    """Margins of devices and composites. A composite's vds runs from its top drain to its bottom source."""
    margins = []
    for item in items:
        margin = Margin(item, voltages[item.drain] - voltages[item.source], vdsat[item.path])
        if isinstance(item, Composite):
            if resistances is None or item.path not in resistances:
                raise SimulationFailed(f"{item.path} has no output resistance")
            margin.output_ohms = resistances[item.path]
        margins.append(margin)
    return margins


def block_worst(margins, order=BLOCK_ORDER):
    """The smallest margin of each block, in the given order. A block without devices fails."""
    found = {}
    for margin in margins:
        found.setdefault(margin.device.block, []).append(margin)
    unknown = set(found) - set(order)
    if unknown:
        raise SimulationFailed(f"devices in blocks {', '.join(sorted(unknown))}, which are not judged")
    missing = [block for block in order if block not in found]
    if missing:
        raise SimulationFailed(f"no devices in {', '.join(missing)}")
    return {block: smallest(found[block]) for block in order}


def in_triode(margins):
    return [margin for margin in margins if margin.volts < 0]


def instances():
    """Top-level instances of the deck whose devices are judged, as nodes and cell."""
    biases = stimulus.FRONT_END_BIASES
    slicer_biases = stimulus.SLICER_BIASES
    top = {
        FRONT_END: (["padp", "padn", "outp", "outn", "vdd", "0", *biases], "afe"),
        BIAS: (["iref", "vdd", "0", *biases, *slicer_biases[:5], *CLOCK_BIASES, *slicer_biases[5:]], "bias"),
    }
    for line in lane.slicer_loads("outp", "outn", "vdd", "0").splitlines():
        words = line.split()
        if words[0].lower() in SLICERS:
            nodes, cell, parameters = mismatch.instance_parts(words, "slicer loads")
            top[words[0].lower()] = (nodes, cell, mismatch.parameter_values(parameters, "slicer loads"))
    if set(SLICERS) - set(top):
        raise SimulationFailed("the lane's slicer loads lack a judged slicer")
    return top


def deck_body(supply, composites=()):
    """Front end, bias block and slicers on one ideal die supply, the photodiode at its mean current,
    and the composites' probes."""
    judged = instances()
    clock_loads = stimulus.clock_bias_loads()
    return f"""
.include {ROOT}/spice/afe.sp

* die supply and reference current
* The decap is open at an operating point and is left out.
Vdd vdd 0 {supply:.6g}
Iref vdd iref {stimulus.REFERENCE_CURRENT:g}

* bias block, its clock-path outputs ending in the 2-fin diode of clk_rx and pi
Xbias {' '.join(judged[BIAS][0])} bias
{clock_loads}

* photodiode at the pattern's mean photocurrent
{stimulus.idle_photodiode()}

* front end
Xafe {' '.join(judged[FRONT_END][0])} afe

* slicers and clock-load dummies, clocks low, trims at mid-scale
{lane.slicer_loads('outp', 'outn', 'vdd', '0')}

* self-cascode probes
{composite_probes(composites)}
"""


def reference_nodes():
    return [f"{FRONT_END}.{stage}.sr" for stage in STAGES]


def check_references(voltages):
    """Each stage's constant-gm reference must run, not rest in its zero-current state."""
    for node in reference_nodes():
        if voltages[node] * 1e3 < WANTED_SR_MV:
            raise SimulationFailed(f"v({node}) = {voltages[node] * 1e3:.2f} mV: the reference has not started")


def commit_of_tree():
    """The checked-out commit, marked when the tree differs from it, or 'unknown' outside git."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    commit = head.stdout.strip()
    return commit + (" with local changes" if status.stdout.strip() else "")


def write_run(folder, corner, supply, margins):
    """The run's record and every judged device's figures, for the datasheet table. A composite's row
    names its source-side device, its drain-side device, their fins and its output resistance."""
    (folder / RECORD_FILE).write_text(f"commit = {commit_of_tree()}\ncorner = {corner}\nsupply_v = {supply:g}\n")
    with open(folder / DEVICES_FILE, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "block", "polarity", "vds_v", "vdsat_v", "drain_side", "source_fins",
                         "drain_fins", "output_ohm"])
        for margin in margins:
            item = margin.device
            if isinstance(item, Composite):
                row = [item.bottom.path, item.block, item.polarity, item.top.path, item.bottom.fins, item.top.fins,
                       f"{margin.output_ohms:.6g}"]
            else:
                row = [item.path, item.block, item.polarity, "", "", "", ""]
            writer.writerow(row[:3] + [f"{margin.vds:.9g}", f"{margin.vdsat:.9g}"] + row[3:])


def read_run(folder):
    """A run folder's record and margins, as written by write_run. Anything missing or garbled fails."""
    folder = Path(folder)
    record_path, devices_path = folder / RECORD_FILE, folder / DEVICES_FILE
    if not record_path.exists() or not devices_path.exists():
        raise SimulationFailed(f"{folder} holds no headroom run")
    record = {}
    for line in record_path.read_text().splitlines():
        key, equals, value = line.partition(" = ")
        if not equals:
            raise SimulationFailed(f"{record_path}: unreadable line {line}")
        record[key] = value.strip()
    if set(record) != {"commit", "corner", "supply_v"} or record["commit"] == "unknown":
        raise SimulationFailed(f"{record_path}: needs its commit, corner and supply")
    margins = []
    with open(devices_path, newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                device = Device(row["device"], row["block"], int(row["polarity"]), "", "")
                margin = Margin(device, float(row["vds_v"]), float(row["vdsat_v"]))
                if row["drain_side"]:
                    device.fins = int(row["source_fins"])
                    top = Device(row["drain_side"], device.block, device.polarity, "", "", fins=int(row["drain_fins"]))
                    margin = Margin(Composite(device, top), margin.vds, margin.vdsat, float(row["output_ohm"]))
                    if not math.isfinite(margin.output_ohms) or margin.output_ohms <= 0 or min(device.fins, top.fins) < 1:
                        raise ValueError
                elif row["drain_side"] is None or any(row[key] for key in ("source_fins", "drain_fins", "output_ohm")):
                    raise ValueError
            except (KeyError, TypeError, ValueError):
                raise SimulationFailed(f"{devices_path}: unreadable row {row}") from None
            saturation_margin(device.polarity, margin.vds, margin.vdsat)
            margins.append(margin)
    if not margins:
        raise SimulationFailed(f"{devices_path}: no devices")
    return record, margins


def stage_of(path):
    parts = path.split(".")
    return parts[1] if len(parts) > 2 and parts[0] == FRONT_END and parts[1] in STAGES else None


def document(runs, command):
    """The datasheet's headroom tables for the given runs, each (folder, record, margins)."""
    lines = [
        "# Headroom",
        "",
        f"Generated by `{command}`. Do not edit by hand.",
        "",
        "Each table comes from one operating point of the headroom bench, with the die supply held by an",
        "ideal source at the lowest die supply that the lane bench reports at the corner and the photodiode",
        "at the pattern's mean current. The margin is vds less the model's vdssat (the reverse for a p",
        "device), in mV, and a negative margin means the device is out of saturation.",
        "",
        "A self-cascode's source-side device runs in triode by design, so every self-cascode is judged as",
        "one composite device, in place of its two devices. The bench finds the pairs in the flattened",
        "netlist: two devices of one type on one gate node, the drain of one being the source of the other,",
        "with nothing but wire capacitors on the node between them. The composite's vds runs from the",
        "drain-side device's drain to the source-side device's source. Its vdssat is that of one probe",
        "device of the pair's total fin count at the composite's own vgs and vds, because the pair",
        "saturates when its drain-side device does. Where the two devices differ in flavour (rvt under",
        "slvt in the bias block's reference sink), the probe takes the drain-side device's flavour, whose",
        "threshold sets that point. The output resistance comes from the operating point's gm and gds of",
        "the two devices, as 1/gds of each plus the drain-side device's gm over the product of the two gds.",
    ]
    for folder, record, margins in runs:
        worst = block_worst(margins)
        triode = sorted(in_triode(margins), key=lambda margin: margin.volts)
        lines += [
            "",
            f"## {record['corner'].capitalize()} corner at {float(record['supply_v']):.3f} V",
            "",
            f"Run: `signoff sim signoff/lane.toml headroom --corner {record['corner']}` on commit "
            f"{record['commit']}, read from `{folder}`.",
            "",
            "| Block | Smallest margin (mV) | Device | vds (mV) | vdsat (mV) |",
            "|---|---|---|---|---|",
        ]
        for block, margin in worst.items():
            lines.append(f"| {BLOCK_TITLES[block]} | {margin.volts * 1e3:.1f} | {margin.device.path} | "
                         f"{margin.vds * 1e3:.1f} | {margin.vdsat * 1e3:.1f} |")
        lines += ["", f"Smallest margin {smallest(margins).volts * 1e3:.1f} mV over {len(margins)} devices, "
                      f"{len(triode)} of them out of saturation, with each self-cascode counted as one device."]
        by_stage = {}
        for margin in margins:
            stage = stage_of(margin.device.path)
            if stage:
                by_stage.setdefault(margin.device.block, {}).setdefault(stage, []).append(margin)
        lines += ["", "| Gain-stage group | " + " | ".join(f"{stage[1:]} (mV)" for stage in STAGES) + " |",
                  "|---|" + "---|" * len(STAGES)]
        for block in BLOCK_ORDER:
            if block in by_stage:
                cells = []
                for stage in STAGES:
                    margin = smallest(by_stage[block][stage])
                    cells.append(f"{margin.volts * 1e3:.1f} ({margin.device.path.split('.')[-1]})")
                title = BLOCK_TITLES[block].removeprefix("Cherry-Hooper ")
                lines.append(f"| {title[0].upper()}{title[1:]} | " + " | ".join(cells) + " |")
        composites = sorted((margin for margin in margins if isinstance(margin.device, Composite)),
                            key=lambda margin: margin.device.path)
        if composites:
            lines += ["", f"These {len(composites)} self-cascodes are judged as one device each.", "",
                      "| Cell | Source-side device | Drain-side device | Fins | vds (mV) | vdsat (mV) | Margin (mV) | "
                      "Output resistance (kΩ) |", "|---|---|---|---|---|---|---|---|"]
            for margin in composites:
                item = margin.device
                lines.append(f"| {item.cell} | {item.bottom.path.rpartition('.')[2]} | "
                             f"{item.top.path.removeprefix(item.cell + '.')} | {item.bottom.fins} + {item.top.fins} | "
                             f"{margin.vds * 1e3:.1f} | {margin.vdsat * 1e3:.1f} | {margin.volts * 1e3:.1f} | "
                             f"{kilohms(margin.output_ohms)} |")
        if triode:
            lines += ["", "| Device out of saturation | vds (mV) | vdsat (mV) | Margin (mV) |", "|---|---|---|---|"]
            for margin in triode:
                lines.append(f"| {margin.device.path} | {margin.vds * 1e3:.1f} | {margin.vdsat * 1e3:.1f} | "
                             f"{margin.volts * 1e3:.1f} |")
    return "\n".join(lines) + "\n"


def run_bench():
    corner = Corner.from_environment()
    supply = die_supply(corner.vdd)

    # read the cells and the front end above them
    netlist = mismatch.Netlist(corner.netlist.read_text(), str(corner.netlist))
    netlist.add((ROOT / "spice" / "afe.sp").read_text(), "spice/afe.sp")
    top = instances()
    devices = flatten(netlist, top)
    composites = self_cascodes(devices, connections(netlist, top))
    items = judged_items(devices, composites)
    progress(f"{len(items)} devices judged at {supply:g} V, {len(composites)} of them self-cascodes")

    # one operating point
    control = f".control\nop\n{probes(devices, reference_nodes(), composites)}\n.endc\n"
    run_deck(corner, STEM, deck_body(supply, composites) + control, None, None)
    text = (corner.folder / f"{STEM}.log").read_text(errors="replace")
    voltages, vdsat = read_operating_point(text, devices, reference_nodes(), composites)
    resistances = read_output_resistances(text, composites)
    check_references(voltages)

    # margins by block
    margins = margins_of(items, voltages, vdsat, resistances)
    write_run(corner.folder, corner.name, supply, margins)
    for margin in margins:
        if isinstance(margin.device, Composite):
            progress(f"self-cascode {margin.device.path}: {margin.volts * 1e3:.1f} mV "
                     f"(vds {margin.vds * 1e3:.1f} mV, vdsat {margin.vdsat * 1e3:.1f} mV), "
                     f"{kilohms(margin.output_ohms)} kOhm")
    worst = block_worst(margins)
    for block, margin in worst.items():
        progress(f"{block}: {margin.volts * 1e3:.1f} mV at {margin.device.path} "
                 f"(vds {margin.vds * 1e3:.1f} mV, vdsat {margin.vdsat * 1e3:.1f} mV)")
    triode = in_triode(margins)
    for margin in sorted(triode, key=lambda margin: margin.volts):
        progress(f"out of saturation: {margin.device.path} by {-margin.volts * 1e3:.1f} mV")
    overall = smallest(margins)
    progress(f"smallest: {overall.device.path}")
    return worst, overall, triode, len(margins), len(composites)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dumrx.headroom")
    parser.add_argument("--doc", type=Path, help="write the datasheet's headroom tables from run folders")
    parser.add_argument("--run", type=Path, action="append", default=[], help="a headroom run folder")
    arguments = parser.parse_args(argv)

    if arguments.doc:
        try:
            if not arguments.run:
                raise SimulationFailed("--doc needs at least one --run folder")
            runs = [(folder, *read_run(folder)) for folder in arguments.run]
            command = "python3 -m dumrx.headroom --doc " + str(arguments.doc) + "".join(
                f" --run {folder}" for folder in arguments.run)
            arguments.doc.write_text(document(runs, command))
        except (SimulationFailed, OSError) as failure:
            print(f"headroom table failed: {failure}", file=sys.stderr)
            return 1
        progress(f"wrote {arguments.doc}")
        return 0

    try:
        worst, overall, triode, count, composites = run_bench()
    except (SimulationFailed, ValueError, OSError) as failure:
        print(f"headroom bench failed: {failure}", file=sys.stderr)
        return 1
    for block, margin in worst.items():
        report(f"margin_{block}_mv", margin.volts * 1e3)
    report("margin_min_mv", overall.volts * 1e3)
    report("devices_in_triode", len(triode))
    report("devices", count)
    report("self_cascodes", composites)
    return 0


if __name__ == "__main__":
    sys.exit(main())
