"""Wire-load table tests"""

import json
import math
import shutil

import pytest

from dumrx import wire2x
from dumrx.crossed import RunFailed

LIMITS = """
[[corner]]
name = "typ"
process = "tt"
vdd = 0.70
temp = 25
params = {chwire = 1, aggr_mvpp = 35}

[[corner]]
name = "slow"
process = "ss"
vdd = 0.665
temp = 100
params = {chwire = 1, aggr_mvpp = 35}

[[spec]]
name = "bandwidth"
figure = "afe.bw_ghz"
min = 6.5
unit = "GHz"
corners = ["slow"]

[[spec]]
name = "peaking"
figure = "afe.peaking_db"
max = 1.5
unit = "dB"

[[spec]]
name = "startup"
figure = "loops.ratio"
min = 0.99
max = 1.01

[[spec]]
name = "inl"
figure = "pi.inl_ui"
max = 0.15
unit = "UI"
corners = ["slow"]

[[spec]]
name = "bandwidth_2x"
figure = "afe.bw_ghz"
min = 6.5
corners = ["slow"]
at = {chwire = 2}
stretch = true

[[spec]]
name = "startup_noisy"
figure = "loops.ratio"
min = 0.99
corners = ["typ"]
at = {aggr_mvpp = 70}
stretch = true

[[spec]]
name = "setup"
figure = "flow.setup_ns"
min = 0
corners = ["typ"]
"""

CONFIG = """include = "signoff/limits.toml"

[library]
cells = ["stage", "pi"]
schematic = "spice/{cell}.sp"

[[bench]]
name = "afe"
deck = "benches/afe.sp"
cell = ["stage"]

[[bench]]
name = "pi"
deck = "benches/pi.sp"
cell = ["pi"]

[[bench]]
name = "loops"
command = "python3 -m dumrx.loops"
cell = ["pi"]
minutes = 5

[[bench]]
name = "logic"
command = "python3 -m dumrx.logic"
cell = ["stage"]
no_corners = "RTL"
"""


def project(root):
    """A small project: the afe deck includes a file that names chwire, the loops command reads it."""
    files = {
        "signoff/limits.toml": LIMITS,
        "signoff/lane.toml": CONFIG,
        "benches/afe.sp": "* afe bench\n.include spice/front.sp\nX1 a b stage\n",
        "benches/pi.sp": "* pi bench\n* chwire is not used here\nX1 a b pi\n",
        "spice/front.sp": "* front\nCw a 0 {1f*chwire}\n",
        "spice/stage.sp": ".subckt stage a b\nR1 a b 1k\n.ends\n",
        "spice/pi.sp": ".subckt pi a b\nR1 a b {1k*rscale}\n.ends\n",
        "dumrx/loops.py": 'DECK = f"""\n.include {ROOT}/spice/front.sp\n"""\n',
        "dumrx/logic.py": "print('no spice here')\n",
    }
    for name, text in files.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    return wire2x.load_config("signoff/lane.toml", root)


def write_run(runs, name, bench, corner, values, scale=2.0, exit_code=1, figure_line=None, header_scale=None,
              verdicts=None):
    """A run folder as signoff sim leaves it, with values given as {row: (where, value)}."""
    folder = runs / name / "spec" / bench / f"{corner}_chwire_{scale}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run\n.param vdd=0.7\n.param chwire={header_scale or scale}\n"
                                   ".param aggr_mvpp=35\n")
    record = {"bench": bench, "corner": corner, "scale": scale, "command": f"signoff sim x {bench}",
              "commit": "abc1234", "exit": exit_code, "cpu_s": 30.0, "wall_s": 31.0}
    (runs / f"{name}.json").write_text(json.dumps(record))
    if figure_line is None:
        figure_line = f"{bench} {corner} chwire={scale}: " + ", ".join(
            f"fig{index}={value}" for index, (_, value) in enumerate(values.values()))
    verdicts = verdicts if verdicts is not None else {row: "met" for row in values}
    lines = [figure_line] + [f"row {row}, {verdict} on the schematic: ..." for row, verdict in verdicts.items()]
    (runs / f"{name}.txt").write_text("\n".join(lines + ["Not a sign-off."]) + "\n")
    table = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},x,schematic"
                                                for row, (where, value) in values.items()]
    (runs / name / "spec" / "values.csv").write_text("\n".join(table) + "\n")


