"""Doubled Cherry-Hooper wire loads"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from dumrx.corners import limit_text as bounds_text, margin, read_values
from dumrx.crossed import RunFailed, line_figures
from dumrx.runner import progress

CONFIG = Path("signoff/lane.toml")
PARAMETER = "chwire"
SCALE = 2.0
SCAN = (1.0, 1.5, 2.0, 2.5, 3.0)
SCAN_CORNER = "slow"
SCAN_BENCHES = ("afe", "model")
HAND_START = "<!-- hand-written: make wire2x keeps what stands between these two lines -->"
HAND_END = "<!-- end of the hand-written part -->"

_INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+['\"]?([^'\"\s]+)", re.M | re.I)
_MODULE = re.compile(r"-m\s+([\w.]+)")
_MODULE_SPICE = re.compile(r"spice/(\w+\.sp)\b|\"spice\"\s*/\s*\"(\w+\.sp)\"")
_VERDICT = re.compile(r"^row (\w+), (met|missed)\b", re.M)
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
    corners, benches, rows = {}, {}, []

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

    # look an include up beside the file that holds it, then from the project's root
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

    # add the SPICE files that a command bench's module reads beside the cells that signoff hands it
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

    # take CPU time from wait4, so that it holds signoff and every process it waited for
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


def run_set(config, runs, plan, jobs=2, scan=False):
    """Run every (bench, corner, scale) of a plan, longest time limit first, at most jobs at a time.

    A sitting's commit, CPU and wall time are appended to sets.json in the runs' folder.
    """
    runs = Path(runs)
    runs.mkdir(parents=True, exist_ok=True)
    order = sorted(plan, key=lambda item: -config.benches[item[0]].get("minutes", 0))
    names = [run_name(bench, corner, scale if scan else None) for bench, corner, scale in order]
    lock = threading.Lock()
    failed = []

    # Read the commit once, at the start, because the worktree may change while the runs go on.
    described = commit()

    def one(item):
        (bench, corner, scale), name = item
        if not run_one(config, runs, bench, corner, scale, name, described):
            with lock:
                failed.append(name)

    start = time.monotonic()
    started = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    before = os.times()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(one, zip(order, names)))
    after = os.times()
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    summary = {"commit": described, "started": started, "wall_s": round(time.monotonic() - start, 1),
               "cpu_s": round(cpu, 1), "runs": names, "jobs": jobs, "failed": failed}
    sittings = runs / "sets.json"
    history = json.loads(sittings.read_text()) if sittings.exists() else []
    sittings.write_text(json.dumps(history + [summary], indent=1) + "\n")
    progress(f"{len(order)} runs, {cpu / 60:.1f} CPU minutes, {summary['wall_s'] / 60:.1f} min, {len(failed)} failed")
    return failed


def parse_where(where):
    """(corner, parameters) of a values.csv `where`, such as `slow aggr_mvpp=35.0 chwire=2.0`."""
    corner, *settings = where.split()
    params = {}
    for setting in settings:
        name, equals, value = setting.partition("=")
        try:
            params[name] = float(value)
        except ValueError:
            raise RunFailed(f"unreadable point {where!r}") from None
        if not equals:
            raise RunFailed(f"unreadable point {where!r}")
    return corner, params


def lookup(config, values, row, corner, wanted):
    """The value of a row at a corner and a full set of parameters, or None when the table holds none."""
    found = set()
    for name, where, value, _ in values:
        if name != row:
            continue
        at, params = parse_where(where)
        if at != corner or at not in config.corners:
            continue
        full = {**config.corners[at], **params}
        if set(full) == set(wanted) and all(math.isclose(full[key], wanted[key]) for key in wanted):
            found.add(value)
    if len(found) > 1:
        raise RunFailed(f"row {row} has {len(found)} values at {corner} {wanted}")
    return found.pop() if found else None


def limit_text(row):
    return bounds_text(row) + (" (stretch)" if row.get("stretch") else "")


def read_header_scale(folder, bench):
    """The wire-load scale that the headers of a run's folder set, one value for all of them."""
    headers = [*folder.glob(f"spec/{bench}/*/header.spice"), *folder.glob(f"spec/{bench}/*/run.sp")]
    if not headers:
        raise RunFailed(f"{folder}: no header.spice or run.sp")
    scales = set()
    for header in headers:
        params = dict(_HEADER_PARAM.findall(header.read_text(errors="replace")[:4000]))
        if PARAMETER not in params:
            raise RunFailed(f"{header} sets no {PARAMETER}")
        scales.add(float(params[PARAMETER]))
    if len(scales) != 1:
        raise RunFailed(f"{folder}: headers set {PARAMETER} to {sorted(scales)}")
    return scales.pop()


