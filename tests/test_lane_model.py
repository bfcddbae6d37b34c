"""Lane model tests"""

import numpy as np
import pytest

from dumrx import lane
from dumrx.stimulus import UI, prbs7


def test_compression_limit_known_answer():
    limit = 0.3
    linear = 0.5
    large = limit * np.tanh(linear / limit)
    assert lane.compression_limit(linear, large) == pytest.approx(limit, rel=1e-6)


def test_compression_limit_needs_compression():
    with pytest.raises(lane.SimulationFailed):
        lane.compression_limit(0.3, 0.3)
    with pytest.raises(lane.SimulationFailed):
        lane.compression_limit(0.3, 0.4)
    with pytest.raises(lane.SimulationFailed):
        lane.compression_limit(0.3, -0.1)


def test_model_waveform_superposes_and_compresses():
    pulse_time = np.arange(0, 3 * UI, 1e-12)
    pulse = np.where(pulse_time < UI, 0.2, 0.0)
    bits = np.array([1, 0, 1, 1, 0])
    time = np.arange(0, 6 * UI, 1e-12)
    linear = lane.model_waveform(bits, pulse_time, pulse, time, 0.5, limit=1e3)
    centres = ((np.arange(5) + 0.5) * UI / 1e-12).astype(int)
    assert np.allclose(linear[centres], [0.1, -0.1, 0.1, 0.1, -0.1], atol=1e-6)
    squeezed = lane.model_waveform(bits, pulse_time, pulse, time, 0.5, limit=0.1)
    assert np.allclose(squeezed[centres], 0.1 * np.tanh(np.array([1, -1, 1, 1, -1])), atol=1e-6)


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
    assert "tran 1p 42960p 0 2p\n" in lane.with_max_step(deck, "2p")
    assert "meas tran x avg v(a) from=2n to=42960p" in lane.with_max_step(deck, "2p")
    assert ".tran 0.5p 4n 0 2p" in lane.with_max_step(".tran 0.5p 4n 0 1p\n", "2p")
    with pytest.raises(lane.SimulationFailed):
        lane.with_max_step("V1 a 0 1\n.tran 1p 4n\n", "2p")
    with pytest.raises(lane.SimulationFailed):
        lane.with_max_step(deck + deck, "2p")


def test_lane_step_is_set_for_every_corner():
    for name in ("typ", "slow", "fast"):
        corner = lane.Corner(name, 0.7, None, None, None)
        assert lane.lane_max_step(corner).endswith("p")
    with pytest.raises(lane.SimulationFailed):
        lane.lane_max_step(lane.Corner("slow_cold", 0.7, None, None, None))


def test_simulator_counts_read_rusage(tmp_path):
    corner = lane.Corner("typ", 0.7, None, None, tmp_path)
    (tmp_path / "lane.log").write_text("Total iterations = 95\nTransient iterations = 90\n"
                                      "Transient timepoints = 31\nAccepted timepoints = 30\nRejected timepoints = 1\n")
    assert lane.simulator_counts(corner, "lane") == (30, 90)
    (tmp_path / "lane.log").write_text("Transient iterations = 90\n")
    with pytest.raises(lane.SimulationFailed):
        lane.simulator_counts(corner, "lane")
    (tmp_path / "lane.log").write_text("Accepted timepoints = 3O\nTransient iterations = 90\n")
    with pytest.raises(lane.SimulationFailed):
        lane.simulator_counts(corner, "lane")