BASE = [("bandwidth", "slow", 7.70, "GHz"), ("peaking", "typ", 0.0, "dB"), ("peaking", "slow", 1.2, "dB"),
        ("startup", "typ", 1.0, ""), ("startup", "slow", 1.003, ""), ("inl", "slow", 0.05, "UI"),
        ("bandwidth_2x", "slow chwire=2", 7.66, "GHz")]


def wide_runs(tmp_path, afe_slow=None):
    runs = tmp_path / "runs"
    runs.mkdir()
    if afe_slow is None:
        afe_slow = {"bandwidth": ("slow chwire=2.0", 6.4), "peaking": ("slow chwire=2.0", 1.25),
                    "bandwidth_2x": ("slow chwire=2.0", 6.4)}
    write_run(runs, "afe.slow", "afe", "slow", afe_slow)
    write_run(runs, "afe.typ", "afe", "typ", {"peaking": ("typ chwire=2.0", 0.5)})
    write_run(runs, "loops.typ", "loops", "typ", {"startup": ("typ aggr_mvpp=35.0 chwire=2.0", 1.0)})
    write_run(runs, "loops.slow", "loops", "slow", {"startup": ("slow aggr_mvpp=35.0 chwire=2.0", 0.995)})
    return runs


def table_entries(config, runs):
    names = [wire2x.run_name(bench, corner) for bench, corner in wire2x.run_plan(config)]
    return wire2x.entries(config, BASE, wire2x.read_runs(runs, names))


def test_margin_sign_for_min_and_max_rows():
    assert wire2x.margin({"name": "a", "min": 66}, 69.5) == pytest.approx(3.5)
    assert wire2x.margin({"name": "a", "min": 66}, 64.0) == pytest.approx(-2.0)
    assert wire2x.margin({"name": "b", "max": 1.5}, 0.5) == pytest.approx(1.0)
    assert wire2x.margin({"name": "b", "max": 1.5}, 2.5) == pytest.approx(-1.0)
    assert wire2x.margin({"name": "c", "max": 0}, 3) == pytest.approx(-3)
    assert wire2x.margin({"name": "d", "min": 1}, None) is None
    with pytest.raises(ValueError):
        wire2x.margin({"name": "e"}, 1.0)


@pytest.mark.parametrize("value, expected", [(1.003, 0.007), (0.996, 0.006), (1.02, -0.01), (0.97, -0.02)])
def test_margin_with_both_bounds_takes_the_nearer(value, expected):
    assert wire2x.margin({"name": "r", "min": 0.99, "max": 1.01}, value) == pytest.approx(expected)


def test_benches_that_name_chwire_found_in_their_netlists(tmp_path):
    config = project(tmp_path)
    assert wire2x.names_parameter(config, "afe")
    assert wire2x.names_parameter(config, "loops")
    assert not wire2x.names_parameter(config, "pi")
    assert not wire2x.names_parameter(config, "logic")
    assert wire2x.names_parameter(config, "pi", "rscale")

    # a cell that gains a wire load puts its benches in the set
    (tmp_path / "spice/stage.sp").write_text(".subckt stage a b\nCw a 0 {0.15f*cscale*chwire}\n.ends\n")
    config = wire2x.load_config("signoff/lane.toml", tmp_path)
    assert wire2x.names_parameter(config, "logic")


def test_missing_netlist_file_fails(tmp_path):
    config = project(tmp_path)
    (tmp_path / "spice/front.sp").unlink()
    with pytest.raises(RunFailed, match="does not exist"):
        wire2x.names_parameter(config, "afe")


