"""Logic bench figure tests"""

import pytest

from dumrx import logic, plots


def runs(late, early, passed=True):
    return {"latency_late": {"passed": passed, "figures": {"codes": late}, "note": "late"},
            "latency_early": {"passed": True, "figures": {"codes": early}, "note": "early"}}


def test_divergence_finds_the_first_differing_word_and_its_sign():
    assert logic.divergence([5, 5, 5, 4, 4], [5, 5, 5, 5, 6]) == (3, -1)
    assert logic.divergence([5, 5, 6], [5, 5, 5]) == (2, 1)
    # across the wrap the late run's 63 lies below the early run's 0
    assert logic.divergence([0, 63], [0, 0]) == (1, -1)
    assert logic.divergence([0, 1], [0, 1]) == (None, 0)
    with pytest.raises(ValueError):
        logic.divergence([1, 2], [1])
    with pytest.raises(ValueError):
        logic.divergence([], [])


def test_latency_counts_words_after_the_first_forced_sample():
    # index 0 is the word before the first forced one
    result = logic.latency_case(runs([7, 7, 7, 6], [7, 7, 7, 8]))
    assert result["passed"] and result["figures"]["words"] == 2
    result = logic.latency_case(runs([7, 7, 7, 7, 6], [7, 7, 7, 7, 7]))
    assert not result["passed"] and result["figures"]["words"] == 3


def test_latency_with_a_swapped_detector_fails():
    result = logic.latency_case(runs([7, 7, 8], [7, 7, 6]))
    assert not result["passed"] and result["figures"]["late_move"] == 2


def test_latency_without_a_move_or_a_run_fails():
    assert not logic.latency_case(runs([7, 7, 7], [7, 7, 7]))["passed"]
    assert not logic.latency_case(runs([7, 7, 6], [7, 7, 8], passed=False))["passed"]
    results = runs([7, 7, 6], [7, 7, 8])
    del results["latency_early"]
    assert not logic.latency_case(results)["passed"]


def test_report_counts_failures(capsys):
    results = {"bring_up": {"passed": True, "figures": {"words": 3000}, "note": ""},
               "dither": {"passed": False, "figures": {"code_pp_steps": 3}, "note": "wide"}}
    assert logic.report_cases(results) == 1
    out = capsys.readouterr().out
    assert "case_bring_up_passed = 1" in out and "case_dither_passed = 0" in out
    assert "cases = 2" in out and "failures = 1" in out and "dither_code_pp_steps = 3" in out
    with pytest.raises(ValueError):
        logic.report_cases({"bad name": {"passed": True, "figures": {}, "note": ""}})


def test_training_trace_missing_or_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.read_training(tmp_path / "training.csv")
    path = tmp_path / "training.csv"
    path.write_text("word,state,code_i\n0,1,2\n1,1,2\n")
    with pytest.raises(ValueError):
        plots.read_training(path)
    path.write_text("word,state,cal_idle,code_i,code_q,code_mean,error_code,trim0,trim1,trim2,trim3\n"
                    "0,0,0,0,16,0,144,128,128,128,128\n1,1,0,0,16,0,144,128,128,128,x\n")
    with pytest.raises(ValueError):
        plots.read_training(path)
