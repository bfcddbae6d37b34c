"""Constraints bench report reading and command building"""

from pathlib import Path

import pytest

from dumrx.constraints import (VARIABLES, cell_count, check_files, check_tools, corner_figures, corner_libraries,
                               parse_variables, synthesis_command, synthesis_script, timing_command, timing_script)
from dumrx.flow import FlowFailed

CASES = Path(__file__).parent / "cases" / "constraints"
LIB = "/kit/lib"
PRINTED = f"""\
DESIGN_NAME: dumrx_logic
VERILOG_FILES: /project/rtl/cdr.sv /project/rtl/dumrx_logic.sv
SDC_FILE: /project/flow/dumrx_logic.sdc
LIB_FILES: {LIB}/AO_SS.lib.gz {LIB}/SEQ_SS.lib
SLOW_LIB_FILES: {LIB}/AO_SS.lib.gz {LIB}/SEQ_SS.lib
FAST_LIB_FILES: {LIB}/AO_FF.lib.gz {LIB}/SEQ_FF.lib
DONT_USE_CELLS: *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG*
ADDER_MAP_FILE: /kit/yoSys/cells_adders_SL.v
LATCH_MAP_FILE: /kit/yoSys/cells_latch_SL.v
ABC_CLOCK_PERIOD_IN_PS: 640
ABC_DRIVER_CELL: BUFx2_ASAP7_75t_SL
ABC_LOAD_IN_FF: 3.898
TIEHI_CELL_AND_PORT: TIEHIx1_ASAP7_75t_SL H
TIELO_CELL_AND_PORT: TIELOx1_ASAP7_75t_SL L
MIN_BUF_CELL_AND_PORTS: BUFx2_ASAP7_75t_SL A Y
SCRIPTS_DIR: /flow/scripts
"""


def text(name):
    return (CASES / name).read_text()


@pytest.fixture
def variables():
    return parse_variables(PRINTED)


# report reading
def test_slow_corner_reads_slack_and_derate():
    timing = corner_figures(text("corner_slow.log"), "slow")
    assert timing["setup_ns"] == pytest.approx(-1.76833)
    assert timing["hold_ns"] == pytest.approx(-0.00051)
    assert timing["derate_pct"] == pytest.approx(5.0)


def test_typo_derate_reads_half_a_percent():
    report = text("corner_slow.log").replace("-early 0.9500", "-early 0.9950").replace("-late 1.0500", "-late 1.0050")
    assert corner_figures(report, "slow")["derate_pct"] == pytest.approx(0.5)


@pytest.mark.parametrize("line", ["derate set_timing_derate -early 0.9500\n", "derate set_timing_derate -late 1.0500\n"])
def test_one_missing_derate_leaves_none(line):
    report = text("corner_slow.log").replace(line, "")
    assert corner_figures(report, "slow")["derate_pct"] == pytest.approx(0.0)


def test_no_derate_fails():
    report = text("corner_slow.log").replace("derate set_timing_derate -early 0.9500\n", "")
    report = report.replace("derate set_timing_derate -late 1.0500\n", "")
    with pytest.raises(FlowFailed, match="no derate"):
        corner_figures(report, "slow")


@pytest.mark.parametrize("old, new", [
    ("-late 1.0500", "-late 1.05OO"),
    ("-late 1.0500", "-late -clock_tree 1.0500"),
    ("-late 1.0500", "1.0500"),
    ("-early 0.9500", "-early"),
    ("worst slack max -1768.33", "worst slack max -1768.3.3"),
    ("worst slack min -0.51", "worst slack min nan"),
])
def test_garbled_line_fails(old, new):
    report = text("corner_slow.log")
    assert old in report
    with pytest.raises(FlowFailed):
        corner_figures(report.replace(old, new), "slow")


@pytest.mark.parametrize("line", ["worst slack max -1768.33\n", "worst slack min -0.51\n", " time 1ps\n", "corner slow\n"])
def test_missing_report_line_fails(line):
    with pytest.raises(FlowFailed):
        corner_figures(text("corner_slow.log").replace(line, ""), "slow")


def test_other_corner_fails():
    with pytest.raises(FlowFailed, match="not fast"):
        corner_figures(text("corner_slow.log"), "fast")


@pytest.mark.parametrize("line", [
    "Warning 349: /project/flow/dumrx_logic.sdc line 9, instance 'deser.word_clk$*' not found.\n",
    "Error 374: /project/flow/dumrx_logic.sdc line 10, empty ports/pins/nets argument.\n",
    "Error: cannot read file /kit/lib/AO_SS.lib.gz.\n",
    "Warning: a warning without a code.\n",
])
def test_timer_warning_fails(line):
    with pytest.raises(FlowFailed, match="the timer reported"):
        corner_figures(line + text("corner_slow.log"), "slow")