def read_run(runs, name, scale):
    """Record, printed figures, values and verdicts of one run. Anything missing or garbled fails."""
    runs = Path(runs)
    record_path, output_path, folder = runs / f"{name}.json", runs / f"{name}.txt", runs / name
    for path in (record_path, output_path, folder / "spec" / "values.csv"):
        if not path.exists():
            raise RunFailed(f"{name}: {path} is missing")
    record = json.loads(record_path.read_text())
    bench = record["bench"]
    if record["exit"] not in (0, 1):
        raise RunFailed(f"{name}: signoff sim exited {record['exit']}")
    found_scale = read_header_scale(folder, bench)
    if not math.isclose(found_scale, scale):
        raise RunFailed(f"{name}: the run's header sets {PARAMETER}={found_scale:g}, not {scale:g}")

    # read the figure line, "bench corner settings: name=value, ...", which signoff cuts short after some figures
    output = output_path.read_text(errors="replace")
    lines = [line for line in output.splitlines() if line.startswith(f"{bench} ") and ": " in line]
    if len(lines) != 1:
        raise RunFailed(f"{name}: {len(lines)} figure lines in {output_path}, not 1")
    logs = list(folder.glob(f"spec/{bench}/*/command.log"))
    figures = line_figures(lines[0].split(": ", 1)[1], logs, bench, record["corner"])

    try:
        values = read_values(folder / "spec" / "values.csv")
    except ValueError as error:
        raise RunFailed(str(error)) from None
    verdicts = dict(_VERDICT.findall(output))
    for row, *_ in values:
        if row not in verdicts:
            raise RunFailed(f"{name}: row {row} has a value but no verdict")
    return record, figures, values, verdicts


@dataclass
class Entry:
    row: dict
    corner: str
    base: float = None
    wide: float = None
    note: str = ""
    own_point: bool = False

    @property
    def base_margin(self):
        return margin(self.row, self.base)

    @property
    def wide_margin(self):
        return margin(self.row, self.wide)

    @property
    def turns_negative(self):
        return None not in (self.base_margin, self.wide_margin) and self.base_margin >= 0 > self.wide_margin

    @property
    def fall(self):
        """Loss of margin at the doubled load as a share of the margin at 1x; a loss from 0 counts as infinite."""
        if None in (self.base_margin, self.wide_margin):
            return None
        lost = self.base_margin - self.wide_margin
        if self.base_margin == 0:
            return math.inf if lost > 0 else -math.inf if lost < 0 else 0.0
        return lost / abs(self.base_margin)


def entries(config, base, wide_runs, scale=SCALE):
    """An entry for every row at every corner it is judged at, and the failures met on the way.

    wide_runs maps a run's name to its values, or to the RunFailed that reading it raised.
    """
    found, failures = [], []
    for row in config.rows:
        bench = bench_of(row)
        for corner in judged_corners(config, row):
            nominal = {**config.corners[corner], **{key: float(value) for key, value in row.get("at", {}).items()}}
            entry = Entry(row, corner, base=lookup(config, base, row["name"], corner, nominal))
            found.append(entry)
            if bench not in config.benches:
                entry.note = "no bench in the configuration"
                continue
            if not names_parameter(config, bench):
                entry.wide, entry.note = entry.base, "no Cherry-Hooper stage in the bench's netlist"
                continue
            name = run_name(bench, None if "no_corners" in config.benches[bench] else corner)
            run = wide_runs.get(name)
            if isinstance(run, Exception) or run is None:
                failures.append(str(run) if run else f"{name}: not run")
                entry.note = "run failed" if run else "not run"
                continue
            if row.get("at"):
                entry.own_point = True
                entry.wide = lookup(config, run, row["name"], corner, nominal)
                continue
            entry.wide = lookup(config, run, row["name"], corner, {**nominal, PARAMETER: float(scale)})
            if entry.wide is None:
                failures.append(f"{row['name']} at {corner}: run {name} holds no figure at {PARAMETER}={scale:g}")
                entry.note = "missing"
    return found, list(dict.fromkeys(failures))


