"""RTL and model co-simulation"""

import json
import pickle
import sys
import threading
import time
from pathlib import Path

import numpy as np

from dumrx import codes

STEPS = codes.STEPS
CELLS = codes.CELLS

# sources of the logic and its bench top level, from the project root
RTL_FOLDER = Path("rtl")
BENCH_TOP = Path("benches/logic_tb.sv")
TOPLEVEL = "logic_tb"

# files of one co-simulation in its run folder
SETTINGS_NAME = "cosim.json"
PARAMETERS_NAME = "parameters.pkl"
RESULTS_NAME = "results.json"
PROGRESS_NAME = "progress.log"
LOG_NAME = "cocotb.log"
SETTINGS_VARIABLE = "DUMRX_COSIM"

_QUADRANT = {(1, 1): 0, (0, 1): 1, (0, 0): 2, (1, 0): 3}


class IllegalControls(ValueError):
    """Interpolator controls in a state that is neither a code's nor a legal transition between codes."""


class CosimFailed(RuntimeError):
    pass


def pi_code(si, sq, weights):
    """Code 0..63 of one interpolator's controls; weights is the 16-bit w with w[0] as bit 0.

    A state whose empty axis carries either sign decodes to the code of its occupied axis, which is
    the transitional state around a sign change.
    """
    if si not in (0, 1) or sq not in (0, 1) or not 0 <= weights < 1 << CELLS:
        raise IllegalControls(f"controls out of range: si={si} sq={sq} w={weights:#x}")
    on_q = bin(weights).count("1")
    if weights != (1 << on_q) - 1:
        raise IllegalControls(f"cells are not a thermometer code: w={weights:016b}")
    if on_q == 0:
        return 0 if si else 32
    if on_q == CELLS:
        return 16 if sq else 48
    quadrant = _QUADRANT[(si, sq)]
    step = on_q if quadrant % 2 == 0 else CELLS - on_q
    return quadrant * CELLS + step


