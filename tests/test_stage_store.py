"""Stored model stages"""

import pytest

from dumrx import stage_store
from dumrx.runner import Corner, SimulationFailed

SETTINGS = {"SIGNOFF_CORNER": "slow", "SIGNOFF_AGGR_MVPP": "35", "PDK_ROOT": "/opt/pdk"}


def project(tmp_path):
    for folder in stage_store.SOURCES:
        (tmp_path / folder).mkdir()
    (tmp_path / "spice" / "tia.sp").write_text(".subckt tia a b\nR1 a b 1k\n.ends\n")
    (tmp_path / "dumrx" / "lane.py").write_text("UI = 80e-12\n")
    return tmp_path


def corner(root, name, cells=".subckt pad a\nC1 a 0 150f\n.ends\n", bench="lane"):
    folder = root / "runs" / name
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* slow\n.temp 100\n")
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{cells}")
    return Corner("slow", 0.665, folder / "header.spice", folder / "cells.spice", folder)


def settings(**changed):
    return {**SETTINGS, **changed}


def test_digest_follows_circuits_settings_and_netlist_but_not_paths_or_titles(tmp_path):
    root = project(tmp_path)
    first = stage_store.digest(corner(root, "a"), "model", root, settings(SIGNOFF_DIR="/runs/a"))

    # another bench's title and run folder
    assert stage_store.digest(corner(root, "b", bench="model"), "model", root, settings(SIGNOFF_DIR="/runs/b")) == first

    # another aggressor, another netlist, another stage
    assert stage_store.digest(corner(root, "c"), "model", root, settings(SIGNOFF_AGGR_MVPP="70")) != first
    assert stage_store.digest(corner(root, "d", cells=".subckt pad a\nC1 a 0 300f\n.ends\n"), "model", root,
                              settings()) != first
    assert stage_store.digest(corner(root, "e"), "lane", root, settings()) != first

    # a changed circuit file
    (root / "spice" / "tia.sp").write_text(".subckt tia a b\nR1 a b 2k\n.ends\n")
    assert stage_store.digest(corner(root, "f"), "model", root, settings()) != first


def test_reuse_makes_once_then_prints_and_copies_again(tmp_path, capsys):
    root = project(tmp_path)
    made = []

    def make(where):
        def run():
            made.append(where.name)
            print("pulse_peak_mv = 366")
            (where / "loaded.dat").write_text("time die\n0 0.7\n")
            return {"code": 54, "eye": [1.0, 2.0]}
        return run

    first = corner(root, "a")
    assert stage_store.reuse(first, "model", make(first.folder), ["loaded.dat"], root, settings()) == \
        {"code": 54, "eye": [1.0, 2.0]}
    assert capsys.readouterr().out == "pulse_peak_mv = 366\n"

    second = corner(root, "b", bench="model")
    assert stage_store.reuse(second, "model", make(second.folder), ["loaded.dat"], root, settings()) == \
        {"code": 54, "eye": [1.0, 2.0]}
    assert made == ["a"]
    assert capsys.readouterr().out == "pulse_peak_mv = 366\n"
    assert (second.folder / "loaded.dat").read_text() == "time die\n0 0.7\n"

    # another aggressor makes its own
    third = corner(root, "c")
    stage_store.reuse(third, "model", make(third.folder), ["loaded.dat"], root, settings(SIGNOFF_AGGR_MVPP="70"))
    assert made == ["a", "c"]


def test_an_incomplete_entry_is_made_again_and_a_garbled_one_fails(tmp_path):
    root = project(tmp_path)
    made = []

    def make(where):
        def run():
            made.append(where.name)
            (where / "loaded.dat").write_text("0 0.7\n")
            return 1
        return run

    first = corner(root, "a")
    stage_store.reuse(first, "model", make(first.folder), ["loaded.dat"], root, settings())
    entry = next(path for path in (root / "build" / "stages" / "model").iterdir() if path.is_dir())

    # a missing file
    (entry / "loaded.dat").unlink()
    second = corner(root, "b")
    stage_store.reuse(second, "model", make(second.folder), ["loaded.dat"], root, settings())
    assert made == ["a", "b"]

    # a garbled result
    (entry / stage_store.RESULT).write_bytes(b"not a pickle")
    third = corner(root, "c")
    with pytest.raises(SimulationFailed):
        stage_store.reuse(third, "model", make(third.folder), ["loaded.dat"], root, settings())


def test_an_ignored_setting_leaves_the_digest_unless_a_deck_names_it(tmp_path):
    root = project(tmp_path)
    first, second = corner(root, "a"), corner(root, "b")
    (second.header).write_text("* slow aggr_mvpp=70\n.temp 100\n.param aggr_mvpp=70\n")
    (first.header).write_text("* slow\n.temp 100\n.param aggr_mvpp=35\n")
    assert stage_store.digest(first, "blocks", root, settings(), ["aggr_mvpp"]) == \
        stage_store.digest(second, "blocks", root, settings(SIGNOFF_AGGR_MVPP="70"), ["aggr_mvpp"])
    assert stage_store.digest(first, "blocks", root, settings(), ["aggr_mvpp"]) != \
        stage_store.digest(second, "blocks", root, settings(SIGNOFF_AGGR_MVPP="70"))

    # a deck of the stage that reads the setting
    def make():
        (first.folder / "pulse.sp").write_text("Vagg a 0 {aggr_mvpp*1e-3}\n")
        return 1

    with pytest.raises(SimulationFailed, match="pulse.sp"):
        stage_store.reuse(first, "blocks", make, (), root, settings(), ["aggr_mvpp"])