def ordered(found):
    """Rows whose margin turns negative first, then by the share of margin lost; rows without both figures last."""
    def key(entry):
        if entry.fall is None:
            return (3, 0.0, entry.row["name"], entry.corner)
        if entry.note:
            return (2, 0.0, entry.row["name"], entry.corner)
        return (0 if entry.turns_negative else 1, -entry.fall, entry.row["name"], entry.corner)
    return sorted(found, key=key)


def number(value):
    return "missing" if value is None else f"{value:.4g}"


def change_text(entry):
    if entry.fall is None:
        return ""
    lost = entry.wide_margin - entry.base_margin
    if lost == 0:
        return "0"
    share = "" if math.isinf(entry.fall) else f" ({-100 * entry.fall:+.1f}%)"
    return f"{lost:+.4g}{share}"


def figure_table(found):
    lines = ["| Row | Corner | Limit | 1x | 2x | Margin at 1x | Margin at 2x | Change of margin |",
             "|---|---|---|---|---|---|---|---|"]
    for entry in ordered([entry for entry in found if not entry.row.get("at")]):
        wide = entry.note or number(entry.wide)
        wide_margin = number(entry.wide_margin) if entry.wide is not None else ""
        flag = "**" if entry.turns_negative else ""
        lines.append(f"| {entry.row['name']} | {entry.corner} | {limit_text(entry.row)} | {number(entry.base)} | "
                     f"{wide} | {number(entry.base_margin)} | {flag}{wide_margin}{flag} | {change_text(entry)} |")
    return lines


def own_point_table(found):
    lines = ["| Row | Point | Limit | Base run | This run | Margin in the base run |", "|---|---|---|---|---|---|"]
    for entry in found:
        if not entry.row.get("at"):
            continue
        point_text = " ".join([entry.corner, *(f"{key}={value:g}" for key, value in entry.row["at"].items())])
        wide = number(entry.wide) if entry.own_point and entry.wide is not None else "not run at this point"
        lines.append(f"| {entry.row['name']} | {point_text} | {limit_text(entry.row)} | {number(entry.base)} | "
                     f"{wide} | {number(entry.base_margin)} |")
    return lines


def read_runs(runs, names, scale=SCALE):
    """Values of each named run at the doubled load, or the RunFailed that reading it raised."""
    found = {}
    for name in names:
        try:
            found[name] = read_run(runs, name, scale)[2]
        except RunFailed as error:
            progress(str(error))
            found[name] = error
    return found


def hand_written(doc):
    """The hand-written part of an existing page, markers included; a page that lost its markers fails."""
    doc = Path(doc)
    if not doc.exists():
        return f"{HAND_START}\n{HAND_END}"
    text = doc.read_text()
    if text.count(HAND_START) != 1 or text.count(HAND_END) != 1 or text.index(HAND_START) > text.index(HAND_END):
        raise RunFailed(f"{doc} has lost the markers of its hand-written part")
    return text[text.index(HAND_START):text.index(HAND_END) + len(HAND_END)]


def run_lines(runs, names):
    lines = []
    for name in names:
        path = Path(runs) / f"{name}.json"
        if not path.exists():
            lines.append(f"- {name}: no record")
            continue
        record = json.loads(path.read_text())
        lines.append(f"- `{record['command']}` on commit {record['commit']}: exit {record['exit']}, "
                     f"{record['cpu_s'] / 60:.2f} CPU minutes, {record['wall_s'] / 60:.1f} minutes")
    return lines