def code_distance(first, second):
    """Signed code steps from first to second, wrapped into -32..31."""
    return (int(second) - int(first) + STEPS // 2) % STEPS - STEPS // 2


class ControlMonitor:
    """Checks one interpolator's successive control states.

    A sign line may change only while its axis carries no cell, before and after the change, so a sign
    that flips on the same edge as the cell move that empties its axis is caught. The code may move by
    at most one step between observations unless a jump is allowed (a code loaded by the sequencer
    or the host).
    """

    def __init__(self, name):
        self.name = name
        self.previous = None
        self.code = None
        self.jumps = 0

    def observe(self, si, sq, weights, jump_allowed=True):
        code = pi_code(si, sq, weights)
        if self.previous is not None:
            last_si, last_sq, last_weights = self.previous
            cells, last_cells = bin(weights).count("1"), bin(last_weights).count("1")
            if si != last_si and not (cells == CELLS and last_cells == CELLS):
                raise IllegalControls(f"{self.name}: si changed from {last_si} to {si} with "
                                      f"{CELLS - last_cells} and {CELLS - cells} cells on the I axis")
            if sq != last_sq and not (cells == 0 and last_cells == 0):
                raise IllegalControls(f"{self.name}: sq changed from {last_sq} to {sq} with "
                                      f"{last_cells} and {cells} cells on the Q axis")
            if abs(code_distance(self.code, code)) > 1:
                if not jump_allowed:
                    raise IllegalControls(f"{self.name}: code jumped from {self.code} to {code}")
                self.jumps += 1
        self.previous = (si, sq, weights)
        self.code = code
        return code


def circular_mean(values, latest=None):
    """Circular mean of codes: offsets from the latest code wrapped into -32..31, averaged and added
    back, as a real number in [0, 64)."""
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0 or values.dtype.kind not in "iu":
        raise ValueError("codes must be a non-empty 1-D array of whole codes")
    if values.min() < 0 or values.max() >= STEPS:
        raise ValueError("codes must lie in 0..63")
    latest = int(values[-1]) if latest is None else int(latest)
    offsets = (values.astype(np.int64) - latest + STEPS // 2) % STEPS - STEPS // 2
    return float((latest + offsets.mean()) % STEPS)


def code_span(values):
    """Peak-to-peak of a code sequence in steps, following it across the wrap step by step."""
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0 or values.dtype.kind not in "iu":
        raise ValueError("codes must be a non-empty 1-D array of whole codes")
    if values.min() < 0 or values.max() >= STEPS:
        raise ValueError("codes must lie in 0..63")
    moves = (np.diff(values.astype(np.int64)) + STEPS // 2) % STEPS - STEPS // 2
    if np.any(np.abs(moves) > STEPS // 4):
        raise ValueError("the codes move by a quarter turn or more between words and cannot be followed")
    path = np.concatenate([[0], np.cumsum(moves)])
    return int(path.max() - path.min())


def pack_word(data, error):
    """The 40 feed bits of one word: for each clk_div cycle k, q[7:0] then qe[1:0] from bit 10 k."""
    data = np.asarray(data)
    error = np.asarray(error)
    if data.shape != (32,) or error.shape != (8,):
        raise ValueError(f"a word has 32 data and 8 error bits, not {data.shape} and {error.shape}")
    if not (np.all((data == 0) | (data == 1)) and np.all((error == 0) | (error == 1))):
        raise ValueError("decisions must be 0 or 1")
    bits = np.concatenate([data.reshape(4, 8), error.reshape(4, 2)], axis=1).reshape(-1)
    return int(sum(int(bit) << index for index, bit in enumerate(bits) if bit))


# runner side

def _tail(path, stop):
    """Copy a growing progress file to stderr until stop is set and the file is read out."""
    position = 0
    while True:
        finished = stop.is_set()
        if path.exists():
            with open(path) as handle:
                handle.seek(position)
                text = handle.read()
                position = handle.tell()
            if text:
                sys.stderr.write(text)
                sys.stderr.flush()
        if finished:
            return
        time.sleep(0.2)


def simulate(folder, parameters, test_module, settings=None, testcase=None, sources=None):
    """Build the logic with its bench top level in Icarus and run cocotb tests against the model.

    The ModelParameters and the settings reach the tests through files in the folder, which belongs
    to this run alone. Returns the results that the tests recorded, by case; raises CosimFailed
    when the simulation did not run, or a test left no result.
    """
    from cocotb_tools.runner import get_results, get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rtl = sorted(RTL_FOLDER.glob("*.sv")) if sources is None else [Path(source) for source in sources]
    if not rtl:
        raise CosimFailed(f"no SystemVerilog sources in {RTL_FOLDER}")
    with open(folder / PARAMETERS_NAME, "wb") as handle:
        pickle.dump(parameters, handle)
    results = folder / RESULTS_NAME
    progress = folder / PROGRESS_NAME
    for path in (results, progress):
        path.unlink(missing_ok=True)
    (folder / SETTINGS_NAME).write_text(json.dumps({
        "parameters": str(folder / PARAMETERS_NAME), "results": str(results), "progress": str(progress),
        "settings": settings or {}}))

    # build
    runner = get_runner("icarus")
    build = folder / "sim_build"
    try:
        runner.build(sources=[str(path.resolve()) for path in rtl] + [str(BENCH_TOP.resolve())],
                     hdl_toplevel=TOPLEVEL, build_dir=build, build_args=["-g2012"], always=True,
                     log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as failure:
        raise CosimFailed(f"Icarus could not build the logic: {failure}; see {folder / 'build.log'}") from failure

    # run, copying the tests' progress to stderr
    stop = threading.Event()
    tail = threading.Thread(target=_tail, args=(progress, stop), daemon=True)
    tail.start()
    # The runner hands its own sys.path to the simulator's Python, so the project root goes in there.
    root = str(Path.cwd().resolve())
    if root not in sys.path:
        sys.path.insert(0, root)
    environment = {SETTINGS_VARIABLE: str(folder / SETTINGS_NAME)}
    try:
        xml = runner.test(test_module=test_module, hdl_toplevel=TOPLEVEL, build_dir=build, test_dir=folder,
                          testcase=testcase, extra_env=environment, log_file=folder / LOG_NAME,
                          results_xml=str(folder / "results.xml"))
    except (RuntimeError, SystemExit) as failure:
        raise CosimFailed(f"the co-simulation failed: {failure}; see {folder / LOG_NAME}") from failure
    finally:
        stop.set()
        tail.join()
    try:
        ran, failed = get_results(xml)
    except RuntimeError as failure:
        raise CosimFailed(f"no cocotb results: {failure}") from failure
    if failed:
        raise CosimFailed(f"{failed} of {ran} cocotb tests failed outside their cases; see {folder / LOG_NAME}")
    if not results.exists():
        raise CosimFailed(f"the tests recorded no results; see {folder / LOG_NAME}")
    return json.loads(results.read_text())
