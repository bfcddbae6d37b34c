"""Crossed corners"""

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from dumrx.runner import progress

CONFIG = "corners/crossed.toml"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    rscale: float
    cscale: float

    @property
    def label(self):
        spread = "R and C nominal" if self.rscale == self.cscale == 1 else \
            f"R {100 * (self.rscale - 1):+.0f}%, C {100 * (self.cscale - 1):+.0f}%"
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} °C, {spread}"


LOCKED = (
    Corner("typ", "tt", 0.70, 25, 1.0, 1.0),
    Corner("slow", "ss", 0.665, 100, 1.15, 1.10),
    Corner("fast", "ff", 0.735, -40, 0.85, 0.90),
)
CROSSINGS = (
    Corner("ss_cold", "ss", 0.665, -40, 1.15, 1.10),
    Corner("ff_hot_low", "ff", 0.665, 100, 0.85, 0.90),
    Corner("ss_rc_low", "ss", 0.665, 100, 0.85, 0.90),
    Corner("ff_rc_high", "ff", 0.735, -40, 1.15, 1.10),
)
HELD = {"chwire": 1.0, "aggr_mvpp": 35.0}

_HEADER_PARAM = re.compile(r"^\.param (\w+)=(\S+)\s*$", re.M)
_HEADER_TEMP = re.compile(r"^\.temp (\S+)\s*$", re.M)
_HEADER_MODELS = re.compile(r"^\.include \S*/7nm_(\w\w)\.pm\s*$", re.M)


def check_header(text, corner):
    """Compare the first process, temperature and parameters of a run's header with its corner."""
    models, temps = _HEADER_MODELS.findall(text), _HEADER_TEMP.findall(text)
    params = {}
    for name, value in _HEADER_PARAM.findall(text):
        params.setdefault(name, value)
    found = {"process": models[0].lower() if models else None, "temp": temps[0] if temps else None,
             **{name: params.get(name) for name in ("vdd", "rscale", "cscale", *HELD)}}
    wanted = {"process": corner.process, "temp": corner.temp, "vdd": corner.vdd, "rscale": corner.rscale,
              "cscale": corner.cscale, **HELD}
    wrong = []
    for name, value in wanted.items():
        if name == "process":
            same = found[name] == value
        else:
            try:
                same = found[name] is not None and math.isclose(float(found[name]), value, abs_tol=1e-9)
            except ValueError:
                same = False
        if not same:
            wrong.append(f"{name} {found[name]} instead of {value:g}" if name != "process"
                         else f"process {found[name]} instead of {value}")
    return wrong


# The afe and psrr benches also carry rows at chwire = 2, which signoff sim would add as a second
# parameter point, so both are held at the nominal wire load.
BENCHES = {
    "afe": ("chwire=1",),
    "slicer": (),
    "pi": (),
    "demux": (),
    "supply": (),
    "bias": (),
}

# Benches run only when asked for, each with the settings it is held at and its crossings. The model and
# lane benches also carry rows at aggr_mvpp = 70 and chwire = 2. The lane runs where the front end's gain
# moved most, at about 8 CPU minutes a run.
OPTIONAL = {
    "psrr": (("chwire=1", "aggr_mvpp=35"), ("ss_cold", "ss_rc_low")),
    "model": (("aggr_mvpp=35", "chwire=1"), tuple(corner.name for corner in CROSSINGS)),
    "lane": (("aggr_mvpp=35", "chwire=1"), ("ss_rc_low", "ff_rc_high")),
}

_VERDICT = re.compile(r"^row (\w+), (met|missed)\b", re.M)
_FIGURE = re.compile(r"^\s*(\w+)=(\S+)\s*$")
_MORE = re.compile(r"^(.*) and (\d+) more\s*$")
_LOGGED = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class RunFailed(RuntimeError):
    pass


def command(bench, crossing, folder):
    held = BENCHES[bench] if bench in BENCHES else OPTIONAL[bench][0]
    settings = [item for setting in held for item in ("--at", setting)]
    return ["signoff", "sim", CONFIG, bench, "--corner", crossing, *settings, "-j", "1", "--out", str(folder)]


