"""Crossing bench sequence tests"""

import pytest

from dumrx import codes, pi_cross
from dumrx.crossing import Timing

PERIOD = 320e-12
HALF_WORD = 1.28e-9


@pytest.fixture(scope="module")
def traces(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rtl")
    print("RTL: running the held loop through each boundary in Icarus")
    return {boundary: pi_cross.run_rtl(folder / str(boundary), pi_cross.schedule(boundary))
            for boundary in pi_cross.PLAN}


def axis_cells(lines, path):
    on_q = sum(lines[f"w{k}{path}"] for k in range(codes.CELLS))
    return codes.CELLS - on_q, on_q


# the RTL's sequence against the code map

@pytest.mark.parametrize("boundary", list(pi_cross.PLAN))
def test_settled_rows_follow_the_code_map(traces, boundary):
    print(f"RTL: boundary {boundary}, rows after each rising edge against the code map")
    rows = traces[boundary]
    checked = 0
    for previous, row in zip(rows, rows[1:]):
        if row.edge != "fall" or previous.lines != row.lines:
            continue
        assert row.code_q == codes.quadrature_code(row.code_i)
        for path, code in (("i", row.code_i), ("q", row.code_q)):
            si, sq, weights = codes.pi_controls(code)
            assert (row.lines[f"si{path}"], row.lines[f"sq{path}"]) == (si, sq)
            assert [row.lines[f"w{k}{path}"] for k in range(codes.CELLS)] == weights
        checked += 1
    assert checked > 30


@pytest.mark.parametrize("boundary", list(pi_cross.PLAN))
def test_rtl_moves_one_cell_and_signs_only_on_an_empty_axis(traces, boundary):
    print(f"RTL: boundary {boundary}, one cell a step, signs on the falling edge of an empty axis, walk included")
    rows = traces[boundary]
    signs_seen = 0
    for previous, row in zip(rows, rows[1:]):
        for path in ("i", "q"):
            cells = [k for k in range(codes.CELLS) if row.lines[f"w{k}{path}"] != previous.lines[f"w{k}{path}"]]
            assert len(cells) <= 1
            if cells:
                assert row.edge == "rise"
            carried_i, carried_q = axis_cells(row.lines, path)
            for sign, carried in ((f"si{path}", carried_i), (f"sq{path}", carried_q)):
                if row.lines[sign] != previous.lines[sign]:
                    assert row.edge == "fall"
                    assert carried == 0
                    signs_seen += row.word >= pi_cross.WALK_WORDS
    assert signs_seen == 4


@pytest.mark.parametrize("boundary", list(pi_cross.PLAN))
def test_bench_lines_keep_half_a_word_and_the_skew(traces, boundary):
    print(f"bench: boundary {boundary}, each sign half a word from its cell, moved by its skew")
    offsets = [pi_cross.cycle_offset(boundary, skew, placement, 213e-12, PERIOD / 4)
               for skew, placement in pi_cross.PLAN[boundary]]
    initial, events = pi_cross.line_events(traces[boundary], boundary, offsets)
    assert initial == pi_cross.code_lines((boundary - 1) % codes.STEPS)
    cells = sorted(moment for name, changes in events.items() if name not in pi_cross.SIGN_LINES
                   for moment, _ in changes)
    signs = sorted(moment for name in pi_cross.SIGN_LINES for moment, _ in events[name])
    assert len(cells) == 4 and len(signs) == 4
    (up_skew, _), (down_skew, _) = pi_cross.PLAN[boundary]
    up_sign = signs[0] - pi_cross.SKEW[up_skew]
    down_sign = signs[2] - pi_cross.SKEW[down_skew]
    assert up_sign - cells[0] == pytest.approx(HALF_WORD, abs=1e-16)
    assert cells[2] - down_sign == pytest.approx(HALF_WORD, abs=1e-16)
    assert signs[0] == signs[1] and signs[2] == signs[3]
    assert cells[0] < signs[0] < signs[2] < cells[2]


@pytest.mark.parametrize("boundary", list(pi_cross.PLAN))
def test_windows_sit_where_the_placement_asks(traces, boundary):
    print(f"bench: boundary {boundary}, window centres on clk0's rising crossing or 83 ps after it")
    clock_phase = 213e-12
    offsets = [pi_cross.cycle_offset(boundary, skew, placement, clock_phase, 83e-12)
               for skew, placement in pi_cross.PLAN[boundary]]
    stop = 20e-9
    found = pi_cross.crossings_of(traces[boundary], boundary, offsets, stop)
    assert [item.direction for item in found] == ["up", "down"]
    for item, (skew, placement) in zip(found, pi_cross.PLAN[boundary]):
        assert (item.skew, item.placement) == (skew, placement)
        centre = (item.line_time + item.sign_time) / 2
        rising = clock_phase + 5e-12 * boundary
        shift = {"on": 0.0, "away": 83e-12}[placement]
        assert (centre - rising - shift + PERIOD / 2) % PERIOD - PERIOD / 2 == pytest.approx(0, abs=1e-15)
        assert abs(item.sign_time - item.line_time) == pytest.approx(30e-12, abs=1e-16)
    up, down = found
    below = (boundary - 1) % codes.STEPS
    assert (up.code_i, up.code_q) == (boundary, codes.quadrature_code(boundary))
    assert (down.code_i, down.code_q) == (below, codes.quadrature_code(below))
    assert up.settled_from == up.sign_time and up.settled_to == down.sign_time
    assert down.settled_from - down.line_time == pytest.approx(HALF_WORD, abs=1e-16)
    assert down.settled_to == stop


@pytest.mark.parametrize("high, shift", [(140e-12, 70e-12), (180e-12, 90e-12)])
def test_away_shift_is_the_middle_of_the_high_time(high, shift):
    print(f"bench: away window with clk0 high for {high * 1e12:.0f} ps")
    assert pi_cross.away_shift(high) == pytest.approx(shift, abs=1e-16)


def test_away_shift_fails_on_a_bad_high_time():
    print("bench: high time longer than the period")
    with pytest.raises(ValueError):
        pi_cross.away_shift(330e-12)


def test_plan_holds_every_direction_skew_and_placement():
    print("plan: every direction, skew and placement once, both skews on each sign line")
    seen = set()
    for boundary, plan in pi_cross.PLAN.items():
        for direction, (skew, placement) in zip(pi_cross.DIRECTIONS, plan):
            seen.add((direction, skew, placement))
    assert len(seen) == 8
    for boundaries in ((16, 48), (32, 0)):
        skews = {(direction, pi_cross.PLAN[boundary][index][0])
                 for boundary in boundaries for index, direction in enumerate(pi_cross.DIRECTIONS)}
        assert len(skews) == 4


# deck

def test_pwl_source_centres_its_ramps():
    print("deck: a line's PWL ramps are centred on its events")
    text = pi_cross.pwl_source("sii", 1, [(3.0e-9, 0), (5.5e-9, 1)])
    assert text == ("Vsii sii 0 PWL(0 {1*vdd} 2.9950000e-09 {1*vdd} 3.0050000e-09 {0*vdd} "
                    "5.4950000e-09 {0*vdd} 5.5050000e-09 {1*vdd})")
    assert pi_cross.pwl_source("w3q", 0, []) == "Vw3q w3q 0 {0*vdd}"


# bad input

def test_trace_parse_fails_when_unfinished():
    print("trace: no finish line")
    with pytest.raises(pi_cross.SequenceFailed):
        pi_cross.parse_trace("rise 0 1281 1 17 1 1 0001 0 1 7fff\n", 1)


def test_trace_parse_fails_on_garbled_line():
    print("trace: unknown bits")
    text = ("rise 0 1281 1 17 1 1 0001 0 1 7fff\nfall 0 2561 1 17 x 1 0001 0 1 7fff\n"
            "pi_cross_tb: finished after 1 words\n")
    with pytest.raises(pi_cross.SequenceFailed):
        pi_cross.parse_trace(text, 1)


def test_trace_parse_fails_on_missing_edge():
    print("trace: a falling edge missing")
    text = "rise 0 1281 1 17 1 1 0001 0 1 7fff\npi_cross_tb: finished after 1 words\n"
    with pytest.raises(pi_cross.SequenceFailed):
        pi_cross.parse_trace(text, 1)


def test_rtl_run_fails_on_a_bad_target(tmp_path):
    print("RTL: a target out of range")
    with pytest.raises(pi_cross.SequenceFailed):
        pi_cross.run_rtl(tmp_path, [15, 16, 64])


# figures over the runs

@pytest.mark.parametrize("swap", [False, True])
def test_clock_figures_take_the_worst_run_in_either_order(swap):
    print(f"figures: worst of two runs, swapped={swap}")
    calm = Timing(318e-12, 322e-12, 0.48, 0.50, 40)
    rough = Timing(313e-12, 326e-12, 0.44, 0.47, 40)
    timings = [rough, calm] if swap else [calm, rough]
    figures = pi_cross.clock_figures("", timings, 0)
    assert figures["period_min_ps"] == pytest.approx(313.0)
    assert figures["period_max_ps"] == pytest.approx(326.0)
    assert figures["high_min_pct"] == pytest.approx(44.0)
    assert figures["low_min_pct"] == pytest.approx(47.0)
