"""Per-block supply bench tests"""

import numpy as np
import pytest

from dumrx import mismatch, supply_stages
from dumrx.runner import SimulationFailed

CELLS = """
.subckt pair inp inn outp outn vss
M1 outn inp tail vss nmos_slvt l=20n nfin=8
M2 outp inn tail vss nmos_slvt l=20n nfin=8
.ends pair
.subckt chain inp inn outp outn vss
Xa inp inn midp midn vss pair
Xb midp midn outp outn vss pair
.ends chain
"""


def sweep(start=1e3, stop=6e9, points=137):
    return np.logspace(np.log10(start), np.log10(stop), points)


def test_peak_and_its_frequency():
    frequency = sweep()
    values = -60 + 12 * np.exp(-((np.log10(frequency) - 9.5) / 0.1) ** 2)
    value, at = supply_stages.peak(frequency, values)
    assert value == pytest.approx(values.max())
    assert at == pytest.approx(frequency[np.argmax(values)])
    assert 2.5e9 < at < 3.8e9


def test_peak_at_either_end():
    frequency = sweep()
    rising = np.linspace(-70, -40, frequency.size)
    assert supply_stages.peak(frequency, rising) == (pytest.approx(-40), pytest.approx(6e9))
    assert supply_stages.peak(frequency, rising[::-1]) == (pytest.approx(-40), pytest.approx(1e3))


@pytest.mark.parametrize("entries", [[(-50.0, 3, 1e9), (-41.0, 7, 6e9), (-58.0, 1, 1e7)],
                                     [(-58.0, 1, 1e7), (-41.0, 7, 6e9), (-50.0, 3, 1e9)]])
def test_worst_sample_in_any_order(entries):
    assert supply_stages.worst(entries) == (-41.0, 7, 6e9)


def test_tie_goes_to_lower_seed():
    assert supply_stages.worst([(-40.0, 9, 1e9), (-40.0, 2, 2e9)])[1] == 2
    assert supply_stages.worst([(-40.0, 2, 2e9), (-40.0, 9, 1e9)])[1] == 2


def test_no_samples_or_nan_fails():
    with pytest.raises(SimulationFailed):
        supply_stages.worst([])
    with pytest.raises(SimulationFailed):
        supply_stages.worst([(float("nan"), 1, 1e9), (-40.0, 2, 1e9)])
    with pytest.raises(SimulationFailed):
        supply_stages.peak(sweep(), np.full(137, np.nan))
    with pytest.raises(SimulationFailed):
        supply_stages.peak(sweep(), np.zeros(10))


def table_of(frequency, levels_db, phase=0.0):
    table = {"time": frequency}
    for name, (low, high) in levels_db.items():
        magnitude = 10 ** (np.linspace(low, high, frequency.size) / 20)
        table[f"{name}_re"] = magnitude * np.cos(phase)
        table[f"{name}_im"] = magnitude * np.sin(phase)
        table[f"{name}_cm"] = np.full(frequency.size, 0.9)
    return table


def test_gains_between_taps():
    frequency = sweep()
    levels = {"tia": (66.0, 60.0), "stage1": (74.0, 66.5), "stage2": (82.0, 72.0), "stage3": (89.5, 77.0)}
    table = table_of(frequency, levels, phase=2.0)
    gains = supply_stages.between_taps(table)
    assert gains["tia"] == (pytest.approx(66.0), pytest.approx(60.0))
    assert gains["stage1"] == (pytest.approx(8.0), pytest.approx(6.5))
    assert gains["stage2"] == (pytest.approx(8.0), pytest.approx(5.5))
    assert gains["stage3"] == (pytest.approx(7.5), pytest.approx(5.0))


def test_short_sweep_fails():
    frequency = sweep(stop=3e9)
    table = table_of(frequency, {name: (0.0, 0.0) for name, *_ in supply_stages.TAPS})
    with pytest.raises(SimulationFailed, match="sweep spans"):
        supply_stages.between_taps(table)


def test_sample_under_one_block_keeps_its_draws():
    netlist = mismatch.Netlist(CELLS, "cells")
    whole = netlist.sample(5, {"xc": "chain"})
    first = netlist.sample(5, {"xc": "chain"}, under="xc.xa")
    assert set(first.shifts) == {"xc.xa.m1", "xc.xa.m2"}
    for device, value in first.shifts.items():
        assert value == whole.shifts[device]
    assert set(whole.shifts) == {"xc.xa.m1", "xc.xa.m2", "xc.xb.m1", "xc.xb.m2"}
    assert first.text.count("delvtrand") == 2


def test_sample_under_unknown_block_fails():
    netlist = mismatch.Netlist(CELLS, "cells")
    with pytest.raises(mismatch.MismatchError, match="no device"):
        netlist.sample(5, {"xc": "chain"}, under="xc.xq")


def test_own_conversion_takes_out_what_the_blocks_ahead_pass_on():
    frequency = sweep()
    nominal = table_of(frequency, {"tia": (-62.0, -62.0), "stage1": (-54.0, -54.0),
                                   "stage2": (-46.0, -46.0), "stage3": (-38.0, -38.0)}, phase=0.5)
    drawn = {key: value.copy() for key, value in nominal.items()}
    # the second stage's own conversion, 1 mV a volt in quadrature with what arrives from ahead
    own = 1e-3 * np.exp(1j * (0.5 + np.pi / 2))
    drawn["stage2_re"] = drawn["stage2_re"] + own.real
    drawn["stage2_im"] = drawn["stage2_im"] + own.imag
    assert np.allclose(supply_stages.own_conversion(drawn, nominal, 2), -60.0)
    assert np.allclose(supply_stages.differential_db(drawn, "stage2"),
                       20 * np.log10(np.hypot(10 ** (-46 / 20), 1e-3)))
    # the first block keeps its whole differential, whose symmetric part is its own
    assert np.allclose(supply_stages.own_conversion(nominal, nominal, 0), -62.0)
    assert np.allclose(supply_stages.own_conversion(nominal, nominal, 3), -300.0)


def test_subtracting_a_different_sweep_fails():
    nominal = table_of(sweep(), {name: (-50.0, -50.0) for name, *_ in supply_stages.TAPS})
    other = table_of(sweep(points=41), {name: (-50.0, -50.0) for name, *_ in supply_stages.TAPS})
    with pytest.raises(SimulationFailed, match="different sweeps"):
        supply_stages.own_conversion(other, nominal, 1)
