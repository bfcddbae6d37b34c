"""Doubled Cherry-Hooper wire loads"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from dumrx.corners import read_values
from dumrx.crossed import RunFailed, figure_range
from dumrx.runner import progress

CONFIG = Path("signoff/lane.toml")
PARAMETER = "chwire"
SCALE = 2.0
SCAN = (1.0, 1.5, 2.0, 2.5, 3.0)
SCAN_CORNER = "slow"
SCAN_BENCHES = ("afe", "model")
HAND_START = "<!-- hand-written: make wire2x keeps what stands between these two lines -->"
HAND_END = "<!-- end of the hand-written part -->"

_INCLUDE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)", re.M | re.I)
_MODULE = re.compile(r"-m\s+([\w.]+)")
_MODULE_SPICE = re.compile(r"spice/(\w+\.sp)\b|\"spice\"\s*/\s*\"(\w+\.sp)\"")
_VERDICT = re.compile(r"^row (\w+), (met|missed)\b", re.M)
_FIGURE = re.compile(r"^\s*(\w+)=(\S+)\s*$")
_HEADER_PARAM = re.compile(r"^\.param (\w+)=(\S+)\s*$", re.M)


@dataclass
class Config:
    path: Path
    root: Path
    corners: dict
    benches: dict
    rows: list
    schematic: str = "spice/{cell}.sp"
    texts: dict = field(default_factory=dict)


def load_config(path=CONFIG, root=None):
    """Corners, benches and [[spec]] rows of a configuration and the files it includes, the included first."""
    root = Path(root) if root else Path.cwd()
    corners, benches, rows, schematic = {}, {}, [], None

    def read(file):
        settings = tomllib.loads((root / file).read_text())
        if "include" in settings:
            read(Path(settings["include"]))
        for corner in settings.get("corner", []):
            corners[corner["name"]] = {key: float(value) for key, value in corner.get("params", {}).items()}
        for bench in settings.get("bench", []):
            benches[bench["name"]] = bench
        rows.extend(settings.get("spec", []))
        return settings.get("library", {}).get("schematic")

    schematic = read(Path(path))
    return Config(Path(path), root, corners, benches, rows, schematic or "spice/{cell}.sp")


def _spice_text(config, name, seen, parent=None):
    """A SPICE file's text without comment lines, with the project files it includes."""
    path = config.root / name

    # an include is looked up beside the file that holds it, then from the project's root
    if parent is not None and (config.root / parent.parent / name).exists():
        path = config.root / parent.parent / name
    name = path.relative_to(config.root)
    if name in seen:
        return ""
    seen.add(name)
    if not path.exists():
        raise RunFailed(f"{name}, a part of a bench's netlist, does not exist")
    lines = [line for line in path.read_text().splitlines() if not line.lstrip().startswith("*")]
    text = "\n".join(lines)
    parts = [text]
    for included in _INCLUDE.findall(text):
        if included.startswith(("/", "$", "{")):
            continue
        parts.append(_spice_text(config, Path(included), seen, name))
    return "\n".join(parts)


def netlist_text(config, bench):
    """Every SPICE text a bench's netlist is made of: its deck, its cells, and the files its command reads."""
    if bench in config.texts:
        return config.texts[bench]
    settings = config.benches[bench]
    seen = set()
    parts = []
    if "deck" in settings:
        parts.append(_spice_text(config, Path(settings["deck"]), seen))
    cells = settings.get("cell", [])
    for cell in [cells] if isinstance(cells, str) else cells:
        parts.append(_spice_text(config, Path(config.schematic.format(cell=cell)), seen))

    # a command bench may include project SPICE files beside the cells that signoff hands it
    if "command" in settings:
        module = _MODULE.search(settings["command"])
        if not module:
            raise RunFailed(f"bench {bench}: cannot tell which module its command runs")
        source = config.root / (module.group(1).replace(".", "/") + ".py")
        if not source.exists():
            raise RunFailed(f"bench {bench}: {source} does not exist")
        for match in _MODULE_SPICE.finditer(source.read_text()):
            parts.append(_spice_text(config, Path("spice", match.group(1) or match.group(2)), seen))
    config.texts[bench] = "\n".join(parts)
    return config.texts[bench]


def names_parameter(config, bench, parameter=PARAMETER):
    return re.search(rf"\b{parameter}\b", netlist_text(config, bench)) is not None


def bench_of(row):
    return row["figure"].split(".", 1)[0]


def judged_corners(config, row):
    return list(row.get("corners", config.corners))


def run_plan(config, benches=None, corners=None):
    """(bench, corner) of every run at the doubled wire load; corner None for a bench that takes none."""
    plan = []
    for bench, settings in config.benches.items():
        if benches is not None and bench not in benches:
            continue
        if not names_parameter(config, bench):
            continue
        if "no_corners" in settings:
            plan.append((bench, None))
            continue
        wanted = {corner for row in config.rows if bench_of(row) == bench for corner in judged_corners(config, row)}
        plan += [(bench, corner) for corner in config.corners
                 if corner in wanted and (corners is None or corner in corners)]
    return plan


