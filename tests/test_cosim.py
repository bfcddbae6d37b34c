"""Co-simulation measurement tests"""

import numpy as np
import pytest

from dumrx import codes, cosim, model
from dumrx.cosim import ControlMonitor, IllegalControls


def controls(code):
    si, sq, weights = codes.pi_controls(code)
    return si, sq, sum(bit << index for index, bit in enumerate(weights))


def test_every_code_decodes_to_itself():
    for code in range(64):
        assert cosim.pi_code(*controls(code)) == code


def test_empty_axis_sign_is_transitional():
    # code 15 to 16 empties the I axis before si falls, and code 0 to 63 flips sq before the cell moves
    assert cosim.pi_code(1, 1, 0xFFFF) == 16
    assert cosim.pi_code(1, 0, 0x0000) == 0
    assert cosim.pi_code(0, 1, 0x0000) == 32
    assert cosim.pi_code(0, 0, 0xFFFF) == 48


def test_garbled_controls_raise():
    for weights in (0b101, 0x8000, 0xFFFE, 1 << 16, -1):
        with pytest.raises(IllegalControls):
            cosim.pi_code(1, 1, weights)
    with pytest.raises(IllegalControls):
        cosim.pi_code(2, 1, 0)


def test_monitor_passes_every_step_with_staged_signs():
    # up and down through the whole circle, the sign half a word after the cell move
    for direction in (1, -1):
        monitor = ControlMonitor("I")
        code = 0
        monitor.observe(*controls(code), jump_allowed=False)
        for _ in range(130):
            after = (code + direction) % 64
            si, sq, weights = controls(after)
            old_si, old_sq, _ = controls(code)
            if bin(weights).count("1") in (0, 16):
                # the cell moves onto the emptied axis arrangement first, the sign follows
                monitor.observe(old_si, old_sq, weights, jump_allowed=False)
            elif (si, sq) != (old_si, old_sq):
                # the sign flips first on the axis that is still empty, then the cell moves
                monitor.observe(si, sq, controls(code)[2], jump_allowed=False)
            assert monitor.observe(si, sq, weights, jump_allowed=False) == after
            code = after
        assert monitor.jumps == 0


def test_monitor_catches_a_sign_on_the_same_edge_as_the_cell():
    monitor = ControlMonitor("I")
    monitor.observe(*controls(15))
    with pytest.raises(IllegalControls, match="si changed"):
        monitor.observe(*controls(16))
    monitor = ControlMonitor("Q")
    monitor.observe(*controls(63))
    with pytest.raises(IllegalControls, match="sq changed"):
        monitor.observe(*controls(0))


def test_monitor_jumps():
    monitor = ControlMonitor("I")
    monitor.observe(*controls(3))
    assert monitor.observe(*controls(9), jump_allowed=True) == 9
    assert monitor.jumps == 1
    with pytest.raises(IllegalControls, match="jumped"):
        monitor.observe(*controls(12), jump_allowed=False)


def test_circular_mean_across_the_wrap():
    assert cosim.circular_mean(np.array([63, 0, 1] * 20)) == pytest.approx(0.0, abs=1e-9)
    assert cosim.circular_mean(np.array([62, 63, 63, 0])) == pytest.approx(63.0)
    assert cosim.circular_mean(np.array([10, 12])) == pytest.approx(11.0)
    assert cosim.circular_mean(np.array([12, 10])) == pytest.approx(11.0)
    # a plain mean of the same codes lands a third of the circle away
    assert np.mean([63, 0, 1]) == pytest.approx(21.33, abs=0.01)
    for bad in (np.array([]), np.array([64]), np.array([1.5, 2.0])):
        with pytest.raises(ValueError):
            cosim.circular_mean(bad)


def test_code_span_follows_the_wrap():
    assert cosim.code_span(np.array([63, 0, 1, 0, 63, 62])) == 3
    assert cosim.code_span(np.array([20, 22, 21])) == 2
    assert cosim.code_span(np.array([22, 20, 21])) == 2
    assert cosim.code_span(np.array([5])) == 0
    with pytest.raises(ValueError):
        cosim.code_span(np.array([0, 20]))
    with pytest.raises(ValueError):
        cosim.code_span(np.array([0, 64]))


def test_pack_word_bit_order():
    data = np.zeros(32, dtype=np.int8)
    error = np.zeros(8, dtype=np.int8)
    data[0] = 1       # period 0 d0: cycle 0 q[0]
    data[7] = 1       # period 1 d3: cycle 0 q[7]
    data[12] = 1      # period 3 d0: cycle 1 q[4]
    error[1] = 1      # period 1: cycle 0 qe[1]
    error[6] = 1      # period 6: cycle 3 qe[0]
    word = cosim.pack_word(data, error)
    assert word == (1 << 0) | (1 << 7) | (1 << 9) | (1 << 14) | (1 << 38)
    with pytest.raises(ValueError):
        cosim.pack_word(data[:31], error)
    with pytest.raises(ValueError):
        cosim.pack_word(data + 2, error)


def test_idle_input_removes_the_modulation():
    pulse_time = np.arange(0, 6 * model.UI, 1e-12)
    pulse = 0.2 * np.exp(-((pulse_time - 2 * model.UI) / 30e-12) ** 2)
    parameters = model.ModelParameters(
        pulse_time=pulse_time, pulse=pulse, compression_limit=1.0, supply_gain=0.0, clock_displacement=0.0,
        phase_i=np.arange(64) * 5e-12, phase_q=(np.arange(64) * 5e-12 + 80e-12) % 320e-12,
        aperture=np.zeros(5), offset=np.zeros(5), trim_step=np.full(5, 2e-3), output_noise=0.0,
        clock_jitter=0.0)
    lane = model.LaneModel(parameters)
    busy = lane.advance(4, 40, 56, [128] * 4, 128)
    assert np.abs(busy.values).max() > 0.02
    quiet = lane.advance(4, 40, 56, [128] * 4, 128, idle=True)
    assert np.abs(quiet.values[16:]).max() < 1e-12
    lane.advance(4, 40, 56, [128] * 4, 128)
    again = lane.advance(4, 40, 56, [128] * 4, 128)
    assert np.abs(again.values).max() > 0.02