def test_plan_takes_the_corners_that_rows_are_judged_at(tmp_path):
    config = project(tmp_path)
    assert wire2x.run_plan(config) == [("afe", "typ"), ("afe", "slow"), ("loops", "typ"), ("loops", "slow")]
    assert wire2x.run_plan(config, benches=["loops"], corners=["slow"]) == [("loops", "slow")]
    (tmp_path / "spice/stage.sp").write_text(".subckt stage a b\nCw a 0 {chwire*1f}\n.ends\n")
    config = wire2x.load_config("signoff/lane.toml", tmp_path)
    assert ("logic", None) in wire2x.run_plan(config)


def test_command_sets_only_parameters_the_bench_can_take(tmp_path):
    config = project(tmp_path)
    deck = wire2x.command(config, "afe", "slow", 2.0, "out")
    assert deck == ["signoff", "sim", "signoff/lane.toml", "afe", "--corner", "slow", "--at", "chwire=2",
                    "-j", "1", "--out", "out"]
    command = wire2x.command(config, "loops", "typ", 2.0, "out")
    assert "aggr_mvpp=35" in command and "chwire=2" in command


def test_figures_sorted_turning_negative_first(tmp_path):
    config = project(tmp_path)
    found, failures = table_entries(config, wide_runs(tmp_path))
    assert failures == []
    lines = wire2x.figure_table(found)
    assert lines[2].startswith("| bandwidth | slow |") and "**-0.1**" in lines[2]
    by_row = {(entry.row["name"], entry.corner): entry for entry in found}
    assert by_row["bandwidth", "slow"].turns_negative
    assert by_row["startup", "slow"].wide_margin == pytest.approx(0.005)
    assert by_row["inl", "slow"].note == "no Cherry-Hooper stage in the bench's netlist"
    assert by_row["inl", "slow"].wide == pytest.approx(0.05)

    # peaking at typ loses 0.5 of 1.5 dB, startup at slow 0.002 of 0.007, peaking at slow 0.05 of 0.3 dB
    order = [(entry.row["name"], entry.corner) for entry in wire2x.ordered(found)]
    assert order.index(("peaking", "typ")) < order.index(("startup", "slow")) < order.index(("peaking", "slow"))
    assert order.index(("peaking", "slow")) < order.index(("inl", "slow")) < order.index(("setup", "typ"))


@pytest.mark.parametrize("first, second", [(0.5, 1.4), (1.4, 0.5)])
def test_larger_share_lost_stands_first_in_either_order(tmp_path, first, second):
    config = project(tmp_path)
    runs = wide_runs(tmp_path, {"bandwidth": ("slow chwire=2.0", 7.6), "peaking": ("slow chwire=2.0", first),
                                "bandwidth_2x": ("slow chwire=2.0", 7.6)})
    (runs / "afe.typ.json").unlink()
    (runs / "afe.typ.txt").unlink()
    shutil.rmtree(runs / "afe.typ")
    write_run(runs, "afe.typ", "afe", "typ", {"peaking": ("typ chwire=2.0", second)})
    found, _ = table_entries(config, runs)
    order = [(entry.row["name"], entry.corner) for entry in wire2x.ordered(found)]
    worse = ("peaking", "slow") if first > 1.2 else ("peaking", "typ")
    better = ("peaking", "typ") if worse == ("peaking", "slow") else ("peaking", "slow")
    assert order.index(worse) < order.index(better)


def test_row_missing_in_the_base_run_shows_as_missing(tmp_path):
    config = project(tmp_path)
    runs = wide_runs(tmp_path)
    names = [wire2x.run_name(bench, corner) for bench, corner in wire2x.run_plan(config)]
    base = [line for line in BASE if line[:2] != ("peaking", "typ")]
    found, failures = wire2x.entries(config, base, wire2x.read_runs(runs, names))
    line = next(line for line in wire2x.figure_table(found) if line.startswith("| peaking | typ |"))
    assert "| missing | 0.5 | missing | 1 |" in line
    flow = next(line for line in wire2x.figure_table(found) if line.startswith("| setup |"))
    assert "| missing | no bench in the configuration |" in flow


