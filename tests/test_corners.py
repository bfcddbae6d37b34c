"""Corner table"""

import pytest

from dumrx import corners

DEFAULTS = {"typ": {"chwire": 1, "aggr_mvpp": 35}, "slow": {"chwire": 1, "aggr_mvpp": 35},
            "fast": {"chwire": 1, "aggr_mvpp": 35}}
LIMITS = {"eye_height": "at least 100 mVppd", "offset": "at most 8 mV"}


def _values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_values_land_in_their_corners(tmp_path):
    path = _values(tmp_path, "row,where,value,unit,netlist\n"
                             "eye_height,slow aggr_mvpp=35.0 chwire=1.0,219.7,mVppd,schematic\n"
                             "eye_height,typ aggr_mvpp=35.0 chwire=1.0,321.3,mVppd,schematic\n"
                             "eye_height,slow aggr_mvpp=35.0 chwire=2.0,201.0,mVppd,schematic\n")
    lines = corners.table(corners.read_values(path), LIMITS, DEFAULTS).splitlines()
    assert lines[2] == "| eye_height | at least 100 mVppd | 321.3 | 219.7 |  | 201 at slow aggr_mvpp=35.0 chwire=2.0 |"
    assert lines[3] == "| offset | at most 8 mV | | | | not run |"


def test_corner_without_parameters_is_nominal():
    assert corners.nominal_corner("typ", DEFAULTS) == "typ"
    assert corners.nominal_corner("fast aggr_mvpp=70.0 chwire=1.0", DEFAULTS) is None
    assert corners.nominal_corner("nocorner", DEFAULTS) is None


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(ValueError):
        corners.read_values(tmp_path / "absent.csv")
    with pytest.raises(ValueError):
        corners.read_values(_values(tmp_path, "row,where,value,unit\neye_height,typ,lots,mVppd\n"))
    with pytest.raises(ValueError):
        corners.read_values(_values(tmp_path, "name,figure\n"))
    with pytest.raises(ValueError):
        corners.read_values(_values(tmp_path, "row,where,value,unit\n"))


def test_unknown_row_fails(tmp_path):
    path = _values(tmp_path, "row,where,value,unit\nmystery,typ,1,mV\n")
    with pytest.raises(ValueError):
        corners.table(corners.read_values(path), LIMITS, DEFAULTS)


def test_limits_come_from_the_configuration_and_its_include():
    limits = corners.rows_and_limits()
    assert limits["eye_height"] == "at least 100 mVppd"
    assert limits["level_code"] == "at least 26, at most 230"
    assert limits["sensitivity"].endswith("(stretch)")
    assert corners.corner_defaults()["slow"]["rscale"] == 1.15
