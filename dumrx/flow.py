"""OpenROAD flow bench"""

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from dumrx.runner import progress, report

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CORNER_SCRIPT = ROOT / "flow" / "corner_report.tcl"
CORNERS = ("slow", "fast")
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
THREADS = 2
TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0}

_UNIT = re.compile(r"^\s*time\s+1(fs|ps|ns)\s*$", re.M)
_CORNER = re.compile(r"^corner (\S+)\s*$", re.M)
_DERATE = re.compile(r"^derate (set_timing_derate\b.*)$", re.M)
_WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.M)
_MARKER = re.compile(r"^\s*violation type:", re.M)


class FlowFailed(RuntimeError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowFailed(f"{what}: {text!r} is not a number")
    if not math.isfinite(value):
        raise FlowFailed(f"{what} is not finite")
    return value


def derate_percent(lines):
    """Smallest on-chip variation derate, in percent, over early and late, cells and nets, data and clock,
    rising and falling.

    A kind of delay that no set_timing_derate line names keeps a factor of one.
    """
    factors = {(side, kind, path, edge): 1.0 for side in ("early", "late") for kind in ("cell", "net")
               for path in ("data", "clock") for edge in ("rise", "fall")}
    for line in lines:
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            raise FlowFailed(f"not a derate line: {line!r}")
        options = [word for word in words[1:] if word.startswith("-")]
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(values) != 1 or not set(options) <= {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check",
                                                     "-data", "-clock", "-rise", "-fall"}:
            raise FlowFailed(f"unread derate line: {line!r}")
        if "-cell_check" in options:
            continue
        sides = [side for side in ("early", "late") if f"-{side}" in options]
        if len(sides) != 1:
            raise FlowFailed(f"derate line without one of -early and -late: {line!r}")
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in options] or ["cell", "net"]
        paths = [path for path in ("data", "clock") if f"-{path}" in options] or ["data", "clock"]
        edges = [edge for edge in ("rise", "fall") if f"-{edge}" in options] or ["rise", "fall"]
        value = number(values[0], "derate")
        for kind in kinds:
            for path in paths:
                for edge in edges:
                    factors[(sides[0], kind, path, edge)] = value
    percents = [(1 - value) * 100 if key[0] == "early" else (value - 1) * 100 for key, value in factors.items()]
    return round(min(percents), 6)


def parse_corner_report(text, corner):
    """Worst setup and hold slack in ns and the derate in percent from one corner's timing report."""
    named = _CORNER.findall(text)
    if named != [corner]:
        raise FlowFailed(f"the report names corners {named}, not {corner} alone")
    units = _UNIT.findall(text)
    if len(units) != 1:
        raise FlowFailed(f"{corner}: {len(units)} time unit lines, one expected")
    scale = TIME_UNITS[units[0]]
    worst = {}
    for kind, value in _WORST.findall(text):
        if kind in worst:
            raise FlowFailed(f"{corner}: two worst {kind} slack lines")
        worst[kind] = number(value, f"{corner} worst {kind} slack") * scale
    missing = {"max", "min"} - set(worst)
    if missing:
        raise FlowFailed(f"{corner}: no worst slack line for {', '.join(sorted(missing))}")
    derates = _DERATE.findall(text)
    if not derates:
        raise FlowFailed(f"{corner}: the report echoes no derate")
    return {"setup_ns": worst["max"], "hold_ns": worst["min"], "derate_pct": derate_percent(derates)}


def parse_route_violations(log_text, report_text):
    """The detailed router's final violation count, checked against its violation report."""
    counts = _VIOLATIONS.findall(log_text)
    if not counts:
        raise FlowFailed("the detailed router's log gives no violation count")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise FlowFailed(f"the router's violation count {counts[-1]!r} is not a count")
    count = int(counts[-1])
    listed = len(_MARKER.findall(report_text))
    if listed != count:
        raise FlowFailed(f"the router's log gives {count} violations and its report lists {listed}")
    return count


