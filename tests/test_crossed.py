"""Crossed-corner table tests"""

import json

import pytest

from dumrx import crossed
from dumrx.crossed import RunFailed

ROWS = {
    "bandwidth": {"name": "bandwidth", "figure": "afe.bw_ghz", "min": 6.5},
    "bandwidth_every_corner": {"name": "bandwidth_every_corner", "figure": "afe.bw_ghz", "min": 6.5, "stretch": True},
    "afe_supply_gain": {"name": "afe_supply_gain", "figure": "afe.supply_gain_db", "max": -45},
}


HEADERS = {
    "ss_cold": ("SS", -40, 0.665, 1.15, 1.1),
    "ff_hot_low": ("FF", 100, 0.665, 0.85, 0.9),
    "fast": ("FF", -40, 0.735, 0.85, 0.9),
}


def header(process, temp, vdd, rscale, cscale, chwire=1.0):
    return (f"* run\n.include /opt/pdk/asap7/models/ngspice/7nm_{process}.pm\n.option seed=1\n.temp {temp}\n"
            f".param vdd={vdd}\n.param rscale={rscale}\n.param cscale={cscale}\n.param chwire={chwire}\n"
            ".param aggr_mvpp=35\n.include cells.spice\n.param vdd=0.7\n")


def write_run(runs, crossing, bandwidth, supply_gain, exit_code=1, figure_line=None, values=None, verdicts=None):
    folder = runs / "afe" / crossing / "spec"
    (folder / "afe" / crossing).mkdir(parents=True)
    (folder / "afe" / crossing / "run.sp").write_text(header(*HEADERS[crossing]))
    record = {"bench": "afe", "crossing": crossing, "command": f"signoff sim x afe --corner {crossing}",
              "commit": "abc1234", "exit": exit_code, "cpu_s": 9.6, "wall_s": 9.1}
    (runs / "afe" / f"{crossing}.json").write_text(json.dumps(record))
    if figure_line is None:
        figure_line = f"afe {crossing} chwire=1.0: bw_ghz={bandwidth}, supply_gain_db={supply_gain}"
    if verdicts is None:
        verdicts = {"bandwidth": "met" if bandwidth >= 6.5 else "missed",
                    "bandwidth_every_corner": "met" if bandwidth >= 6.5 else "missed",
                    "afe_supply_gain": "met" if supply_gain <= -45 else "missed"}
    verdict_lines = [f"row {name}, {verdict} on the schematic: ..." for name, verdict in verdicts.items()]
    (runs / "afe" / f"{crossing}.txt").write_text("\n".join([figure_line, *verdict_lines, "Not a sign-off."]) + "\n")
    if values is None:
        values = {"bandwidth": bandwidth, "bandwidth_every_corner": bandwidth, "afe_supply_gain": supply_gain}
    csv_lines = ["row,where,value,unit,netlist"] + [f"{name},{crossing},{value},x,schematic" for name, value in values.items()]
    (folder / "values.csv").write_text("\n".join(csv_lines) + "\n")


def test_figures_values_and_verdicts_read(tmp_path):
    write_run(tmp_path, "ss_cold", 12.442, -34.6)
    record, figures, values, verdicts = crossed.read_run(tmp_path, "afe", "ss_cold")
    assert figures == {"bw_ghz": pytest.approx((12.442, 12.442)), "supply_gain_db": pytest.approx((-34.6, -34.6))}
    assert values["afe_supply_gain"] == pytest.approx(-34.6)
    assert verdicts == {"bandwidth": "met", "bandwidth_every_corner": "met", "afe_supply_gain": "missed"}
    assert record["cpu_s"] == pytest.approx(9.6)


def test_missing_values_file_fails(tmp_path):
    write_run(tmp_path, "ss_cold", 12.4, -34.6)
    (tmp_path / "afe" / "ss_cold" / "spec" / "values.csv").unlink()
    with pytest.raises(RunFailed, match="missing"):
        crossed.read_run(tmp_path, "afe", "ss_cold")


def test_figure_printed_twice_read_as_range(tmp_path):
    write_run(tmp_path, "ss_cold", 12.4, -34.6, figure_line="afe ss_cold: bw_ghz=3.1e-09..1.3e-08, supply_gain_db=-34.6")
    _, figures, _, _ = crossed.read_run(tmp_path, "afe", "ss_cold")
    assert figures["bw_ghz"] == pytest.approx((3.1e-9, 1.3e-8))


