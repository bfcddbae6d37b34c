"""Bring-up code tests"""

import copy

import numpy as np
import pytest

from dumrx import bring_up, codes, cosim


def recorded(**changes):
    figures = {"code_mean": 62, "skew": 0, "trims": [128, 130, 126, 127], "error_code": 150, "error_trim": 128,
               "cal_timeout": 0, "words_to_tracking": 2840,
               "code_i": [61, 62] * 32 + [62] * 64, "code_q": [13, 14] * 32 + [14] * 64}
    figures.update(changes)
    return {"bring_up": {"passed": True, "figures": figures, "note": ""}}


def test_codes_read_back():
    print("codes as recorded, the lane's five trims in port order")
    found = bring_up.read_codes(recorded())
    assert found.code_mean == 62
    assert found.trims == (128, 130, 126, 127)
    assert found.lane_trims == [128, 130, 126, 127, 150]
    assert found.error_code == 150 and found.error_trim == 128
    assert found.mean_check == pytest.approx(62.0)
    assert found.words_to_tracking == 2840


@pytest.mark.parametrize("code_mean, skew, expected", [(62, 0, 14), (40, 0, 56), (50, 0, 2), (10, 3, 29),
                                                        (60, 63, 11)])
def test_quadrature_partner_follows_the_logic(code_mean, skew, expected):
    print(f"code_mean {code_mean} with skew {skew}")
    trace = [code_mean] * 128
    found = bring_up.read_codes(recorded(code_mean=code_mean, skew=skew, code_i=trace, code_q=trace))
    assert found.code_q_mean == expected
    assert found.code_q_mean == codes.quadrature_code(code_mean, skew)


def test_mean_check_across_the_wrap():
    print("code_i dithering 63, 0, 1")
    trace = [63, 0, 1, 0] * 32
    found = bring_up.read_codes(recorded(code_mean=0, code_i=trace, code_q=trace))
    assert found.mean_check == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(cosim.CosimFailed):
        bring_up.read_codes(recorded(code_mean=2, code_i=trace, code_q=trace))
    with pytest.raises(cosim.CosimFailed):
        bring_up.read_codes(recorded(code_mean=62, code_i=trace, code_q=trace))


def test_mean_check_uses_the_last_64_words():
    print("64 words at 20, then 64 at 30")
    trace = [20] * 64 + [30] * 64
    assert bring_up.read_codes(recorded(code_mean=30, code_i=trace, code_q=trace)).mean_check == pytest.approx(30)
    with pytest.raises(cosim.CosimFailed):
        bring_up.read_codes(recorded(code_mean=25, code_i=trace, code_q=trace))


@pytest.mark.parametrize("change", [
    {"code_mean": 64}, {"code_mean": -1}, {"code_mean": 31.5}, {"skew": 64}, {"trims": [128, 128, 128]},
    {"trims": [128, 128, 128, 256]}, {"trims": "128"}, {"error_code": 300}, {"error_code": 120},
    {"cal_timeout": 32}, {"code_i": [62] * 63, "code_q": [14] * 63}, {"code_q": [14] * 127},
    {"code_i": [62] * 127 + [64]}, {"code_i": None},
])
def test_garbled_result_fails(change):
    print(f"garbled: {change}")
    with pytest.raises(cosim.CosimFailed):
        bring_up.read_codes(recorded(**change))


def test_missing_or_failed_case_fails():
    print("no case, a failed case, a missing figure")
    with pytest.raises(cosim.CosimFailed):
        bring_up.read_codes({})
    failed = recorded()
    failed["bring_up"]["passed"] = False
    with pytest.raises(cosim.CosimFailed):
        bring_up.read_codes(failed)
    for name in ("code_mean", "skew", "trims", "error_code", "error_trim", "code_i", "words_to_tracking"):
        missing = copy.deepcopy(recorded())
        del missing["bring_up"]["figures"][name]
        with pytest.raises(cosim.CosimFailed):
            bring_up.read_codes(missing)


def test_control_words_decode_to_the_codes():
    print("I code 62, Q code 14, trims 1, 2, 128, 254, 150")
    trims = [1, 2, 128, 254, 150]
    words = bring_up.control_words(62, 14, trims, "h", "l").split()
    bits = [1 if word == "h" else 0 for word in words]
    assert len(bits) == 2 * 18 + 5 * 8
    for start, code in ((0, 62), (18, 14)):
        si, sq, cells = bits[start], bits[start + 1], bits[start + 2:start + 18]
        weights = sum(bit << index for index, bit in enumerate(cells))
        assert cosim.pi_code(si, sq, weights) == code
    for slicer, trim in enumerate(trims):
        field = bits[36 + 8 * slicer:44 + 8 * slicer]
        assert sum(bit << index for index, bit in enumerate(field)) == trim


def test_control_words_fail_on_wrong_codes():
    print("four trims, code 64")
    with pytest.raises(ValueError):
        bring_up.control_words(10, 26, [128] * 4, "h", "l")
    with pytest.raises(ValueError):
        bring_up.control_words(64, 16, [128] * 5, "h", "l")


def test_too_short_tracking_fails(tmp_path):
    with pytest.raises(ValueError):
        bring_up.logic_codes(tmp_path, None, tracking_words=63)


def test_recorded_traces_are_whole_codes():
    found = bring_up.read_codes(recorded())
    assert found.code_i.dtype == np.int64 and found.code_i.size == 128
