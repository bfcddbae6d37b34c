"""Lane model tests"""

import dataclasses

import numpy as np
import pytest

from dumrx import bring_up, lane, measure, model, pi_cross, runner
from dumrx.stimulus import UI, prbs7

# the project row clock_model_error_pct
ROW_LIMIT_PCT = 20


def centred_response():
    """A linear response that steps from the mean to the zero level and carries one pulse."""
    time = np.arange(0, 1.5e-9, 0.5e-12)
    step = -0.2 * (1 - np.exp(-time / 40e-12))
    pulse = 0.4 * np.exp(-(((time - 0.9e-9) / 50e-12) ** 2))
    return step + pulse


@pytest.mark.parametrize("limit", [0.15, 0.3, 0.9])
def test_compression_limit_known_answer(limit):
    linear = centred_response()
    large = limit * np.tanh(linear / limit)
    assert lane.compression_limit(linear, large) == pytest.approx(limit, rel=1e-4)


def test_compression_limit_of_a_linear_chain_is_the_largest():
    linear = centred_response()
    assert lane.compression_limit(linear, linear) > 50


def test_compression_limit_fails_on_garbled_responses():
    linear = centred_response()
    with pytest.raises(runner.SimulationFailed):
        lane.compression_limit(linear, linear[:-1])
    with pytest.raises(runner.SimulationFailed):
        lane.compression_limit(linear, np.where(linear > 0.1, np.nan, linear))
    with pytest.raises(runner.SimulationFailed):
        lane.compression_limit(linear, np.zeros_like(linear))


def test_isolated_pulse_starts_at_the_zero_level():
    grid = np.arange(0, 2e-9, 0.5e-12)
    response = np.where(grid < 0.64e-9, -0.2, -0.2 + 0.3 * np.exp(-(((grid - 0.75e-9) / 30e-12) ** 2)))
    offsets, pulse = lane.isolated_pulse(grid, response, 0.64e-9)
    assert offsets[0] == 0
    assert pulse[0] == pytest.approx(0.0, abs=1e-9)
    assert pulse.max() == pytest.approx(0.3, rel=1e-3)
    assert offsets[np.argmax(pulse)] == pytest.approx(0.11e-9, abs=1e-12)
    with pytest.raises(runner.SimulationFailed):
        lane.isolated_pulse(grid, response, 3e-9)


def test_compression_db_sign_and_scale():
    assert lane.compression_db(0.05, 0.5) == pytest.approx(0.0, abs=1e-12)
    assert lane.compression_db(0.05, 0.25) == pytest.approx(-6.0206, abs=1e-4)
    assert lane.compression_db(0.05, 1.0) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(runner.SimulationFailed):
        lane.compression_db(0.0, 0.3)
    with pytest.raises(runner.SimulationFailed):
        lane.compression_db(0.05, float("nan"))


def characterised(thresholds, variant="error"):
    figures = {f"{variant}_slicer_threshold_{code}_mv": value for code, value in thresholds.items()}
    figures[f"{variant}_slicer_step_mv"] = 10.0
    return figures


def test_level_code_from_a_compressed_table():
    print("error thresholds 10 mV a code to 144, 4 mV a code above")
    thresholds = {112: -160.0, 144: 160.0, 150: 184.0, 160: 224.0, 170: 264.0}
    codes, levels = lane.threshold_table(characterised(thresholds))
    assert list(codes) == [112, 144, 150, 160, 170]
    assert lane.level_code_from(codes, levels, 0.222) == 160
    assert lane.level_code_from(codes, levels, 0.2) == 154
    assert lane.level_code_from(codes, levels, 0.05) == 133

    # the mid-scale step alone would give a code 14 too low
    assert 128 + round(0.222 / 10e-3) == 150
    assert lane.threshold_at(codes, levels, 155) == pytest.approx(0.204)


