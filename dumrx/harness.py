"""cocotb driver between the logic and the lane model"""

import functools
import json
import os
import pickle
import time
import traceback
from pathlib import Path

import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from dumrx import cosim, model

CLK_DIV_PS = 640
WORD_PS = 4 * CLK_DIV_PS
HALF_WORD_PS = WORD_PS // 2
RESET_CYCLES = 16
RELEASE_WORDS = 4

# sequencer states
RESET, BIAS_WAIT, OFFSET_CAL, LEVEL_START, ACQUISITION, TRACKING = range(6)

# bit fields of the bench top level's grouped views
_STATUS_FIELDS = {"trims": (0, 32), "error_code": (32, 8), "code_i": (40, 6), "code_mean": (46, 6),
                  "cal_idle": (52, 1), "state": (53, 3)}


def _field(value, position, width):
    return (value >> position) & ((1 << width) - 1)


def settings():
    """Settings of this co-simulation, from the file that the runner wrote in the run folder."""
    path = os.environ.get(cosim.SETTINGS_VARIABLE)
    if not path:
        raise cosim.CosimFailed(f"{cosim.SETTINGS_VARIABLE} is not set; run the tests through cosim.simulate")
    return json.loads(Path(path).read_text())


def parameters():
    with open(settings()["parameters"], "rb") as handle:
        loaded = pickle.load(handle)
    if not isinstance(loaded, model.ModelParameters):
        raise cosim.CosimFailed("the parameters file holds no ModelParameters")
    return loaded


def progress(text):
    with open(settings()["progress"], "a") as handle:
        handle.write(f"# {text}\n")


def _plain(value):
    if isinstance(value, np.generic):
        return value.item()
    if isinstance(value, np.ndarray):
        return value.tolist()
    raise TypeError(f"{type(value).__name__} cannot be recorded")


def record(case, passed, figures=None, note=""):
    """Add one case's verdict and figures to the run's results."""
    path = Path(settings()["results"])
    results = json.loads(path.read_text()) if path.exists() else {}
    if case in results:
        raise cosim.CosimFailed(f"case {case} recorded twice")
    results[case] = {"passed": bool(passed), "figures": figures or {}, "note": note}
    path.write_text(json.dumps(results, indent=1, default=_plain))


def case(name):
    """Wrap a case so that any failure, a crash included, is recorded as a failed case.

    The case returns (passed, figures, note). cocotb itself sees the test pass, so that one case's
    failure leaves the others to run; the recorded verdict is the one that counts.
    """
    def wrap(body):
        @functools.wraps(body)
        async def run(dut):
            started = time.process_time()
            progress(f"{name}: start")
            try:
                passed, figures, note = await body(dut)
            except Exception as failure:  # noqa: BLE001 - a crash is a failed case
                passed, figures, note = False, {}, f"{type(failure).__name__}: {failure}"
                progress(f"{name}: {note}")
                dut._log.error(traceback.format_exc())
            record(name, passed, figures, note)
            progress(f"{name}: {'passed' if passed else 'FAILED'}, {time.process_time() - started:.1f} CPU s, {note}")
        return run
    return wrap


class Trace:
    """Per-word record of the logic's outputs and the codes that the model ran on."""

    COLUMNS = ("state", "cal_idle", "code_i", "code_q", "code_mean", "error_code", "trim0", "trim1", "trim2",
               "trim3")

    def __init__(self):
        self.rows = []

    def add(self, row):
        self.rows.append(row)

    def column(self, name, start=0, stop=None):
        index = self.COLUMNS.index(name)
        return np.array([row[index] for row in self.rows[start:stop]], dtype=np.int64)

    def __len__(self):
        return len(self.rows)

    def write_csv(self, path, start=0, stop=None):
        with open(path, "w") as handle:
            handle.write("word," + ",".join(self.COLUMNS) + "\n")
            for word, row in enumerate(self.rows[start:stop], start):
                handle.write(f"{word}," + ",".join(str(value) for value in row) + "\n")


