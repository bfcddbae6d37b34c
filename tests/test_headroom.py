"""Headroom bench tests"""

import re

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


STACKS_NETLIST = """
.subckt stacks o1 o2 o3 o4 o5 g gc vdd vss
NMlo mid g vss vss nmos_rvt l=20n nfin=4
NMhi o1 g mid vss nmos_slvt l=20n nfin=16
Cw_mid mid vss 0.1f
NMcb cmid g vss vss nmos_slvt l=20n nfin=4
NMct o2 gc cmid vss nmos_slvt l=20n nfin=16
Cw_cmid cmid vss 0.1f
NMtb tmid g vss vss nmos_slvt l=20n nfin=4
NMtt o3 g tmid vss nmos_slvt l=20n nfin=16
NMtx tmid gc vss vss nmos_slvt l=20n nfin=2
NMnb pmid g vss vss nmos_slvt l=20n nfin=4
NMpt o4 g pmid vdd pmos_slvt l=20n nfin=16
Xchild o5 g vdd child fins=6
.ends stacks
.subckt child d g vdd fins=1
NMsb m g vdd vdd pmos_slvt l=20n nfin={fins}
NMst d g m vdd pmos_slvt l=20n nfin={4*fins}
Cw_m m vdd 0.1f
.ends child
"""

STACKS_TOP = {"xtop": (["o1", "o2", "o3", "o4", "o5", "gate", "gcas", "vdd", "0"], "stacks")}


def stacks(text=STACKS_NETLIST, top=STACKS_TOP):
    netlist = mismatch.Netlist(text, "stacks")
    blocks = {cell: {headroom.device_name(words[0]): "stack" for _, words in netlist.subcircuits[cell].lines
                     if words[0][0].lower() in "mn"} for cell in netlist.subcircuits}
    devices = headroom.flatten(netlist, top, blocks, {})
    return devices, headroom.self_cascodes(devices, headroom.connections(netlist, top))


def test_self_cascodes_found_by_their_connections():
    devices, composites = stacks()
    assert [item.path for item in composites] == ["xtop.mlo+mhi", "xtop.xchild.msb+mst"]
    low, child = composites
    assert (low.drain, low.source, low.bottom.gate, low.fins) == ("o1", "0", "gate", 20)
    assert (child.drain, child.source, child.polarity, child.bottom.fins, child.top.fins) == ("o5", "vdd", -1, 6, 24)


def test_plain_cascode_third_device_and_mixed_polarity_are_not_self_cascodes():
    devices, composites = stacks()
    members = {device.path for item in composites for device in (item.bottom, item.top)}
    for path in ("xtop.mcb", "xtop.mct", "xtop.mtb", "xtop.mtt", "xtop.mtx", "xtop.mnb", "xtop.mpt"):
        assert path not in members
    items = [item.path for item in headroom.judged_items(devices, composites)]
    assert items == ["xtop.mlo+mhi", "xtop.mcb", "xtop.mct", "xtop.mtb", "xtop.mtt", "xtop.mtx", "xtop.mnb",
                     "xtop.mpt", "xtop.xchild.msb+mst"]


@pytest.mark.parametrize("extra", ["Rleak mid vss 1meg", "Cdecap mid vss 1p", "Xpad mid vss pad"])
def test_middle_node_with_more_than_wire_capacitors_is_not_a_self_cascode(extra):
    text = STACKS_NETLIST.replace("Cw_mid mid vss 0.1f", f"Cw_mid mid vss 0.1f\n{extra}")
    text += ".subckt pad p vss\nCpad p vss 1f\n.ends pad\n"
    _, composites = stacks(text)
    assert [item.path for item in composites] == ["xtop.xchild.msb+mst"]


def test_middle_node_on_the_top_level_is_not_a_self_cascode():
    text = STACKS_NETLIST.replace(".subckt stacks o1", ".subckt stacks mid o1")
    _, composites = stacks(text, {"xtop": (["tapped"] + STACKS_TOP["xtop"][0], "stacks")})
    assert [item.path for item in composites] == ["xtop.xchild.msb+mst"]


