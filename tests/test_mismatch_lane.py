"""Mismatched lane tests"""

import types

import numpy as np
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


# trim steps

NOMINAL = types.SimpleNamespace(trim_step=np.array([1.82e-3] * 4 + [2.5e-3]), offset=np.array([1e-3] * 4 + [2e-3]))


def test_step_codes_follow_the_expected_balance():
    print("offsets far from zero keep their balance code, small ones move to 32 codes out")
    codes = mismatch_lane.step_codes([72.8e-3, -72.8e-3, 10e-3, -10e-3, 27e-3], NOMINAL, 170)
    assert codes == [168, 88, 160, 96, 180]
    assert mismatch_lane.step_codes([0.0, 1.0, 0.0, 0.0, 2e-3], NOMINAL, 128)[:2] == [160, 255]


def test_step_codes_fail_on_garbled_offsets():
    print("four offsets, and a NaN")
    with pytest.raises(ValueError):
        mismatch_lane.step_codes([0.0] * 4, NOMINAL, 150)
    with pytest.raises(ValueError):
        mismatch_lane.step_codes([0.0, 0.0, np.nan, 0.0, 0.0], NOMINAL, 150)


def test_secant_steps_known_answer_and_sign():
    print("58 mV over 32 codes up, 64 mV over 32 codes up and down, 50 mV over 50 codes")
    middle = np.array([30e-3, 30e-3, 30e-3, 30e-3, 20e-3])
    far = np.array([-28e-3, -34e-3, 94e-3, -28e-3, -30e-3])
    codes = [160, 160, 96, 160, 178]
    steps = mismatch_lane.secant_steps(middle, far, codes)
    assert steps == pytest.approx([1.8125e-3, 2e-3, 2e-3, 1.8125e-3, 1e-3])
    print("the down code read as up gives a backward step")
    with pytest.raises(ValueError):
        mismatch_lane.secant_steps(middle, far, [160, 160, 160, 160, 178])


def test_secant_steps_fail_on_a_backward_or_garbled_step():
    print("a threshold that falls as the code rises, a NaN, and a code at mid-scale")
    middle = np.full(5, 30e-3)
    with pytest.raises(ValueError):
        mismatch_lane.secant_steps(middle, np.array([40e-3] + [0.0] * 4), [160] * 5)
    with pytest.raises(ValueError):
        mismatch_lane.secant_steps(middle, np.array([np.nan] + [0.0] * 4), [160] * 5)
    with pytest.raises(ValueError):
        mismatch_lane.secant_steps(middle, np.zeros(5), [128] + [160] * 4)
