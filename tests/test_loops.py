"""Loop margin bench tests"""

import numpy as np
import pytest

from dumrx import loops, mismatch
from dumrx.runner import SimulationFailed


def sweep(start=loops.START, stop=loops.STOP, per_decade=2000):
    decades = np.log10(stop) - np.log10(start)
    return np.logspace(np.log10(start), np.log10(stop), int(round(decades * per_decade)) + 1)


def write_loop(path, frequency, gain):
    lines = [" frequency real(-v(a)/v(b)) imag(-v(a)/v(b))"]
    lines += [f" {f:.12e} {g.real:.12e} {g.imag:.12e}" for f, g in zip(frequency, gain)]
    path.write_text("\n".join(lines) + "\n")


def integrator_with_pole(frequency, gain, pole):
    s = 2j * np.pi * frequency
    return gain / (s * (1 + s / pole))


def integrator_margin(gain, pole):
    # |1 + T|^2 over w^2 = x is smallest where 2 x^2/p^3 - 2 K x/p^2 - K = 0
    a = 1 / pole
    x = (a * a * gain + np.sqrt(a ** 4 * gain * gain + 2 * a ** 3 * gain)) / (2 * a ** 3)
    return np.sqrt(((gain - a * x) ** 2 + x) / (a * a * x * x + x)), np.sqrt(x) / (2 * np.pi)


@pytest.mark.parametrize("gain_hz, pole_hz", [(1e5, 2e5), (4e5, 1e5), (1e4, 1e6)])
def test_integrator_with_pole_matches_closed_form(gain_hz, pole_hz):
    gain, pole = 2 * np.pi * gain_hz, 2 * np.pi * pole_hz
    frequency = sweep()
    expected, where = integrator_margin(gain, pole)
    margin, found = loops.modulus_margin(frequency, integrator_with_pole(frequency, gain, pole))
    assert margin == pytest.approx(expected, rel=1e-5)
    assert found == pytest.approx(where, rel=2e-3)


def test_known_margins_of_two_loops():
    # K = p gives 0.786 and K = 4 p gives 0.543, so a doubled gain or a flipped sign shows
    frequency = sweep()
    pole = 2 * np.pi * 2e5
    low, _ = loops.modulus_margin(frequency, integrator_with_pole(frequency, pole / 2, pole))
    high, _ = loops.modulus_margin(frequency, integrator_with_pole(frequency, 2 * pole, pole))
    assert low == pytest.approx(0.7861513778, rel=1e-6)
    assert high == pytest.approx(integrator_margin(2 * pole, pole)[0], rel=1e-6)
    assert high < 0.6


def test_sign_of_the_return_matters():
    frequency = sweep()
    pole = 2 * np.pi * 2e5
    gain = integrator_with_pole(frequency, pole / 2, pole)
    margin, _ = loops.modulus_margin(frequency, gain)
    flipped, _ = loops.modulus_margin(frequency, -gain)
    # -T stays in the right half-plane, so |1 - T| only approaches one at the top of the sweep
    assert flipped == pytest.approx(1.0, abs=1e-3)
    assert margin == pytest.approx(0.7861513778, rel=1e-6)


@pytest.mark.parametrize("k", [0.5, 0.9])
def test_loop_below_unity_gain_has_a_margin(k):
    # T = k / (1 + s/p)^2 never reaches one, and |1 + T| is smallest, 2 / sqrt(4 + k), where w^2 = (3 + k) p^2
    frequency = sweep()
    pole = 2 * np.pi * 1e6
    s = 2j * np.pi * frequency
    gain = k / (1 + s / pole) ** 2
    assert np.abs(gain).max() < 1
    margin, found = loops.modulus_margin(frequency, gain)
    assert margin == pytest.approx(2 / np.sqrt(4 + k), rel=1e-6)
    assert found == pytest.approx(np.sqrt(3 + k) * 1e6, rel=2e-3)


