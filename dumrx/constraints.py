"""Constraints bench"""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from dumrx.flow import CONFIG, CORNERS, FlowFailed, number, parse_corner_report, read_text
from dumrx.runner import progress, report

ROOT = Path(__file__).resolve().parent.parent
VARIABLES = ("DESIGN_NAME", "VERILOG_FILES", "SDC_FILE", "LIB_FILES", "SLOW_LIB_FILES", "FAST_LIB_FILES",
             "DONT_USE_CELLS", "ADDER_MAP_FILE", "LATCH_MAP_FILE", "ABC_CLOCK_PERIOD_IN_PS", "ABC_DRIVER_CELL",
             "ABC_LOAD_IN_FF", "TIEHI_CELL_AND_PORT", "TIELO_CELL_AND_PORT", "MIN_BUF_CELL_AND_PORTS",
             "SCRIPTS_DIR")
FILES = ("VERILOG_FILES", "SDC_FILE", "LIB_FILES", "SLOW_LIB_FILES", "FAST_LIB_FILES", "ADDER_MAP_FILE",
         "LATCH_MAP_FILE")
ABC_SCRIPT = "abc_speed.script"

# The kit's SIMPLE libraries carry timing groups on output pins, which OpenSTA reads and reports (1212).
# Every other warning fails the bench, because an object that the SDC names and the netlist lacks is
# only a warning (349).
KNOWN_WARNINGS = {"1212"}

_WARNING = re.compile(r"^(Warning|Error)\b[ :]*(\d*)", re.M)


def parse_variables(text, names=VARIABLES):
    """The flow's variables, as lists of words, from the output of its print-NAME targets."""
    found = {}
    for line in text.splitlines():
        name, colon, value = line.partition(":")
        if colon and name in names:
            if name in found:
                raise FlowFailed(f"the flow prints {name} twice")
            found[name] = value.split()
    for name in names:
        if not found.get(name):
            raise FlowFailed(f"the flow's configuration gives no {name}")
    return found