def cpu_minutes(runs, names):
    paths = [Path(runs) / f"{name}.json" for name in names]
    return sum(json.loads(path.read_text())["cpu_s"] for path in paths if path.exists()) / 60


def sitting_lines(runs):
    path = Path(runs) / "sets.json"
    if not path.exists():
        return ["No record of the sittings was found."]
    return [f"- started {sitting['started']} on commit {sitting['commit']}, {len(sitting['runs'])} runs, "
            f"{sitting['jobs']} at a time: {sitting['cpu_s'] / 60:.1f} CPU minutes, "
            f"{sitting['wall_s'] / 60:.1f} minutes of wall time"
            for sitting in json.loads(path.read_text())]


def headline(found, share=0.01):
    """Summary lines: rows turning negative, the largest shares lost, and how many moved by more than share."""
    judged = [entry for entry in found if not entry.row.get("at") and not entry.note and entry.fall is not None]
    turned = [entry for entry in judged if entry.turns_negative]
    lost = sorted([entry for entry in judged if entry.fall > share and not entry.turns_negative],
                  key=lambda entry: -entry.fall)
    gained = [entry for entry in judged if entry.fall < -share]
    lines = ["- Rows whose margin turns negative at 2x: "
             + (", ".join(f"{entry.row['name']} at {entry.corner} ({number(entry.base_margin)} to "
                          f"{number(entry.wide_margin)})" for entry in turned) or "none") + "."]
    lines.append(f"- Rows losing more than {100 * share:g}% of their margin, most first: "
                 + (", ".join(f"{entry.row['name']} at {entry.corner} ({change_text(entry)})" for entry in lost[:8])
                    + (f" and {len(lost) - 8} more" if len(lost) > 8 else "") or "none") + ".")
    lines.append(f"- Of {len(judged)} figures run at 2x, {len(gained)} gain more than {100 * share:g}% of their "
                 f"margin and {len(judged) - len(lost) - len(turned) - len(gained)} move by less.")
    return lines


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), 105, break_on_hyphens=False, break_long_words=False)


def write_doc(config, doc, runs, base_name, command_text, found, failures, scan_lines=(), scale=SCALE):
    names = [run_name(bench, corner) for bench, corner in run_plan(config)]
    held = sorted({bench for bench, _ in run_plan(config)})
    others = sorted(bench for bench in config.benches if bench not in held)
    failed = [f"- {text}" for text in failures] or ["- none"]
    kept = hand_written(doc)
    text = "\n".join([
        "# Doubled Cherry-Hooper wire loads",
        "",
        f"<!-- Generated by dumrx/wire2x.py from `{command_text}`. Only the part between the two",
        "hand-written markers is kept when the page is written again. -->",
        "",
        paragraph(f"""No block of the lane is drawn, so no wire load is extracted. The Cherry-Hooper stage, the
            block most sensitive to parasitics, is therefore studied with its wire loads doubled. The corner
            parameter `{PARAMETER}` scales the wire capacitors on the gain stage's nets in `spice/ch_stage.sp` and
            on the nets between the front end's stages in `spice/afe.sp`."""),
        "",
        paragraph(f"""Every bench whose netlist names `{PARAMETER}` ({", ".join(held)}) was run with
            `{PARAMETER} = {scale:g}` at each corner at which one of its rows is judged, through `signoff sim`
            with one run folder each. A netlist is read as the bench's deck with the files it includes, its
            cells, and the SPICE files that its command reads. The other benches ({", ".join(others)}) hold no
            Cherry-Hooper stage, so their figures at 2x equal those at 1x and were not rerun."""),
        "",
        paragraph(f"""The figures at 1x come from {base_name}. Those at 2x come from the runs in `{runs}`, listed
            under Runs. This page was written by `{command_text}`."""),
        "",
        paragraph("""The margin is the figure less its lower limit, or the upper limit less the figure, in the
            row's own unit. A row with both limits takes the smaller. A negative margin is a miss. The change of
            margin is given in the row's unit and as a share of the margin at 1x. Rows whose margin turns
            negative at 2x stand first, in bold, then the others in order of the share lost."""),
        "",
        "## Summary",
        "",
        *headline(found),
        "",
        "## Figures at 1x and 2x",
        "",
        *figure_table(found),
        "",
        "## Rows at their own parameter points",
        "",
        paragraph("""These rows set `chwire` or `aggr_mvpp` themselves and are shown as they are, with the base
            run's figure and, where a run of this set reached the same point, its figure."""),
        "",
        *own_point_table(found),
        "",
        *scan_lines,
        "## Runs",
        "",
        paragraph(f"""The runs at 2x took {cpu_minutes(runs, names):.1f} CPU minutes in all (signoff and every
            process it waited for, user plus sys), in these sittings:"""),
        "",
        *sitting_lines(runs),
        "",
        "The runs:",
        "",
        *run_lines(runs, names),
        "",
        "Figures missing at 2x:",
        "",
        *failed,
        "",
        kept,
        "",
    ])
    Path(doc).write_text(text)
    progress(f"wrote {doc}: {len(found)} figures, {len(failures)} missing at 2x")