@pytest.mark.parametrize("line", ["afe ss_cold: bw_ghz=12.4, supply_gain_db", "afe ss_cold: bw_ghz=twelve",
                                  "afe ss_cold: bw_ghz=nan", "no figure line here", "afe ss_cold: bw_ghz=5..2",
                                  "afe ss_cold: bw_ghz=1..2..3"])
def test_garbled_or_missing_figures_fail(tmp_path, line):
    write_run(tmp_path, "ss_cold", 12.4, -34.6, figure_line=line)
    with pytest.raises(RunFailed):
        crossed.read_run(tmp_path, "afe", "ss_cold")


def test_run_that_could_not_start_fails(tmp_path):
    write_run(tmp_path, "ss_cold", 12.4, -34.6, exit_code=2)
    with pytest.raises(RunFailed, match="exited 2"):
        crossed.read_run(tmp_path, "afe", "ss_cold")


def test_row_without_verdict_fails(tmp_path):
    write_run(tmp_path, "ss_cold", 12.4, -34.6, verdicts={"bandwidth": "met"})
    with pytest.raises(RunFailed, match="no verdict"):
        crossed.read_run(tmp_path, "afe", "ss_cold")


@pytest.mark.parametrize("order", [("ss_cold", "ff_hot_low"), ("ff_hot_low", "ss_cold")])
def test_miss_marked_at_its_own_crossing_only(tmp_path, order):
    write_run(tmp_path, "ss_cold", 5.2, -46.0)
    write_run(tmp_path, "ff_hot_low", 14.0, -38.0)
    runs = {crossing: crossed.read_run(tmp_path, "afe", crossing) for crossing in order}
    lines, misses = crossed.bench_table(ROWS, "afe", list(order), runs)
    bandwidth = next(line for line in lines if "`bw_ghz`" in line)
    gain = next(line for line in lines if "`supply_gain_db`" in line)
    assert "**5.2**" in bandwidth and "| 14 |" in bandwidth + " |"
    assert "**-38**" in gain and "**-46**" not in gain
    assert "at least 6.5 (bandwidth)" in bandwidth
    assert sorted((crossing, figure) for _, crossing, figure, _, _ in misses) == [
        ("ff_hot_low", "supply_gain_db"), ("ss_cold", "bw_ghz")]


def test_row_value_against_printed_figure(tmp_path):
    write_run(tmp_path, "ss_cold", 5.2, -46.0, values={"bandwidth": 5.9, "bandwidth_every_corner": 5.2,
                                                      "afe_supply_gain": -46.0})
    runs = {"ss_cold": crossed.read_run(tmp_path, "afe", "ss_cold")}
    with pytest.raises(RunFailed, match="against the printed"):
        crossed.bench_table(ROWS, "afe", ["ss_cold"], runs)


def test_absent_run_shown_and_doc_fails(tmp_path, monkeypatch):
    write_run(tmp_path, "ss_cold", 12.4, -46.0)
    monkeypatch.setattr(crossed, "BENCHES", {"afe": ("chwire=1",)})
    doc = tmp_path / "crossed.md"
    with pytest.raises(RunFailed, match="6 runs gave no figures"):
        crossed.write_doc(tmp_path, doc, {})
    text = doc.read_text()
    assert "Generated by dumrx/crossed.py" in text
    assert "no run" in text and "ff_rc_high.json is missing" in text


def test_rows_read_through_the_includes():
    rows = crossed.load_rows()
    assert rows["bandwidth"]["min"] == 6.5
    assert rows["afe_supply_gain"]["max"] == -45


def test_command_holds_the_wire_load_for_afe_only():
    afe = crossed.command("afe", "ss_rc_low", "build/x")
    assert afe[:6] == ["signoff", "sim", "corners/crossed.toml", "afe", "--corner", "ss_rc_low"]
    assert "chwire=1" in afe
    assert "--at" not in crossed.command("pi", "ss_rc_low", "build/x")


@pytest.mark.parametrize("setting, wrong", [(("FF", -40, 0.665, 1.15, 1.1), "process ff"),
                                            (("SS", 100, 0.665, 1.15, 1.1), "temp 100"),
                                            (("SS", -40, 0.7, 1.15, 1.1), "vdd 0.7"),
                                            (("SS", -40, 0.665, 0.85, 1.1), "rscale 0.85"),
                                            (("SS", -40, 0.665, 1.15, 0.9), "cscale 0.9")])
