"""Logic reset test in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

from dumrx.runner import progress, report

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TESTBENCH = ROOT / "benches" / "reset_tb.sv"
TOP = "reset_tb"
FIGURES = ("unknown_outputs", "checked_bits")
FINISHED = re.compile(r"^reset_tb: finished after (\d+) words$", re.M)


class ResetTestFailed(RuntimeError):
    pass


def parse_log(text):
    """The figures of a finished run's log, by name; an unfinished or garbled log raises."""
    if not FINISHED.search(text):
        raise ResetTestFailed("the testbench did not finish")
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (.*)$", text, re.M)
        if len(found) != 1:
            raise ResetTestFailed(f"expected one line '{name} = N', found {len(found)}")
        if not re.fullmatch(r"\d+", found[0].strip()):
            raise ResetTestFailed(f"{name} is not a count: {found[0]!r}")
        figures[name] = int(found[0])
    if figures["checked_bits"] == 0:
        raise ResetTestFailed("the testbench checked no output bit")
    return figures


def run(folder, rtl=RTL, testbench=TESTBENCH):
    """Build the logic and its testbench with Icarus, run it in folder and return its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(Path(rtl).glob("*.sv"))
    if not sources:
        raise ResetTestFailed(f"no SystemVerilog source in {rtl}")
    image = folder / "reset_tb.vvp"
    log = folder / "reset_tb.log"

    # build
    progress(f"building {len(sources)} sources and {Path(testbench).name} with Icarus")
    build = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(image), *map(str, sources), str(testbench)],
                           capture_output=True, text=True)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise ResetTestFailed(f"iverilog exited with {build.returncode}: {build.stderr.strip()[-2000:]}")

    # simulate
    progress("running the reset testbench")
    simulation = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    log.write_text(simulation.stdout)
    (folder / "progress.log").write_text(simulation.stderr)
    if simulation.returncode != 0:
        raise ResetTestFailed(f"vvp exited with {simulation.returncode}: {simulation.stderr.strip()[-2000:]}")
    figures = parse_log(log.read_text())
    progress(f"{FINISHED.search(log.read_text()).group(1)} words simulated")
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    try:
        figures = run(folder)
    except (OSError, subprocess.SubprocessError, ResetTestFailed) as error:
        print(f"reset_test: {error}", file=sys.stderr)
        sys.exit(1)
    for name in FIGURES:
        report(name, figures[name])


if __name__ == "__main__":
    main()
