"""Logic bench cases"""

import dataclasses
import math

import cocotb
import numpy as np

from dumrx import cosim, harness, model
from dumrx.harness import ACQUISITION, OFFSET_CAL, Harness, case

# register map of the logic
CDR_START = 1
STATUS = 5
TRIM_ERROR = 8
LEVEL = 9
PRBS_ERRORS = 13

# Offsets at the slicer inputs. The chain's output offset (sigma 10 mV) is common to all five slicers,
# which share its output, and each slicer adds its own (sigma 8 mV), 12.8 mV in all.
OFFSET_SEED = 20261221
CHAIN_OFFSET_SIGMA = 10e-3
SLICER_OFFSET_SIGMA = 8e-3

# d2's offset in the time-out case: 30% beyond the end of its trim range
BEYOND_SLICER = 2
BEYOND_RANGE = 1.3

# bring-up and run lengths, in words
BRING_UP_LIMIT = 40000
PRBS_LOCK_LIMIT = 400
CLEAN_WORDS = 1000
DITHER_WINDOW = 1024
WRAP_WINDOW = 512
LEVEL_WINDOW = 256
SETTLED_WORDS = 256
TRAINING_TAIL = 400

# The level is judged against half the isolated pulse's peak through the compression. Sign-sign
# tracking settles on the median of the d0 = 1 samples at the loop's own phase, where PRBS7's ISI and
# the mean of the sampled ones move it from that figure, and it dithers by a code.
LEVEL_TOLERANCE = 2.0

# jitter case of row 7, a short run
SJ_UIPP = 0.3
SJ_FREQUENCY = 20e6
PPM = 200
JITTER_WORDS = 3125

# errors injected into q once the PRBS checker has locked, one every INJECT_SPACING words
INJECTED = 25
INJECT_SPACING = 7

DITHER_LIMIT = 2
LATENCY_LEAD = 4
LATENCY_FORCED = 12

# settled I code of the first acquisition case, for the wrap cases
_settled = {}


def _field(value, position, width):
    return (value >> position) & ((1 << width) - 1)


def drawn_offsets(parameters):
    """Slicer offsets (d0..d3, e) with the chain's and each slicer's own draw added to the measured ones."""
    generator = np.random.default_rng(OFFSET_SEED)
    chain = generator.normal(0.0, CHAIN_OFFSET_SIGMA)
    own = generator.normal(0.0, SLICER_OFFSET_SIGMA, len(model.SLICERS))
    return parameters.offset + chain + own


def with_offsets(parameters, offsets):
    return dataclasses.replace(parameters, offset=np.asarray(offsets, dtype=float))


def ideal_trims(parameters):
    """Trim code of each slicer (d0..d3, e) that cancels its offset on an idle input."""
    return model.TRIM_ZERO + parameters.offset / parameters.trim_step


def expected_level(parameters):
    """Level code above the error trim: half the pulse peak through the compression, in error trim steps."""
    limit = parameters.compression_limit
    level = limit * math.tanh(parameters.pulse.max() / 2 / limit)
    return level / parameters.trim_step[4]


def rotated(parameters, rotation):
    """Parameters whose codes c run at the phases of codes c + rotation."""
    return dataclasses.replace(parameters, phase_i=np.roll(parameters.phase_i, -rotation),
                               phase_q=np.roll(parameters.phase_q, -rotation))


async def status(bench):
    value = await bench.read(STATUS)
    return {"state": _field(value, 0, 3), "timeouts": _field(value, 3, 3), "cal_timeout": _field(value, 6, 5),
            "cdr_locked": _field(value, 11, 1), "prbs_locked": _field(value, 12, 1)}


async def error_trim(bench):
    return _field(await bench.read(TRIM_ERROR), 0, 8)


async def start(dut, parameters, start_code=None, **options):
    """A harness on fresh parameters, out of reset, with the CDR's starting code written during the bias wait."""
    bench = Harness(dut, parameters, **options)
    await bench.start()
    if start_code is not None:
        await bench.write(CDR_START, start_code)
    return bench