def read_text(path):
    if not path.is_file():
        raise FlowFailed(f"{path} was not written")
    return path.read_text(errors="replace")


class Flow:
    def __init__(self, work, config=CONFIG):
        self.work = Path(work).resolve()
        self.config = Path(config).resolve()
        self.design = "dumrx_logic"
        suffix = Path("asap7") / self.design / "base"
        self.logs = self.work / "logs" / suffix
        self.reports = self.work / "reports" / suffix

    def make(self, *arguments, log=None, environment=None):
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home:
            raise FlowFailed("FLOW_HOME is not set")
        command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={self.config}", f"WORK_HOME={self.work}",
                   f"NUM_CORES={THREADS}", *arguments]
        self.work.mkdir(parents=True, exist_ok=True)
        with open(log or os.devnull, "w") as handle:
            done = subprocess.run(command, cwd=self.work, stdout=handle, stderr=subprocess.STDOUT,
                                  env={**os.environ, **(environment or {})})
        if done.returncode != 0:
            raise FlowFailed(f"make {' '.join(arguments)} exited with {done.returncode}; see {log}")

    def run(self):
        # run the stock flow a stage at a time
        progress(f"running the flow in {self.work}")
        for stage in STAGES:
            progress(f"flow stage {stage}")
            self.make(stage, log=self.work / f"flow_{stage}.log")

        # time the routed logic with one corner loaded at a time
        for corner in CORNERS:
            progress(f"timing the routed logic at {corner}")
            self.make("run", f"RUN_SCRIPT={CORNER_SCRIPT}", f"RUN_LOG_NAME_STEM=corner_{corner}",
                      log=self.work / f"corner_{corner}.log", environment={"CORNER_NAME": corner})

    def figures(self):
        """The bench's figures from the flow's reports, by name."""
        figures = {}
        derates = []
        for corner in CORNERS:
            timing = parse_corner_report(read_text(self.logs / f"corner_{corner}.log"), corner)
            figures[f"setup_slack_{corner}_ns"] = timing["setup_ns"]
            figures[f"hold_slack_{corner}_ns"] = timing["hold_ns"]
            derates.append(timing["derate_pct"])
        figures["drc_violations"] = parse_route_violations(read_text(self.logs / "5_2_route.log"),
                                                           read_text(self.reports / "5_route_drc.rpt"))
        figures["derate_pct"] = min(derates)
        figures.update(self.design_figures())
        return figures

    def design_figures(self):
        """Cell count, area and utilisation of the finished design from the flow's metrics."""
        path = self.logs / "6_report.json"
        try:
            metrics = json.loads(read_text(path))
        except json.JSONDecodeError as error:
            raise FlowFailed(f"{path}: {error}")
        names = {"cells": "finish__design__instance__count", "cell_area_um2": "finish__design__instance__area",
                 "utilisation_pct": "finish__design__instance__utilization"}
        figures = {}
        for name, key in names.items():
            if key not in metrics:
                raise FlowFailed(f"{path}: no {key}")
            figures[name] = number(str(metrics[key]), key)
        figures["utilisation_pct"] *= 100
        return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder, by default $SIGNOFF_DIR or build/flow")
    arguments = parser.parse_args()
    folder = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    flow = Flow(folder / "orfs")
    start = time.time()
    try:
        # start from an empty work folder, so that make reuses no earlier stage
        if flow.work.exists():
            progress(f"removing the earlier run in {flow.work}")
            shutil.rmtree(flow.work)
        flow.run()
        figures = flow.figures()
    except (OSError, subprocess.SubprocessError, FlowFailed) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_minutes"] = (usage.ru_utime + usage.ru_stime) / 60
    figures["wall_minutes"] = (time.time() - start) / 60
    for name, value in figures.items():
        report(name, value)


if __name__ == "__main__":
    main()