# panel title, bench, figure, row whose limit sets the margin
SCAN_FIGURES = (
    ("Transimpedance", "afe", "zt_dbohm", "transimpedance"),
    ("Bandwidth", "afe", "bw_ghz", "bandwidth"),
    ("Peaking", "afe", "peaking_db", "peaking"),
    ("Model eye height, against eye_height", "model", "model_eye_height_mv", "eye_height"),
    ("Model eye width, against eye_width", "model", "model_eye_width_ui", "eye_width"),
    ("Model noise eye width", "model", "noise_eye_width_ui", "noise_eye_width"),
)


def scan_plan(config):
    return [(bench, SCAN_CORNER, scale) for scale in SCAN for bench in SCAN_BENCHES if bench in config.benches]


def scan_figure(runs, name, bench, figure, scale):
    """A figure of one scan run, printed once."""
    _, figures, _, _ = read_run(runs, name, scale)
    if figure not in figures:
        raise RunFailed(f"{name}: no figure {figure}")
    least, greatest = figures[figure]
    if least != greatest:
        raise RunFailed(f"{name}: {figure} printed more than once, {least:g} to {greatest:g}")
    return least


def scan_margins(config, runs):
    """Margin of every scan figure at every scale, by panel title."""
    rows = {row["name"]: row for row in config.rows}
    margins = {}
    for title, bench, figure, row in SCAN_FIGURES:
        values = [scan_figure(runs, run_name(bench, SCAN_CORNER, scale), bench, figure, scale) for scale in SCAN]
        margins[title] = (rows[row], [margin(rows[row], value) for value in values])
    return margins


def scan_source(runs):
    records = [json.loads(path.read_text()) for path in sorted(Path(runs).glob("*.json")) if path.name != "sets.json"]
    commits = sorted({record["commit"] for record in records})
    return f"signoff sim runs on commit {', '.join(commits)} in {runs}"


def plot_scan(margins, source, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 3, figsize=(9, 4.8), dpi=80, sharex=True)
    for axis, (title, (row, values)) in zip(axes.flat, margins.items()):
        axis.plot(SCAN, values, "o-", color="tab:blue")
        axis.axhline(0, color="tab:red", linewidth=0.8, linestyle="--")
        axis.set_title(title, fontsize=9)
        axis.set_ylabel(f"margin, {row.get('unit', '')}", fontsize=8)
        axis.tick_params(labelsize=8)
        axis.grid(alpha=0.3)
    for axis in axes[-1]:
        axis.set_xlabel(f"{PARAMETER}, wire-load scale", fontsize=8)
    figure.suptitle(f"Margins at {SCAN_CORNER} against the Cherry-Hooper wire load",
                    fontsize=10)
    figure.text(0.5, 0.01, f"afe and model benches only, {source}", ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 0.95))
    figure.savefig(path)
    plt.close(figure)
    progress(f"wrote {path}")