def test_header_that_missed_its_corner_fails(tmp_path, setting, wrong):
    write_run(tmp_path, "ss_cold", 12.4, -46.0)
    (tmp_path / "afe" / "ss_cold" / "spec" / "afe" / "ss_cold" / "run.sp").write_text(header(*setting))
    with pytest.raises(RunFailed, match=wrong):
        crossed.read_run(tmp_path, "afe", "ss_cold")


def test_header_with_doubled_wire_load_fails(tmp_path):
    write_run(tmp_path, "ss_cold", 12.4, -46.0)
    (tmp_path / "afe" / "ss_cold" / "spec" / "afe" / "ss_cold" / "run.sp").write_text(
        header(*HEADERS["ss_cold"], chwire=2))
    with pytest.raises(RunFailed, match="chwire 2"):
        crossed.read_run(tmp_path, "afe", "ss_cold")


def test_missing_header_fails(tmp_path):
    write_run(tmp_path, "ss_cold", 12.4, -46.0)
    (tmp_path / "afe" / "ss_cold" / "spec" / "afe" / "ss_cold" / "run.sp").unlink()
    with pytest.raises(RunFailed, match="no header"):
        crossed.read_run(tmp_path, "afe", "ss_cold")


def test_corner_labels():
    assert crossed.CROSSINGS[2].label == "ss, 0.665 V, 100 °C, R -15%, C -10%"
    assert crossed.LOCKED[0].label == "tt, 0.7 V, 25 °C, R and C nominal"


def test_model_and_lane_held_at_the_nominal_aggressor_and_wire_load():
    for bench in ("model", "lane"):
        argv = crossed.command(bench, "ff_rc_high", "build/x")
        assert argv[:6] == ["signoff", "sim", "corners/crossed.toml", bench, "--corner", "ff_rc_high"]
        settings = [argv[index + 1] for index, word in enumerate(argv) if word == "--at"]
        assert sorted(settings) == ["aggr_mvpp=35", "chwire=1"]


def test_model_and_lane_run_only_when_asked(tmp_path, monkeypatch):
    print("plan with --model and --lane: model at four crossings, lane at two, one after another")
    ran = []
    monkeypatch.setattr(crossed, "run_one", lambda bench, crossing, runs: ran.append((bench, crossing)) or True)
    every = [corner.name for corner in crossed.LOCKED + crossed.CROSSINGS]
    crossed.run_all(tmp_path, every, crossed.chosen(with_model=True, with_lane=True), ["model", "lane"])
    assert ran == [("model", "ss_cold"), ("model", "ff_hot_low"), ("model", "ss_rc_low"), ("model", "ff_rc_high"),
                   ("lane", "ss_rc_low"), ("lane", "ff_rc_high")]
    ran.clear()
    crossed.run_all(tmp_path, ["ff_rc_high", "typ"], crossed.chosen(with_lane=True), ["demux", "model", "lane"])
    assert ran == [("demux", "ff_rc_high"), ("demux", "typ"), ("lane", "ff_rc_high")]
    ran.clear()
    crossed.run_all(tmp_path, every, crossed.chosen(), ["model", "lane", "psrr"])
    assert ran == []


def test_failed_model_run_listed(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "run_one", lambda bench, crossing, runs: crossing != "ss_rc_low")
    failed = crossed.run_all(tmp_path, ["ss_rc_low", "ss_cold"], crossed.chosen(with_model=True), ["model"])
    assert failed == ["model at ss_rc_low"]


def test_lane_section_has_its_two_crossings(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "BENCHES", {})
    doc = tmp_path / "crossed.md"
    with pytest.raises(RunFailed, match="2 runs gave no figures"):
        crossed.write_doc(tmp_path, doc, crossed.chosen(with_lane=True))
    text = doc.read_text()
    assert "### lane\n\n| Figure | Limit | ss_rc_low | ff_rc_high |" in text
    assert "### model" not in text and "### psrr" not in text