def test_level_code_needs_a_measured_table():
    with pytest.raises(runner.SimulationFailed):
        lane.threshold_table(characterised({144: 160.0}))
    with pytest.raises(runner.SimulationFailed):
        lane.threshold_table({"data_slicer_threshold_112_mv": -30.0, "data_slicer_threshold_144_mv": 30.0})
    with pytest.raises(runner.SimulationFailed):
        lane.threshold_table(characterised({112: -160.0, 144: 160.0, 160: 150.0}))
    codes, levels = lane.threshold_table(characterised({112: -160.0, 144: 160.0}))
    with pytest.raises(runner.SimulationFailed):
        lane.level_code_from(codes, levels, 0.2)
    with pytest.raises(runner.SimulationFailed):
        lane.threshold_at(codes, levels, 150)


def test_level_codes_bracket_the_typical_curve():
    assert lane.level_codes_to_measure(0.239) == [160, 176]
    assert lane.level_codes_to_measure(-0.239) == [80, 96]
    assert lane.level_codes_to_measure(0.9) == [255]
    assert lane.level_codes_to_measure(0.161) == [144, 160]
    assert lane.level_codes_to_measure(0.0805) == [136, 152]
    assert lane.level_codes_to_measure(0.0) == [144]


def test_bench_figures_read_printed_lines(tmp_path):
    log = tmp_path / "afe.log"
    log.write_text("zref                =  7.526521e+01\nzt_dbohm = 7.5265210000e+01\n"
                   "supply_gain_db      =  -2.589234e+01 at=  1.000000e+07\nsupply_gain_db = -2.589234000e+01\n")
    figures = runner.bench_figures(log, ("zt_dbohm", "supply_gain_db"))
    assert figures == {"zt_dbohm": pytest.approx(75.26521), "supply_gain_db": pytest.approx(-25.89234)}
    with pytest.raises(runner.SimulationFailed):
        runner.bench_figures(log, ("zt_dbohm", "noise_ua_rms"))
    log.write_text("noise_ua_rms = 1.9x\n")
    with pytest.raises(runner.SimulationFailed):
        runner.bench_figures(log, ("noise_ua_rms",))
    with pytest.raises(runner.SimulationFailed):
        runner.bench_figures(tmp_path / "missing.log", ("noise_ua_rms",))


def test_bench_deck_drops_title_and_end(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "ROOT", tmp_path)
    (tmp_path / "deck.sp").write_text("* title\n.include spice/afe.sp\nV1 a 0 1\n.control\nop\n.endc\n.end\n")
    body = runner.bench_deck("deck.sp")
    assert body == f".include {tmp_path}/spice/afe.sp\nV1 a 0 1\n.control\nop\n.endc"


def test_choose_code_lands_on_peak_modulo_ui():
    times = (np.arange(64) * 5e-12 + 37e-12) % (4 * UI)
    code, residual = lane.choose_code(times, 111e-12)
    assert abs(residual) <= 2.5e-12
    assert ((times[code] - 111e-12) % UI) in (pytest.approx(abs(residual)), pytest.approx(UI - abs(residual)))
    # a table shifted by one unit interval picks a code a quarter of the range away
    shifted, _ = lane.choose_code(times, 111e-12 + UI)
    assert shifted == code


def test_received_bits_reads_q0_first():
    period = 640e-12
    time = np.arange(0, 4 * period, 1e-12)
    clkq = np.where((time % period) >= period / 2, 0.7, 0.0)
    words = [[1, 0, 0, 0, 0, 0, 0, 1], [0, 1, 1, 0, 1, 0, 0, 0], [1, 1, 0, 0, 1, 0, 1, 1]]
    table = {"time": time, "clkq": clkq, "vss_die": np.zeros_like(time)}
    for bit in range(8):
        level = np.zeros_like(time)
        for index, word in enumerate(words):
            level[(time >= index * period) & (time < (index + 1) * period)] = 0.7 * word[bit]
        table[f"q{bit}"] = level
    stream, edges = lane.received_bits(table, 0.35, 0.0)
    assert list(stream[:24]) == [bit for word in words for bit in word]
    assert np.allclose(edges[:3], np.arange(3) * period + period / 2, atol=1.1e-12)


