"""Datasheet table tests"""

import shutil
from pathlib import Path

import pytest

from dumrx import corners, datasheet

CASE = Path(__file__).parent / "cases" / "datasheet"
LABEL = "test run on commit abc1234"
PREFIX = "# Datasheet\r\n\nHand-written text, 0.7 V ±5%, trailing space \n\n"
SUFFIX = "\n## Plots\n\nMore text without a final newline"


def _document(tmp_path, middle=None):
    if middle is None:
        middle = datasheet.BEGIN + "\nold table\n" + datasheet.END
    path = tmp_path / "datasheet.md"
    path.write_bytes((PREFIX + middle + SUFFIX).encode())
    return path


def _run(tmp_path, document, values=None):
    run = tmp_path / "run"
    shutil.copytree(CASE / "run", run, dirs_exist_ok=True)
    if values is not None:
        (run / "spec" / "values.csv").write_text(values)
    return datasheet.main(["--run", str(run), "--command", LABEL, "--doc", str(document),
                           "--config", str(CASE / "signoff" / "lane.toml"),
                           "--pending", str(CASE / "signoff" / "pending")])


def _lines(document):
    lines = {}
    for line in document.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 8 and cells[0].startswith("`"):
            lines[(cells[0].strip("`"), cells[1])] = cells
    return lines


def test_margin_sign_of_min_and_max_rows():
    assert corners.margin({"min": 100}, 216.3) == pytest.approx(116.3)
    assert corners.margin({"min": 100}, 80.0) == pytest.approx(-20.0)
    assert corners.margin({"max": 1.8}, 0.8) == pytest.approx(1.0)
    assert corners.margin({"max": 1.8}, 2.0) == pytest.approx(-0.2)


def test_margin_of_two_bounds_is_the_nearer_one():
    row = {"min": 26, "max": 230}
    assert corners.margin(row, 144) == 86
    assert corners.margin(row, 40) == 14
    assert corners.margin(row, 220) == 10
    assert corners.margin(row, 240) == -10
    assert corners.margin(row, 20) == -6
    with pytest.raises(ValueError):
        corners.margin({"name": "unbounded"}, 1.0)


def test_table_from_a_run(tmp_path):
    document = _document(tmp_path)
    print("writing the case's table", flush=True)
    assert _run(tmp_path, document) == 0
    lines = _lines(document)
    assert lines[("eye_height", "slow")][2:7] == ["216.3", "at least 100", "116.3", "mVppd", "met"]
    assert lines[("energy", "typ")][4] == "0.9431"
    assert lines[("energy", "slow")][4:7] == ["-0.1", "pJ/bit", "missed"]
    assert lines[("level_code", "typ")][3:5] == ["at least 26, at most 230", "86"]
    assert lines[("level_code", "slow")][4] == "-10"
    assert lines[("level_code", "slow")][6] == "missed"
    assert lines[("ch_wire2x_eye_height", "slow, chwire = 2")][2] == "215.2"
    assert lines[("ch_wire2x_eye_height", "slow, chwire = 2")][6] == "stretch met"
    assert lines[("sensitivity", "typ")][6] == ("stretch missed, pending: 86.4 uApp at slow against 45 uApp "
                                                "(65.1 typ, 58.8 fast)")
    assert lines[("sensitivity", "slow")][6].startswith("stretch met, pending")
    assert lines[("eye_height", "slow")][7] == "transistors, lane bench"
    assert lines[("sensitivity", "slow")][7] == "model, model bench"
    assert len(lines) == 9
    assert LABEL in document.read_text()


def test_missing_figure_shows_no_figure(tmp_path):
    document = _document(tmp_path)
    assert _run(tmp_path, document, "row,where,value,unit\nenergy,typ,0.9,pJ/bit\n") == 0
    lines = _lines(document)
    assert lines[("flow_drc", "typ")][2:7] == ["no figure", "at most 0", "no figure", "violations",
                                               "not run, pending: the flow is not built yet"]
    assert lines[("eye_height", "slow")][2] == "no figure"
    assert lines[("ch_wire2x_eye_height", "slow, chwire = 2")][2] == "no figure"
    assert lines[("energy", "slow")][2] == "no figure"
    assert lines[("energy", "typ")][2] == "0.9"