class Harness:
    """The lane model in the logic's loop, one word at a time.

    Each word the harness reads the interpolator controls, trims and error code that the logic drives,
    advances the model one word on them (idle while cal_idle is high) and feeds the word's 32 data and
    8 error decisions back on q and qe. Timing of the loop:
    - The controls are read half a clk_div cycle after the word clock rises, so the model samples the
      whole word on the codes that the logic set on that edge, as the interpolator would within a
      clock period.
    - The bits sampled in each clk_div cycle reach q two cycles later and are captured on the rising
      edge after that. The demux captures each decision on the phase 180 degrees after its own, moves
      it to clk0 and hands it over on clkq, one to two cycles after its sampling clock; the harness
      takes the longer figure so that the loop is not credited with less latency than the hardware has.
    The sign lines are read again half a word later, after the falling word clock edge on which they
    may change.
    """

    def __init__(self, dut, parameters, pattern=None, seed=model.NOISE_SEED, supply=None, sj_uipp=0.0,
                 sj_frequency=0.0, ppm=0.0, swing=model.SWING):
        self.dut = dut
        self.parameters = parameters
        self.model = model.LaneModel(parameters, pattern=pattern, seed=seed, supply=supply, sj_uipp=sj_uipp,
                                     sj_frequency=sj_frequency, ppm=ppm, swing=swing)
        self.monitors = (cosim.ControlMonitor("I interpolator"), cosim.ControlMonitor("Q interpolator"))
        self.trace = Trace()
        self.words = 0
        self.decisions = None
        self.observers = []
        self.alter = None
        self.feed_toggle = 0
        self.status = None
        self.codes = (None, None)
        self.jump_words = 0
        self.reset_state = None
        self.model_seconds = 0.0

    # start and reset

    async def start(self):
        """Start clk_div, hold reset, release it and stop half a cycle after the first word clock edge."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.feed.value = 0
        dut.host_addr.value = 0
        dut.host_wdata.value = 0
        dut.host_write.value = 0
        Clock(dut.clk_div, CLK_DIV_PS, unit="ps").start()
        for _ in range(RESET_CYCLES):
            await FallingEdge(dut.clk_div)
        self.reset_state = _field(dut.status.value.to_unsigned(), *_STATUS_FIELDS["state"])
        dut.rst_n.value = 1
        await RisingEdge(dut.word_clk)
        await FallingEdge(dut.clk_div)
        self.jump_words = 2
        self._first_half()

        # The word domain leaves reset through a synchroniser, so a register written at once is lost.
        await self.run(RELEASE_WORDS)

    # word loop

    def _read_controls(self, jump_allowed):
        value = self.dut.pi_controls.value.to_unsigned()
        codes = []
        for monitor, base in zip(self.monitors, (0, 18)):
            weights = _field(value, base, 16)
            sq, si = _field(value, base + 16, 1), _field(value, base + 17, 1)
            codes.append(monitor.observe(si, sq, weights, jump_allowed))
        return codes

    def _first_half(self):
        """Half a cycle after the word clock rose: read the logic, run the model one word and feed it."""
        dut = self.dut
        if dut.word_clk.value != 1:
            raise cosim.CosimFailed(f"word {self.words}: the word clock lost its phase against clk_div")
        status = dut.status.value.to_unsigned()
        state = _field(status, *_STATUS_FIELDS["state"])
        code_i, code_q = self._read_controls(self.jump_words > 0 or state < ACQUISITION)
        trims = [_field(status, 8 * slicer, 8) for slicer in range(4)]
        error_code = _field(status, *_STATUS_FIELDS["error_code"])
        idle = bool(_field(status, *_STATUS_FIELDS["cal_idle"]))

        started = time.process_time()
        decisions = self.model.advance(1, code_i, code_q, np.array(trims), error_code, idle=idle)
        self.model_seconds += time.process_time() - started
        data, error = decisions.data, decisions.error
        if self.alter is not None:
            data, error = self.alter(self, data.copy(), error.copy())
        self.feed_toggle ^= 1
        dut.feed.value = cosim.pack_word(data, error)
        dut.feed_toggle.value = self.feed_toggle

        self.decisions = decisions
        self.codes = (code_i, code_q)
        self.status = status
        self.trace.add((state, int(idle), code_i, code_q, _field(status, *_STATUS_FIELDS["code_mean"]), error_code,
                        *trims))
        for observer in self.observers:
            observer(self, decisions)
        dut.host_write.value = 0
        self.jump_words = max(0, self.jump_words - 1)
        self.words += 1

    def _second_half(self):
        if self.dut.word_clk.value != 0:
            raise cosim.CosimFailed(f"word {self.words}: the word clock lost its phase against clk_div")
        self._read_controls(self.jump_words > 0 or self.state < ACQUISITION)

    async def run(self, words):
        """Run a number of words, ending again half a cycle after a rising word clock edge."""
        for _ in range(int(words)):
            await Timer(HALF_WORD_PS, unit="ps")
            self._second_half()
            await Timer(HALF_WORD_PS, unit="ps")
            self._first_half()

    async def run_until(self, predicate, limit):
        """Run words until predicate(harness) holds; the words taken, or None after limit words."""
        for count in range(int(limit)):
            if predicate(self):
                return count
            await self.run(1)
        return None

    async def bring_up(self, limit=40000):
        """Run until the sequencer reaches tracking; the words taken, or CosimFailed after limit words."""
        taken = await self.run_until(lambda harness: harness.state == TRACKING, limit)
        if taken is None:
            raise cosim.CosimFailed(f"the sequencer did not reach tracking within {limit} words "
                                    f"(state {self.state})")
        return taken

    # host port

    async def write(self, address, value):
        """Write a register: the strobe is held over one word clock edge."""
        self.dut.host_addr.value = int(address)
        self.dut.host_wdata.value = int(value) & 0xFFFF
        self.dut.host_write.value = 1
        self.jump_words = 3
        await self.run(1)

    async def read(self, address):
        """Read a register two words after its address is set, whether the read data is registered or not."""
        self.dut.host_addr.value = int(address)
        await self.run(2)
        return self.dut.host_rdata.value.to_unsigned()

    # views

    @property
    def state(self):
        return _field(self.status, *_STATUS_FIELDS["state"])

    @property
    def code_i(self):
        return self.codes[0]

    @property
    def code_mean(self):
        return _field(self.status, *_STATUS_FIELDS["code_mean"])

    @property
    def error_code(self):
        return _field(self.status, *_STATUS_FIELDS["error_code"])

    @property
    def trims(self):
        return [_field(self.status, 8 * slicer, 8) for slicer in range(4)]

    def rx_data(self):
        return self.dut.rx_data.value.to_unsigned()