def test_stack_of_three_on_one_gate_is_judged_device_by_device():
    text = STACKS_NETLIST.replace("NMhi o1 g mid vss", "NMhi upper g mid vss")
    text = text.replace("Cw_mid mid vss 0.1f", "Cw_mid mid vss 0.1f\nNMup o1 g upper vss nmos_slvt l=20n nfin=16")
    _, composites = stacks(text)
    assert [item.path for item in composites] == ["xtop.xchild.msb+mst"]


def test_probe_copies_the_terminals_in_the_drain_side_model():
    _, composites = stacks()
    lines = headroom.composite_probes(composites).splitlines()
    copies = {line.split()[3]: line.split()[1] for line in lines if line.startswith("E")}
    assert set(copies) == {"o1", "gate", "o5", "vdd"}
    assert f"Nprobe_xtop_mlo {copies['o1']} {copies['gate']} 0 0 nmos_slvt l=20n nfin=20" in lines
    assert (f"Nprobe_xtop_xchild_msb {copies['o5']} {copies['gate']} {copies['vdd']} {copies['vdd']} pmos_slvt "
            "l=20n nfin=30") in lines


def test_cascode_resistance_of_a_hand_case():
    # 1/gds_top 10 kOhm, 1/gds_bottom 2 kOhm, gm_top/(gds_top gds_bottom) 40 kOhm
    assert headroom.cascode_resistance(2e-3, 1e-4, 5e-4) == pytest.approx(52e3, rel=1e-9)


def test_cascode_resistance_against_a_central_difference():
    # first tail of the first stage at slow and 0.635 V, copies moved by 1 mV either side of the drain
    measured = 2e-3 / (6.985715599e-04 - 6.9616924915e-04)
    computed = headroom.cascode_resistance(1.2164469650e-02, 3.7266717333e-03, 7.5572159320e-03)
    assert computed == pytest.approx(measured, rel=2e-3)


@pytest.mark.parametrize("gm_top, gds_top, gds_bottom", [(1e-3, 0.0, 1e-4), (1e-3, 1e-5, -1e-4),
                                                          (float("nan"), 1e-5, 1e-4), (-1e-3, 1e-5, 1e-4)])
def test_unusable_small_signal_values_fail(gm_top, gds_top, gds_bottom):
    with pytest.raises(SimulationFailed, match="no output resistance"):
        headroom.cascode_resistance(gm_top, gds_top, gds_bottom)


STACKS_VOLTAGES = {"o1": 0.30, "o2": 0.30, "o3": 0.30, "o4": 0.30, "o5": 0.35, "vdd": 0.635,
                   "xtop.mid": 0.04, "xtop.cmid": 0.15, "xtop.tmid": 0.09, "xtop.pmid": 0.45, "xtop.xchild.m": 0.60}


def stacks_printed(devices, composites, drop=()):
    values = {f"v({node})": value for node, value in STACKS_VOLTAGES.items()}
    values.update({f"@{device.simulator_name}[vdssat]": 0.1 for device in devices})
    for composite in composites:
        values[f"@{composite.probe_name}[vdssat]"] = 0.17 if composite.polarity == 1 else 0.18
        values[f"@{composite.top.simulator_name}[gm]"] = 2e-3
        values[f"@{composite.top.simulator_name}[gds]"] = 1e-4
        values[f"@{composite.bottom.simulator_name}[gds]"] = 5e-4
    return "\n".join(f"{name} = {value:.10e}" for name, value in values.items() if name not in drop) + "\n"


def stacks_margins():
    devices, composites = stacks()
    text = stacks_printed(devices, composites)
    voltages, vdsat = headroom.read_operating_point(text, devices, (), composites)
    resistances = headroom.read_output_resistances(text, composites)
    return headroom.margins_of(headroom.judged_items(devices, composites), voltages, vdsat, resistances)


def test_composite_margin_spans_the_pair():
    margins = {item.device.path: item for item in stacks_margins()}
    low, child = margins["xtop.mlo+mhi"], margins["xtop.xchild.msb+mst"]
    assert (low.vds, low.vdsat, low.volts) == pytest.approx((0.30, 0.17, 0.13))
    assert (child.vds, child.vdsat, child.volts) == pytest.approx((0.35 - 0.635, 0.18, 0.105))
    assert low.output_ohms == pytest.approx(52e3)
    assert "xtop.mlo" not in margins and "xtop.mhi" not in margins