async def prbs_lock(bench):
    """Run until the PRBS checker has locked in tracking; the error count then."""
    for _ in range(PRBS_LOCK_LIMIT // 2):
        flags = await status(bench)
        if flags["prbs_locked"]:
            return await bench.read(PRBS_ERRORS)
    raise cosim.CosimFailed(f"the PRBS checker did not lock within {PRBS_LOCK_LIMIT} words of tracking")


def states_in_order(states):
    """Distinct states in the order that the trace passed them."""
    order = []
    for value in states:
        if not order or order[-1] != value:
            order.append(int(value))
    return order


def drawn():
    parameters = harness.parameters()
    return with_offsets(parameters, drawn_offsets(parameters))


# bring-up, offset calibration and level, one run

@cocotb.test()
async def bring_up(dut):
    parameters = drawn()
    outcome = {}

    @case("bring_up")
    async def sequence(dut):
        bench = Harness(dut, parameters)
        outcome["bench"] = bench
        await bench.start()
        taken = await bench.bring_up(BRING_UP_LIMIT)
        flags = await status(bench)
        order = states_in_order(bench.trace.column("state"))
        expected = [1, 2, 3, 4, 5] if order[0] != 0 else [0, 1, 2, 3, 4, 5]
        note = f"states {order}, time-outs {flags['timeouts']:03b}, cal_timeout {flags['cal_timeout']:05b}"
        passed = (bench.reset_state == 0 and order == expected and flags["timeouts"] == 0
                  and flags["cal_timeout"] == 0)
        return passed, {"words": taken, "reset_state": bench.reset_state}, note

    await sequence(dut)

    @case("offset_cal")
    async def offsets(dut):
        bench = outcome["bench"]
        found = np.array(bench.trims + [await error_trim(bench)], dtype=float)
        ideal = ideal_trims(parameters)
        miss = found - ideal
        figures = {f"{name}_code_error": float(value) for name, value in zip(model.SLICERS, miss)}
        figures["worst_code_error"] = float(np.abs(miss).max())
        figures["offset_sigma_mv"] = math.hypot(CHAIN_OFFSET_SIGMA, SLICER_OFFSET_SIGMA) * 1e3
        note = ", ".join(f"{name} {code:.0f} against {best:.1f}" for name, code, best in
                         zip(model.SLICERS, found, ideal))
        return bool(np.all(np.abs(miss) <= 1.0)), figures, note

    await offsets(dut)

    @case("level")
    async def level(dut):
        bench = outcome["bench"]
        start_word = len(bench.trace)
        await bench.run(LEVEL_WINDOW)
        trim = await error_trim(bench)
        found = bench.trace.column("error_code", start_word).mean() - trim
        expected = expected_level(parameters)
        read = await bench.read(LEVEL)
        note = f"dLev {found:.2f} codes (register {read}) against {expected:.2f}"
        figures = {"dlev_codes": found, "expected_codes": expected, "error_codes": found - expected}
        return abs(found - expected) <= LEVEL_TOLERANCE, figures, note

    await level(dut)

    if "bench" in outcome:
        bench = outcome["bench"]
        await bench.run(TRAINING_TAIL)
        bench.trace.write_csv(harness.settings()["settings"]["training"])


# offset beyond the trim range

@cocotb.test()
@case("cal_timeout")
async def cal_timeout(dut):
    parameters = drawn()
    offsets = parameters.offset.copy()
    offsets[BEYOND_SLICER] = BEYOND_RANGE * model.TRIM_ZERO * parameters.trim_step[BEYOND_SLICER]
    parameters = with_offsets(parameters, offsets)
    bench = Harness(dut, parameters)
    await bench.start()
    if await bench.run_until(lambda running: running.state > OFFSET_CAL, BRING_UP_LIMIT) is None:
        raise cosim.CosimFailed(f"offset calibration did not end within {BRING_UP_LIMIT} words")
    flags = await status(bench)
    found = np.array(bench.trims + [await error_trim(bench)], dtype=float)
    miss = np.abs(found - ideal_trims(parameters))
    others = [index for index in range(len(model.SLICERS)) if index != BEYOND_SLICER]
    rail = found[BEYOND_SLICER] in (0, 255)
    passed = rail and flags["cal_timeout"] == 1 << BEYOND_SLICER and bool(np.all(miss[others] <= 1.0))
    note = (f"d{BEYOND_SLICER} code {found[BEYOND_SLICER]:.0f} at {offsets[BEYOND_SLICER] * 1e3:.0f} mV, "
            f"cal_timeout {flags['cal_timeout']:05b}, others within {miss[others].max():.2f} codes")
    return passed, {"rail_code": found[BEYOND_SLICER], "cal_timeout": flags["cal_timeout"],
                    "others_worst_code_error": float(miss[others].max())}, note


# CDR acquisition from four starting codes a quarter UI apart

def acquisition(start_code):
    @case(f"acquisition_{start_code}")
    async def body(dut):
        bench = await start(dut, drawn(), start_code)
        await bench.bring_up(BRING_UP_LIMIT)
        flags = await status(bench)
        states = bench.trace.column("state")
        first = int(bench.trace.column("code_i")[np.argmax(states == ACQUISITION)])
        await bench.run(SETTLED_WORDS)
        settled = cosim.circular_mean(bench.trace.column("code_i", -SETTLED_WORDS))
        if start_code == 0:
            _settled["code"] = settled
        before = await prbs_lock(bench)
        await bench.run(CLEAN_WORDS)
        errors = await bench.read(PRBS_ERRORS) - before
        passed = first == start_code and flags["timeouts"] == 0 and errors == 0
        note = (f"from code {first}, settled at {settled:.2f}, {errors} PRBS errors in "
                f"{CLEAN_WORDS * model.BITS_PER_WORD} bits, time-outs {flags['timeouts']:03b}")
        return passed, {"first_code": first, "settled_code": settled, "errors": errors,
                        "bits": CLEAN_WORDS * model.BITS_PER_WORD}, note
    return body


@cocotb.test()
async def acquisition_0(dut):
    await acquisition(0)(dut)


@cocotb.test()
async def acquisition_4(dut):
    await acquisition(4)(dut)


@cocotb.test()
async def acquisition_8(dut):
    await acquisition(8)(dut)


@cocotb.test()
async def acquisition_12(dut):
    await acquisition(12)(dut)


# loops settled across the code's wrap

async def settle_at(dut, target):
    """Rotate the model's tables so that the loop settles half a step below the target code, between it
    and the code before, start at the target and run a window."""
    if "code" not in _settled:
        raise cosim.CosimFailed("the acquisition from code 0 gave no settled code to rotate by")
    rotation = (int(round(_settled["code"] + 0.5)) - target) % model.STEPS
    bench = await start(dut, rotated(drawn(), rotation), target)
    await bench.bring_up(BRING_UP_LIMIT)
    await bench.run(WRAP_WINDOW)
    return bench, rotation


def _circular(difference):
    return (np.asarray(difference, dtype=float) + model.STEPS / 2) % model.STEPS - model.STEPS / 2


def wrap_figures(codes, means):
    """Circular mean of the codes, how far code_mean strays from it and from each word's own 64-word mean."""
    settled = cosim.circular_mean(codes)
    window = 64
    reference = np.array([cosim.circular_mean(codes[index - window + 1:index + 1])
                          for index in range(window - 1, codes.size)])
    stray = np.abs(_circular(means - settled))
    against = np.abs(_circular(means[window - 1:] - reference))
    return settled, float(stray.max()), float(against.max())


@cocotb.test()
@case("wrap_i")
async def wrap_i(dut):
    bench, rotation = await settle_at(dut, 0)
    codes = bench.trace.column("code_i", -WRAP_WINDOW)
    means = bench.trace.column("code_mean", -WRAP_WINDOW)
    settled, stray, against = wrap_figures(codes, means)
    crossed = bool(np.any(codes >= model.STEPS - 2) and np.any(codes <= 1))
    distance = abs(_circular(settled))
    passed = crossed and distance <= 1 and stray <= 2 and against <= 1
    note = (f"tables rotated by {rotation}, code_i {codes.min()}..{codes.max()} settled at {settled:.2f}, "
            f"code_mean within {stray:.1f} of it and {against:.1f} of the 64-word circular mean, "
            f"plain mean {codes.mean():.1f}")
    return passed, {"settled_code": settled, "code_mean_stray": stray, "code_mean_error": against,
                    "plain_mean": float(codes.mean())}, note


@cocotb.test()
@case("wrap_q")
async def wrap_q(dut):
    bench, rotation = await settle_at(dut, 48)
    codes_q = bench.trace.column("code_q", -WRAP_WINDOW)
    codes_i = bench.trace.column("code_i", -WRAP_WINDOW)
    means = bench.trace.column("code_mean", -WRAP_WINDOW)
    settled_q = cosim.circular_mean(codes_q)
    settled_i, stray, against = wrap_figures(codes_i, means)
    crossed = bool(np.any(codes_q >= model.STEPS - 2) and np.any(codes_q <= 1))
    distance = abs(_circular(settled_q))
    passed = crossed and distance <= 1 and stray <= 2 and against <= 1
    note = (f"tables rotated by {rotation}, code_q {codes_q.min()}..{codes_q.max()} settled at {settled_q:.2f}, "
            f"code_i at {settled_i:.2f} with code_mean within {stray:.1f}")
    return passed, {"settled_code_q": settled_q, "code_mean_stray": stray, "code_mean_error": against}, note


# jitter case of row 7, short

def jitter(ppm):
    @case(f"jitter_{'plus' if ppm > 0 else 'minus'}_{abs(ppm)}ppm")
    async def body(dut):
        bench = await start(dut, drawn(), sj_uipp=SJ_UIPP, sj_frequency=SJ_FREQUENCY, ppm=ppm)
        await bench.bring_up(BRING_UP_LIMIT)
        before = await prbs_lock(bench)
        counted = {"errors": 0, "worst": 0.0}

        def watch(harness, decisions):
            counted["errors"] += decisions.bit_errors()
            counted["worst"] = max(counted["worst"], float(np.abs(decisions.phase_error).max()))

        bench.observers.append(watch)
        await bench.run(JITTER_WORDS)
        bench.observers.remove(watch)
        errors = await bench.read(PRBS_ERRORS) - before
        bits = JITTER_WORDS * model.BITS_PER_WORD
        note = (f"{errors} PRBS errors and {counted['errors']} model errors in {bits} bits, "
                f"peak phase error {counted['worst'] / model.UI:.3f} UI")
        return errors == 0 and counted["errors"] == 0, {
            "errors": errors, "model_errors": counted["errors"], "bits": bits,
            "peak_phase_error_ui": counted["worst"] / model.UI}, note
    return body


@cocotb.test()
async def jitter_plus(dut):
    await jitter(PPM)(dut)


@cocotb.test()
async def jitter_minus(dut):
    await jitter(-PPM)(dut)


# dither without jitter, then the PRBS checker's count of injected errors

class Injector:
    """Flips one data bit in each of a set of words, at a position that moves from word to word."""

    def __init__(self, first_word, count, spacing):
        self.words = {first_word + spacing * index: (5 * index + 3) % model.BITS_PER_WORD for index in range(count)}
        self.flipped = 0

    def __call__(self, harness, data, error):
        bit = self.words.get(harness.words)
        if bit is not None:
            data[bit] ^= 1
            self.flipped += 1
        return data, error


@cocotb.test()
async def dither_and_count(dut):
    outcome = {}

    @case("dither")
    async def dither(dut):
        bench = await start(dut, drawn())
        await bench.bring_up(BRING_UP_LIMIT)
        outcome["bench"] = bench
        await bench.run(DITHER_WINDOW)
        span = cosim.code_span(bench.trace.column("code_i", -DITHER_WINDOW))
        note = f"code_i {span} steps pp over {DITHER_WINDOW} words in tracking, no jitter"
        return span <= DITHER_LIMIT, {"code_pp_steps": span, "window_words": DITHER_WINDOW}, note

    await dither(dut)

    @case("prbs_count")
    async def count(dut):
        bench = outcome["bench"]
        before = await prbs_lock(bench)
        await bench.run(CLEAN_WORDS)
        clean = await bench.read(PRBS_ERRORS) - before
        injector = Injector(bench.words + 4, INJECTED, INJECT_SPACING)
        bench.alter = injector
        await bench.run(INJECTED * INJECT_SPACING + 8)
        bench.alter = None
        counted = await bench.read(PRBS_ERRORS) - before - clean
        note = f"{counted} errors counted for {injector.flipped} flipped bits, {clean} before them"
        passed = clean == 0 and injector.flipped == INJECTED and counted == INJECTED
        return passed, {"injected": injector.flipped, "counted": counted, "before": clean}, note

    await count(dut)


# CDR latency: two runs that differ only in forced votes from one word on

class Forcer:
    """From a given word on, feeds periods that each make one Mueller-Muller vote (d0 = 1 between a
    previous 1 and a next 0) with the error bit that a late clock gives, the next bit, or that an early
    one gives, the previous bit. Eight votes a word move the loop half a step a word at the largest
    proportional gain, so one of the two directions crosses a code step on the first word's votes
    whatever the loop's fraction was."""

    def __init__(self, first_word, late):
        self.first_word = first_word
        self.late = late

    def __call__(self, harness, data, error):
        if harness.words >= self.first_word:
            for period in range(model.PERIODS_PER_WORD):
                data[4 * period:4 * period + 4] = (1, 0, data[4 * period + 2], 1)
                error[period] = 0 if self.late else 1
        return data, error


def latency(late):
    @case(f"latency_{'late' if late else 'early'}")
    async def body(dut):
        bench = await start(dut, drawn())
        await bench.bring_up(BRING_UP_LIMIT)
        await bench.run(LEVEL_WINDOW)
        first = bench.words + LATENCY_LEAD
        bench.alter = Forcer(first, late)
        await bench.run(LATENCY_LEAD + LATENCY_FORCED)
        codes = bench.trace.column("code_i", first - 1, first + LATENCY_FORCED)
        return True, {"codes": [int(code) for code in codes], "first_word": first}, "trace for the latency"
    return body


@cocotb.test()
async def latency_late(dut):
    await latency(True)(dut)


@cocotb.test()
async def latency_early(dut):
    await latency(False)(dut)