def flow_variables(work, config=CONFIG):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowFailed("FLOW_HOME is not set")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={Path(config).resolve()}",
               f"WORK_HOME={work}", *(f"print-{name}" for name in VARIABLES)]
    done = subprocess.run(command, cwd=work, capture_output=True, text=True)
    (work / "variables.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowFailed(f"make exited with {done.returncode} printing the flow's variables; see {work / 'variables.log'}")
    return parse_variables(done.stdout)


def check_files(variables):
    paths = [path for name in FILES for path in variables[name]] + [abc_script(variables)]
    missing = [path for path in paths if not Path(path).is_file()]
    if missing:
        raise FlowFailed(f"missing files: {', '.join(missing)}")


def check_tools(*tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        raise FlowFailed(f"not on PATH: {', '.join(missing)}")


def abc_script(variables):
    return str(Path(variables["SCRIPTS_DIR"][0]) / ABC_SCRIPT)


def tcl_words(words):
    words = [str(word) for word in words]
    for word in words:
        if re.search(r"[{}\\\s]", word):
            raise FlowFailed(f"{word!r} cannot be quoted for Tcl")
    return " ".join(f"{{{word}}}" for word in words)


def corner_libraries(variables, corner):
    """The Liberty files that the flow's corner report loads at one corner."""
    name = f"{corner.upper()}_LIB_FILES"
    if name not in variables:
        raise FlowFailed(f"no {name} for corner {corner}")
    return variables[name]


def synthesis_script(variables, work):
    """Yosys script in the steps of the flow's synthesis, onto the cells and libraries of its configuration."""
    libraries = " ".join(f"-liberty {tcl_words([path])}" for path in variables["LIB_FILES"])
    dont_use = " ".join(f"-dont_use {tcl_words([cell])}" for cell in variables["DONT_USE_CELLS"])
    top = variables["DESIGN_NAME"][0]
    constraints = tcl_words([work / "abc.constr"])
    return f"""\
yosys -import

# read the cells as black boxes, then the RTL
read_liberty -overwrite -setattr liberty_cell -lib {tcl_words(variables["LIB_FILES"])}
read_slang -D SYNTHESIS --keep-hierarchy --compat=vcs --ignore-assertions --top {top} {tcl_words(variables["VERILOG_FILES"])}
setattr -unset init
hierarchy -check -top {top}

# synthesise flat, and name each register after its signal as the SDC expects
synth -flatten -top {top}
renames -wire
opt -purge

# map adders, latches and flip-flops
extract_fa
techmap -map {tcl_words(variables["ADDER_MAP_FILE"])}
techmap
opt -fast -purge
techmap -map {tcl_words(variables["LATCH_MAP_FILE"])}
dfflibmap {libraries} {dont_use}
opt
setundef -zero

# map the logic for the clock period
set constraints [open {constraints} w]
puts $constraints "set_driving_cell {variables["ABC_DRIVER_CELL"][0]}"
puts $constraints "set_load {variables["ABC_LOAD_IN_FF"][0]}"
close $constraints
abc -script {tcl_words([abc_script(variables)])} {libraries} {dont_use} \\
    -constr {constraints} -D {variables["ABC_CLOCK_PERIOD_IN_PS"][0]}
splitnets
opt_clean -purge
hilomap -singleton -hicell {" ".join(variables["TIEHI_CELL_AND_PORT"])} -locell {" ".join(variables["TIELO_CELL_AND_PORT"])}
insbuf -buf {" ".join(variables["MIN_BUF_CELL_AND_PORTS"])}

# write the mapped netlist and its statistics
check -assert -mapped
tee -q -o {tcl_words([work / "stat.json"])} stat -json
write_verilog -noattr -nohex -nodec {tcl_words([work / "netlist.v"])}
"""


def timing_script(variables, corner, work):
    """OpenSTA script that times the synthesised netlist with ideal clocks at one library corner."""
    constraints = tcl_words([work / f"corner_{corner}.sdc"])
    return f"""\
# load this corner's libraries alone
foreach library [list {tcl_words(corner_libraries(variables, corner))}] {{
  read_liberty $library
}}
read_verilog {tcl_words([work / "netlist.v"])}
link_design {variables["DESIGN_NAME"][0]}
read_sdc {tcl_words(variables["SDC_FILE"])}

puts "corner {corner}"
report_units

# echo the derates as the timer holds them
write_sdc -no_timestamp {constraints}
set handle [open {constraints} r]
foreach line [split [read $handle] "\\n"] {{
  if {{ [string match "set_timing_derate*" $line] }} {{
    puts "derate $line"
  }}
}}
close $handle

report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
report_checks -path_delay max -digits 2
report_checks -path_delay min -digits 2
"""


def synthesis_command(work):
    return ["yosys", "-c", str(work / "synthesis.tcl")]


def timing_command(work, corner):
    return ["sta", "-no_init", "-no_splash", "-exit", str(work / f"corner_{corner}.tcl")]


def corner_figures(text, corner):
    """Worst setup and hold slack in ns and the derate in percent from one corner's OpenSTA log."""
    unknown = [f"{kind} {code}".strip() for kind, code in _WARNING.findall(text)
               if kind == "Error" or code not in KNOWN_WARNINGS]
    if unknown:
        raise FlowFailed(f"{corner}: the timer reported {', '.join(sorted(set(unknown)))}")
    return parse_corner_report(text, corner)


def cell_count(text, top):
    """Cells of the synthesised top module from Yosys's stat -json."""
    try:
        modules = json.loads(text)["modules"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise FlowFailed(f"unread cell statistics: {error}")
    module = modules.get(f"\\{top}") if isinstance(modules, dict) else None
    if not isinstance(module, dict) or "num_cells" not in module:
        raise FlowFailed(f"the cell statistics give no cell count for {top}")
    cells = number(str(module["num_cells"]), "cell count")
    if cells <= 0:
        raise FlowFailed(f"the synthesised {top} has {cells:g} cells")
    return cells


def run(work, config=CONFIG):
    """Synthesise the logic and time it at each corner; returns the bench's figures by name."""
    check_tools("make", "yosys", "sta")
    variables = flow_variables(work, config)
    check_files(variables)

    # synthesise onto the flow's cells
    progress("synthesising the logic")
    (work / "synthesis.tcl").write_text(synthesis_script(variables, work))
    with open(work / "synthesis.log", "w") as handle:
        done = subprocess.run(synthesis_command(work), cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowFailed(f"yosys exited with {done.returncode}; see {work / 'synthesis.log'}")
    read_text(work / "netlist.v")
    figures = {"cells": cell_count(read_text(work / "stat.json"), variables["DESIGN_NAME"][0])}

    # time the netlist with one corner loaded at a time
    derates = []
    for corner in CORNERS:
        progress(f"timing the synthesised logic at {corner}")
        (work / f"corner_{corner}.tcl").write_text(timing_script(variables, corner, work))
        log = work / f"corner_{corner}.log"
        with open(log, "w") as handle:
            done = subprocess.run(timing_command(work, corner), cwd=work, stdout=handle, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            raise FlowFailed(f"sta exited with {done.returncode} at {corner}; see {log}")
        timing = corner_figures(read_text(log), corner)
        figures[f"setup_slack_{corner}_ns"] = timing["setup_ns"]
        figures[f"hold_slack_{corner}_ns"] = timing["hold_ns"]
        derates.append(timing["derate_pct"])
    figures["derate_pct"] = min(derates)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder, by default $SIGNOFF_DIR or build/constraints")
    arguments = parser.parse_args()
    folder = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "constraints")
    work = folder.resolve() / "sta"
    start = time.time()
    try:
        # start from an empty work folder, so that no earlier netlist or report is read
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        figures = run(work)
    except (OSError, subprocess.SubprocessError, FlowFailed) as error:
        print(f"constraints: {error}", file=sys.stderr)
        sys.exit(1)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_minutes"] = (usage.ru_utime + usage.ru_stime) / 60
    figures["wall_minutes"] = (time.time() - start) / 60
    for name, value in figures.items():
        report(name, value)


if __name__ == "__main__":
    main()