def test_figure_at_another_point_is_not_taken_for_the_nominal_one(tmp_path):
    document = _document(tmp_path)
    assert _run(tmp_path, document, "row,where,value,unit\neye_height,slow chwire=2,150,mVppd\n"
                                    "ch_wire2x_eye_height,slow,99,mVppd\n") == 0
    lines = _lines(document)
    assert lines[("eye_height", "slow")][2] == "no figure"
    assert lines[("eye_height", "slow, chwire = 2")][2:5] == ["150", "at least 100", "50"]
    assert lines[("ch_wire2x_eye_height", "slow, chwire = 2")][2] == "no figure"
    assert lines[("ch_wire2x_eye_height", "slow")][4] == "-1"


def test_garbled_or_missing_values_fail(tmp_path):
    document = _document(tmp_path)
    before = document.read_bytes()
    assert _run(tmp_path, document, "row,where,value,unit\nenergy,typ,lots,pJ/bit\n") == 1
    assert _run(tmp_path, document, "row,where,value,unit\nmystery,typ,1,mV\n") == 1
    assert _run(tmp_path, document, "row,where,value,unit\nenergy,typ pos=high,1,pJ/bit\n") == 1
    assert _run(tmp_path, document, "row,where,value,unit\nenergy,typ,nan,pJ/bit\n") == 1
    assert _run(tmp_path, document, "name,figure\n") == 1
    assert document.read_bytes() == before
    assert datasheet.main(["--run", str(tmp_path / "absent"), "--command", LABEL, "--doc", str(document),
                           "--config", str(CASE / "signoff" / "lane.toml")]) == 1


def test_hand_written_text_is_kept_byte_for_byte(tmp_path):
    document = _document(tmp_path)
    assert _run(tmp_path, document) == 0
    first = document.read_bytes()
    assert first.startswith((PREFIX + datasheet.BEGIN + "\n").encode())
    assert first.endswith(("\n" + datasheet.END + SUFFIX).encode())
    assert b"old table" not in first
    assert _run(tmp_path, document) == 0
    assert document.read_bytes() == first


@pytest.mark.parametrize("middle", [
    "no markers at all\n",
    datasheet.BEGIN + "\nold table\n",
    "old table\n" + datasheet.END,
    datasheet.END + "\nold table\n" + datasheet.BEGIN,
    datasheet.BEGIN + "\n" + datasheet.BEGIN + "\nold table\n" + datasheet.END,
    "text " + datasheet.BEGIN + "\nold table\n" + datasheet.END,
])
def test_missing_or_misplaced_markers_fail(tmp_path, middle):
    document = _document(tmp_path, middle)
    before = document.read_bytes()
    assert _run(tmp_path, document) == 1
    assert document.read_bytes() == before


def test_first_clause_of_a_pending_reason():
    assert datasheet.first_clause("18.6 dB at slow against 30 dB, worst of 30 seeds") == "18.6 dB at slow against 30 dB"
    assert datasheet.first_clause("-38.3 dB at slow (-39.5 typ, -38.1 fast) against -45 dB: the source") == \
        "-38.3 dB at slow (-39.5 typ, -38.1 fast) against -45 dB"
    assert datasheet.first_clause("0 errors in 1,000,000 bits; four attempts") == "0 errors in 1,000,000 bits"
    assert datasheet.first_clause("not built yet") == "not built yet"


def test_pending_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("lane:spec:psrr   18.6 dB at slow\nlane:spec:offset\n")
    with pytest.raises(ValueError):
        datasheet.read_pending(path)


def test_unknown_bench_has_no_source():
    assert datasheet.source("model.jtol_margin_ui") == "RTL on the model, model bench"
    assert datasheet.source("lane.eye_height_err_pct") == "model against transistors, lane bench"
    assert datasheet.source("mismatch_lane.errors") == "transistors, mismatch_lane bench"
    with pytest.raises(ValueError):
        datasheet.source("mystery.figure")


def test_a_figures_condition_follows_its_text_on_every_row_that_reads_it():
    rows = {
        "psrr": {"figure": "psrr.psrr_db", "about": "Supply rejection up to 6 GHz", "corners": ["slow"]},
        "psrr_every_corner": {"figure": "psrr.psrr_db", "stretch": True},
        "offset": {"figure": "offset.residual_mv", "about": "Residual offset"},
    }
    text = datasheet.meanings(rows)
    condition = datasheet.CONDITIONS["psrr.psrr_db"]
    assert f"| `psrr` | Supply rejection up to 6 GHz, {condition} |" in text
    assert f"| `psrr_every_corner` | Supply rejection up to 6 GHz, every corner, {condition} (stretch) |" in text
    assert "| `offset` | Residual offset | `offset.residual_mv` |" in text
