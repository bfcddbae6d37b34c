"""Per-block supply page tests"""

import pytest

from dumrx import supply_doc
from dumrx.corners import spec_rows
from dumrx.runner import SimulationFailed


def write_log(folder, figures):
    log = folder / supply_doc.LOG
    log.parent.mkdir(parents=True)
    log.write_text("# seed 1: progress\n" + "".join(f"{name} = {value}\n" for name, value in figures.items()))


def figures():
    values = {name: -50.0 for name in supply_doc.figure_names()}
    values.update({name: 3 for name in values if name.endswith("_seed")})
    values.update({name: 6.0 for name in values if name.endswith("_ghz")})
    values["samples"] = 30
    values["stage2_own_db"] = -41.1
    values["stage2_own_seed"] = 28
    values["stage2_own_ghz"] = 0.01
    return values


def test_page_lists_each_tap_with_its_worst_case(tmp_path):
    write_log(tmp_path, figures())
    text = supply_doc.page([("Before", tmp_path, "a test run")], supply_doc.budgets(spec_rows()))
    assert "From a test run, 30 seeds." in text
    stage2 = next(line for line in text.splitlines() if line.startswith("| Stage 2 "))
    assert "-41.1 (seed 28, 10 MHz) | -58 |" in stage2
    assert "| -44 |" in stage2


def test_budgets_follow_the_configuration():
    limits = supply_doc.budgets(spec_rows())
    assert limits["tia"] == (-69, -69)
    assert limits["stage3"] == (-50, -35)


def test_missing_log_fails(tmp_path):
    with pytest.raises(SimulationFailed):
        supply_doc.read_run(tmp_path)


def test_missing_or_garbled_figure_fails(tmp_path):
    values = figures()
    del values["stage1_total_db"]
    write_log(tmp_path / "short", values)
    with pytest.raises(SimulationFailed, match="stage1_total_db"):
        supply_doc.read_run(tmp_path / "short")
    values = figures()
    values["tia_cm_v_per_v"] = "nan"
    write_log(tmp_path / "garbled", values)
    with pytest.raises(SimulationFailed, match="tia_cm_v_per_v"):
        supply_doc.read_run(tmp_path / "garbled")


def test_frequencies_below_a_megahertz_read_in_kilohertz():
    assert supply_doc.frequency_text(1e-6) == "1 kHz"
    assert supply_doc.frequency_text(0.27e-3) == "270 kHz"
    assert supply_doc.frequency_text(0.0104) == "10 MHz"
    assert supply_doc.frequency_text(6.0) == "6.00 GHz"