def test_loop_read_from_its_file(tmp_path):
    frequency = sweep(per_decade=40)
    pole = 2 * np.pi * 2e5
    gain = integrator_with_pole(frequency, pole / 2, pole)
    write_loop(tmp_path / "loop.dat", frequency, gain)
    read_frequency, read_gain = loops.read_loop(tmp_path / "loop.dat")
    assert np.allclose(read_frequency, frequency)
    assert np.allclose(read_gain, gain, rtol=1e-9)
    assert loops.modulus_margin(read_frequency, read_gain)[0] == pytest.approx(0.7861513778, rel=1e-3)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(SimulationFailed, match="not written"):
        loops.read_loop(tmp_path / "absent.dat")


@pytest.mark.parametrize("start, stop", [(10.0, loops.STOP), (loops.START, 50e9)])
def test_short_sweep_fails(start, stop):
    frequency = sweep(start, stop, per_decade=40)
    with pytest.raises(SimulationFailed, match="sweep spans"):
        loops.modulus_margin(frequency, np.full(frequency.size, 2.0 + 0j))


@pytest.mark.parametrize("text", [
    " frequency real imag\n 1 2 0\n 1e11 nan 0\n",
    " frequency real imag\n 1 2\n 1e11 0\n",
    " frequency real\n 1 2\n 1e11 0\n",
    " frequency real imag\n 1 2 0\n",
    " frequency real imag\n 1 2 0\n 1e11 two 0\n",
])
def test_garbled_sweep_fails(tmp_path, text):
    (tmp_path / "garbled.dat").write_text(text)
    with pytest.raises((SimulationFailed, ValueError)):
        frequency, gain = loops.read_loop(tmp_path / "garbled.dat")
        loops.modulus_margin(frequency, gain)


def test_sparse_or_unordered_sweep_fails():
    frequency = sweep(per_decade=40)
    with pytest.raises(SimulationFailed, match="points"):
        loops.modulus_margin(frequency[::8], np.ones(frequency[::8].size, dtype=complex))
    shuffled = frequency.copy()
    shuffled[[10, 11]] = shuffled[[11, 10]]
    with pytest.raises(SimulationFailed, match="rise"):
        loops.modulus_margin(shuffled, np.ones(frequency.size, dtype=complex))
    with pytest.raises(SimulationFailed, match="gains"):
        loops.modulus_margin(frequency, np.ones(frequency.size - 1, dtype=complex))


@pytest.mark.parametrize("margins", [{"pd_source": 0.86, "cm1": 0.93, "cm2": 0.41},
                                     {"cm2": 0.41, "cm1": 0.93, "pd_source": 0.86},
                                     {"cm1": 0.93, "cm2": 0.41, "pd_source": 0.86}])
def test_smallest_margin_picked_in_any_order(margins):
    assert loops.smallest(margins) == ("cm2", 0.41)


@pytest.mark.parametrize("margins", [{}, {"cm1": 0.9, "cm2": float("nan")}, {"cm1": float("inf")}])
def test_no_usable_margin_fails(margins):
    with pytest.raises(SimulationFailed):
        loops.smallest(margins)


CELL = """
.subckt stage inp outp vdd vss ib gain=1
NMa outp sense tail vss nmos_slvt l=20n nfin=2
Rs outp sense 500k
NMup outp inp vdd vdd pmos_slvt l=20n nfin=6
NMdown outp inp vss vss nmos_slvt l=20n nfin=2
NMleft outn inp tail vss nmos_slvt l=20n nfin=4
NMright outp inn tail vss nmos_slvt l=20n nfin=4
.ends stage
.subckt afe inp outp vdd vss ib
Xfirst inp mid vdd vss ib stage gain=2
Xsecond mid outp vdd vss ib stage
.ends afe
"""


