"""Slicer characterisation tests"""

import re
from pathlib import Path

import numpy as np
import pytest

from dumrx import codes, runner, slicer_char

PS = 1e-12
VDD = 0.7
PWL_LINE = re.compile(r"^(\S+) (\S+) (\S+) PWL\((.*)\)$", re.M)


def corner(folder):
    return runner.Corner("typ", VDD, Path("header.sp"), Path("netlist.sp"), folder)


def sources(body):
    """Every PWL source of a deck body as (times, levels)."""
    found = {}
    for name, _, _, words in PWL_LINE.findall(body):
        numbers = np.array(words.split(), dtype=float)
        found[name] = (numbers[0::2], numbers[1::2])
    return found


class FakeSlicer:
    """Ideal slicers that read the deck's own sources: each decides on its differential input at
    a fixed instant after the clock's 50% crossing, against offset + (code - 128) * step."""

    def __init__(self, instants, steps, offsets, invert=False):
        self.instants, self.steps, self.offsets, self.invert = instants, steps, offsets, invert
        self.runs = 0

    def __call__(self, stem, body, stop, columns):
        self.runs += 1
        waves = sources(body)
        time = np.arange(0, stop + 0.5 * PS, 0.5 * PS)
        clock = np.interp(time, *waves["Vclk"])
        moments, levels = waves["Vclk"]
        rising = np.nonzero((levels[:-1] < VDD / 2) & (levels[1:] > VDD / 2))[0]
        edges = moments[rising] + (VDD / 2 - levels[rising]) / (levels[rising + 1] - levels[rising]) * (
            moments[rising + 1] - moments[rising])
        table = {"time": time, "clock": clock}
        for name, _ in columns[1:]:
            plus = np.interp(time, *waves[f"Vip_{name}"])
            minus = np.interp(time, *waves[f"Vin_{name}"])
            output = np.zeros_like(time)
            for edge in edges:
                moment = edge + self.instants[name]
                code = sum(int(round(np.interp(edge, *waves[f"Vt{bit}_{name}"]) / VDD)) << bit for bit in range(8))
                threshold = self.offsets[name] + (code - 128) * self.steps[name]
                decision = np.interp(moment, time, plus - minus) > threshold
                output[time >= edge + 40 * PS] = VDD * (decision != self.invert)
            table[name] = output
        return table


def known_slicer():
    return FakeSlicer({"data": 13.4 * PS, "error": 21.7 * PS}, {"data": 2.1e-3, "error": 9.3e-3},
                      {"data": -0.7e-3, "error": 2.4e-3})


def test_flip_finds_known_bracket():
    values = np.linspace(-40, 60, 11) * PS
    decisions = (values < 13 * PS).astype(int)
    low, high = slicer_char.flip(values, decisions, before=1)
    assert (low, high) == pytest.approx((10 * PS, 20 * PS))


def test_flip_worst_bracket_in_either_order():
    values = np.arange(10.0)
    decisions = np.array([0, 0, 0, 1, 0, 1, 1, 0, 1, 1])
    print("glitched decisions, ascending and descending")
    assert slicer_char.flip(values, decisions, before=0) == (2.0, 8.0)
    assert slicer_char.flip(values[::-1], decisions[::-1], before=0) == (2.0, 8.0)
    shuffle = np.random.default_rng(7).permutation(10)
    assert slicer_char.flip(values[shuffle], decisions[shuffle], before=0) == (2.0, 8.0)


def test_flip_rejects_swapped_or_missing_change():
    values = np.arange(6.0)
    with pytest.raises(ValueError):
        slicer_char.flip(values, [1, 1, 1, 0, 0, 0], before=0)
    with pytest.raises(ValueError):
        slicer_char.flip(values, [0] * 6, before=0)
    with pytest.raises(ValueError):
        slicer_char.flip(values, [0, 0, 1], before=0)
    with pytest.raises(ValueError):
        slicer_char.flip([0.0, np.nan, 2.0], [0, 1, 1], before=0)
    with pytest.raises(ValueError):
        slicer_char.flip(values, [0, 0, 2, 1, 1, 1], before=0)


