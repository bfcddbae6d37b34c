"""Model stage store"""

import pytest

from dumrx import runner, stage_cache
from dumrx.runner import Corner


def _corner(tmp_path, header="* typ\n.option seed=1\n.temp 25\n", netlist="R1 a b 1k\n"):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "netlist.spice").write_text(netlist)
    return Corner("typ", 0.7, tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path / "run")


def _project(tmp_path):
    root = tmp_path / "project"
    (root / "spice").mkdir(parents=True)
    (root / "spice" / "tia.sp").write_text("* tia\n")
    return root


def test_key_follows_header_netlist_and_sources(tmp_path):
    root = _project(tmp_path)
    corner = _corner(tmp_path)
    first = stage_cache.key(corner, ("spice",), root)
    assert stage_cache.key(corner, ("spice",), root) == first

    # another temperature, netlist or circuit gives another key
    assert stage_cache.key(_corner(tmp_path, header="* typ\n.option seed=1\n.temp 100\n"), ("spice",), root) != first
    assert stage_cache.key(_corner(tmp_path, netlist="R1 a b 2k\n"), ("spice",), root) != first
    corner = _corner(tmp_path)
    (root / "spice" / "tia.sp").write_text("* tia, patched\n")
    assert stage_cache.key(corner, ("spice",), root) != first


def test_key_ignores_the_simulator_seed(tmp_path):
    root = _project(tmp_path)
    one = stage_cache.key(_corner(tmp_path, header="* typ\n.option seed=1\n.temp 25\n"), ("spice",), root)
    other = stage_cache.key(_corner(tmp_path, header="* typ\n.option seed=7\n.temp 25\n"), ("spice",), root)
    assert one == other


def test_key_reads_parameters_as_numbers(tmp_path):
    root = _project(tmp_path)
    one = stage_cache.key(_corner(tmp_path, header="* typ chwire=1.0\n.param chwire=1.0\n"), ("spice",), root)
    other = stage_cache.key(_corner(tmp_path, header="* typ\n.param chwire=1\n"), ("spice",), root)
    doubled = stage_cache.key(_corner(tmp_path, header="* typ\n.param chwire=2\n"), ("spice",), root)
    assert one == other != doubled


def test_key_ignores_comment_lines_of_the_cells(tmp_path):
    root = _project(tmp_path)
    one = stage_cache.key(_corner(tmp_path, netlist="* The cells of bench model\nM1 d g s b nmos_lvt\n"), ("spice",), root)
    other = stage_cache.key(_corner(tmp_path, netlist="* The cells of bench lane\nM1 d g s b nmos_lvt\n"), ("spice",), root)
    assert one == other


def test_key_needs_the_header(tmp_path):
    corner = _corner(tmp_path)
    corner.header.unlink()
    with pytest.raises(OSError):
        stage_cache.key(corner, ("spice",), _project(tmp_path))


def test_second_run_reads_the_stored_stage_and_reports_again(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(stage_cache, "key", lambda corner: "k")
    calls = []

    def compute(corner):
        calls.append(corner.name)
        runner.report("pulse_peak_mv", 321.5)
        return {"code": 17}

    corner = _corner(tmp_path)
    assert stage_cache.shared(corner, compute, tmp_path / "store") == {"code": 17}
    first = capsys.readouterr().out
    assert stage_cache.shared(corner, compute, tmp_path / "store") == {"code": 17}
    second = capsys.readouterr().out
    assert calls == ["typ"]
    assert "pulse_peak_mv = 321.5" in first and "pulse_peak_mv = 321.5" in second
    assert "model_stage_stored = 0" in first and "model_stage_stored = 1" in second


def test_unreadable_store_runs_the_stage_again(tmp_path, monkeypatch):
    monkeypatch.setattr(stage_cache, "key", lambda corner: "k")
    place = tmp_path / "store" / "k"
    place.mkdir(parents=True)
    (place / "stage.pickle").write_bytes(b"not a pickle")
    calls = []
    value = stage_cache.shared(_corner(tmp_path), lambda corner: calls.append(1) or 5, tmp_path / "store")
    assert value == 5 and calls == [1]


def test_failed_stage_stores_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(stage_cache, "key", lambda corner: "k")

    def failing(corner):
        raise runner.SimulationFailed("afe: ngspice failed")

    with pytest.raises(runner.SimulationFailed):
        stage_cache.shared(_corner(tmp_path), failing, tmp_path / "store")
    assert not (tmp_path / "store" / "k" / "stage.pickle").exists()
    assert runner.RECORDERS == []
