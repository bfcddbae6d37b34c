"""Mismatch draw tests"""

import re

import numpy as np
import pytest

from dumrx import mismatch

CELLS = """* stage
.subckt stage inp inn outp outn vdd vss
NM1 outn inp tail vss nmos_slvt l=20n nfin=4
NM2 outp inn tail vss nmos_slvt l=20n nfin=4
NMtail tail vss vss vss nmos_slvt l=20n nfin=16
NMload outp outp vdd vdd pmos_slvt l=20n
+ nfin=1
Rp outp vdd {600*rscale}
Cw_tail tail vss {0.15f*cscale}
.ends stage
* chain
.subckt chain inp inn outp outn vdd vss
Xs1 inp inn m1p m1n vdd vss stage
Xs2 m1p m1n m2p m2n vdd vss stage
Xs3 m2p m2n outp outn vdd vss stage
Cr_m1p m1p vss {1f*cscale}
.ends chain
"""

TOP = {"xchain": "chain"}


def draw(seed, text=CELLS, instances=TOP):
    return mismatch.Netlist(text, "test").sample(seed, instances)


def test_four_fin_sigma_is_six_millivolts():
    values = np.array([draw(seed).shifts["xchain.xs1.nm1"] for seed in range(1, 3001)])
    # the sample sigma of 3000 draws lies within 0.2 mV of 6 mV (about 2.6 standard errors)
    assert values.std() == pytest.approx(6e-3, abs=0.2e-3)
    assert abs(values.mean()) < 0.5e-3


def test_sigma_scales_with_root_of_fins():
    one = np.array([mismatch.shift(seed, "x.nm", 1) for seed in range(1, 3001)])
    sixteen = np.array([mismatch.shift(seed, "x.nm", 16) for seed in range(1, 3001)])
    assert one.std() == pytest.approx(12e-3, rel=0.05)
    assert sixteen.std() == pytest.approx(3e-3, rel=0.05)


def test_every_device_gets_its_value_in_the_copy():
    sample = draw(7)
    assert len(sample.shifts) == 12
    written = {}
    for copy in re.findall(r"(?ms)^\.subckt (stage__\S+).*?^\.ends", sample.text):
        block = sample.text.split(f".subckt {copy} ", 1)[1].split(".ends", 1)[0]
        for name, value in re.findall(r"(?m)^(NM\w+) .* delvtrand=(\S+)$", block):
            written[f"{copy.split('__')[1].replace('_', '.')}.{name.lower()}"] = float(value)
    assert written.keys() == sample.shifts.keys()
    for name, value in written.items():
        assert value == pytest.approx(sample.shifts[name], rel=1e-5)


def test_top_copy_instantiates_the_stage_copies():
    sample = draw(3)
    assert sample.cells == {"xchain": "chain__xchain"}
    top = sample.text.split(".subckt chain__xchain ", 1)[1]
    assert "Xs1 inp inn m1p m1n vdd vss stage__xchain_xs1" in top
    assert "Xs3 m2p m2n outp outn vdd vss stage__xchain_xs3" in top


def test_same_seed_same_values_other_seed_differs():
    first, again, other = draw(11), draw(11), draw(12)
    assert first.shifts == again.shifts and first.text == again.text
    assert all(first.shifts[name] != other.shifts[name] for name in first.shifts)


def test_instances_of_one_subcircuit_differ():
    shifts = draw(5).shifts
    values = [shifts[f"xchain.xs{index}.nm1"] for index in (1, 2, 3)]
    assert len(set(values)) == 3


def test_value_depends_on_name_not_on_order():
    reordered = CELLS.replace("NM1 outn inp tail vss nmos_slvt l=20n nfin=4\nNM2 outp inn tail vss nmos_slvt l=20n nfin=4",
                              "NM2 outp inn tail vss nmos_slvt l=20n nfin=4\nRextra tail vss 1k\n"
                              "NM1 outn inp tail vss nmos_slvt l=20n nfin=4")
    assert reordered != CELLS
    base, moved = draw(9).shifts, draw(9, reordered).shifts
    assert base == moved


def test_unrelated_instance_leaves_values():
    wider = CELLS.replace("Xs3 m2p", "Xs0 inp inn spare_p spare_n vdd vss stage\nXs3 m2p")
    base, widened = draw(4).shifts, draw(4, wider).shifts
    assert len(widened) == len(base) + 4
    assert all(widened[name] == value for name, value in base.items())