def test_search_converges_on_known_flip():
    search = slicer_char.Search((-40 * PS, 60 * PS), before=1)
    for _ in range(slicer_char.PASSES):
        trials = search.trials()
        search.update(trials, (trials < 13.37 * PS).astype(int))
    assert search.low < 13.37 * PS < search.high
    assert search.width == pytest.approx(100 * PS / 5 / 7 / 7)


def test_characterise_recovers_known_slicers(tmp_path):
    fake = known_slicer()
    figures = slicer_char.characterise(corner(tmp_path), simulate=fake)
    print({name: round(value, 3) for name, value in figures.items()})
    assert fake.runs == slicer_char.PASSES
    for variant, instant in (("data", 13.4), ("error", 21.7)):
        for edge in ("", "_rise", "_fall"):
            assert figures[f"{variant}_slicer_sample{edge}_ps"] == pytest.approx(instant, abs=0.25)
    assert figures["data_slicer_step_mv"] == pytest.approx(2.1, abs=0.015)
    assert figures["error_slicer_step_mv"] == pytest.approx(9.3, abs=0.05)
    assert figures["data_slicer_threshold_112_mv"] == pytest.approx(-0.7 - 16 * 2.1, abs=0.2)
    assert figures["error_slicer_threshold_144_mv"] == pytest.approx(2.4 + 16 * 9.3, abs=0.75)
    assert figures["sample_resolution_ps"] < 0.5


def test_extra_codes_add_error_thresholds(tmp_path):
    figures = slicer_char.characterise(corner(tmp_path), extra_codes=(176,), simulate=known_slicer())
    assert "data_slicer_threshold_176_mv" not in figures
    assert figures["error_slicer_threshold_176_mv"] == pytest.approx(2.4 + 48 * 9.3, abs=1.3)
    assert figures["error_slicer_threshold_128_mv"] == pytest.approx(2.4, abs=0.75)
    assert figures["error_slicer_offset_mv"] == pytest.approx(-2.4, abs=0.75)
    assert figures["error_slicer_step_mv"] == pytest.approx(9.3, abs=0.05)
    assert figures["data_slicer_step_mv"] == pytest.approx(2.1, abs=0.015)
    assert figures["data_slicer_offset_mv"] == pytest.approx(0.7, abs=0.2)
    for codes_asked in ((128,), (256,), (150.5,), (176, 176)):
        with pytest.raises(ValueError):
            slicer_char.characterise(corner(tmp_path), extra_codes=codes_asked, simulate=known_slicer())


def test_schedule_steps_alternate_about_the_clock_edge():
    searches = slicer_char.new_searches("data")
    cycles = slicer_char.schedule(searches, 0.1)
    steps = [cycle for cycle in cycles if cycle.start != cycle.end]
    assert len(steps) == 2 * slicer_char.TRIALS
    assert all(cycle.code == 128 for cycle in steps)
    assert [cycle.end > 0 for cycle in steps] == [True, False] * slicer_char.TRIALS
    assert codes.trim_bits(cycles[0].code) == codes.trim_bits(slicer_char.LOW_CODE)


def test_inverted_slicer_fails(tmp_path):
    fake = known_slicer()
    fake.invert = True
    with pytest.raises(runner.SimulationFailed):
        slicer_char.characterise(corner(tmp_path), simulate=fake)


def test_missing_or_garbled_output_fails(tmp_path):
    def cut_clock(stem, body, stop, columns):
        table = known_slicer()(stem, body, stop, columns)
        table["clock"][table["time"] > stop / 2] = 0.0
        return table

    def drop_column(stem, body, stop, columns):
        table = known_slicer()(stem, body, stop, columns)
        del table["error"]
        return table

    def mid_rail(stem, body, stop, columns):
        table = known_slicer()(stem, body, stop, columns)
        table["data"][:] = VDD / 2
        return table

    def not_a_number(stem, body, stop, columns):
        table = known_slicer()(stem, body, stop, columns)
        table["data"][100] = np.nan
        return table

    def no_file(stem, body, stop, columns):
        return runner.read_table(tmp_path / f"{stem}.dat", [name for name, _ in columns])

    for broken in (cut_clock, drop_column, mid_rail, not_a_number, no_file):
        print(f"broken run: {broken.__name__}")
        with pytest.raises(runner.SimulationFailed):
            slicer_char.characterise(corner(tmp_path), simulate=broken)