def test_with_max_step_sets_the_one_tran_line():
    deck = "V1 a 0 1\n.control\ntran 1p 42960p 0 1p\nmeas tran x avg v(a) from=2n to=42960p\n.endc\n"
    assert "tran 1p 42960p 0 2p\n" in runner.with_max_step(deck, "2p")
    assert "meas tran x avg v(a) from=2n to=42960p" in runner.with_max_step(deck, "2p")
    assert ".tran 0.5p 4n 0 2p" in runner.with_max_step(".tran 0.5p 4n 0 1p\n", "2p")
    with pytest.raises(runner.SimulationFailed):
        runner.with_max_step("V1 a 0 1\n.tran 1p 4n\n", "2p")
    with pytest.raises(runner.SimulationFailed):
        runner.with_max_step(deck + deck, "2p")


def corner_of(name, process, vdd=0.7, temp=25):
    return lane.Corner(name, vdd, None, None, None, {"process": process, "temp": str(temp)})


def test_run_settings_follow_the_process_not_the_name():
    print("locked corners keep their settings; crossed corners take those of their process")
    for name, process in (("typ", "tt"), ("slow", "ss"), ("fast", "ff")):
        corner = corner_of(name, process)
        assert lane.lane_max_step(corner).endswith("p")
        assert lane.for_corner(lane.CLOCK_BENCH_STEP, corner).endswith("p")
        assert lane.for_corner(lane.LANE_OPTIONS, corner).startswith(".options ")
    fast, slow = corner_of("fast", "ff", 0.735, -40), corner_of("slow", "ss", 0.665, 100)
    assert (lane.lane_max_step(fast), lane.lane_max_step(slow)) == ("1.5p", "2p")
    assert (lane.for_corner(lane.CLOCK_BENCH_STEP, fast), lane.for_corner(lane.CLOCK_BENCH_STEP, slow)) == ("2p", "3p")
    assert "rshunt" in lane.for_corner(lane.LANE_OPTIONS, fast)
    assert "rshunt" not in lane.for_corner(lane.LANE_OPTIONS, slow)

    print("ff_rc_high and ff_hot_low run as fast, ss_rc_low and ss_cold as slow")
    settings = (lane.lane_max_step, lambda corner: lane.for_corner(lane.CLOCK_BENCH_STEP, corner),
                lambda corner: lane.for_corner(lane.LANE_OPTIONS, corner),
                lambda corner: runner.for_corner(pi_cross.DEMUX, corner))
    for crossed, locked in ((corner_of("ff_rc_high", "ff", 0.735, -40), fast),
                            (corner_of("ff_hot_low", "ff", 0.665, 100), fast),
                            (corner_of("ss_rc_low", "ss", 0.665, 100), slow),
                            (corner_of("ss_cold", "ss", 0.665, -40), slow)):
        assert [setting(crossed) for setting in settings] == [setting(locked) for setting in settings]
    assert runner.for_corner(pi_cross.DEMUX, fast) is False
    assert runner.for_corner(pi_cross.DEMUX, corner_of("typ", "TT")) is True

    print("a corner named typ on ff devices runs as fast")
    assert lane.lane_max_step(corner_of("typ", "ff")) == "1.5p"

    print("no process, or one without settings, fails")
    with pytest.raises(runner.SimulationFailed):
        lane.lane_max_step(lane.Corner("fast", 0.735, None, None, None))
    with pytest.raises(runner.SimulationFailed):
        lane.for_corner(lane.CLOCK_BENCH_STEP, corner_of("slow_cold", "xx"))


def test_corner_takes_its_process_from_signoff(monkeypatch, tmp_path):
    for key in ("CORNER", "VDD", "HEADER", "NETLIST", "DIR"):
        monkeypatch.setenv(f"SIGNOFF_{key}", {"CORNER": "ss_rc_low", "VDD": "0.665"}.get(key, str(tmp_path)))
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    monkeypatch.setenv("SIGNOFF_TEMP", "100")
    corner = runner.Corner.from_environment()
    assert (corner.name, corner.process, lane.lane_max_step(corner)) == ("ss_rc_low", "ss", "2p")
    monkeypatch.delenv("SIGNOFF_PROCESS")
    with pytest.raises(runner.SimulationFailed):
        runner.for_corner(lane.LANE_OPTIONS, runner.Corner.from_environment())


