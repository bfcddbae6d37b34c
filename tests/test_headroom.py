"""Headroom bench tests"""

import pytest

from dumrx import headroom, mismatch
from dumrx.runner import ROOT, SimulationFailed

SMALL_NETLIST = """
.subckt inner d s vdd vss
NMn d d mid vss nmos_slvt l=20n nfin=4
NMlow mid d vss vss nmos_slvt l=20n nfin=2
NMp d s vdd vdd pmos_slvt l=20n nfin=4
NMoff d vss vss vss nmos_slvt l=20n nfin=1
.ends inner
.subckt outer a b vdd vss
Xone a b vdd vss inner
.ends outer
"""

SMALL_BLOCKS = {"inner": {"mn": "stack", "mlow": "stack", "mp": "source"}}
SMALL_LEFT_OUT = {"inner": {"moff": "off copy"}}


def device(path, block="stack", polarity=1, drain="d", source="s"):
    return headroom.Device(path, block, polarity, drain, source)


def margin(path, vds, vdsat, block="stack", polarity=1):
    return headroom.Margin(device(path, block, polarity), vds, vdsat)


def small_devices(blocks=SMALL_BLOCKS, left_out=SMALL_LEFT_OUT):
    netlist = mismatch.Netlist(SMALL_NETLIST, "small")
    return headroom.flatten(netlist, {"xtop": (["in", "bias", "vdd", "0"], "outer")}, blocks, left_out)


def printed(voltages, vdsat):
    lines = ["Doing analysis at TEMP = 100.000000", "No. of Data Rows : 1"]
    lines += [f"v({node}) = {value:.10e}" for node, value in voltages.items()]
    lines += [f"@{name}[vdssat] = {value}" for name, value in vdsat.items()]
    return "\n".join(lines) + "\n"


SMALL_VOLTAGES = {"in": 0.40, "bias": 0.20, "vdd": 0.635, "xtop.xone.mid": 0.15}
SMALL_VDSAT = {"n.xtop.xone.nmn": "1.2e-01", "n.xtop.xone.nmlow": "9.0e-02", "n.xtop.xone.nmp": "1.5e-01"}


def test_margin_of_n_device():
    assert headroom.saturation_margin(1, 0.25, 0.10) == pytest.approx(0.15)


def test_margin_of_p_device():
    assert headroom.saturation_margin(-1, -0.25, 0.10) == pytest.approx(0.15)


def test_reversed_devices_count_as_out_of_saturation():
    assert headroom.saturation_margin(1, -0.05, 0.10) == pytest.approx(-0.15)
    assert headroom.saturation_margin(-1, 0.05, 0.10) == pytest.approx(-0.15)


@pytest.mark.parametrize("vds, vdsat", [(0.2, -0.01), (0.2, float("nan")), (float("inf"), 0.1)])
def test_unusable_values_fail(vds, vdsat):
    with pytest.raises(SimulationFailed):
        headroom.saturation_margin(1, vds, vdsat)