def commit():
    described = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"],
                               capture_output=True, text=True, check=True)
    return described.stdout.strip()


def run_one(bench, crossing, runs):
    """Run one bench at one crossing and leave signoff's output and the run's record beside its folder."""
    folder = runs / bench / crossing
    folder.parent.mkdir(parents=True, exist_ok=True)
    argv = command(bench, crossing, folder)
    progress(f"{bench} at {crossing}: {' '.join(argv)}")
    record = {"bench": bench, "crossing": crossing, "command": " ".join(argv), "commit": commit()}

    # CPU time from wait4, so that it holds signoff and every ngspice it waited for
    start = time.monotonic()
    with open(runs / bench / f"{crossing}.txt", "w") as output:
        process = subprocess.Popen(argv, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    record["exit"] = os.waitstatus_to_exitcode(status)
    record["cpu_s"] = round(usage.ru_utime + usage.ru_stime, 1)
    record["wall_s"] = round(time.monotonic() - start, 1)
    (runs / bench / f"{crossing}.json").write_text(json.dumps(record, indent=1) + "\n")
    progress(f"{bench} at {crossing}: exit {record['exit']}, {record['cpu_s']} CPU s")

    # signoff sim exits 1 when a row misses, anything else is a failed run
    return record["exit"] in (0, 1)


def chosen(with_psrr=False, with_model=False, with_lane=False):
    """The optional benches asked for, each with the crossings it runs at."""
    asked = {"psrr": with_psrr, "model": with_model, "lane": with_lane}
    return {bench: OPTIONAL[bench][1] for bench, wanted in asked.items() if wanted}


def run_all(runs, corners, optional, benches=tuple(BENCHES)):
    plan = [(bench, corner) for bench in benches if bench in BENCHES for corner in corners]
    for bench, crossings in optional.items():
        if bench in benches:
            plan += [(bench, corner) for corner in crossings if corner in corners]
    return [f"{bench} at {crossing}" for bench, crossing in plan if not run_one(bench, crossing, Path(runs))]


def load_rows(config=CONFIG):
    """Every [[spec]] row of the configuration and the files it includes, by name."""
    rows = {}
    path = Path(config)
    while path:
        data = tomllib.loads(path.read_text())
        for row in data.get("spec", []):
            rows[row["name"]] = row
        path = Path(data["include"]) if "include" in data else None
    return rows


def figure_range(bench, crossing, name, text):
    """Least and greatest value of a figure; signoff writes a figure printed more than once as least..greatest."""
    try:
        values = tuple(float(part) for part in text.split(".."))
    except ValueError:
        raise RunFailed(f"{bench} at {crossing}: unreadable value {name}={text}") from None
    if len(values) == 1:
        values *= 2
    if len(values) != 2 or any(math.isnan(value) for value in values) or values[0] > values[1]:
        raise RunFailed(f"{bench} at {crossing}: unreadable value {name}={text}")
    return values


def logged_figures(logs, who, shown, hidden):
    """Every figure of a command bench from its command.log, where signoff printed some and 'and N more'.

    The log must hold exactly the figures shown and N others, and agree with the ones shown.
    """
    if len(logs) != 1:
        raise RunFailed(f"{who}: {len(logs)} command logs for the {hidden} figures not shown, not 1")
    logged = {}
    for name, value in _LOGGED.findall(logs[0].read_text(errors="replace")):
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if math.isnan(number):
            raise RunFailed(f"{who}: unreadable value {name} = {value} in {logs[0]}")
        logged.setdefault(name, []).append(number)
    figures = {name: (min(values), max(values)) for name, values in logged.items()}
    if len(figures) != len(shown) + hidden:
        raise RunFailed(f"{who}: {len(figures)} figures in {logs[0]}, "
                        f"but signoff showed {len(shown)} and {hidden} more")
    for name, ends in shown.items():
        if name not in figures or not all(math.isclose(a, b, rel_tol=1e-4, abs_tol=1e-12)
                                          for a, b in zip(ends, figures[name])):
            raise RunFailed(f"{who}: {name} shown as {ends} but {figures.get(name)} in {logs[0]}")
    return figures


def line_figures(text, logs, bench, where):
    """Figures of signoff sim's figure line, each as (least, greatest). Where signoff cut the line short
    with 'and N more', every figure comes from the bench's command log, which must agree with the line."""
    who = f"{bench} at {where}"
    shown, hidden = text, 0
    more = _MORE.match(shown)
    if more:
        shown, hidden = more.group(1), int(more.group(2))
    figures = {}
    for item in shown.split(","):
        match = _FIGURE.match(item)
        if not match:
            raise RunFailed(f"{who}: unreadable figure {item.strip()!r}")
        figures[match.group(1)] = figure_range(bench, where, match.group(1), match.group(2))
    if not figures:
        raise RunFailed(f"{who}: no figures")
    if hidden:
        figures = logged_figures(logs, who, figures, hidden)
    return figures


def read_run(runs, bench, crossing):
    """Figures, row values and verdicts of one run. Raises RunFailed on anything missing or garbled."""
    base = Path(runs) / bench
    record_path, output_path = base / f"{crossing}.json", base / f"{crossing}.txt"
    values_path = base / crossing / "spec" / "values.csv"
    for path in (record_path, output_path, values_path):
        if not path.exists():
            raise RunFailed(f"{bench} at {crossing}: {path} is missing")
    record = json.loads(record_path.read_text())

    # the header that signoff wrote must hold the corner's settings
    headers = [*base.glob(f"{crossing}/spec/{bench}/*/header.spice"), *base.glob(f"{crossing}/spec/{bench}/*/run.sp")]
    if not headers:
        raise RunFailed(f"{bench} at {crossing}: no header.spice or run.sp")
    corner = next(corner for corner in LOCKED + CROSSINGS if corner.name == crossing)
    for header in headers:
        wrong = check_header(header.read_text(errors="replace")[:4000], corner)
        if wrong:
            raise RunFailed(f"{bench} at {crossing}: {header} has {', '.join(wrong)}")
    output = output_path.read_text(errors="replace")
    if record["exit"] not in (0, 1):
        raise RunFailed(f"{bench} at {crossing}: signoff sim exited {record['exit']}")

    # the figure line: "bench crossing[ settings]: name=value, ..."
    lines = [line for line in output.splitlines() if line.startswith(f"{bench} {crossing}") and ": " in line]
    if len(lines) != 1:
        raise RunFailed(f"{bench} at {crossing}: {len(lines)} figure lines in {output_path}, not 1")
    logs = list(base.glob(f"{crossing}/spec/{bench}/*/command.log"))
    figures = line_figures(lines[0].split(": ", 1)[1], logs, bench, crossing)

    # row values from values.csv, each with signoff's verdict from its output
    verdicts = dict(_VERDICT.findall(output))
    with open(values_path, newline="") as handle:
        values = {row["row"]: float(row["value"]) for row in csv.DictReader(handle)}
    for name in values:
        if name not in verdicts:
            raise RunFailed(f"{bench} at {crossing}: row {name} has a value but no verdict")
    return record, figures, values, verdicts


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def figure_limits(rows, bench, figure):
    """The rows on a figure, gating rows first."""
    found = [row for row in rows.values() if row["figure"] == f"{bench}.{figure}"]
    return sorted(found, key=lambda row: (bool(row.get("stretch")), row["name"]))


def judged_at(row, crossing):
    """Whether a row's limit applies at a run's corner: a row that names its corners is not judged at
    another locked corner, since its limit is set for those corners alone (the bandwidth's ceiling at
    typ is not the one at fast). Every row is judged at the crossings."""
    locked = {corner.name for corner in LOCKED}
    return not (row.get("corners") and crossing in locked and crossing not in row["corners"])


def bench_table(rows, bench, crossings, runs_by_crossing):
    figures = []
    for crossing in crossings:
        if crossing in runs_by_crossing:
            figures += [name for name in runs_by_crossing[crossing][1] if name not in figures]
    lines = ["| Figure | Limit | " + " | ".join(crossings) + " |", "|---" * (len(crossings) + 2) + "|"]
    misses = []
    for figure in figures:
        on_figure = figure_limits(rows, bench, figure)
        gating = [row for row in on_figure if not row.get("stretch")]
        shown = gating or on_figure
        limit = "; ".join(sorted({limit_text(row) for row in shown}))
        if shown:
            names = ", ".join(row["name"] for row in shown)
            limit = f"{limit} ({names}{', stretch' if not gating else ''})"
        cells = []
        for crossing in crossings:
            if crossing not in runs_by_crossing:
                cells.append("no run")
                continue
            _, found, values, verdicts = runs_by_crossing[crossing]
            if figure not in found:
                cells.append("not printed")
                continue
            least, greatest = found[figure]
            text = f"{least:.4g}" if least == greatest else f"{least:.4g} to {greatest:.4g}"
            missed = [row["name"] for row in on_figure
                      if verdicts.get(row["name"]) == "missed" and judged_at(row, crossing)]
            for name in missed:
                if not any(math.isclose(values[name], end, rel_tol=1e-4, abs_tol=1e-9) for end in found[figure]):
                    raise RunFailed(f"{bench} at {crossing}: row {name} reads {values[name]} "
                                    f"against the printed {text}")
            if missed:
                text = f"**{text}**"
                misses.append((bench, crossing, figure, text.strip("*"), missed))
            cells.append(text)
        lines.append(f"| `{figure}` | {limit} | " + " | ".join(cells) + " |")
    return lines, misses


def write_doc(runs, doc, optional):
    rows = load_rows()
    plan = {bench: [corner.name for corner in LOCKED + CROSSINGS] for bench in BENCHES}
    plan |= {bench: list(crossings) for bench, crossings in optional.items()}

    failures = []
    sections = []
    all_misses = []
    records = []
    for bench, crossings in plan.items():
        runs_by_crossing = {}
        for crossing in crossings:
            try:
                runs_by_crossing[crossing] = read_run(runs, bench, crossing)
            except RunFailed as error:
                failures.append(str(error))
                progress(str(error))
        table, misses = bench_table(rows, bench, crossings, runs_by_crossing)
        all_misses += misses
        records += [record for record, *_ in runs_by_crossing.values()]
        made_by = [f"- {crossing}: `{record['command']}` on commit {record['commit']}, "
                   f"{record['cpu_s'] / 60:.2f} CPU minutes"
                   for crossing, (record, *_) in runs_by_crossing.items()]
        sections.append("\n".join([f"### {bench}", "", *table, "", "Made by:", "", *made_by]))

    crossing_table = ["| Corner | Process, supply, temperature, R and C | Kind |", "|---|---|---|"]
    crossing_table += [f"| {corner.name} | {corner.label} | locked |" for corner in LOCKED]
    crossing_table += [f"| {corner.name} | {corner.label} | crossed |" for corner in CROSSINGS]
    miss_lines = [f"- {bench} at {crossing}: `{figure}` = {value} misses {', '.join(names)}"
                  for bench, crossing, figure, value, names in all_misses] or ["- none"]
    failed_lines = [f"- {text}" for text in failures] or ["- none"]
    cpu_minutes = sum(record["cpu_s"] for record in records) / 60
    commits = sorted({record["commit"] for record in records})
    text = "\n".join([
        "# Crossed corners",
        "",
        "<!-- Generated by dumrx/crossed.py (make crossed) from the runs' spec/values.csv, headers and signoff's"
        " output. Do not edit. -->",
        "",
        "The locked corners pair the ss devices with high resistors and capacitors and the ff devices with low",
        "ones. The specification's ranges also allow the four crossings below. Every block's deck bench (afe,",
        "slicer, pi, demux, supply and bias) is run once at each crossing and, for comparison, at the three",
        "locked corners, and the psrr bench with its 30 seeds at ss_cold and ss_rc_low. The model bench is run",
        "at the four crossings, and the lane bench at ss_rc_low and ff_rc_high, where the front end's gain moved",
        "most. Their figures at the locked corners come from CI and stand in `doc/corners.md`. None of these",
        "runs is part of CI.",
        "",
        *crossing_table,
        "",
        "The corners are defined in `corners/crossed.toml`, which includes the lane's configuration. They",
        "cannot be set with `signoff sim --at rscale=...`, because signoff refuses a parameter that the deck's",
        "own text does not name, although the cells use it. The afe, psrr, model and lane benches are held at",
        "`chwire = 1` and the last three at `aggr_mvpp = 35` with `--at`, since other rows would add those",
        "parameter points. The model and lane benches take the time steps and ngspice options of the locked",
        "corner with the same process, so a crossing on ff devices runs as fast does and one on ss as slow.",
        "Before its figures are used, each run's header is compared with its corner's process, supply,",
        "temperature, rscale, cscale, chwire and aggr_mvpp.",
        "",
        "You run everything with `make crossed CROSSED_PSRR=1 CROSSED_MODEL=1 CROSSED_LANE=1`, one bench at one",
        "corner at a time with one ngspice thread. A model run takes about 4 CPU minutes and a lane run about 8.",
        "These runs took {:.1f} CPU minutes in all (signoff and ngspice, user plus sys), on commits {}.".format(
            cpu_minutes, ", ".join(commits)),
        "",
        "A figure in bold was judged by signoff sim to miss a row, locked or of the project. With `--corner`,",
        "signoff sim applies every row of a bench at the corner given, including the rows that CI reads at",
        "one corner only. Stretch rows are named only where no gating row reads the figure, and figures",
        "without a row are shown for comparison.",
        "",
        "## Figures",
        "",
        "\n\n".join(sections),
        "",
        "## Misses",
        "",
        *miss_lines,
        "",
        "## Runs without figures",
        "",
        *failed_lines,
        "",
    ])
    Path(doc).write_text(text)
    progress(f"wrote {doc}: {len(all_misses)} misses, {len(failures)} runs without figures")
    if failures:
        raise RunFailed(f"{len(failures)} runs gave no figures")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dumrx.crossed")
    parser.add_argument("--runs", default="build/crossed")
    parser.add_argument("--doc", default="doc/crossed_corners.md")
    parser.add_argument("--psrr", action="store_true", help="also run the psrr bench at ss_cold and ss_rc_low")
    parser.add_argument("--model", action="store_true", help="also run the model bench at the four crossings")
    parser.add_argument("--lane", action="store_true", help="also run the lane bench at ss_rc_low and ff_rc_high")
    parser.add_argument("--corners", default=",".join(corner.name for corner in LOCKED + CROSSINGS),
                        help="corners to run, with commas between them")
    parser.add_argument("--benches", default=",".join([*BENCHES, *OPTIONAL]),
                        help="benches to run, with commas between them")
    parser.add_argument("--table-only", action="store_true", help="write the table from existing runs")
    options = parser.parse_args(argv)
    corners = options.corners.split(",")
    known = [corner.name for corner in LOCKED + CROSSINGS]
    if any(corner not in known for corner in corners):
        parser.error(f"corners are among {', '.join(known)}")
    benches = options.benches.split(",")
    if any(bench not in [*BENCHES, *OPTIONAL] for bench in benches):
        parser.error(f"benches are among {', '.join([*BENCHES, *OPTIONAL])}")
    optional = chosen(options.psrr, options.model, options.lane)
    failed = [] if options.table_only else run_all(options.runs, corners, optional, benches)
    try:
        write_doc(options.runs, options.doc, optional)
    except RunFailed as error:
        print(f"crossed: {error}", file=sys.stderr)
        return 1

    # the table is written first, so that a failed run still leaves the others' figures
    if failed:
        print(f"crossed: runs that did not finish: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