@pytest.mark.parametrize("change, message", [
    (("NM1 outn inp tail vss nmos_slvt l=20n nfin=4", "NM1 outn inp tail vss nmos_slvt l=20n"), "no nfin"),
    (("NM1 outn inp tail vss nmos_slvt l=20n nfin=4", "NM1 outn inp tail vss nmos_fast l=20n nfin=4"), "unknown device model"),
    (("NM1 outn inp tail vss nmos_slvt l=20n nfin=4", "NM1 outn inp tail vss nmos_slvt l=20n nfin=2.5"), "whole number"),
    (("NM1 outn inp tail vss nmos_slvt l=20n nfin=4", "NM1 outn inp nmos_slvt l=20n nfin=4"), "four nodes"),
    (("NM1 outn inp tail vss nmos_slvt l=20n nfin=4", "NM1 outn inp tail vss nmos_slvt l=20n nfin=4 delvtrand=1m"),
     "already"),
    (("NM1 outn inp tail vss nmos_slvt l=20n nfin=4", "NM1 outn inp tail vss nmos_slvt 20n nfin=4"), "key=value"),
    (("Rp outp vdd {600*rscale}", "Rp outp vdd {600*rscale"), "unbalanced"),
    (("Rp outp vdd {600*rscale}", "Rp outp"), "too few"),
    (("Rp outp vdd {600*rscale}", "#garbled line 12"), "unreadable"),
    (("Cw_tail tail vss {0.15f*cscale}", "Cw_tail tail vss {0.15f*cscale}\n.tran 1p 1n"), "control card"),
    ((".ends stage\n", ""), ".subckt inside"),
    (("Xs2 m1p m1n m2p m2n vdd vss stage", "Xs2 m1p m1n m2p m2n vdd vss stage_missing"), "not defined"),
    (("Xs2 m1p m1n m2p m2n vdd vss stage", "Xs2 stage"), "instance needs"),
    (("NM2 outp inn", "NM1 outp inn"), "twice"),
])
def test_bad_netlist_fails(change, message):
    old, new = change
    assert old in CELLS
    with pytest.raises(mismatch.MismatchError, match=message):
        draw(1, CELLS.replace(old, new, 1))


def test_top_cell_not_defined_fails():
    with pytest.raises(mismatch.MismatchError, match="not defined"):
        draw(1, instances={"xafe": "afe"})


def test_missing_ends_fails():
    with pytest.raises(mismatch.MismatchError, match="no .ends"):
        draw(1, CELLS.rsplit(".ends chain", 1)[0])


def test_levels_from_a_second_file():
    stage, chain = CELLS.split("* chain\n")
    netlist = mismatch.Netlist(stage, "cells")
    netlist.add(chain, "chain.sp")
    assert netlist.sample(2, TOP).shifts == draw(2).shifts
    with pytest.raises(mismatch.MismatchError, match="chain.sp:.*defined twice"):
        netlist.add(chain, "chain.sp")


SCALED = """* scaled pair
.subckt scaled inp inn outp outn vss trimpair=1
NMa outn inp tail vss nmos_slvt l=20n nfin={4*trimpair}
NMb outp inn tail vss nmos_slvt l=20n nfin=4
.ends scaled
* two copies
.subckt pairs inp inn outp outn vss
Xplain inp inn outp outn vss scaled
Xwide inp inn outp outn vss scaled trimpair=4
.ends pairs
"""


def test_fins_written_as_an_expression_take_the_instance_parameter():
    netlist = mismatch.Netlist(SCALED, "test")
    plain, wide = [], []
    for seed in range(1, 2001):
        shifts = netlist.sample(seed, {"xtop": "pairs"}).shifts
        plain.append(shifts["xtop.xplain.nma"])
        wide.append(shifts["xtop.xwide.nma"])
    # 4 fins by default and 16 fins on the instance that sets trimpair=4
    assert np.std(plain) == pytest.approx(6e-3, abs=0.3e-3)
    assert np.std(wide) == pytest.approx(3e-3, abs=0.15e-3)


def test_top_instance_parameters_size_the_draw():
    netlist = mismatch.Netlist(SCALED, "test")
    plain, wide = [], []
    for seed in range(1, 2001):
        shifts = netlist.sample(seed, {"xplain": "scaled", "xwide": ("scaled", {"trimpair": 4})}).shifts
        plain.append(shifts["xplain.nma"])
        wide.append(shifts["xwide.nma"])
    assert np.std(plain) == pytest.approx(6e-3, abs=0.3e-3)
    assert np.std(wide) == pytest.approx(3e-3, abs=0.15e-3)


@pytest.mark.parametrize("written, message", [
    ("nfin={4*trimwidth}", "has no value"),
    ("nfin={trimpair/3}", "whole number"),
    ("nfin={4*}", "unreadable"),
    ("nfin={__import__('os')}", "unsupported"),
])
def test_fin_expressions_that_cannot_be_evaluated_fail(written, message):
    netlist = mismatch.Netlist(SCALED.replace("nfin={4*trimpair}", written), "test")
    with pytest.raises(mismatch.MismatchError, match=message):
        netlist.sample(1, {"xtop": "pairs"})