def test_clock_b_sources_cross_where_the_pwl_clocks_do():
    cards = {}
    for card in lane.bench_clocks(2e-9).replace("\n+ ", " ").split("\n"):
        if card.startswith("Bclk"):
            numbers = [float(word) for word in card.split("pwl(time,")[1].rstrip(")").split(",")]
            cards[card.split()[0]] = (np.array(numbers[0::2]), np.array(numbers[1::2]))
    assert sorted(cards) == ["Bclkin", "Bclkip", "Bclkqn", "Bclkqp"]
    assert "PWL(" not in lane.bench_clocks(2e-9) and "PWL(" in lane.bench_clocks()

    # I rises through zero every period from 320 ps, Q a quarter period later
    for axis, first in (("i", 320e-12), ("q", 400e-12)):
        time, plus = cards[f"Bclk{axis}p"]
        _, minus = cards[f"Bclk{axis}n"]
        assert np.all(np.diff(time) > 0) and time[-1] > 2e-9
        grid = np.arange(0, 2e-9, 0.05e-12)
        difference = np.interp(grid, time, plus - minus)
        rising = grid[1:][(difference[:-1] < 0) & (difference[1:] >= 0)]
        assert np.allclose(rising, first + lane.PERIOD * np.arange(rising.size), atol=0.1e-12)


def test_listed_clock_corners_stay_on_their_grid():
    print("bench clocks listed to 23 ns: every corner within 0.01 ps of its place")
    text = lane.bench_clocks(23e-9).replace("\n+ ", " ")
    cards = [card for card in text.split("\n") if card.startswith("Bclk")]
    assert len(cards) == 4
    for card in cards:
        words = card.split("(", 1)[1].rstrip(")").replace(",", " ").replace("time", "").split()
        time = np.array([float(word) for word in words[0::2]])
        delay = lane.PERIOD / 4 if "clkq" in card else 0.0
        corners = time[time > delay + 1e-13] - delay
        phase = corners % lane.PERIOD
        nearest = np.min(np.abs(phase[:, None] - np.array([12.5, 147.5, 172.5, 307.5])[None, :] * 1e-12), axis=1)
        assert corners.max() > 22e-9
        assert nearest.max() < 0.01e-12


def test_without_flat_points_keeps_the_waveform():
    time = np.array([0, 1, 2, 3, 4, 5, 6.0])
    value = np.array([0, 0, 0, 1, 1, 1, 1.0])
    thin_time, thin_value = lane.without_flat_points(time, value)
    assert list(thin_time) == [0, 2, 3, 6]
    grid = np.linspace(0, 6, 61)
    assert np.array_equal(np.interp(grid, thin_time, thin_value), np.interp(grid, time, value))


def test_simulator_counts_read_rusage(tmp_path):
    corner = lane.Corner("typ", 0.7, None, None, tmp_path)
    (tmp_path / "lane.log").write_text("Total iterations = 95\nTransient iterations = 90\n"
                                      "Transient timepoints = 31\nAccepted timepoints = 30\nRejected timepoints = 1\n")
    assert runner.simulator_counts(corner, "lane") == (30, 90)
    (tmp_path / "lane.log").write_text("Transient iterations = 90\n")
    with pytest.raises(runner.SimulationFailed):
        runner.simulator_counts(corner, "lane")
    (tmp_path / "lane.log").write_text("Accepted timepoints = 3O\nTransient iterations = 90\n")
    with pytest.raises(runner.SimulationFailed):
        runner.simulator_counts(corner, "lane")


def rectangle_result(code):
    grid = 0.5e-12
    pulse_time = np.arange(0, 3 * UI + grid / 2, grid)
    pulse = np.where(pulse_time < UI - grid / 2, 0.3, 0.0)
    table = (np.arange(64) * 5e-12 + 40e-12) % lane.PERIOD
    parameters = model.ModelParameters(
        pulse_time=pulse_time, pulse=pulse, compression_limit=0.25, supply_gain=0.0, clock_displacement=0.0,
        clock_displacement_previous=0.0, phase_i=table, phase_q=table, aperture=np.zeros(5), offset=np.zeros(5),
        trim_step=np.array([1.875e-3] * 4 + [10e-3]), input_noise=3e-6, transimpedance=5e3, clock_jitter=1e-12)
    return lane.ModelResult(code, 0.0, table, 140, parameters, 0.0, 0.0)