def test_polarity_must_be_a_sign():
    with pytest.raises(SimulationFailed, match="polarity"):
        headroom.saturation_margin(0, 0.2, 0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_margin_in_both_orders(order):
    margins = [margin("a", 0.08, 0.10), margin("b", 0.30, 0.10)][::order]
    assert headroom.smallest(margins).device.path == "a"


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_margin_of_each_block(order):
    margins = [margin("tail_upper", 0.09, 0.10, "tails"), margin("tail_lower", 0.05, 0.12, "tails"),
               margin("pair", 0.25, 0.12, "pairs"), margin("pair_other", 0.20, 0.12, "pairs")][::order]
    worst = headroom.block_worst(margins, ("pairs", "tails"))
    assert worst["tails"].device.path == "tail_lower"
    assert worst["tails"].volts == pytest.approx(-0.07)
    assert worst["pairs"].device.path == "pair_other"
    assert list(worst) == ["pairs", "tails"]


def test_block_without_devices_fails():
    with pytest.raises(SimulationFailed, match="no devices in tails"):
        headroom.block_worst([margin("pair", 0.25, 0.12, "pairs")], ("pairs", "tails"))


def test_devices_in_triode_counted():
    margins = [margin("a", 0.05, 0.10), margin("b", 0.20, 0.10), margin("c", -0.20, 0.10, polarity=-1)]
    assert [item.device.path for item in headroom.in_triode(margins)] == ["a"]


def test_simulator_name_of_a_nested_device():
    assert device("xafe.xch1.mtaila").simulator_name == "n.xafe.xch1.nmtaila"


def test_flatten_maps_ports_and_inner_nodes():
    devices = {item.path: item for item in small_devices()}
    assert set(devices) == {"xtop.xone.mn", "xtop.xone.mlow", "xtop.xone.mp"}
    assert (devices["xtop.xone.mn"].drain, devices["xtop.xone.mn"].source) == ("in", "xtop.xone.mid")
    assert (devices["xtop.xone.mlow"].drain, devices["xtop.xone.mlow"].source) == ("xtop.xone.mid", "0")
    assert (devices["xtop.xone.mp"].drain, devices["xtop.xone.mp"].source) == ("in", "vdd")
    assert devices["xtop.xone.mp"].polarity == -1
    assert devices["xtop.xone.mn"].polarity == 1
    assert devices["xtop.xone.mp"].block == "source"


def test_device_without_block_or_reason_fails():
    with pytest.raises(SimulationFailed, match="moff has no block"):
        small_devices(left_out={})


def test_project_cells_have_every_device_placed():
    netlist = mismatch.Netlist("", "empty")
    for cell in ("pad", "tia", "ch_stage", "slicer", "bias", "afe"):
        netlist.add((ROOT / "spice" / f"{cell}.sp").read_text(), f"spice/{cell}.sp")
    devices = headroom.flatten(netlist, headroom.instances())
    blocks = {item.block for item in devices}
    assert blocks == set(headroom.BLOCK_ORDER)
    assert not any(item.path.startswith("xload5") for item in devices)


def test_operating_point_read():
    devices = small_devices()
    voltages, vdsat = headroom.read_operating_point(printed(SMALL_VOLTAGES, SMALL_VDSAT), devices)
    margins = {item.device.path: item.volts for item in headroom.margins_of(devices, voltages, vdsat)}
    assert margins["xtop.xone.mn"] == pytest.approx(0.40 - 0.15 - 0.12)
    assert margins["xtop.xone.mlow"] == pytest.approx(0.15 - 0.09)
    assert margins["xtop.xone.mp"] == pytest.approx(0.635 - 0.40 - 0.15)


def test_missing_vdsat_fails():
    vdsat = dict(SMALL_VDSAT)
    del vdsat["n.xtop.xone.nmp"]
    with pytest.raises(SimulationFailed, match=r"no @n.xtop.xone.nmp\[vdssat\]"):
        headroom.read_operating_point(printed(SMALL_VOLTAGES, vdsat), small_devices())


def test_missing_node_fails():
    voltages = dict(SMALL_VOLTAGES)
    del voltages["xtop.xone.mid"]
    with pytest.raises(SimulationFailed, match=r"no v\(xtop.xone.mid\)"):
        headroom.read_operating_point(printed(voltages, SMALL_VDSAT), small_devices())


@pytest.mark.parametrize("value", ["1.2e-0x", "nan", "-4.0e-02", "inf"])
def test_garbled_vdsat_fails(value):
    vdsat = {**SMALL_VDSAT, "n.xtop.xone.nmn": value}
    with pytest.raises(SimulationFailed):
        headroom.read_operating_point(printed(SMALL_VOLTAGES, vdsat), small_devices())


def test_repeated_value_fails():
    text = printed(SMALL_VOLTAGES, SMALL_VDSAT) + "@n.xtop.xone.nmn[vdssat] = 1.3e-01\n"
    with pytest.raises(SimulationFailed, match="twice"):
        headroom.read_operating_point(text, small_devices())


def test_reference_at_rest_fails():
    voltages = {node: 0.08 for node in headroom.reference_nodes()}
    headroom.check_references(voltages)
    voltages[headroom.reference_nodes()[1]] = 0.002
    with pytest.raises(SimulationFailed, match="has not started"):
        headroom.check_references(voltages)


def write_run(folder, margins, commit="0123abc"):
    folder.mkdir()
    headroom.write_run(folder, "slow", 0.635, margins)
    record = folder / headroom.RECORD_FILE
    record.write_text(record.read_text().replace(record.read_text().splitlines()[0], f"commit = {commit}"))


def every_block():
    margins = []
    for index, block in enumerate(headroom.BLOCK_ORDER):
        margins.append(margin(f"xafe.xch1.m{index}", 0.2, 0.1, block))
        margins.append(margin(f"xafe.xch2.m{index}", 0.3, 0.1, block))
        margins.append(margin(f"xafe.xch3.m{index}", 0.25, 0.1, block))
    margins.append(margin("xafe.xch3.mtaila", 0.06, 0.127, "ch_tails"))
    return margins


def test_run_written_and_read_back(tmp_path):
    write_run(tmp_path / "run", every_block())
    record, margins = headroom.read_run(tmp_path / "run")
    assert record == {"commit": "0123abc", "corner": "slow", "supply_v": "0.635"}
    assert headroom.smallest(margins).device.path == "xafe.xch3.mtaila"
    assert headroom.smallest(margins).volts == pytest.approx(-0.067)


def test_document_names_run_and_worst_devices(tmp_path):
    write_run(tmp_path / "run", every_block())
    text = headroom.document([(tmp_path / "run", *headroom.read_run(tmp_path / "run"))], "make it")
    assert "Generated by `make it`" in text
    assert "commit 0123abc" in text
    assert "| Cherry-Hooper tails | -67.0 | xafe.xch3.mtaila | 60.0 | 127.0 |" in text
    assert "| xafe.xch3.mtaila | 60.0 | 127.0 | -67.0 |" in text
    assert "1 of them out of saturation" in text


def test_run_without_record_fails(tmp_path):
    write_run(tmp_path / "run", every_block())
    (tmp_path / "run" / headroom.RECORD_FILE).unlink()
    with pytest.raises(SimulationFailed, match="no headroom run"):
        headroom.read_run(tmp_path / "run")


def test_run_without_commit_fails(tmp_path):
    write_run(tmp_path / "run", every_block(), commit="unknown")
    with pytest.raises(SimulationFailed, match="commit"):
        headroom.read_run(tmp_path / "run")


def test_garbled_run_row_fails(tmp_path):
    write_run(tmp_path / "run", every_block())
    devices = tmp_path / "run" / headroom.DEVICES_FILE
    devices.write_text(devices.read_text() + "xafe.xch1.m9,ch_tails,1,0.2\n")
    with pytest.raises(SimulationFailed, match="unreadable row"):
        headroom.read_run(tmp_path / "run")


def test_doc_command_without_runs_fails(tmp_path):
    assert headroom.main(["--doc", str(tmp_path / "headroom.md")]) == 1
    assert not (tmp_path / "headroom.md").exists()


def test_die_supply_follows_the_board_supply():
    assert headroom.die_supply(0.665) == pytest.approx(0.635)
    assert headroom.die_supply(0.700) == pytest.approx(0.670)
    assert headroom.die_supply(0.735) == pytest.approx(0.705)
    assert headroom.die_supply(0.668) == pytest.approx(0.635)
