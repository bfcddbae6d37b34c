"""Offset trim bench tests"""

import re
import subprocess

import numpy as np
import pytest

from dumrx import mismatch, offset, slicer_char
from dumrx.runner import ROOT, SimulationFailed

TESTBENCH = ROOT / "benches" / "offset_cal_tb.sv"
RTL = ROOT / "rtl" / "offset_cal.sv"


def modelled(offsets):
    """Comparator of slicers with offsets in trim steps: ones while the offset exceeds code - 128."""
    return [[int(offset_codes > code - 128) for code in range(256)] for offset_codes in offsets]


def python_codes(table):
    return offset.search(lambda trims: [bool(table[slicer][code]) for slicer, code in enumerate(trims)], len(table))


def rtl_codes(table, folder):
    """Final trims of rtl/offset_cal.sv on the same comparator, run in Icarus."""
    path = folder / "table.txt"
    path.write_text("\n".join("".join(str(bit) for bit in reversed(row)) for row in table) + "\n")
    image = folder / "offset_cal_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "offset_cal_tb", "-o", str(image), str(RTL), str(TESTBENCH)],
                   check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", str(image), f"+table={path}"], capture_output=True, text=True, check=True)
    found = dict(re.findall(r"^trim(\d) = (\d+)$", run.stdout, re.M))
    assert sorted(found) == ["0", "1", "2", "3", "4"], run.stdout
    return [int(found[str(slicer)]) for slicer in range(5)]


def test_search_known_codes():
    # ones up to code 138 for +10.5 steps, up to 117 for -10.5, and the rails beyond the range
    assert python_codes(modelled([10.5, -10.5, 0.5, 300, -300])) == [138, 117, 128, 255, 0]


def test_search_keeps_a_bit_only_on_ones():
    # a slicer that always reads zeros ends at 0 and one that always reads ones at 255
    table = [[0] * 256, [1] * 256, [0] * 256, [1] * 256, [0] * 256]
    assert python_codes(table) == [0, 255, 0, 255, 0]


def test_search_asks_eight_trials_from_mid_scale():
    asked = []

    def decide(trims):
        asked.append(trims[0])
        return [True]

    assert offset.search(decide, 1) == [255]
    assert asked == [128, 192, 224, 240, 248, 252, 254, 255]


def test_search_fails_on_a_short_answer():
    with pytest.raises(ValueError, match="answered 1 decisions for 2"):
        offset.search(lambda trims: [True], 2)


def test_search_matches_the_rtl(tmp_path):
    generator = np.random.default_rng(20261221)
    tables = [modelled([10.5, -10.5, 0.5, 300, -300]), modelled([-37.2, 61.9, -0.5, 126.5, -127.5])]

    # comparators that answer by a fixed, non-monotonic list of decisions
    tables.append([list(generator.integers(0, 2, 256)) for _ in range(5)])
    tables.append([list(generator.integers(0, 2, 256)) for _ in range(5)])
    for index, table in enumerate(tables):
        folder = tmp_path / str(index)
        folder.mkdir()
        assert rtl_codes(table, folder) == python_codes(table)


def test_turning_point_known_answer():
    levels = np.arange(-6e-3, 6.0001e-3, 1e-3)
    decisions = (levels > 2.3e-3).astype(int)
    assert offset.turning_point(levels, decisions) == pytest.approx(2.5e-3)
    assert offset.turning_point(levels * 2, decisions) == pytest.approx(5e-3)


@pytest.mark.parametrize("decisions", [
    np.zeros(13, dtype=int),
    np.ones(13, dtype=int),
    (np.arange(13) < 7).astype(int),
    np.full(13, 2),
])
def test_turning_point_without_a_rising_turn_fails(decisions):
    with pytest.raises(ValueError):
        offset.turning_point(np.arange(13) * 1e-3, decisions)


def test_majority():
    assert offset.majority([1, 1, 0]) is True
    assert offset.majority([0, 1, 0]) is False
    assert offset.majority([1]) is True
    for garbled in ([1, 0], [], [1, 2, 1]):
        with pytest.raises(ValueError):
            offset.majority(garbled)


@pytest.mark.parametrize("residuals", [
    {1: {"xslicer0": 1e-3, "xslicer1": -4e-3}, 2: {"xslicer0": 3e-3, "xslicer1": 0.5e-3}},
    {2: {"xslicer1": 0.5e-3, "xslicer0": 3e-3}, 1: {"xslicer1": -4e-3, "xslicer0": 1e-3}},
])
def test_worst_residual_in_either_order(residuals):
    assert offset.worst(residuals) == (1, "xslicer1", -4e-3)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_tied_residuals_go_to_the_larger_untrimmed_offset(order):
    residuals = {1: {"xslicer0": 2.5e-3, "xslicer1": 1e-3}, 2: {"xslicer0": 0.5e-3, "xslicer1": -2.5e-3}}
    untrimmed = {1: {"xslicer0": 31e-3, "xslicer1": 60e-3}, 2: {"xslicer0": 20e-3, "xslicer1": -52e-3}}
    residuals = {seed: residuals[seed] for seed in order}
    assert offset.worst(residuals, untrimmed) == (2, "xslicer1", -2.5e-3)
    assert offset.worst(residuals, {1: {"xslicer0": 60e-3, "xslicer1": 0.0}, 2: untrimmed[2]}) == (
        1, "xslicer0", 2.5e-3)
    with pytest.raises(ValueError, match="untrimmed"):
        offset.worst(residuals, {1: untrimmed[1]})


def test_worst_residual_fails_on_nan_or_nothing():
    with pytest.raises(ValueError, match="not finite"):
        offset.worst({1: {"xslicer0": float("nan")}})
    with pytest.raises(ValueError, match="no residual"):
        offset.worst({})