def scan_section(margins, source, plot, minutes):
    scales = ", ".join(f"{scale:g}" for scale in SCAN)
    lines = ["## Wire-load scan", "",
             paragraph(f"""The afe and model benches, which are cheap, were run at {SCAN_CORNER} with
                 `{PARAMETER}` at {scales}. The other benches were not scanned. The model's eye height and
                 width are held against the lane's eye rows. The plot and the table come from the {source},
                 which took {minutes:.1f} CPU minutes."""), "",
             f"![Margins against the wire load]({Path(plot).name})", "",
             "| Margin | Limit | " + " | ".join(f"{PARAMETER} {scale:g}" for scale in SCAN) + " |",
             "|---|---|" + "---|" * len(SCAN)]
    for title, (row, values) in margins.items():
        lines.append(f"| {title} | {limit_text(row)} | " + " | ".join(number(value) for value in values)
                     + " |")
    return lines + [""]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dumrx.wire2x")
    parser.add_argument("--runs", default="build/wire2x/set", help="folder of the runs at the doubled wire load")
    parser.add_argument("--scan-runs", default="build/wire2x/scan", help="folder of the wire-load scan's runs")
    parser.add_argument("--base", help="values.csv of the sign-off run that gives the figures at 1x")
    parser.add_argument("--base-name", default=None, help="words naming the base run on the page")
    parser.add_argument("--command", default="python -m dumrx.wire2x", help="how the page was made, for its heading")
    parser.add_argument("--doc", default="doc/wire_loads.md")
    parser.add_argument("--plot", default="doc/wire_margin.png")
    parser.add_argument("--benches", help="run only these benches, with commas between them")
    parser.add_argument("--corners", help="run only at these corners, with commas between them")
    parser.add_argument("--jobs", type=int, default=2, help="runs at a time")
    parser.add_argument("--no-runs", action="store_true", help="write the page from existing runs")
    parser.add_argument("--no-scan", action="store_true", help="neither run nor plot the scan")
    parser.add_argument("--no-doc", action="store_true", help="run only")
    options = parser.parse_args(argv)
    config = load_config()
    benches = options.benches.split(",") if options.benches else None
    corners = options.corners.split(",") if options.corners else None
    unknown = [bench for bench in benches or () if bench not in config.benches]
    unknown += [corner for corner in corners or () if corner not in config.corners]
    if unknown:
        parser.error(f"unknown benches or corners: {', '.join(unknown)}")
    if not options.no_doc and not options.base:
        parser.error("--base is needed to write the page")

    failed = []
    if not options.no_runs:
        plan = [(bench, corner, SCALE) for bench, corner in run_plan(config, benches, corners)]
        failed += run_set(config, options.runs, plan, options.jobs)
        if not options.no_scan and not benches and not corners:
            failed += run_set(config, options.scan_runs, scan_plan(config), options.jobs, scan=True)
    if options.no_doc:
        return 1 if failed else 0

    try:
        scan_lines = []
        if not options.no_scan:
            margins = scan_margins(config, options.scan_runs)
            source = scan_source(options.scan_runs)
            plot_scan(margins, source, options.plot)
            scan_names = [run_name(bench, corner, scale) for bench, corner, scale in scan_plan(config)]
            scan_lines = scan_section(margins, source, options.plot, cpu_minutes(options.scan_runs, scan_names))
        base = read_values(options.base)
        names = [run_name(bench, corner) for bench, corner in run_plan(config)]
        found, failures = entries(config, base, read_runs(options.runs, names))
        write_doc(config, options.doc, options.runs, options.base_name or f"the sign-off run whose values are in "
                  f"`{options.base}`", options.command, found, failures, scan_lines)
    except (RunFailed, ValueError, OSError) as error:
        print(f"wire2x: {error}", file=sys.stderr)
        return 1

    # write the page first, so that a failed run still leaves the others' figures
    if failed or failures:
        print(f"wire2x: runs that did not finish: {', '.join(failed) or 'none'}; "
              f"figures missing at 2x: {len(failures)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
