"""Jitter tolerance cases in the logic's loop"""

import cocotb
import numpy as np

from dumrx import cosim, harness, model
from dumrx.harness import Harness, case

# register map of the logic
STATUS = 5
GAINS = 3
PRBS_ERRORS = 13
PRBS_LOCKED = 1 << 12

# bring-up and lock limits, in words
BRING_UP_LIMIT = 40000
PRBS_LOCK_LIMIT = 400


def _settings():
    return harness.settings()["settings"]


def _supply(settings):
    """The die supply (time, volts) that the settings name, or a quiet one."""
    if not settings.get("supply"):
        return None
    with np.load(settings["supply"]) as stored:
        return stored["time"], stored["volts"]


async def _set_gains(bench, settings):
    """Write the loop's gain shifts that the settings give, keeping the level's; the shifts read back."""
    value = await bench.read(GAINS)
    if "kp_shift" in settings or "ki_shift" in settings:
        if "kp_shift" in settings:
            value = (value & ~0x7) | int(settings["kp_shift"])
        if "ki_shift" in settings:
            value = (value & ~0x70) | int(settings["ki_shift"]) << 4
        await bench.write(GAINS, value)
        wanted, value = value, await bench.read(GAINS)
        if value != wanted:
            raise cosim.CosimFailed(f"the gain register reads {value:#06x} after a write of {wanted:#06x}")
    return value & 0x7, (value >> 4) & 0x7


async def _bring_up(dut, settings, **options):
    """A harness on the run's parameters, with the settings' gains, brought up to tracking and PRBS lock;
    the harness, the checker's error count then, and whether it locked within PRBS_LOCK_LIMIT words."""
    bench = Harness(dut, harness.parameters(), seed=int(settings["seed"]), supply=_supply(settings), **options)
    await bench.start()
    bench.gains = await _set_gains(bench, settings)
    await bench.bring_up(BRING_UP_LIMIT)
    for _ in range(PRBS_LOCK_LIMIT // 2):
        if await bench.read(STATUS) & PRBS_LOCKED:
            return bench, await bench.read(PRBS_ERRORS), True
    return bench, 0, False


class Excursions:
    """Each data slicer's earliest and latest phase error and the model's wrong decisions, word by word."""

    def __init__(self):
        self.earliest = np.full(4, np.inf)
        self.latest = np.full(4, -np.inf)
        self.errors = 0
        self.words = 0

    def __call__(self, bench, decisions):
        by_slicer = decisions.phase_error.reshape(-1, 4)
        self.earliest = np.minimum(self.earliest, by_slicer.min(axis=0))
        self.latest = np.maximum(self.latest, by_slicer.max(axis=0))
        self.errors += decisions.bit_errors()
        self.words += 1


@cocotb.test()
@case("jitter")
async def jitter(dut):
    settings = _settings()
    bench, before, locked = await _bring_up(dut, settings, sj_uipp=settings["sj_uipp"],
                                            sj_frequency=settings["sj_frequency"], ppm=settings["ppm"])
    locked_word = bench.words
    trims = list(bench.trims)

    # judged words after lock
    watch = Excursions()
    bench.observers.append(watch)
    await bench.run(int(settings["words"]))
    bench.observers.remove(watch)
    if bench.trims != trims:
        raise cosim.CosimFailed(f"the data trims moved from {trims} to {bench.trims} while tracking")
    bits = watch.words * model.BITS_PER_WORD

    # A checker that never locked counted nothing, so the errors are then the model's wrong decisions.
    if locked:
        errors = await bench.read(PRBS_ERRORS) - before
        note = f"{errors} PRBS errors and {watch.errors} model errors in {bits} bits after lock at word {locked_word}"
    else:
        errors = watch.errors
        note = (f"the PRBS checker did not lock within {PRBS_LOCK_LIMIT} words of tracking; {watch.errors} model "
                f"errors in {bits} bits from word {locked_word}")
    return errors == 0, {"errors": errors, "model_errors": watch.errors, "bits": bits, "lock_word": locked_word,
                         "prbs_locked": int(locked),
                         "trims": trims, "earliest": watch.earliest.tolist(), "latest": watch.latest.tolist(),
                         "kp_shift": bench.gains[0], "ki_shift": bench.gains[1]}, note


@cocotb.test()
@case("dither")
async def dither(dut):
    settings = _settings()
    bench, _, _ = await _bring_up(dut, settings)
    words = int(settings["dither_words"])
    await bench.run(words)
    span = cosim.code_span(bench.trace.column("code_i", -words))
    return True, {"code_pp_steps": span, "words": words}, f"code_i {span} steps pp over {words} words, no jitter"