def test_opened_cell_cuts_the_gate_and_keeps_its_load():
    netlist = mismatch.Netlist(CELL, "cells")
    name, text, gate = loops.open_cell(netlist, "stage", "ma")
    lines = text.splitlines()
    assert name == "stage_open_ma" and gate == [("sense", "loop_gate")]
    assert lines[0] == ".subckt stage_open_ma inp outp vdd vss ib gain=1"
    assert "NMa outp loop_gate tail vss nmos_slvt l=20n nfin=2" in lines
    assert "NMa_load loop_drain sense loop_source loop_bulk nmos_slvt l=20n nfin=2" in lines
    assert "Eloop_follow loop_follow 0 sense 0 1" in lines
    assert "Eloop loop_gate loop_drive loop_filter 0 1" in lines
    assert "Eloop_drain loop_drain 0 outp 0 1" in lines and "Eloop_source loop_source 0 tail 0 1" in lines
    mismatch.Netlist(text, "opened")


def test_opened_front_end_uses_the_opened_cell_once():
    netlist = mismatch.Netlist(CELL, "cells")
    text = loops.open_front_end(netlist, "xsecond", "stage_open_ma")
    assert "Xsecond mid outp vdd vss ib stage_open_ma" in text.splitlines()
    assert "Xfirst inp mid vdd vss ib stage gain=2" in text.splitlines()


def test_missing_device_or_instance_fails():
    netlist = mismatch.Netlist(CELL, "cells")
    with pytest.raises(SimulationFailed, match="no device"):
        loops.open_cell(netlist, "stage", "mb")
    with pytest.raises(SimulationFailed, match="no subcircuit"):
        loops.open_cell(netlist, "tia", "ma")
    with pytest.raises(SimulationFailed, match="no instance"):
        loops.open_front_end(netlist, "xthird", "stage_open_ma")


def test_probes_read_the_return_over_the_injection():
    columns = dict(loops.probes("xch1", [("cms", "loop_gate")]))
    assert columns["real"] == "real(-v(xafe.xch1.cms)/v(xafe.xch1.loop_gate))"
    assert columns["imag"] == "imag(-v(xafe.xch1.cms)/v(xafe.xch1.loop_gate))"


def write_log(path, figures):
    path.write_text("".join(f"{name} = {value}\n" for name, value in figures.items()) + "startup_finished = 1\n")


def startup_logs(tmp_path, ramped, wanted, end=0.7):
    stages = loops.reference_stages()
    figures = {f"startup_ramped_mv_{stage}": value for stage, value in zip(stages, ramped)}
    write_log(tmp_path / "startup.log", {"startup_ramp_end_v": end, **figures})
    write_log(tmp_path / "wanted.log", {f"startup_wanted_mv_{stage}": value for stage, value in zip(stages, wanted)})
    return tmp_path / "startup.log", tmp_path / "wanted.log"


def startup_figures(ramp, wanted):
    return loops.startup_figures(ramp, wanted, 0.7)


def test_reference_loops_are_opened_at_each_stage():
    assert loops.reference_stages() == ["xch1", "xch2", "xch3"]
    assert {name: loops.LOOPS[name] for name in ("cgm1", "cgm2", "cgm3")} == {
        "cgm1": ("xch1", "ch_stage", "mr2"), "cgm2": ("xch2", "ch_stage", "mr2"), "cgm3": ("xch3", "ch_stage", "mr2")}


def test_reference_cut_returns_at_vbn():
    netlist = mismatch.Netlist((loops.ROOT / "spice" / "ch_stage.sp").read_text(), "spice/ch_stage.sp")
    name, text, gate = loops.open_cell(netlist, "ch_stage", "mr2")
    lines = text.splitlines()
    assert name == "ch_stage_open_mr2" and gate == [("vbn", "loop_gate")]
    assert any(line.startswith("Mr2 dr2 loop_gate sr vss nmos_slvt") for line in lines)
    assert any(line.startswith("Mr2_load loop_drain vbn loop_source loop_bulk nmos_slvt") for line in lines)
    assert "Eloop_drain loop_drain 0 dr2 0 1" in lines and "Eloop_source loop_source 0 sr 0 1" in lines
    assert sum(line.split()[0].lower() == "mr1" for line in lines) == 1


