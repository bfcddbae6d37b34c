"""Control code tests"""

import pytest

from dumrx.codes import pi_controls, quadrature_code, trim_bits


def test_one_cell_moves_per_step_and_signs_flip_on_empty_axis():
    for code in range(64):
        si, sq, weights = pi_controls(code)
        next_si, next_sq, next_weights = pi_controls((code + 1) % 64)
        assert sum(a != b for a, b in zip(weights, next_weights)) == 1
        # a sign may change only next to a code whose axis is empty (all cells on the other axis)
        if si != next_si:
            assert 16 in (sum(weights), sum(next_weights))
        if sq != next_sq:
            assert 0 in (sum(weights), sum(next_weights))


def test_quadrant_corners():
    assert pi_controls(0) == (1, 1, [0] * 16)
    assert pi_controls(16) == (0, 1, [1] * 16)
    assert pi_controls(32) == (0, 0, [0] * 16)
    assert pi_controls(48) == (1, 0, [1] * 16)
    si, sq, weights = pi_controls(5)
    assert (si, sq, sum(weights), weights[:6]) == (1, 1, 5, [1, 1, 1, 1, 1, 0])
    si, sq, weights = pi_controls(21)
    assert (si, sq, sum(weights)) == (0, 1, 11)


def test_trim_and_quadrature():
    assert trim_bits(128) == [0, 0, 0, 0, 0, 0, 0, 1]
    assert trim_bits(1) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert quadrature_code(50) == 2
    for bad in (-1, 64, 2.5):
        with pytest.raises(ValueError):
            pi_controls(bad)
    with pytest.raises(ValueError):
        trim_bits(256)