def fake_batch(totals, front_ends, calls):
    """batch_run of slicers whose input offset (front end plus own less threshold) is totals[key]."""

    def run(corner, stem, copies, groups, trims, count, warmup, ramps):
        calls.append((stem, [group.seed for group in groups]))
        found = {}
        for group in groups:
            centre, start, step = ramps[group.seed]
            inputs = centre + offset.ramp_levels(count, warmup, start, step)
            for instance in group.cells:
                found[group.seed, instance] = (inputs - front_ends[group.seed] + totals[group.seed, instance] > 0
                                               ).astype(int)
        return found

    return run


def test_ramp_offsets_sign_and_widening(monkeypatch):
    front_ends = {1: -30e-3, 2: 20e-3}
    totals = {(1, "xslicer0"): -35.2e-3, (1, "xslicer1"): -27.4e-3, (2, "xslicer0"): 61.3e-3, (2, "xslicer1"): 3e-3}
    groups = [offset.Group(seed, front_ends[seed], 0.43, {"xslicer0": "a", "xslicer1": "b"}) for seed in (1, 2)]
    calls = []
    monkeypatch.setattr(offset, "batch_run", fake_batch(totals, front_ends, calls))

    # about zero input, where seed 2's 41 mV of own offset lies outside the first ramp
    found = offset.ramp_offsets(None, "untrimmed", "copies", groups, {}, {1: 0.0, 2: 0.0}, ((24e-3, 3e-3),
                                                                                          (96e-3, 8e-3)))
    assert calls == [("untrimmed0", [1, 2]), ("untrimmed1", [2])]
    for key, total in totals.items():
        assert found[key] == pytest.approx(total, abs=1.5e-3 if key[0] == 1 else 4e-3)

    # about the front end's output, as for the residuals
    calls.clear()
    small = {key: value / 20 for key, value in totals.items()}
    monkeypatch.setattr(offset, "batch_run", fake_batch(small, front_ends, calls))
    found = offset.ramp_offsets(None, "residual", "copies", groups, {}, front_ends, ((6e-3, 1e-3),))
    assert calls == [("residual0", [1, 2])]
    for key, total in small.items():
        assert found[key] == pytest.approx(total, abs=0.5e-3)


def test_ramp_offsets_fail_outside_the_widest_ramp(monkeypatch):
    groups = [offset.Group(1, 0.0, 0.43, {"xslicer0": "a"})]
    monkeypatch.setattr(offset, "batch_run", fake_batch({(1, "xslicer0"): 20e-3}, {1: 0.0}, []))
    with pytest.raises(SimulationFailed, match=r"seeds \[1\]"):
        offset.ramp_offsets(None, "residual", "copies", groups, {}, {1: 0.0}, ((6e-3, 1e-3), (12e-3, 2e-3)))


def clock_table(count, vdd, outputs, delay=offset.DECISION_DELAY):
    time = np.arange(0, slicer_char.edge_times(count)[-1] + 400e-12, 1e-12)
    clock = np.interp(time, *zip(*slicer_char.clock_points(count, vdd)))
    table = {"time": time, "clock": clock}
    for name, decisions in outputs.items():
        table[name] = np.full(time.size, vdd * decisions[0], dtype=float)
        for edge, decision in zip(slicer_char.edge_times(count), decisions):
            table[name][time >= edge + delay - 50e-12] = vdd * decision
    return table


def test_read_decisions_known_answer():
    table = clock_table(4, 0.7, {"q_a": [0, 1, 1, 0], "q_b": [1, 0, 0, 1]})
    _, found = offset.read_decisions(table, 4, 0.7, ["q_a", "q_b"])
    assert list(found["q_a"]) == [0, 1, 1, 0]
    assert list(found["q_b"]) == [1, 0, 0, 1]


def test_read_decisions_garbled_fails():
    table = clock_table(4, 0.7, {"q_a": [0, 1, 1, 0]})
    with pytest.raises(SimulationFailed, match="no output"):
        offset.read_decisions(table, 4, 0.7, ["q_b"])
    with pytest.raises(SimulationFailed, match="4 planned|5 planned"):
        offset.read_decisions(table, 5, 0.7, ["q_a"])
    table["q_a"] = np.full(table["time"].size, 0.35)
    with pytest.raises(SimulationFailed, match="between the rails"):
        offset.read_decisions(table, 4, 0.7, ["q_a"])


SLICER_CELL = """* slicer
.subckt slicer inp inn q vss trimpair=1
NMinp q inp vss vss nmos_slvt l=20n nfin=24
NMtrp q inn vss vss nmos_slvt l=20n nfin={24*trimpair}
.ends slicer
"""


def test_seed_copies_are_named_apart_and_sized_as_instantiated():
    netlist = mismatch.Netlist(SLICER_CELL, "test")
    first, cells = offset.seed_copies(netlist, 3)
    second, _ = offset.seed_copies(netlist, 4)
    assert cells["xslicere"] == "slicer__xslicere__seed3"
    assert ".subckt slicer__xslicer0__seed3 " in first and ".ends slicer__xslicer0__seed3" in first
    assert "seed3" not in second

    # the error slicer's trim pair draws at 96 fins, the data slicers' at 24
    drawn = netlist.sample(3, offset.SLICERS).shifts
    assert drawn["xslicere.nmtrp"] == pytest.approx(mismatch.shift(3, "xslicere.nmtrp", 96))
    assert drawn["xslicer0.nmtrp"] == pytest.approx(mismatch.shift(3, "xslicer0.nmtrp", 24))
