"""ngspice runner"""

import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path.cwd()

_ERRORS = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|^Too (few|many) parameters for subcircuit", re.M)
_TRAN_STEP = re.compile(r"^(\s*\.?tran\s+\S+\s+\S+\s+\S+\s+)\S+(?=\s*$)", re.M | re.I)
_USAGE = re.compile(r"^(Accepted timepoints|Transient iterations) = (\d+)\s*$", re.M)


class SimulationFailed(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path
    params: dict = field(default_factory=dict)

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not os.environ.get(key)]
        if missing:
            raise SimulationFailed(f"run under signoff: {', '.join(missing)} not set")
        params = {key[len("SIGNOFF_"):].lower(): value for key, value in os.environ.items()
                  if key.startswith("SIGNOFF_")}
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_HEADER"]),
                   Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]), params)

    @property
    def process(self):
        process = str(self.params.get("process", "")).lower()
        if not process:
            raise SimulationFailed(f"corner {self.name} names no process")
        return process

    @property
    def aggressor_volts(self):
        if "aggr_mvpp" not in self.params:
            raise SimulationFailed("the corner sets no aggr_mvpp")
        return float(self.params["aggr_mvpp"]) * 1e-3


def for_corner(settings, corner):
    """A run's setting at the corner, such as its maximum step, from a table by process.

    The tables hold the settings that the locked corners tt, ss and ff needed, and a crossed corner takes
    those of its process, whatever its supply, temperature, R and C.
    """
    if corner.process not in settings:
        raise SimulationFailed(f"no run setting for process {corner.process} (corner {corner.name})")
    return settings[corner.process]


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def progress(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def cpu_seconds(who=resource.RUSAGE_CHILDREN):
    usage = resource.getrusage(who)
    return usage.ru_utime + usage.ru_stime


# CPU seconds of each deck run, by stem
DECK_CPU = {}


def run_deck(corner, stem, body, stop_time, columns, usage=False):
    """Run one deck in the corner's folder and return its wrdata table as a dict of columns.

    A deck with no columns brings its own control block and writes its own files; it is only run.
    With usage, ngspice's resource counts follow the run in its log.
    """
    folder = corner.folder
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
    data = folder / f"{stem}.dat"
    data.unlink(missing_ok=True)
    control = ""
    if columns:
        probes = " ".join(expression for _, expression in columns)
        control = ("set wr_singlescale\nset wr_vecnames\nrun\n"
                   + ("rusage all\n" if usage else "")
                   + f"wrdata {data.name} {probes}\n")
    deck = folder / f"{stem}.sp"
    deck.write_text(
        f"* {stem} at {corner.name}\n"
        f".include {corner.header}\n"
        f".include {corner.netlist}\n"
        f"{body}\n"
        ".control\n"
        f"{control}"
        f"echo \"{stem}_finished = 1\"\n"
        ".endc\n"
        ".end\n")
    log = folder / f"{stem}.log"
    progress(f"{stem}: ngspice at {corner.name}")
    before = cpu_seconds()
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    DECK_CPU[stem] = cpu_seconds() - before
    progress(f"{stem}: {DECK_CPU[stem]:.0f} CPU s")
    text = log.read_text(errors="replace")
    found = [match.group(0).strip() for match in _ERRORS.finditer(text)]
    if done.returncode != 0 or found or f"{stem}_finished = 1" not in text:
        raise SimulationFailed(f"{stem}: ngspice failed (exit {done.returncode}) {found[:3]}; see {log}")
    if not columns:
        return None
    table = read_table(data, [name for name, _ in columns])
    if table["time"][-1] < stop_time * (1 - 1e-6):
        raise SimulationFailed(f"{stem}: the run stopped at {table['time'][-1]:.4g} s of {stop_time:.4g} s")
    return table


def simulator_counts(corner, stem):
    """Accepted time points and transient Newton iterations from a deck's log, as printed by rusage."""
    text = (corner.folder / f"{stem}.log").read_text(errors="replace")
    counts = dict(_USAGE.findall(text))
    if set(counts) != {"Accepted timepoints", "Transient iterations"}:
        raise SimulationFailed(f"{stem}: ngspice printed no resource counts")
    return int(counts["Accepted timepoints"]), int(counts["Transient iterations"])


def read_table(path, names):
    """Read a wrdata file with one time column and the named value columns."""
    if not path.exists():
        raise SimulationFailed(f"{path} was not written")
    with open(path) as handle:
        heading = handle.readline().split()
        values = np.loadtxt(handle, ndmin=2)
    if len(heading) != len(names) + 1 or values.shape[1] != len(names) + 1 or values.shape[0] < 2:
        raise SimulationFailed(f"{path}: expected time and {len(names)} columns, found {heading}")
    if not np.all(np.isfinite(values)):
        raise SimulationFailed(f"{path}: non-finite values")
    table = {"time": values[:, 0]}
    for index, name in enumerate(names):
        table[name] = values[:, index + 1]
    keep = np.concatenate([[True], np.diff(table["time"]) > 0])
    return {name: column[keep] for name, column in table.items()}


def with_max_step(deck, step):
    """The deck with the maximum step of its one tran line set to step."""
    deck, found = _TRAN_STEP.subn(lambda match: match.group(1) + step, deck)
    if found != 1:
        raise SimulationFailed(f"the deck holds {found} tran lines with a maximum step, not one")
    return deck


def bench_deck(path):
    """A bench deck's body, without its title line and its .end card, its project includes made absolute."""
    lines = (ROOT / path).read_text().split("\n")[1:]
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    text = "\n".join(lines)
    return re.sub(r"^(\.include\s+)(spice/)", lambda match: f"{match.group(1)}{ROOT}/{match.group(2)}", text,
                  flags=re.M | re.I)


def bench_figures(log, names):
    """The named `name = value` lines of a deck's log, as floats. A missing or repeated figure fails."""
    text = log.read_text(errors="replace") if log.exists() else ""
    figures = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise SimulationFailed(f"{log.name}: {len(found)} lines of {name}, one expected")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise SimulationFailed(f"{log.name}: {name} = {found[0]} is not a number")
        if not math.isfinite(figures[name]):
            raise SimulationFailed(f"{log.name}: {name} is not finite")
    return figures
