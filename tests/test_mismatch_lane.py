"""Mismatched lane tests"""

import pytest

from dumrx import mismatch_lane
from dumrx.runner import ROOT, SimulationFailed

CELLS = {"xafe": "afe__xafe", "xslicer0": "slicer__xslicer0", "xslicer1": "slicer__xslicer1",
         "xslicer2": "slicer__xslicer2", "xslicer3": "slicer__xslicer3", "xslicere": "slicer__xslicere",
         "xdemux": "demux__xdemux"}


def test_every_data_path_instance_takes_its_copy():
    text = mismatch_lane.mismatched_lane((ROOT / "spice" / "lane.sp").read_text(), CELLS, "/abs/clock.sp")
    lines = {line.split()[0].lower(): line for line in text.splitlines() if line.startswith(("X", "x"))}
    assert lines["xafe"].split()[-1] == "afe__xafe"
    assert lines["xdemux"].split()[-1] == "demux__xdemux"
    for index in range(4):
        assert lines[f"xslicer{index}"].split()[-1] == f"slicer__xslicer{index}"

    # the error slicer keeps its sizing after the copy's name, and the dummies stay nominal
    assert lines["xslicere"].split()[-3:] == ["slicer__xslicere", "trimpair=4", "trimload=1.25"]
    assert lines["xdummy90"].split()[-1] == "slicer"
    assert ".include /abs/clock.sp" in text and ".include clock.sp" not in text


def test_a_missing_instance_fails():
    text = (ROOT / "spice" / "lane.sp").read_text().replace("Xdemux ", "Xdemuxed ")
    with pytest.raises(SimulationFailed, match="xdemux"):
        mismatch_lane.mismatched_lane(text, CELLS, "/abs/clock.sp")


def test_an_unknown_cell_fails():
    text = (ROOT / "spice" / "lane.sp").read_text().replace(" ib_s2 slicer", " ib_s2 slicer_x")
    with pytest.raises(SimulationFailed, match="xslicer2"):
        mismatch_lane.mismatched_lane(text, CELLS, "/abs/clock.sp")