def logic_found(code, trims=(128, 128, 128, 128), error_code=140):
    trace = np.full(64, code)
    return bring_up.LogicCodes(code, 0, tuple(trims), error_code, 128, 0, float(code), trace, (trace + 16) % 64, 0)


def test_model_bits_decide_the_sent_bits():
    print("rectangular pulse sampled at mid-bit on the logic's code, not the model stage's choice")
    bits = prbs7(lane.LANE_BITS)
    judged = np.arange(lane.DISCARDED_BITS, lane.DISCARDED_BITS + lane.JUDGED_BITS)
    found = lane.model_bits(rectangle_result(8), bits, None, judged, 7, logic_found(0))
    assert sorted(found) == list(judged)
    assert all(found[index] == bits[index] for index in judged)

    # sampled on the bit boundaries, many decisions miss their bits
    shifted = lane.model_bits(rectangle_result(0), bits, None, judged, 7, logic_found(8))
    assert sum(shifted.get(index, -1) != bits[index] for index in judged) > 20


def test_model_bits_need_the_prbs7_period():
    bits = prbs7(lane.LANE_BITS)
    bits[140] ^= 1
    with pytest.raises(runner.SimulationFailed):
        lane.model_bits(rectangle_result(0), bits, None, np.arange(32, 159), 7, logic_found(0))


def die_supply(seed=3, stop=6.4e-9, swing=50e-3):
    """A die supply deviation that dwells 160 to 480 ps at random levels, smoothed over 200 ps, on a 1 ps grid."""
    generator = np.random.default_rng(seed)
    knots, levels, moment = [0.0], [0.0], 0.0
    while moment < stop:
        moment += generator.uniform(160e-12, 480e-12)
        knots += [moment, moment + 20e-12]
        levels += [levels[-1], generator.uniform(-swing / 2, swing / 2)]
    time = np.arange(0, stop, 1e-12)
    window = np.hanning(201)
    return time, np.convolve(np.interp(time, knots, levels), window / window.sum(), mode="same")


def two_tap_edges(time, deviation, now=-60e-12, previous=40e-12, noise=0.1e-12, centre=200e-12):
    """clk0 edges whose phases follow the die supply at the edge and a period before it, with noise."""
    nominal = centre + np.arange(1, 19) * lane.PERIOD
    moved = now * np.interp(nominal, time, deviation) + previous * np.interp(nominal - lane.PERIOD, time, deviation)
    moved += noise * np.random.default_rng(7).standard_normal(nominal.size)
    return nominal + moved, (centre + moved) % lane.PERIOD


@pytest.mark.parametrize("centre", [211.6e-12, 319.0e-12, 1.0e-12])
def test_displacement_fit_known_gains(centre):
    print("noiseless phases from two taps: the fit returns the phase and both gains")
    time, deviation = die_supply()
    edges = centre + np.arange(5, 13) * lane.PERIOD
    for now, previous in ((-52e-12, 0.0), (-52e-12, 37e-12), (80e-12, -120e-12)):
        moved = now * np.interp(edges, time, deviation) + previous * np.interp(edges - lane.PERIOD, time, deviation)
        phases = (centre + moved) % lane.PERIOD
        phase, found_now, found_previous, residual = lane.displacement_fit(edges, phases, time, deviation)
        assert (phase - centre + lane.PERIOD / 2) % lane.PERIOD - lane.PERIOD / 2 == pytest.approx(0.0, abs=2e-15)
        assert found_now == pytest.approx(now, rel=1e-3, abs=1e-15)
        assert found_previous == pytest.approx(previous, rel=1e-3, abs=1e-15)
        assert residual < 2e-15


def test_displacement_fit_reports_the_largest_residual():
    print("one edge 3 ps late, then 3 ps early, on a supply that the clock does not follow")
    time, deviation = die_supply()
    edges = 200e-12 + np.arange(5, 13) * lane.PERIOD
    for bump in (3e-12, -3e-12):
        phases = np.full(edges.size, 200e-12)
        phases[4] += bump
        _, _, _, residual = lane.displacement_fit(edges, phases, time, deviation)
        assert 2.0e-12 < residual <= 3e-12