def write_model_run(runs, shown, hidden, log_lines):
    """A model run at ss_cold whose figure line signoff cut short after the figures shown."""
    point = runs / "model" / "ss_cold" / "spec" / "model" / "ss_cold_aggr_mvpp_35.0_chwire_1.0"
    point.mkdir(parents=True)
    (point / "header.spice").write_text(header(*HEADERS["ss_cold"]))
    (point / "command.log").write_text("# model stage at ss_cold\n" + "\n".join(log_lines) + "\n")
    record = {"bench": "model", "crossing": "ss_cold", "command": "signoff sim x model --corner ss_cold",
              "commit": "abc1234", "exit": 1, "cpu_s": 246.2, "wall_s": 250.0}
    (runs / "model" / "ss_cold.json").write_text(json.dumps(record))
    line = f"model ss_cold aggr_mvpp=35.0 chwire=1.0: {shown}" + (f" and {hidden} more" if hidden else "")
    (runs / "model" / "ss_cold.txt").write_text(f"{line}\nrow jtol, met on the schematic: 0 bits\nNot a sign-off.\n")
    (runs / "model" / "ss_cold" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\njtol,ss_cold,0,bits,schematic\n")


LOG = ["pulse_peak_mv = 446.948", "compression_db = -2.69106", "jtol_errors = 0", "jtol_bits = 1e+06"]


def test_figures_not_shown_read_from_the_command_log(tmp_path):
    print("signoff shows two figures and 'and 2 more'; the log holds all four")
    write_model_run(tmp_path, "pulse_peak_mv=446.95, compression_db=-2.6911", 2, LOG)
    _, figures, values, verdicts = crossed.read_run(tmp_path, "model", "ss_cold")
    assert figures == {"pulse_peak_mv": (446.948, 446.948), "compression_db": (-2.69106, -2.69106),
                       "jtol_errors": (0, 0), "jtol_bits": (1e6, 1e6)}
    assert verdicts == {"jtol": "met"}


def test_figure_logged_twice_read_as_range(tmp_path):
    write_model_run(tmp_path, "pulse_peak_mv=446.95", 1, LOG[:1] + ["jtol_errors = 3", "jtol_errors = 1"])
    _, figures, _, _ = crossed.read_run(tmp_path, "model", "ss_cold")
    assert figures["jtol_errors"] == (1, 3)


@pytest.mark.parametrize("shown, hidden, log, match", [
    ("pulse_peak_mv=446.95", 2, LOG, "4 figures"),
    ("pulse_peak_mv=446.95", 4, LOG, "4 figures"),
    ("pulse_peak_mv=893.9", 3, LOG, "shown as"),
    ("pulse_peak_mv=446.95", 3, LOG[:3] + ["jtol_bits = nan"], "unreadable value"),
    ("pulse_peak_mv=446.95", 3, LOG[:3] + ["jtol_bits = lots"], "unreadable value"),
    ("peak_mv=446.95", 3, LOG, "shown as"),
])
def test_command_log_that_disagrees_fails(tmp_path, shown, hidden, log, match):
    write_model_run(tmp_path, shown, hidden, log)
    with pytest.raises(RunFailed, match=match):
        crossed.read_run(tmp_path, "model", "ss_cold")


def test_missing_command_log_fails(tmp_path):
    write_model_run(tmp_path, "pulse_peak_mv=446.95", 3, LOG)
    next((tmp_path / "model").glob("ss_cold/spec/model/*/command.log")).unlink()
    with pytest.raises(RunFailed, match="0 command logs"):
        crossed.read_run(tmp_path, "model", "ss_cold")


@pytest.mark.parametrize("ceiling_corner, judged", [("typ", False), ("fast", True)])
def test_row_for_other_locked_corners_not_judged(tmp_path, ceiling_corner, judged):
    rows = {**ROWS, "bandwidth_hold": {"name": "bandwidth_hold", "figure": "afe.bw_ghz", "max": 12,
                                       "corners": [ceiling_corner]}}
    verdicts = {"bandwidth": "met", "bandwidth_every_corner": "met", "afe_supply_gain": "met",
                "bandwidth_hold": "missed"}
    values = {"bandwidth": 13.8, "bandwidth_every_corner": 13.8, "afe_supply_gain": -50.0, "bandwidth_hold": 13.8}
    write_run(tmp_path, "fast", 13.8, -50.0, values=values, verdicts=verdicts)
    runs = {"fast": crossed.read_run(tmp_path, "afe", "fast")}
    _, misses = crossed.bench_table(rows, "afe", ["fast"], runs)
    assert [names for _, _, _, _, names in misses] == ([["bandwidth_hold"]] if judged else [])
    assert crossed.judged_at(rows["bandwidth_hold"], "ss_rc_low")
