"""Supply rejection figure tests"""

import re

import numpy as np
import pytest

from dumrx import psrr
from dumrx.lane import SimulationFailed


def write_sweep(path, frequency, gain):
    lines = [" frequency         db(v(outp)-v(outn))"]
    lines += [f" {f:.10e} {g:.10e} " for f, g in zip(frequency, gain)]
    path.write_text("\n".join(lines) + "\n")


def sweep(start=1e3, stop=6e9, points=137):
    return np.logspace(np.log10(start), np.log10(stop), points)


def test_known_gains_give_psrr_and_median():
    worst, median = psrr.rejection([-24.7, -13.5, -30.0, -20.0, -26.0])
    assert worst == pytest.approx(13.5)
    assert median == pytest.approx(24.7)


@pytest.mark.parametrize("gains", [[-6.0, -20.0, -35.0], [-35.0, -20.0, -6.0], [-20.0, -6.0, -35.0]])
def test_worst_sample_picked_in_any_order(gains):
    worst, median = psrr.rejection(gains)
    assert worst == pytest.approx(6.0)
    assert median == pytest.approx(20.0)


def test_worst_frequency_picked(tmp_path):
    frequency = sweep()
    gain = -40 + 10 * np.exp(-((np.log10(frequency) - 9) / 0.2) ** 2)
    write_sweep(tmp_path / "sample.dat", frequency, gain)
    assert psrr.read_gain(tmp_path / "sample.dat") == pytest.approx(gain.max(), abs=1e-6)
    write_sweep(tmp_path / "reversed.dat", frequency, gain[::-1])
    assert psrr.read_gain(tmp_path / "reversed.dat") == pytest.approx(gain.max(), abs=1e-6)


def test_short_sweep_fails(tmp_path):
    write_sweep(tmp_path / "short.dat", sweep(stop=3e9), np.full(137, -20.0))
    with pytest.raises(SimulationFailed, match="sweep spans"):
        psrr.read_gain(tmp_path / "short.dat")


def test_missing_output_fails(tmp_path):
    with pytest.raises(SimulationFailed, match="not written"):
        psrr.read_gain(tmp_path / "absent.dat")


@pytest.mark.parametrize("text", [
    " frequency         db(v(outp)-v(outn))\n 1e3 -20\n 6e9 nan\n",
    " frequency         db(v(outp)-v(outn))\n 1e3 -20 -21\n 6e9 -20 -21\n",
    " frequency\n 1e7\n 6e9\n",
    " frequency         db(v(outp)-v(outn))\n 1e3 -20\n",
])
def test_garbled_output_fails(tmp_path, text):
    (tmp_path / "garbled.dat").write_text(text)
    with pytest.raises((SimulationFailed, ValueError)):
        psrr.read_gain(tmp_path / "garbled.dat")


def test_unreadable_output_fails(tmp_path):
    (tmp_path / "garbled.dat").write_text(" frequency         db(v(outp)-v(outn))\n 1e3 -20\n 6e9 minus\n")
    with pytest.raises(ValueError):
        psrr.read_gain(tmp_path / "garbled.dat")


@pytest.mark.parametrize("gains", [[], [-20.0, float("nan")], [-20.0, float("inf")]])
def test_no_usable_gain_fails(gains):
    with pytest.raises(SimulationFailed):
        psrr.rejection(gains)


def test_deck_puts_the_bias_block_and_the_loads_on_the_driven_supply():
    body = psrr.deck_body("copies.spice", "afe__xafe")
    sources = [line for line in body.splitlines() if not line.startswith("*") and " ac " in f" {line.lower()} "]
    assert sources == ["Vfe vdd 0 dc {vdd} ac 1"]
    assert "Xafe padp padn outp outn vdd 0 ib_tia ib_ch1 ib_ch2 ib_ch3 afe__xafe" in body
    loads = [line for line in body.splitlines() if re.match(r"Xload\d ", line)]
    assert len(loads) == 8 and all(" slicer" in line for line in loads)
    assert all(re.search(r" vdd 0 ib_\w+ slicer", line) for line in loads)
    assert "Iref vdd iref 2e-05" in body
    bias = [line for line in body.splitlines() if line.startswith("Xbias ")]
    assert len(bias) == 1 and bias[0].split()[1:4] == ["iref", "vdd", "0"]
    assert not re.search(r"^I\S* \S+ ib_", body, re.M)
    assert ".ac dec 20 1000 6e+09" in body