def test_composite_replaces_its_devices_in_the_block():
    # alone, the source-side device mlo would be the worst at 0.04 - 0.1 V
    worst = headroom.block_worst(stacks_margins(), ("stack",))["stack"]
    assert worst.device.path == "xtop.mtb"
    assert worst.volts == pytest.approx(0.09 - 0.1)


@pytest.mark.parametrize("missing", ["@n.xtop.nmlo[gds]", "@n.xtop.nmhi[gds]", "@n.xtop.xchild.nmst[gm]"])
def test_missing_small_signal_value_fails(missing):
    devices, composites = stacks()
    with pytest.raises(SimulationFailed, match=re.escape(f"no {missing}")):
        headroom.read_output_resistances(stacks_printed(devices, composites, (missing,)), composites)


def test_missing_probe_vdsat_fails():
    devices, composites = stacks()
    text = stacks_printed(devices, composites, ("@nprobe_xtop_mlo[vdssat]",))
    with pytest.raises(SimulationFailed, match=re.escape("no @nprobe_xtop_mlo[vdssat]")):
        headroom.read_operating_point(text, devices, (), composites)


def test_composite_without_resistance_fails():
    devices, composites = stacks()
    voltages, vdsat = headroom.read_operating_point(stacks_printed(devices, composites), devices, (), composites)
    with pytest.raises(SimulationFailed, match="no output resistance"):
        headroom.margins_of(headroom.judged_items(devices, composites), voltages, vdsat)


def test_probe_lines_print_what_the_read_needs():
    devices, composites = stacks()
    lines = set(headroom.probes(devices, (), composites).splitlines())
    assert {"print @nprobe_xtop_mlo[vdssat]", "print @n.xtop.nmhi[gm]", "print @n.xtop.nmhi[gds]",
            "print @n.xtop.nmlo[gds]"} <= lines


def test_composites_written_read_back_and_listed(tmp_path):
    composite = headroom.Composite(headroom.Device("xafe.xch1.mtaila", "ch_tails", 1, "", "", fins=280),
                                   headroom.Device("xafe.xch1.mtailat", "ch_tails", 1, "", "", fins=560))
    margins = [item for item in every_block() if item.device.path != "xafe.xch3.mtaila"]
    margins.append(headroom.Margin(composite, 0.1375, 0.1275, 832.6))
    write_run(tmp_path / "run", margins)
    _, read = headroom.read_run(tmp_path / "run")
    back = [item for item in read if isinstance(item.device, headroom.Composite)]
    assert len(back) == 1 and back[0].device.path == "xafe.xch1.mtaila+mtailat"
    assert (back[0].device.fins, back[0].output_ohms) == (840, pytest.approx(832.6))
    text = headroom.document([(tmp_path / "run", *headroom.read_run(tmp_path / "run"))], "make it")
    assert "These 1 self-cascodes are judged as one device each." in text
    assert "| xafe.xch1 | mtaila | mtailat | 280 + 560 | 137.5 | 127.5 | 10.0 | 0.833 |" in text


def test_garbled_composite_row_fails(tmp_path):
    composite = headroom.Composite(headroom.Device("xbias.mpch1b", "bias", -1, "", "", fins=10),
                                   headroom.Device("xbias.mpch1t", "bias", -1, "", "", fins=40))
    write_run(tmp_path / "run", every_block() + [headroom.Margin(composite, -0.19, 0.18, 80.5e3)])
    devices = tmp_path / "run" / headroom.DEVICES_FILE
    devices.write_text(devices.read_text().replace(",10,40,", ",10,,"))
    with pytest.raises(SimulationFailed, match="unreadable row"):
        headroom.read_run(tmp_path / "run")


def test_project_cells_give_self_cascodes_within_one_block():
    netlist = mismatch.Netlist("", "empty")
    for cell in ("pad", "tia", "ch_stage", "slicer", "bias", "afe"):
        netlist.add((ROOT / "spice" / f"{cell}.sp").read_text(), f"spice/{cell}.sp")
    top = headroom.instances()
    devices = headroom.flatten(netlist, top)
    composites = headroom.self_cascodes(devices, headroom.connections(netlist, top))
    assert composites
    for item in composites:
        assert item.bottom.gate == item.top.gate and item.bottom.drain == item.top.source
        assert item.bottom.block == item.top.block
