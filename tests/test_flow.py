"""Flow bench report reading"""

from pathlib import Path

import pytest

from dumrx.flow import FlowFailed, derate_percent, parse_corner_report, parse_route_violations

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def test_slow_corner_keeps_negative_setup_slack():
    timing = parse_corner_report(text("corner_slow.log"), "slow")
    assert timing["setup_ns"] == pytest.approx(-0.03725)
    assert timing["hold_ns"] == pytest.approx(0.0125)
    assert timing["derate_pct"] == pytest.approx(5.0)


def test_fast_corner_keeps_negative_hold_slack():
    timing = parse_corner_report(text("corner_fast.log"), "fast")
    assert timing["setup_ns"] == pytest.approx(1.204)
    assert timing["hold_ns"] == pytest.approx(-0.0031)


def test_corners_are_not_swapped():
    with pytest.raises(FlowFailed, match="not fast"):
        parse_corner_report(text("corner_slow.log"), "fast")
    with pytest.raises(FlowFailed, match="not slow"):
        parse_corner_report(text("corner_fast.log"), "slow")


def test_nanosecond_units_are_not_scaled():
    report = text("corner_slow.log").replace(" time 1ps", " time 1ns")
    assert parse_corner_report(report, "slow")["setup_ns"] == pytest.approx(-37.25)


def test_smallest_derate_wins_in_either_order():
    lines = ["set_timing_derate -cell_delay -early 0.9500", "set_timing_derate -cell_delay -late 1.0500",
             "set_timing_derate -net_delay -early 0.9700", "set_timing_derate -net_delay -late 1.0600"]
    assert derate_percent(lines) == pytest.approx(3.0)
    assert derate_percent(lines[::-1]) == pytest.approx(3.0)
    assert parse_corner_report(text("corner_fast.log"), "fast")["derate_pct"] == pytest.approx(3.0)


def test_late_side_can_set_the_derate():
    assert derate_percent(["set_timing_derate -early 0.9", "set_timing_derate -late 1.02"]) == pytest.approx(2.0)


def test_derate_on_one_side_or_kind_alone_counts_as_none():
    assert derate_percent(["set_timing_derate -early 0.95"]) == pytest.approx(0.0)
    assert derate_percent(["set_timing_derate -cell_delay -early 0.95",
                           "set_timing_derate -cell_delay -late 1.05"]) == pytest.approx(0.0)
    assert derate_percent(["set_timing_derate -data -early 0.95",
                           "set_timing_derate -data -late 1.05"]) == pytest.approx(0.0)
    assert derate_percent(["set_timing_derate -rise -early 0.95",
                           "set_timing_derate -rise -late 1.05"]) == pytest.approx(0.0)


def test_typo_derate_reads_half_a_percent():
    assert derate_percent(["set_timing_derate -early 0.995", "set_timing_derate -late 1.005"]) == pytest.approx(0.5)


@pytest.mark.parametrize("old, new", [
    ("worst slack max -37.25\n", ""),
    ("worst slack min 12.50\n", ""),
    ("derate set_timing_derate -early 0.9500\nderate set_timing_derate -late 1.0500\n", ""),
    (" time 1ps\n", ""),
    ("corner slow\n", ""),
])
def test_missing_section_fails(old, new):
    report = text("corner_slow.log")
    assert old in report
    with pytest.raises(FlowFailed):
        parse_corner_report(report.replace(old, new), "slow")


@pytest.mark.parametrize("old, new", [
    ("worst slack max -37.25", "worst slack max -37.2.5"),
    ("worst slack min 12.50", "worst slack min nan"),
    ("derate set_timing_derate -late 1.0500", "derate set_timing_derate -late 1.05OO"),
    ("derate set_timing_derate -late 1.0500", "derate set_timing_derate -late -clock_tree 1.0500"),
    (" time 1ps", " time 1us"),
    ("worst slack min 12.50", "worst slack min 12.50\nworst slack min 13.00"),
])
def test_garbled_report_fails(old, new):
    with pytest.raises(FlowFailed):
        parse_corner_report(text("corner_slow.log").replace(old, new), "slow")


def test_router_count_is_the_last_iteration():
    assert parse_route_violations(text("route.log"), text("route_drc_none.rpt")) == 0
    assert parse_route_violations(text("route_two.log"), text("route_drc_two.rpt")) == 2


def test_router_log_and_report_must_agree():
    with pytest.raises(FlowFailed, match="lists 2"):
        parse_route_violations(text("route.log"), text("route_drc_two.rpt"))
    with pytest.raises(FlowFailed, match="lists 0"):
        parse_route_violations(text("route_two.log"), text("route_drc_none.rpt"))


def test_router_log_without_count_fails():
    with pytest.raises(FlowFailed, match="no violation count"):
        parse_route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_garbled_router_count_fails():
    garbled = text("route.log").replace("Number of violations = 0.", "Number of violations = O.")
    with pytest.raises(FlowFailed):
        parse_route_violations(garbled, text("route_drc_none.rpt"))