def test_started_references_read_one(tmp_path):
    figures = startup_figures(*startup_logs(tmp_path, [62.1, 120.0, 45.0], [62.1, 120.0, 45.0]))
    assert figures["startup_ratio"] == pytest.approx(1.0)
    assert figures["startup_wanted_mv_xch2"] == pytest.approx(120.0)


@pytest.mark.parametrize("ramped, worst", [([62.1, 0.002, 31.05], "xch2"), ([0.002, 62.1, 31.05], "xch1"),
                                           ([31.05, 62.1, 0.002], "xch3")])
def test_reference_left_off_is_the_worst_in_any_order(tmp_path, ramped, worst):
    figures = startup_figures(*startup_logs(tmp_path, ramped, [62.1, 62.1, 62.1]))
    assert figures["startup_ratio"] == pytest.approx(0.002 / 62.1)
    assert figures[f"startup_ratio_{worst}"] == figures["startup_ratio"]
    half = [name for name in ("xch1", "xch2", "xch3") if ramped[int(name[-1]) - 1] == 31.05]
    assert figures[f"startup_ratio_{half[0]}"] == pytest.approx(0.5)


def test_ratio_is_ramped_over_wanted_not_inverted(tmp_path):
    figures = startup_figures(*startup_logs(tmp_path, [31.05, 62.1, 62.1], [62.1, 31.05, 62.1]))
    assert figures["startup_ratio_xch1"] == pytest.approx(0.5)
    assert figures["startup_ratio_xch2"] == pytest.approx(2.0)
    assert figures["startup_ratio"] == pytest.approx(0.5)


def test_wanted_state_that_is_off_fails(tmp_path):
    with pytest.raises(SimulationFailed, match="wanted state"):
        startup_figures(*startup_logs(tmp_path, [0.002, 62.1, 62.1], [0.002, 62.1, 62.1]))


def test_missing_or_garbled_startup_log_fails(tmp_path):
    ramp, wanted = startup_logs(tmp_path, [62.1, 62.1, 62.1], [62.1, 62.1, 62.1])
    wanted.unlink()
    with pytest.raises(SimulationFailed):
        loops.startup_figures(ramp, wanted, 0.7)
    ramp, wanted = startup_logs(tmp_path, [62.1, "nan", 62.1], [62.1, 62.1, 62.1])
    with pytest.raises(SimulationFailed):
        loops.startup_figures(ramp, wanted, 0.7)
    ramp, wanted = startup_logs(tmp_path, [62.1, 62.1], [62.1, 62.1, 62.1])
    with pytest.raises(SimulationFailed, match="0 lines"):
        loops.startup_figures(ramp, wanted, 0.7)


def test_ramp_starts_at_zero_and_only_the_wanted_search_has_node_settings():
    ramp = loops.startup_body(0.665)
    search = loops.wanted_body(0.665)
    assert "dc vdd 0 0.665 0.005" in ramp.splitlines()
    assert ".nodeset" not in ramp and "\nop\n" not in ramp
    assert ".nodeset v(xafe.xch3.vbn)=0.25 v(xafe.xch3.vbp)=0.365" in search.splitlines()
    assert "\nop\n" in search and "dc vdd" not in search
    for body in (ramp, search):
        assert "Xafe padp padn outp outn vdd 0 ib_tia ib_ch1 ib_ch2 ib_ch3 afe" in body.splitlines()
        assert "afe_open" not in body


def test_two_devices_on_one_gate_are_cut_together():
    netlist = mismatch.Netlist(CELL, "cells")
    name, text, gates = loops.open_cell(netlist, "stage", ("mup", "mdown"))
    lines = text.splitlines()
    assert name == "stage_open_mup_mdown" and gates == [("inp", "loop_gate")]
    assert "NMup outp loop_gate vdd vdd pmos_slvt l=20n nfin=6" in lines
    assert "NMdown outp loop_gate vss vss nmos_slvt l=20n nfin=2" in lines
    assert "NMup_load loop_drain inp loop_source loop_bulk pmos_slvt l=20n nfin=6" in lines
    assert "NMdown_load loop_drain_1 inp loop_source_1 loop_bulk_1 nmos_slvt l=20n nfin=2" in lines
    assert "Eloop_source loop_source 0 vdd 0 1" in lines and "Eloop_source_1 loop_source_1 0 vss 0 1" in lines
    assert sum(line.startswith("Vloop") for line in lines) == 1
    mismatch.Netlist(text, "opened")