def test_cell_count():
    assert cell_count(text("stat.json"), "dumrx_logic") == 4681


@pytest.mark.parametrize("stat", ["", "{}", '{"modules": {}}', '{"modules": {"\\\\dumrx_logic": {}}}',
                                  '{"modules": {"\\\\dumrx_logic": {"num_cells": 0}}}'])
def test_missing_cell_count_fails(stat):
    with pytest.raises(FlowFailed):
        cell_count(stat, "dumrx_logic")


# flow variables
def test_variables_are_read_as_words(variables):
    assert variables["TIEHI_CELL_AND_PORT"] == ["TIEHIx1_ASAP7_75t_SL", "H"]
    assert len(variables["VERILOG_FILES"]) == 2


@pytest.mark.parametrize("name", VARIABLES)
def test_missing_or_empty_variable_fails(name):
    lines = [line for line in PRINTED.splitlines() if not line.startswith(f"{name}:")]
    with pytest.raises(FlowFailed, match=name):
        parse_variables("\n".join(lines))
    with pytest.raises(FlowFailed, match=name):
        parse_variables("\n".join(lines + [f"{name}: "]))


def test_repeated_variable_fails():
    with pytest.raises(FlowFailed, match="twice"):
        parse_variables(PRINTED + "SDC_FILE: /other.sdc\n")


def test_missing_files_fail(tmp_path, variables):
    with pytest.raises(FlowFailed, match="SEQ_FF.lib"):
        check_files(variables)
    present = {name: [str(tmp_path / Path(word).name) for word in words] for name, words in variables.items()}
    for name in ("VERILOG_FILES", "SDC_FILE", "LIB_FILES", "SLOW_LIB_FILES", "FAST_LIB_FILES", "ADDER_MAP_FILE",
                 "LATCH_MAP_FILE"):
        for path in present[name]:
            Path(path).touch()
    present["SCRIPTS_DIR"] = [str(tmp_path)]
    with pytest.raises(FlowFailed, match="abc_speed.script"):
        check_files(present)
    (tmp_path / "abc_speed.script").touch()
    check_files(present)


def test_missing_tool_fails():
    with pytest.raises(FlowFailed, match="no-such-timer"):
        check_tools("no-such-timer")


# command building
@pytest.mark.parametrize("corner, own, other", [("slow", "SS", "FF"), ("fast", "FF", "SS")])
def test_each_corner_loads_its_own_libraries(variables, corner, own, other):
    script = timing_script(variables, corner, Path("/run"))
    assert corner_libraries(variables, corner) == [f"{LIB}/AO_{own}.lib.gz", f"{LIB}/SEQ_{own}.lib"]
    assert f"{{{LIB}/AO_{own}.lib.gz}} {{{LIB}/SEQ_{own}.lib}}" in script
    assert f"_{other}." not in script
    assert "read_sdc {/project/flow/dumrx_logic.sdc}" in script
    assert "read_verilog {/run/netlist.v}" in script
    assert f'puts "corner {corner}"' in script
    assert f"write_sdc -no_timestamp {{/run/corner_{corner}.sdc}}" in script
    assert "set_propagated_clock" not in script
    assert timing_command(Path("/run"), corner) == ["sta", "-no_init", "-no_splash", "-exit", f"/run/corner_{corner}.tcl"]


def test_unknown_corner_fails(variables):
    with pytest.raises(FlowFailed, match="TYP_LIB_FILES"):
        timing_script(variables, "typ", Path("/run"))


def test_synthesis_maps_onto_the_flow_libraries(variables):
    script = synthesis_script(variables, Path("/run"))
    assert f"-lib {{{LIB}/AO_SS.lib.gz}} {{{LIB}/SEQ_SS.lib}}" in script
    assert script.count(f"-liberty {{{LIB}/AO_SS.lib.gz}} -liberty {{{LIB}/SEQ_SS.lib}}") == 2
    assert "_FF." not in script
    assert script.count("-dont_use {*x1p*_ASAP7*} -dont_use {*xp*_ASAP7*} -dont_use {SDF*} -dont_use {ICG*}") == 2
    assert "--top dumrx_logic {/project/rtl/cdr.sv} {/project/rtl/dumrx_logic.sv}" in script
    assert "-script {/flow/scripts/abc_speed.script}" in script
    assert "-D 640" in script
    assert "check -assert -mapped" in script
    assert "write_verilog -noattr -nohex -nodec {/run/netlist.v}" in script
    assert synthesis_command(Path("/run")) == ["yosys", "-c", "/run/synthesis.tcl"]


def test_unquotable_path_fails(variables):
    variables["SDC_FILE"] = ["/project/{flow}/dumrx_logic.sdc"]
    with pytest.raises(FlowFailed, match="cannot be quoted"):
        timing_script(variables, "slow", Path("/run"))