def point(config, bench, corner, scale):
    """The parameters a run sets with --at: the wire load, and every other parameter that some row varies."""
    varied = sorted({name for row in config.rows for name in row.get("at", {})} | {PARAMETER})
    nominal = config.corners[corner or next(iter(config.corners))]
    command_bench = "command" in config.benches[bench]
    settings = {}
    for name in varied:
        if name == PARAMETER:
            settings[name] = float(scale)

        # signoff refuses a parameter that a deck bench's netlist never uses
        elif command_bench or names_parameter(config, bench, name):
            settings[name] = nominal[name]
    return settings


def run_name(bench, corner, scale=None):
    name = f"{bench}.{corner}" if corner else bench
    return name if scale is None else f"{name}.{PARAMETER}{scale:g}"


def command(config, bench, corner, scale, folder):
    argv = ["signoff", "sim", str(config.path), bench]
    if corner:
        argv += ["--corner", corner]
    for name, value in point(config, bench, corner, scale).items():
        argv += ["--at", f"{name}={value:g}"]
    return argv + ["-j", "1", "--out", str(folder)]


def commit():
    described = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"],
                               capture_output=True, text=True, check=True)
    return described.stdout.strip()


def run_one(config, runs, bench, corner, scale, name, described):
    """One signoff sim run; its output and a record of its command, exit, CPU and wall time go beside its folder."""
    runs = Path(runs)
    folder = runs / name
    argv = command(config, bench, corner, scale, folder)
    record = {"bench": bench, "corner": corner, "scale": scale, "command": " ".join(argv), "commit": described}
    progress(f"{name}: {record['command']}")

    # CPU time from wait4, so that it holds signoff and every process it waited for
    start = time.monotonic()
    with open(runs / f"{name}.txt", "w") as output:
        process = subprocess.Popen(argv, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    record["exit"] = os.waitstatus_to_exitcode(status)
    record["cpu_s"] = round(usage.ru_utime + usage.ru_stime, 1)
    record["wall_s"] = round(time.monotonic() - start, 1)
    (runs / f"{name}.json").write_text(json.dumps(record, indent=1) + "\n")
    progress(f"{name}: exit {record['exit']}, {record['cpu_s'] / 60:.2f} CPU minutes, {record['wall_s'] / 60:.1f} min")

    # signoff sim exits 1 when a row misses; anything else is a run that failed
    return record["exit"] in (0, 1)


def run_set(config, runs, plan, scale=SCALE, jobs=2, record_name="set"):
    """Run every planned bench, longest time limit first, at most jobs at a time."""
    runs = Path(runs)
    runs.mkdir(parents=True, exist_ok=True)
    order = sorted(plan, key=lambda item: -config.benches[item[0]].get("minutes", 0))
    lock = threading.Lock()
    failed = []

    # The commit is read once, at the start, because the worktree may change while the runs go on.
    described = commit()

    def one(item):
        bench, corner = item
        name = run_name(bench, corner) if record_name == "set" else run_name(bench, corner, scale)
        if not run_one(config, runs, bench, corner, scale, name, described):
            with lock:
                failed.append(name)

    start = time.monotonic()
    started = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    before = os.times()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(one, order))
    after = os.times()
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    summary = {"commit": described, "started": started, "wall_s": round(time.monotonic() - start, 1), "cpu_s": round(cpu, 1),
               "runs": len(order), "jobs": jobs, "failed": failed}
    (runs / f"{record_name}.json").write_text(json.dumps(summary, indent=1) + "\n")
    progress(f"{record_name}: {len(order)} runs, {cpu / 60:.1f} CPU minutes, {summary['wall_s'] / 60:.1f} min, "
             f"{len(failed)} failed")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dumrx.wire2x")
    parser.add_argument("--runs", default="build/wire2x", help="folder of the runs at the doubled wire load")
    parser.add_argument("--benches", help="run only these benches, with commas between them")
    parser.add_argument("--corners", help="run only at these corners, with commas between them")
    parser.add_argument("--jobs", type=int, default=2, help="runs at a time")
    options = parser.parse_args(argv)
    config = load_config()
    benches = options.benches.split(",") if options.benches else None
    corners = options.corners.split(",") if options.corners else None
    unknown = [bench for bench in benches or () if bench not in config.benches]
    unknown += [corner for corner in corners or () if corner not in config.corners]
    if unknown:
        parser.error(f"unknown benches or corners: {', '.join(unknown)}")
    failed = run_set(config, options.runs, run_plan(config, benches, corners), jobs=options.jobs)
    if failed:
        print(f"wire2x: runs that did not finish: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