def test_two_x_figure_absent_for_a_bench_with_chwire_fails(tmp_path):
    config = project(tmp_path)
    runs = wide_runs(tmp_path, {"bandwidth": ("slow chwire=2.0", 7.6), "bandwidth_2x": ("slow chwire=2.0", 7.6)})
    found, failures = table_entries(config, runs)
    assert failures == ["peaking at slow: run afe.slow holds no figure at chwire=2"]
    line = next(line for line in wire2x.figure_table(found) if line.startswith("| peaking | slow |"))
    assert "| 1.2 | missing |" in line


def test_absent_or_crashed_run_fails(tmp_path):
    config = project(tmp_path)
    runs = wide_runs(tmp_path)
    for suffix in (".json", ".txt"):
        (runs / f"loops.typ{suffix}").unlink()
    (runs / "afe.slow.json").write_text(json.dumps({**json.loads((runs / "afe.slow.json").read_text()), "exit": 2}))
    _, failures = table_entries(config, runs)
    assert any("loops.typ" in text and "missing" in text for text in failures)
    assert any("afe.slow: signoff sim exited 2" in text for text in failures)


def test_value_at_another_point_is_not_taken(tmp_path):
    config = project(tmp_path)
    values = [("startup", "slow aggr_mvpp=70.0 chwire=2.0", 1.0, ""), ("startup", "typ chwire=2.0", 1.004, "")]
    wanted = {"chwire": 2.0, "aggr_mvpp": 35.0}
    assert wire2x.lookup(config, values, "startup", "slow", wanted) is None
    assert wire2x.lookup(config, values, "startup", "typ", wanted) == pytest.approx(1.004)
    assert wire2x.lookup(config, BASE, "bandwidth_2x", "slow", {"chwire": 2.0, "aggr_mvpp": 35.0}) == 7.66
    assert wire2x.lookup(config, BASE, "bandwidth", "slow", {"chwire": 2.0, "aggr_mvpp": 35.0}) is None


def test_rows_at_their_own_point_shown_as_they_are(tmp_path):
    config = project(tmp_path)
    found, _ = table_entries(config, wide_runs(tmp_path))
    assert not any(line.startswith("| bandwidth_2x") for line in wire2x.figure_table(found))
    line = next(line for line in wire2x.own_point_table(found) if line.startswith("| bandwidth_2x"))
    assert line == "| bandwidth_2x | slow chwire=2 | at least 6.5 (stretch) | 7.66 | 6.4 | 1.16 |"
    line = next(line for line in wire2x.own_point_table(found) if line.startswith("| startup_noisy"))
    assert line == ("| startup_noisy | typ aggr_mvpp=70 | at least 0.99 (stretch) | missing | not run at this point "
                    "| missing |")


def test_garbled_values_line_fails(tmp_path):
    runs = wide_runs(tmp_path)
    path = runs / "afe.slow" / "spec" / "values.csv"
    path.write_text(path.read_text() + "peaking,slow chwire=2.0,high,dB,schematic\n")
    with pytest.raises(RunFailed, match="garbled"):
        wire2x.read_run(runs, "afe.slow", 2.0)


def test_garbled_base_line_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nbandwidth,slow,7.7,GHz,schematic\npeaking,typ,,dB,schematic\n")
    with pytest.raises(ValueError, match="garbled"):
        wire2x.read_values(path)


@pytest.mark.parametrize("line", ["", "afe slow chwire=2.0: bw=7.6, peaking", "afe slow: bw=fast"])
def test_run_without_readable_figures_fails(tmp_path, line):
    runs = tmp_path / "runs"
    runs.mkdir()
    write_run(runs, "afe.slow", "afe", "slow", {"bandwidth": ("slow chwire=2.0", 6.4)}, figure_line=line)
    with pytest.raises(RunFailed):
        wire2x.read_run(runs, "afe.slow", 2.0)