def test_displacement_fit_fails_on_bad_edges():
    time, deviation = die_supply()
    edges = 200e-12 + np.arange(5, 13) * lane.PERIOD
    phases = np.full(edges.size, 200e-12)
    for arguments in [(edges[:3], phases[:3], time, deviation),
                      (edges, phases[:-1], time, deviation),
                      (edges, np.where(edges > 3e-9, np.nan, phases), time, deviation),
                      (edges, phases, time, np.zeros(time.size)),
                      (edges, phases, time[:2000], deviation[:2000]),
                      (edges - 1.6e-9, phases, time, deviation),
                      (edges, phases, time[::-1], deviation),
                      (edges, phases, time, deviation[:-1])]:
        with pytest.raises(runner.SimulationFailed):
            lane.displacement_fit(*arguments)


def test_two_tap_series_judged_on_the_held_back_edges():
    print("noisy two-tap edges: the fitted gains pass, a factor-2 gain error either way fails")
    time, deviation = die_supply()
    edges, phases = two_tap_edges(time, deviation)
    fit = lane.supply_response(edges, phases, time, deviation + 0.7)
    print(f"gains {fit.now * 1e9:.4f} and {fit.previous * 1e9:.4f} ps/mV, model {fit.model_pp * 1e12:.2f} ps pp, "
          f"measured {fit.measured_pp * 1e12:.2f} ps pp, error {fit.error_pct:.1f}%")
    assert fit.judged == np.count_nonzero(edges > lane.LOADED_SETTLE) - lane.FIT_EDGES >= lane.JUDGED_EDGES
    assert fit.measured_pp > 2e-12
    assert fit.now == pytest.approx(-60e-12, rel=0.1) and fit.previous == pytest.approx(40e-12, rel=0.1)
    assert fit.error_pct < ROW_LIMIT_PCT

    # the judgement alone, with the gains wrong by 2 either way
    settled = edges > lane.LOADED_SETTLE
    held = edges[settled][lane.FIT_EDGES:], phases[settled][lane.FIT_EDGES:]
    centred = deviation - measure.average(time, deviation, lane.LOADED_SETTLE, time[-1])
    right = lane.displacement_judgement(fit.now, fit.previous, *held, time, centred)
    assert right == pytest.approx((fit.model_pp, fit.measured_pp, fit.error_pct), rel=1e-9)
    for factor in (2.0, 0.5):
        _, _, error = lane.displacement_judgement(factor * fit.now, factor * fit.previous, *held, time, centred)
        print(f"gains times {factor}: {error:.1f}%")
        assert error > ROW_LIMIT_PCT


def test_judgement_pp_in_either_order():
    print("the largest and the smallest phase first, then last")
    time = np.array([0.0, 10e-9])
    deviation = np.array([-0.01, 0.01])
    edges = np.array([2e-9, 4e-9, 6e-9])
    for phases in ([204e-12, 199e-12, 200e-12], [199e-12, 200e-12, 204e-12]):
        model_pp, measured_pp, error = lane.displacement_judgement(10e-12, 0.0, edges, phases, time, deviation)
        assert measured_pp == pytest.approx(5e-12, rel=1e-9)
        assert model_pp == pytest.approx(10e-12 * 0.008, rel=1e-9)
        assert error == pytest.approx(abs(0.08 - 5) / 5 * 100, rel=1e-9)
    model_pp, _, _ = lane.displacement_judgement(10e-12, -4e-12, edges[::-1], [200e-12] * 2 + [204e-12], time,
                                                 deviation)
    assert model_pp == pytest.approx(6e-12 * 0.008, rel=1e-9)


def test_judgement_fails_on_garbled_input():
    time, deviation = np.array([0.0, 10e-9]), np.array([-0.01, 0.01])
    edges, phases = np.array([2e-9, 4e-9, 6e-9]), np.array([204e-12, 199e-12, 200e-12])
    for arguments in [(10e-12, 0.0, edges[:1], phases[:1], time, deviation),
                      (10e-12, 0.0, edges, phases[:2], time, deviation),
                      (float("nan"), 0.0, edges, phases, time, deviation),
                      (10e-12, float("inf"), edges, phases, time, deviation),
                      (10e-12, 0.0, edges, np.full(3, 200e-12), time, deviation),
                      (10e-12, 0.0, edges + 5e-9, phases, time, deviation),
                      (10e-12, 0.0, edges - 1.9e-9, phases, time, deviation),
                      (10e-12, 0.0, edges, [204e-12, np.inf, 200e-12], time, deviation)]:
        with pytest.raises(runner.SimulationFailed):
            lane.displacement_judgement(*arguments)