def test_differential_cut_drives_the_pair_in_opposite_phase():
    netlist = mismatch.Netlist(CELL, "cells")
    name, text, gates = loops.open_cell(netlist, "stage", ("mleft", "-mright"))
    lines = text.splitlines()
    assert gates == [("inp", "loop_gate"), ("inn", "loop_gate_inverted")]
    assert "NMleft outn loop_gate tail vss nmos_slvt l=20n nfin=4" in lines
    assert "NMright outp loop_gate_inverted tail vss nmos_slvt l=20n nfin=4" in lines
    assert "Vloop loop_drive 0 dc 0 ac 1" in lines
    assert "Vloop_inverted loop_drive_inverted 0 dc 0 ac 1 180" in lines
    assert "Eloop_follow_inverted loop_follow_inverted 0 inn 0 1" in lines
    assert "NMright_load loop_drain_1 inn loop_source_1 loop_bulk_1 nmos_slvt l=20n nfin=4" in lines
    mismatch.Netlist(text, "opened")


def test_differential_probe_takes_differences():
    columns = dict(loops.probes("xch2", [("midp", "loop_gate"), ("midn", "loop_gate_inverted")]))
    assert columns["real"] == ("real(-(v(xafe.xch2.midp)-v(xafe.xch2.midn))/"
                               "(v(xafe.xch2.loop_gate)-v(xafe.xch2.loop_gate_inverted)))")
    assert " " not in columns["imag"]


@pytest.mark.parametrize("devices, message", [(("mup", "mright"), "not on inp"), (("-mleft",), "inverted"),
                                              (("mleft", "-mdown"), "both phases"), (("mup", "mnone"), "mnone")])
def test_bad_cuts_fail(devices, message):
    netlist = mismatch.Netlist(CELL, "cells")
    with pytest.raises(SimulationFailed, match=message):
        loops.open_cell(netlist, "stage", devices)


def test_signal_loops_cut_each_half_and_each_pair():
    assert loops.LOOPS["tia_p"] == ("xtia", "tia", "mnp")
    assert loops.LOOPS["tia_n"] == ("xtia", "tia", "mnn")
    netlist = mismatch.Netlist((loops.ROOT / "spice" / "ch_stage.sp").read_text(), "spice/ch_stage.sp")
    _, _, gates = loops.open_cell(netlist, "ch_stage", loops.LOOPS["ti2"][2])
    assert gates == [("midp", "loop_gate"), ("midn", "loop_gate_inverted")]


@pytest.mark.parametrize("end", [0.35, 0.695, 0.0])
def test_ramp_that_stops_short_of_vdd_fails(tmp_path, end):
    with pytest.raises(SimulationFailed, match="ramp ends"):
        startup_figures(*startup_logs(tmp_path, [62.1, 62.1, 62.1], [62.1, 62.1, 62.1], end=end))


def test_ramp_prints_its_end_voltage():
    assert 'echo "startup_ramp_end_v = $&ramp_end"' in loops.startup_body(0.7).splitlines()


def test_slicer_trim_loops_cut_pass_and_amplifier_in_a_data_and_the_error_slicer():
    cuts = {(instance, device) for instance, clock, device in loops.SLICER_LOOPS.values()}
    assert cuts == {("xload0", "mpass"), ("xload0", "moa"), ("xload4", "mpass"), ("xload4", "moa")}
    clocks = {clock for instance, clock, device in loops.SLICER_LOOPS.values() if device == "mpass"}
    assert clocks == {"low", "high"}


