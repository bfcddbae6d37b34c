"""Control codes"""

STEPS = 64
CELLS = 16


def pi_controls(code):
    """Sign lines and thermometer weights of the interpolator for a code of 0 to 63: (si, sq, w)."""
    if not 0 <= code < STEPS or int(code) != code:
        raise ValueError(f"interpolator code {code} is not in 0..63")
    quadrant, step = divmod(int(code), CELLS)
    on_q = step if quadrant % 2 == 0 else CELLS - step
    si = 1 if quadrant in (0, 3) else 0
    sq = 1 if quadrant in (0, 1) else 0
    return si, sq, [1 if cell < on_q else 0 for cell in range(CELLS)]


def trim_bits(code):
    """Bits t0 (LSB) to t7 of an 8-bit offset-binary trim code."""
    if not 0 <= code < 256 or int(code) != code:
        raise ValueError(f"trim code {code} is not in 0..255")
    return [(int(code) >> bit) & 1 for bit in range(8)]


def quadrature_code(code, skew=0):
    """Code of the Q-path interpolator: a quarter period after the I path."""
    return (int(code) + CELLS + skew) % STEPS