def test_figure_line_cut_short_by_signoff_is_read(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    write_run(runs, "afe.slow", "afe", "slow", {"bandwidth": ("slow chwire=2.0", 6.4)},
              figure_line="afe slow chwire=2.0: bw_ghz=6.4, zt=69.1 and 2 more")
    log = next((runs / "afe.slow").glob("spec/afe/*")) / "command.log"
    log.write_text("# afe: start\nbw_ghz = 6.4\nzt = 69.1\npeaking_db = 0.2\nsupply_gain_db = -38.3\n")
    _, figures, values, _ = wire2x.read_run(runs, "afe.slow", 2.0)
    assert figures == {"bw_ghz": (6.4, 6.4), "zt": (69.1, 69.1), "peaking_db": (0.2, 0.2),
                       "supply_gain_db": (-38.3, -38.3)}
    log.write_text("bw_ghz = 6.4\nzt = 69.1\npeaking_db = 0.2\n")
    with pytest.raises(RunFailed, match="3 figures"):
        wire2x.read_run(runs, "afe.slow", 2.0)
    log.write_text("bw_ghz = 6.5\nzt = 69.1\npeaking_db = 0.2\nsupply_gain_db = -38.3\n")
    with pytest.raises(RunFailed, match="bw_ghz shown as"):
        wire2x.read_run(runs, "afe.slow", 2.0)


def test_run_at_another_scale_fails(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    write_run(runs, "afe.slow", "afe", "slow", {"bandwidth": ("slow chwire=2.0", 6.4)}, header_scale=1.0)
    with pytest.raises(RunFailed, match="chwire=1"):
        wire2x.read_run(runs, "afe.slow", 2.0)


def test_value_without_verdict_fails(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    write_run(runs, "afe.slow", "afe", "slow", {"bandwidth": ("slow chwire=2.0", 6.4)}, verdicts={})
    with pytest.raises(RunFailed, match="no verdict"):
        wire2x.read_run(runs, "afe.slow", 2.0)


def test_scan_figure_from_the_command_log(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    write_run(runs, "model.slow.chwire1.5", "model", "slow", {"compression": ("slow chwire=1.5", -0.5)}, scale=1.5,
              figure_line="model slow chwire=1.5: level_code=150 and 2 more")
    log = next((runs / "model.slow.chwire1.5").glob("spec/model/*")) / "command.log"
    log.write_text("# model: start\nlevel_code = 150\nmodel_eye_height_mv = 228.7\nmodel_eye_width_ui = 0.956\n")
    assert wire2x.scan_figure(runs, "model.slow.chwire1.5", "model", "level_code", 1.5) == 150
    assert wire2x.scan_figure(runs, "model.slow.chwire1.5", "model", "model_eye_height_mv", 1.5) == pytest.approx(228.7)
    with pytest.raises(RunFailed, match="no figure noise_eye_width_ui"):
        wire2x.scan_figure(runs, "model.slow.chwire1.5", "model", "noise_eye_width_ui", 1.5)
    log.write_text("level_code = 150\nmodel_eye_height_mv = 228.7\nmodel_eye_width_ui = 0.956\n"
                   "model_eye_width_ui = 0.9\n")
    with pytest.raises(RunFailed, match="printed more than once"):
        wire2x.scan_figure(runs, "model.slow.chwire1.5", "model", "model_eye_width_ui", 1.5)


def test_hand_written_part_kept_and_lost_markers_fail(tmp_path):
    config = project(tmp_path)
    runs = wide_runs(tmp_path)
    found, failures = table_entries(config, runs)
    doc = tmp_path / "wire_loads.md"
    wire2x.write_doc(config, doc, runs, "a base run", "make wire2x", found, failures)
    text = doc.read_text()
    assert "| bandwidth | slow |" in text and "took 2.0 CPU minutes" in text
    doc.write_text(text.replace(wire2x.HAND_END, "The stage needs less load on midp.\n" + wire2x.HAND_END))
    wire2x.write_doc(config, doc, runs, "a base run", "make wire2x", found, failures)
    assert "The stage needs less load on midp.\n" + wire2x.HAND_END in doc.read_text()
    doc.write_text("# page without markers\n")
    with pytest.raises(RunFailed, match="markers"):
        wire2x.write_doc(config, doc, runs, "a base run", "make wire2x", found, failures)


def test_change_text_and_headline(tmp_path):
    config = project(tmp_path)
    found, _ = table_entries(config, wide_runs(tmp_path))
    by_row = {(entry.row["name"], entry.corner): entry for entry in found}
    assert wire2x.change_text(by_row["peaking", "typ"]) == "-0.5 (-33.3%)"
    assert by_row["peaking", "typ"].fall == pytest.approx(1 / 3)
    lines = wire2x.headline(found)
    assert lines[0] == "- Rows whose margin turns negative at 2x: bandwidth at slow (1.2 to -0.1)."
    assert not math.isinf(by_row["startup", "slow"].fall)


def test_scan_margins_against_each_rows_limit(tmp_path):
    rows = [{"name": "transimpedance", "min": 66, "unit": "dBohm"}, {"name": "bandwidth", "min": 6.5, "unit": "GHz"},
            {"name": "peaking", "max": 1.5, "unit": "dB"}, {"name": "eye_height", "min": 100, "unit": "mVppd"},
            {"name": "eye_width", "min": 0.55, "unit": "UI"}, {"name": "noise_eye_width", "min": 0.52, "unit": "UI"}]
    config = wire2x.Config("x.toml", tmp_path, {}, {}, rows)
    runs = tmp_path / "scan"
    runs.mkdir()
    for index, scale in enumerate(wire2x.SCAN):
        afe = wire2x.run_name("afe", "slow", scale)
        write_run(runs, afe, "afe", "slow", {"bandwidth": (f"slow chwire={scale}", 7.7 - index)}, scale=scale,
                  figure_line=f"afe slow chwire={scale}: zt_dbohm={69 - index}, bw_ghz={7.7 - index}, "
                              f"peaking_db={0.5 * index}")
        model = wire2x.run_name("model", "slow", scale)
        write_run(runs, model, "model", "slow", {"compression": (f"slow chwire={scale}", -0.5)}, scale=scale,
                  figure_line=f"model slow chwire={scale}: noise_eye_width_ui={0.6 - 0.01 * index} and 2 more")
        log = next((runs / model).glob("spec/model/*")) / "command.log"
        log.write_text(f"noise_eye_width_ui = {0.6 - 0.01 * index}\nmodel_eye_height_mv = {220 - 10 * index}\n"
                       f"model_eye_width_ui = {0.95 - 0.1 * index}\n")
    margins = wire2x.scan_margins(config, runs)
    assert margins["Transimpedance"][1] == pytest.approx([3, 2, 1, 0, -1])
    assert margins["Bandwidth"][1] == pytest.approx([1.2, 0.2, -0.8, -1.8, -2.8])
    assert margins["Peaking"][1] == pytest.approx([1.5, 1.0, 0.5, 0.0, -0.5])
    assert margins["Model eye height, against eye_height"][1] == pytest.approx([120, 110, 100, 90, 80])
    assert margins["Model eye width, against eye_width"][1] == pytest.approx([0.4, 0.3, 0.2, 0.1, 0.0], abs=1e-9)
    assert margins["Model noise eye width"][1] == pytest.approx([0.08, 0.07, 0.06, 0.05, 0.04])
    wire2x.plot_scan(margins, "test runs", tmp_path / "scan.png")
    assert (tmp_path / "scan.png").stat().st_size > 1000

    # one scale's run missing fails the scan
    (runs / f"{wire2x.run_name('model', 'slow', 2.5)}.json").unlink()
    with pytest.raises(RunFailed, match="missing"):
        wire2x.scan_margins(config, runs)