def test_opened_slicer_cuts_the_pass_gate_and_keeps_cc():
    netlist = mismatch.Netlist((loops.ROOT / "spice" / "slicer.sp").read_text(), "spice/slicer.sp")
    name, text, gates = loops.open_cell(netlist, "slicer", "mpass")
    lines = text.splitlines()
    assert name == "slicer_open_mpass" and gates == [("ob", "loop_gate")]
    assert lines[0].endswith("params: trimpair=1 trimload=1")
    assert "Mpass tc loop_gate vdd vdd pmos_slvt l=20n nfin=16" in lines
    assert "Mpass_load loop_drain ob loop_source loop_bulk pmos_slvt l=20n nfin=16" in lines
    assert "Cc ob tc {100f*cscale}" in lines
    mismatch.Netlist(text, "opened")


def load_lines(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_slicer_loads_open_one_instance_and_clock_only_it():
    lines = load_lines(loops.slicer_loads("slicer_open_mpass", "xload4", "high"))
    assert len(lines) == 8
    assert lines["Xload4"][3] == "vdd" and lines["Xload4"][16] == "slicer_open_mpass"
    assert lines["Xload4"][17:] == ["trimpair=4", "trimload=1.25"]
    assert all(words[3] == "0" and words[16] == "slicer" for name, words in lines.items() if name != "Xload4")
    assert ".nodeset v(xload4.op)={vdd} v(xload4.on)=0 v(xload4.xp)=0 v(xload4.xn)=0" in loops.slicer_loads(
        "slicer_open_mpass", "xload4", "high").splitlines()


def test_slicer_loads_with_the_clock_low_have_no_node_settings():
    text = loops.slicer_loads("slicer_open_mpass", "xload0", "low")
    assert load_lines(text)["Xload0"][3] == "0" and ".nodeset" not in text


def test_bad_slicer_load_fails():
    with pytest.raises(SimulationFailed, match="no instance"):
        loops.slicer_loads("slicer_open_mpass", "xload9", "low")
    with pytest.raises(SimulationFailed, match="low or high"):
        loops.slicer_loads("slicer_open_mpass", "xload0", "rising")


def test_slicer_probes_have_no_front_end_in_their_path():
    columns = dict(loops.probes("xload0", [("ob", "loop_gate")], None))
    assert columns["real"] == "real(-v(xload0.ob)/v(xload0.loop_gate))"


def test_transient_powers_up_from_zero_to_the_bias_wait():
    lines = loops.transient_body().splitlines()
    assert "Vdd vdd 0 pwl(0 0 1e-07 {vdd})" in lines
    assert "Iref vdd iref pwl(0 0 1e-07 2e-05)" in lines
    assert ".tran 1n 2.62144e-06 0 2e-09 uic" in lines
    assert ".nodeset" not in "\n".join(lines)
    names = [name for name, _ in loops.transient_probes()]
    assert names == ["sr_xch1", "sr_xch2", "sr_xch3", "output", "common_mode"]


def transient(ratios=(1.0, 1.0, 1.0), output=0.0, time=None, wanted=(100.0, 100.0, 100.0)):
    time = np.linspace(0, loops.BIAS_WAIT, 101) if time is None else np.asarray(time)
    table = {"time": time}
    for stage, ratio, reference in zip(loops.reference_stages(), ratios, wanted):
        table[f"sr_{stage}"] = np.full(time.shape, reference * ratio)
    table["output"] = np.full(time.shape, output)
    table["common_mode"] = np.full(time.shape, 450.0)
    return table


def wanted_log(tmp_path, wanted=(100.0, 100.0, 100.0), output=1.0):
    figures = {f"startup_wanted_mv_{stage}": value for stage, value in zip(loops.reference_stages(), wanted)}
    write_log(tmp_path / "wanted.log", {**figures, "startup_wanted_output_mv": output,
                                       "startup_wanted_common_mode_mv": 440.0})
    return tmp_path / "wanted.log"


def test_settled_transient_reads_one_and_its_output_distance(tmp_path):
    figures = loops.transient_figures(transient(output=1.0), wanted_log(tmp_path, output=1.0))
    assert figures["startup_transient_ratio"] == pytest.approx(1.0)
    assert figures["startup_output_mv"] == pytest.approx(0.0)
    assert figures["startup_common_mode_mv"] == pytest.approx(10.0)
    assert figures["startup_settle_ns"] == 0.0


@pytest.mark.parametrize("output, distance", [(4.0, 3.0), (-2.0, 3.0), (1.5, 0.5)])
def test_output_distance_takes_either_sign(tmp_path, output, distance):
    figures = loops.transient_figures(transient(output=output), wanted_log(tmp_path, output=1.0))
    assert figures["startup_output_mv"] == pytest.approx(distance)


@pytest.mark.parametrize("ratios, worst", [((0.995, 1.008, 1.0), 1.008), ((1.008, 0.995, 1.0), 1.008),
                                           ((0.5, 1.0, 1.2), 0.5), ((1.2, 1.0, 0.5), 0.5)])
def test_reference_farthest_from_one_is_the_worst_in_any_order(tmp_path, ratios, worst):
    figures = loops.transient_figures(transient(ratios), wanted_log(tmp_path))
    assert figures["startup_transient_ratio"] == pytest.approx(worst)


def test_transient_ratio_is_ended_over_wanted_not_inverted(tmp_path):
    figures = loops.transient_figures(transient((0.5, 1.0, 1.0), wanted=(200.0, 100.0, 100.0)),
                                      wanted_log(tmp_path, wanted=(200.0, 100.0, 100.0)))
    assert figures["startup_transient_ratio_xch1"] == pytest.approx(0.5)


def test_settle_time_is_the_last_crossing_into_the_limits(tmp_path):
    table = transient()
    late = table["time"] < 1e-6
    table["sr_xch2"] = np.where(late, 50.0, 100.0)
    table["output"] = np.where(table["time"] < 0.5e-6, 10.0, 1.0)
    figures = loops.transient_figures(table, wanted_log(tmp_path))
    first = table["time"][~late][0]
    assert figures["startup_settle_ns"] == pytest.approx(first * 1e9)
    table["output"] = np.where(table["time"] < 2e-6, 10.0, 1.0)
    figures = loops.transient_figures(table, wanted_log(tmp_path))
    assert figures["startup_settle_ns"] == pytest.approx(table["time"][table["time"] >= 2e-6][0] * 1e9)


def test_output_that_never_settles_reads_the_end_of_the_run(tmp_path):
    figures = loops.transient_figures(transient(output=5.0), wanted_log(tmp_path))
    assert figures["startup_settle_ns"] == pytest.approx(loops.BIAS_WAIT * 1e9)
    assert figures["startup_output_mv"] == pytest.approx(4.0)


def test_garbled_transient_fails(tmp_path):
    log = wanted_log(tmp_path)
    short = transient(time=np.linspace(0, loops.BIAS_WAIT / 2, 101))
    with pytest.raises(SimulationFailed, match="ends at"):
        loops.transient_figures(short, log)
    table = transient()
    del table["output"]
    with pytest.raises(SimulationFailed, match="no column"):
        loops.transient_figures(table, log)
    table = transient()
    table["sr_xch3"][40] = np.nan
    with pytest.raises(SimulationFailed, match="not finite"):
        loops.transient_figures(table, log)
    table = transient()
    table["time"] = table["time"][::-1]
    with pytest.raises(SimulationFailed, match="do not rise"):
        loops.transient_figures(table, log)
    with pytest.raises(SimulationFailed, match="do not rise"):
        loops.transient_figures({}, log)


def test_missing_or_off_wanted_state_fails_the_transient(tmp_path):
    with pytest.raises(SimulationFailed):
        loops.transient_figures(transient(), tmp_path / "wanted.log")
    log = wanted_log(tmp_path, wanted=(100.0, 0.002, 100.0))
    with pytest.raises(SimulationFailed, match="wanted state"):
        loops.transient_figures(transient(), log)