def test_supply_response_needs_settled_edges():
    print("an unsettled path, then too few edges, fail")
    time, deviation = die_supply()
    edges, phases = two_tap_edges(time, deviation)
    for start in (20e-12, -20e-12):
        unsettled = (phases + start * np.exp(-(edges - lane.LOADED_SETTLE) / 0.6e-9)) % lane.PERIOD
        with pytest.raises(runner.SimulationFailed, match="strays|clock fit"):
            lane.supply_response(edges, unsettled, time, deviation + 0.7)
    short = slice(0, np.count_nonzero(edges <= lane.LOADED_SETTLE) + lane.FIT_EDGES + lane.JUDGED_EDGES - 1)
    with pytest.raises(runner.SimulationFailed, match="settled clock edges"):
        lane.supply_response(edges[short], phases[short], time, deviation + 0.7)
    with pytest.raises(runner.SimulationFailed):
        lane.supply_response(edges, phases[:-1], time, deviation + 0.7)


# afe bench log as ngspice prints it, slow corner figures
AFE_LOG = """afe: noise
noise_mv_rms_to_9g375 = 8.137300e+00
noise_mv_rms_to_20g = 1.174600e+01
noise_mv_rms_to_60g = 1.491600e+01
noise_mv_rms = 1.522700e+01
noise_mv_rms_above_20g = 9.690200e+00
noise_ua_rms = 5.139300e+00
zt_dbohm = 6.943400e+01
supply_gain_db = -3.826500e+01
"""


def front_end_from_log(tmp_path, monkeypatch, text):
    """Front-end figures through the model stage's own reader, the deck run replaced by a written log."""
    corner = runner.Corner("slow", 0.665, tmp_path / "header.sp", tmp_path / "netlist.sp", tmp_path)

    def written_log(run_corner, stem, body, stop, columns):
        (run_corner.folder / f"{stem}.log").write_text(text)

    monkeypatch.setattr(lane, "run_deck", written_log)
    return lane.front_end_figures(corner)


def test_model_noise_is_the_bench_whole_band_figure(tmp_path, monkeypatch):
    print("fake afe log: the model's sigma is the whole-band 15.227 mV, not the 8.14 mV to 9.375 GHz")
    front = front_end_from_log(tmp_path, monkeypatch, AFE_LOG)
    result = rectangle_result(0)
    noisy = dataclasses.replace(result.parameters, **lane.front_end_noise(front))
    assert noisy.noise_sigma == pytest.approx(15.227e-3, rel=1e-9)
    sensitivity = model.sensitivity_uapp(noisy)
    assert sensitivity.output_noise == pytest.approx(15.227e-3, rel=1e-9)
    assert sensitivity.input_noise == pytest.approx(15.227e-3 / 10 ** (69.434 / 20), rel=1e-4)


def test_model_noise_rejects_a_narrow_band_input_figure(tmp_path, monkeypatch):
    print("fake afe log whose input noise is referred to 9.375 GHz only: the model refuses it")
    front = front_end_from_log(tmp_path, monkeypatch, AFE_LOG.replace("5.139300e+00", "3.330000e+00"))
    result = rectangle_result(0)
    with pytest.raises(model.ModelParameterError):
        dataclasses.replace(result.parameters, **lane.front_end_noise(front))


def test_front_end_log_without_whole_band_noise_fails(tmp_path, monkeypatch):
    print("afe log without noise_mv_rms, or with it garbled: the model stage stops")
    with pytest.raises(runner.SimulationFailed):
        front_end_from_log(tmp_path, monkeypatch, AFE_LOG.replace("noise_mv_rms = 1.522700e+01\n", ""))
    with pytest.raises(runner.SimulationFailed):
        front_end_from_log(tmp_path, monkeypatch, AFE_LOG.replace("noise_mv_rms = 1.522700e+01", "noise_mv_rms = nan"))
