"""Lane and model benches"""

import argparse
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from dumrx import codes, measure, phase, stimulus

ROOT = Path.cwd()
UI = stimulus.UI
PERIOD = stimulus.CLOCK_PERIOD
BIT_RATE = stimulus.BAUD

# run lengths, by count
DISCARDED_BITS = 32
JUDGED_BITS = 127

# The tail carries the last judged bit through the front end and the demux, about 1.45 ns.
TAIL_BITS = 24
LANE_BITS = DISCARDED_BITS + JUDGED_BITS + TAIL_BITS

# bench clocks
CLOCK_SWING = 0.4
CLOCK_COMMON = 0.45
CLOCK_EDGE = 25e-12
CLOCK_SOURCE_OHMS = 50
REFERENCE_CURRENT = 20e-6
RESET_RELEASE = 2.45e-9
CLOCK_SETTLE = 2.5e-9

# The self-biased clock buffers leave every clock at mid-rail in the operating point, where the
# slicer and demux latches give Newton no start. The clocks are held low for the operating point
# only and released at time zero.
CLOCK_START = """* clocks low for the operating point
.ic v({prefix}clk0)=0 v({prefix}clk90)=0 v({prefix}clk180)=0 v({prefix}clk270)=0"""

# Gear integration, KLU being faster than the sparse solver on the whole lane. The block decks of the
# model stage run with a 2 ps maximum step: against 1 ps at typ the code sweep's table moved by at
# most 0.21 ps and the loaded clk0 phase by 0.14 ps, for half the time.
TRANSIENT_OPTIONS = ".options method=gear klu"
MAX_STEP = "2p"

# Maximum step of the lane, by corner. With the photocurrent written every 5 ps, each point a
# breakpoint, a 2 ps step stopped on a time step too small at fast after the clocks were released.
# Written as two points a transition ahead of the channel, every corner runs at 2 ps.
LANE_MAX_STEP = {"typ": "2p", "slow": "2p", "fast": "2p"}

# written photocurrent node, ahead of the optical channel
CHANNEL_INPUT = "channel_in"

# pulse runs, from the operating point
PULSE_LEAD_BITS = 2
PULSE_TAIL_BITS = 24

# bias block of the block decks, on an ideal supply
BIAS = """Xbias iref vdd 0 ib_tia ib_ch1 ib_ch2 ib_ch3 ib_s0 ib_s1 ib_s2 ib_s3 ib_se ib_rxi ib_rxq ib_pii ib_piq
+ ib_d90 ib_d180 ib_d270 bias"""

# aggressor seed, fixed
AGGRESSOR_SEED = 20261219

# linear pulse amplitude; 100 uA compresses the front end by about half
SMALL_PULSE = 10e-6

TRIM_ZERO = 128
TRIM_STEP = 1.875e-3

_ERRORS = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|^Too (few|many) parameters for subcircuit", re.M)


_TRAN_STEP = re.compile(r"^(\s*\.?tran\s+\S+\s+\S+\s+\S+\s+)\S+(?=\s*$)", re.M | re.I)
_USAGE = re.compile(r"^(Accepted timepoints|Transient iterations) = (\d+)\s*$", re.M)


class SimulationFailed(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path
    params: dict = field(default_factory=dict)

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not os.environ.get(key)]
        if missing:
            raise SimulationFailed(f"run under signoff: {', '.join(missing)} not set")
        params = {key[len("SIGNOFF_"):].lower(): value for key, value in os.environ.items()
                  if key.startswith("SIGNOFF_")}
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_HEADER"]),
                   Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]), params)

    @property
    def aggressor_volts(self):
        if "aggr_mvpp" not in self.params:
            raise SimulationFailed("the corner sets no aggr_mvpp")
        return float(self.params["aggr_mvpp"]) * 1e-3


def lane_max_step(corner):
    if corner.name not in LANE_MAX_STEP:
        raise SimulationFailed(f"no lane time step for corner {corner.name}")
    return LANE_MAX_STEP[corner.name]


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def progress(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def cpu_seconds(who=resource.RUSAGE_CHILDREN):
    usage = resource.getrusage(who)
    return usage.ru_utime + usage.ru_stime


# CPU seconds of each deck run, by stem
DECK_CPU = {}


def run_deck(corner, stem, body, stop_time, columns, usage=False):
    """Run one deck in the corner's folder and return its wrdata table as a dict of columns.

    A deck with no columns brings its own control block and writes its own files; it is only run.
    With usage, ngspice's resource counts follow the run in its log.
    """
    folder = corner.folder
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
    data = folder / f"{stem}.dat"
    data.unlink(missing_ok=True)
    control = ""
    if columns:
        probes = " ".join(expression for _, expression in columns)
        control = ("set wr_singlescale\nset wr_vecnames\nrun\n"
                   + ("rusage all\n" if usage else "")
                   + f"wrdata {data.name} {probes}\n")
    deck = folder / f"{stem}.sp"
    deck.write_text(
        f"* {stem} at {corner.name}\n"
        f".include {corner.header}\n"
        f".include {corner.netlist}\n"
        f"{body}\n"
        ".control\n"
        f"{control}"
        f"echo \"{stem}_finished = 1\"\n"
        ".endc\n"
        ".end\n")
    log = folder / f"{stem}.log"
    progress(f"{stem}: ngspice at {corner.name}")
    before = cpu_seconds()
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    DECK_CPU[stem] = cpu_seconds() - before
    progress(f"{stem}: {DECK_CPU[stem]:.0f} CPU s")
    text = log.read_text(errors="replace")
    found = [match.group(0).strip() for match in _ERRORS.finditer(text)]
    if done.returncode != 0 or found or f"{stem}_finished = 1" not in text:
        raise SimulationFailed(f"{stem}: ngspice failed (exit {done.returncode}) {found[:3]}; see {log}")
    if not columns:
        return None
    table = read_table(data, [name for name, _ in columns])
    if table["time"][-1] < stop_time * (1 - 1e-6):
        raise SimulationFailed(f"{stem}: the run stopped at {table['time'][-1]:.4g} s of {stop_time:.4g} s")
    return table


def simulator_counts(corner, stem):
    """Accepted time points and transient Newton iterations from a deck's log, as printed by rusage."""
    text = (corner.folder / f"{stem}.log").read_text(errors="replace")
    counts = dict(_USAGE.findall(text))
    if set(counts) != {"Accepted timepoints", "Transient iterations"}:
        raise SimulationFailed(f"{stem}: ngspice printed no resource counts")
    return int(counts["Accepted timepoints"]), int(counts["Transient iterations"])


def read_table(path, names):
    """Read a wrdata file with one time column and the named value columns."""
    if not path.exists():
        raise SimulationFailed(f"{path} was not written")
    with open(path) as handle:
        heading = handle.readline().split()
        values = np.loadtxt(handle, ndmin=2)
    if len(heading) != len(names) + 1 or values.shape[1] != len(names) + 1 or values.shape[0] < 2:
        raise SimulationFailed(f"{path}: expected time and {len(names)} columns, found {heading}")
    if not np.all(np.isfinite(values)):
        raise SimulationFailed(f"{path}: non-finite values")
    table = {"time": values[:, 0]}
    for index, name in enumerate(names):
        table[name] = values[:, index + 1]
    keep = np.concatenate([[True], np.diff(table["time"]) > 0])
    return {name: column[keep] for name, column in table.items()}


def bench_clocks():
    """Quadrature bench clocks behind 50 ohm per side, Q a quarter period after I.

    The clocks start from their common mode so that the operating point has no differential input
    and the AC-coupled clock buffers start balanced. The I clock rises through zero at 320 ps and
    every period after it.
    """
    low = CLOCK_COMMON - CLOCK_SWING / 4
    high = CLOCK_COMMON + CLOCK_SWING / 4
    half = CLOCK_EDGE / 2
    lines = ["* bench clocks"]
    for axis, delay in (("i", 0.0), ("q", PERIOD / 4)):
        for side, (first, second) in (("p", (high, low)), ("n", (low, high))):
            points = [(0, CLOCK_COMMON), (half, first), (PERIOD / 2 - half, first), (PERIOD / 2 + half, second),
                      (PERIOD - half, second), (PERIOD + half, first)]
            words = " ".join(f"{moment:.4e} {level:.4g}" for moment, level in points)
            node = f"clk{axis}_{side}"
            lines.append(f"Vclk{axis}{side} {node}_source 0 PWL({words}) r={half:.4e} td={delay:.4e}")
            lines.append(f"Rclk{axis}{side} {node}_source {node} {CLOCK_SOURCE_OHMS}")
    return "\n".join(lines)


def clock_phases(time, reference, clock, level):
    """Rising clock edges after each rising reference crossing, modulo one clock period."""
    edges = measure.rising_edges(time, clock, level)
    references = phase.crossings(time, reference, 0.0, rising=True)
    if edges.size == 0 or references.size == 0:
        raise SimulationFailed("no clock edge or no bench clock crossing")
    phases = []
    for edge in edges:
        earlier = references[references <= edge]
        if earlier.size:
            phases.append(edge - earlier[-1])
    return edges[-len(phases):], np.array(phases) % PERIOD


def code_ports(code_i, trims, high, low):
    """Lane control ports for an I-path interpolator code and five trim codes."""
    words = []
    for code in (code_i, codes.quadrature_code(code_i)):
        si, sq, weights = codes.pi_controls(code)
        words += [high if bit else low for bit in [si, sq] + weights]
    for trim in trims:
        words += [high if bit else low for bit in codes.trim_bits(trim)]
    return " ".join(words)


# model stage: block simulations at the corner

def pulse_response(corner, amplitude, stem):
    """Differential slicer-input response to one bit of the given amplitude above the zero level, by
    transient on the front end with every slicer as load."""
    lead_bits, tail_bits = PULSE_LEAD_BITS, PULSE_TAIL_BITS
    pattern = np.zeros(lead_bits + 1 + tail_bits, dtype=int)
    pattern[lead_bits] = 1
    time, level = stimulus.nrz_points(pattern)
    start = lead_bits * UI
    card = corner.folder / f"{stem}_current.inc"
    stimulus.write_pwl(card, "photo", "0", CHANNEL_INPUT, time, stimulus.LOW_LEVEL + amplitude * level)
    stop = pattern.size * UI
    body = f"""
.include {ROOT}/spice/afe.sp
Vdd vdd 0 {{vdd}}
Iref vdd iref {REFERENCE_CURRENT}
{BIAS}

* photocurrent through the optical channel
.include {card.name}
{stimulus.channel_deck(CHANNEL_INPUT, "pd_k", "pd_a")}

* photodiode and bond wires
Cpd pd_k pd_a 240f
Lbond_k pd_k bond_k 0.2n
Rbond_k bond_k padp 0.1
Lbond_a pd_a bond_a 0.2n
Rbond_a bond_a padn 0.1
Xafe padp padn outp outn vdd 0 ib_tia ib_ch1 ib_ch2 ib_ch3 afe

* slicers and dummies as load, clock held low
{slicer_loads('outp', 'outn', 'vdd', '0')}
{TRANSIENT_OPTIONS}
.tran 0.5p {stop:.4e} 0 {MAX_STEP}
"""
    table = run_deck(corner, stem, body, stop, [("outp", "v(outp)"), ("outn", "v(outn)")])
    differential = table["outp"] - table["outn"]
    baseline = differential[0]
    grid = np.arange(0, (tail_bits + 1) * UI, 0.5e-12)
    pulse = np.interp(start + grid, table["time"], differential) - baseline
    return grid, pulse, baseline


def slicer_loads(plus, minus, supply, ground):
    """The five slicers and three clock-load dummies that sit on the data lines in the lane."""
    trims = " ".join(supply if bit else ground for bit in codes.trim_bits(TRIM_ZERO))
    lines = []
    for index, bias in enumerate(("ib_s0", "ib_s1", "ib_s2", "ib_s3", "ib_se", "ib_d90", "ib_d180", "ib_d270")):
        lines.append(f"Xload{index} {plus} {minus} {ground} {trims} load_q{index} {supply} {ground} {bias} slicer")
    return "\n".join(lines)


def with_max_step(deck, step):
    """The deck with the maximum step of its one tran line set to step."""
    deck, found = _TRAN_STEP.subn(lambda match: match.group(1) + step, deck)
    if found != 1:
        raise SimulationFailed(f"the deck holds {found} tran lines with a maximum step, not one")
    return deck


def clock_sweep(corner):
    """Code-to-phase tables of both interpolators from the interpolator bench deck, with capacitor loads."""
    deck = (ROOT / "benches" / "pi.sp").read_text().split("\n", 1)[1]
    deck = deck.replace(".end\n", "").rstrip()
    if deck.endswith(".end"):
        deck = deck[:-4]
    deck = with_max_step(deck, MAX_STEP)
    waves = corner.folder / phase.WAVE_FILE
    waves.unlink(missing_ok=True)
    run_deck(corner, "sweep", deck, None, None)
    figures, table_i, table_q = phase.measure(phase.read_waves(waves))
    return figures, table_i


def clock_loaded(corner, code):
    """clk0 phase at the d0 slicer for one code, with every slicer, dummy and the demux as load."""
    stop = 4.5e-9
    trims = " ".join("vdd" if bit else "0" for bit in codes.trim_bits(TRIM_ZERO))
    controls = code_ports(code, [], "vdd", "0")
    body = f"""
.include {ROOT}/spice/clock.sp
Vdd vdd 0 {{vdd}}
Iref vdd iref {REFERENCE_CURRENT}
{BIAS}
{bench_clocks()}

* clock path as in the lane
Xclock clki_p clki_n clkq_p clkq_n {controls}
+ clk0 clk90 clk180 clk270 vdd 0 ib_rxi ib_rxq ib_pii ib_piq clock

* slicers, dummies and demux as clock load, data idle at a small positive input
Vcm_p in_p 0 0.455
Vcm_n in_n 0 0.445
Xslicer0 in_p in_n clk0 {trims} d0 vdd 0 ib_s0 slicer
Xslicer1 in_p in_n clk90 {trims} d1 vdd 0 ib_s1 slicer
Xslicer2 in_p in_n clk180 {trims} d2 vdd 0 ib_s2 slicer
Xslicer3 in_p in_n clk270 {trims} d3 vdd 0 ib_s3 slicer
Xslicere in_p in_n clk0 {trims} e vdd 0 ib_se slicer
Xdummy90 in_p in_n clk90 {trims} dummy_q90 vdd 0 ib_d90 slicer
Xdummy180 in_p in_n clk180 {trims} dummy_q180 vdd 0 ib_d180 slicer
Xdummy270 in_p in_n clk270 {trims} dummy_q270 vdd 0 ib_d270 slicer
Vrstb rstb 0 PWL(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 20e-12:.4e} {{vdd}})
Xdemux d0 d1 d2 d3 e clk0 clk90 clk180 clk270 rstb q0 q1 q2 q3 q4 q5 q6 q7 qe0 qe1 clkq vdd 0 demux

{CLOCK_START.format(prefix="")}
{TRANSIENT_OPTIONS}
.tran 0.5p {stop:.4e} 0 {MAX_STEP}
"""
    table = run_deck(corner, "loaded", body, stop,
                     [("reference", "v(clki_p)-v(clki_n)"), ("clk0", "v(clk0)")])
    edges, phases = clock_phases(table["time"], table["reference"], table["clk0"], corner.vdd / 2)
    settled = phases[edges > CLOCK_SETTLE]
    if settled.size < 3 or np.ptp(settled) > 2e-12:
        raise SimulationFailed(f"clk0 at code {code} did not settle: {np.round(settled * 1e12, 2)} ps")
    return float(np.median(settled))


def clock_table(corner):
    """clk0 phase at the d0 slicer for every code: the swept table moved by the load correction at code 0."""
    figures, (table_codes, table_phases) = clock_sweep(corner)
    if list(table_codes) != list(range(codes.STEPS)):
        raise SimulationFailed(f"interpolator sweep measured codes {list(table_codes)}")
    loaded = clock_loaded(corner, 0)
    correction = (loaded - table_phases[0] + PERIOD / 2) % PERIOD - PERIOD / 2
    report("clock_load_correction_ps", correction * 1e12)
    report("pi_inl_ui", figures["inl_ui"])
    return (np.asarray(table_phases) + correction) % PERIOD


def choose_code(clock_times, peak_time):
    """Interpolator code whose clk0 edge falls on the pulse peak, modulo a unit interval."""
    residual = (clock_times - peak_time + UI / 2) % UI - UI / 2
    code = int(np.argmin(np.abs(residual)))
    return code, residual[code]


@dataclass
class ModelResult:
    code: int
    residual: float
    clock_times: np.ndarray
    peak_time: float
    peak: float
    level_code: int
    pulse_time: np.ndarray
    pulse: np.ndarray
    limit: float


def compression_limit(linear_peak, large_peak):
    """Limit v of the front end's compression v * tanh(x / v) that maps the linear peak onto the large one."""
    if not 0 < large_peak < linear_peak:
        raise SimulationFailed(f"front end peaks {large_peak:.4g} V (large) and {linear_peak:.4g} V (linear) "
                               "show no compression")
    low, high = large_peak, 100 * linear_peak
    for _ in range(200):
        middle = (low + high) / 2
        if middle * np.tanh(linear_peak / middle) < large_peak:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def model_stage(corner):
    started = cpu_seconds(resource.RUSAGE_SELF) + cpu_seconds()
    progress("model: front-end pulse response, linear and at full swing")
    pulse_time, small, _ = pulse_response(corner, SMALL_PULSE, "pulse_small")
    pulse = small * stimulus.SWING / SMALL_PULSE
    _, large, _ = pulse_response(corner, stimulus.SWING, "pulse_large")
    peak_index = int(np.argmax(pulse))
    peak_time, peak = pulse_time[peak_index], pulse[peak_index]
    if peak <= 0:
        raise SimulationFailed("the front end gives no positive pulse")
    limit = compression_limit(peak, large.max())
    progress("model: clock path code sweep")
    clock_times = clock_table(corner)
    code, residual = choose_code(clock_times, peak_time)
    level = limit * np.tanh(peak / 2 / limit)
    level_code = int(np.clip(TRIM_ZERO + round(level / TRIM_STEP), 0, 255))
    report("pulse_peak_mv", peak * 1e3)
    report("pulse_peak_ps", peak_time * 1e12)
    report("pulse_large_peak_mv", large.max() * 1e3)
    report("compression_limit_mv", limit * 1e3)
    report("pi_code", code)
    report("pi_residual_ps", residual * 1e12)
    report("level_code", level_code)
    steps = np.diff(np.unwrap(clock_times / PERIOD * 2 * np.pi) / (2 * np.pi) * PERIOD)
    report("pi_table_step_ps", steps.mean() * 1e12)
    report("model_cpu_min", (cpu_seconds(resource.RUSAGE_SELF) + cpu_seconds() - started) / 60)
    return ModelResult(code, residual, clock_times, peak_time, peak, level_code, pulse_time, pulse, limit)


def model_waveform(bits, pulse_time, pulse, time, mean, limit):
    """Bit-by-bit waveform: the sum of shifted linear pulse responses of the bits about their mean,
    compressed as limit * tanh(x / limit)."""
    wave = np.zeros_like(time)
    for index, bit in enumerate(bits):
        shifted = time - index * UI
        inside = (shifted >= 0) & (shifted <= pulse_time[-1])
        wave[inside] += (bit - mean) * np.interp(shifted[inside], pulse_time, pulse)
    return limit * np.tanh(wave / limit)


# lane stage: the whole lane on transistors

def lane_stage(corner, model):
    folder = corner.folder
    bits = stimulus.prbs7(LANE_BITS)
    stop = LANE_BITS * UI
    time, current = stimulus.photocurrent_points(bits, stop)
    photo_card = folder / "photocurrent.inc"
    stimulus.write_pwl(photo_card, "photo", "0", CHANNEL_INPUT, time, current)
    aggressor_time, aggressor = stimulus.aggressor(stop, corner.aggressor_volts, AGGRESSOR_SEED)
    aggressor_card = folder / "aggressor.inc"
    stimulus.write_pwl(aggressor_card, "aggressor", "board_vdd", "board_source", aggressor_time, aggressor, kind="V")

    trims = [TRIM_ZERO] * 4 + [model.level_code]
    body = f"""
.include {ROOT}/spice/afe.sp
.include {ROOT}/spice/lane.sp
.include {ROOT}/benches/package.sp

* board supply with its aggressor in series, package to the die
Vboard board_source 0 {{vdd}}
.include {aggressor_card.name}
Xpackage board_vdd 0 vdd_die vss_die package

* photocurrent through the optical channel
.include {photo_card.name}
{stimulus.channel_deck(CHANNEL_INPUT, "pd_k", "pd_a")}

* photodiode and bond wires
Cpd pd_k pd_a 240f
Lbond_k pd_k bond_k 0.2n
Rbond_k bond_k padp 0.1
Lbond_a pd_a bond_a 0.2n
Rbond_a bond_a padn 0.1

{bench_clocks()}
Iref vdd_die iref {REFERENCE_CURRENT}
Vrstb rstb vss_die PWL(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 20e-12:.4e} {{vdd}})

Xlane padp padn clki_p clki_n clkq_p clkq_n iref rstb
+ {code_ports(model.code, trims, 'vdd_die', 'vss_die')}
+ q0 q1 q2 q3 q4 q5 q6 q7 qe0 qe1 clkq vdd_die vss_die lane

{CLOCK_START.format(prefix="xlane.")}
{TRANSIENT_OPTIONS}
.tran 0.5p {stop:.4e} 0 {lane_max_step(corner)}
"""
    columns = [("outp", "v(xlane.outp)"), ("outn", "v(xlane.outn)"), ("clk0", "v(xlane.clk0)"),
               ("reference", "v(clki_p)-v(clki_n)"),
               ("clkq", "v(clkq)"), ("vdd_die", "v(vdd_die)"), ("vss_die", "v(vss_die)"),
               ("supply", "i(vboard)"), ("photodiode", f"v({stimulus.CHANNEL_OUTPUT})")]
    columns += [(f"q{index}", f"v(q{index})") for index in range(8)] + [("qe0", "v(qe0)"), ("qe1", "v(qe1)")]
    progress(f"lane: {LANE_BITS} bits on transistors, {lane_max_step(corner)} maximum step")
    table = run_deck(corner, "lane", body, stop, columns, usage=True)
    points, iterations = simulator_counts(corner, "lane")
    report("lane_cpu_s_per_bit", DECK_CPU["lane"] / (stop / UI))
    report("lane_points_per_bit", points / (stop / UI))
    report("lane_iterations_per_point", iterations / points)
    return analyse_lane(corner, model, table, bits, photo_card, aggressor_card)


def received_bits(table, threshold, after):
    """Bits at the demux outputs, q0 first, sampled at each clkq rising edge after `after`; with edge times."""
    time = table["time"]
    edges = measure.rising_edges(time, table["clkq"] - table["vss_die"], threshold)
    edges = edges[(edges > after) & (edges < time[-1] - 10e-12)]
    words = np.stack([measure.sample_logic(time, table[f"q{index}"] - table["vss_die"], edges, threshold)
                      for index in range(8)], axis=1)
    return words.reshape(-1), edges


def analyse_lane(corner, model, table, bits, photo_card, aggressor_card):
    time = table["time"]
    threshold = corner.vdd / 2
    stream, edges = received_bits(table, threshold, RESET_RELEASE + 2 * PERIOD)
    period = measure.prbs7_period()

    # latency: the sent bit that each received bit carries, with the latency below one pattern period
    offset, _ = measure.align_prbs(stream, period)
    first_sent = offset + 127 * int(np.floor((edges[0] - offset * UI) / (127 * UI)))
    sent_index = first_sent + np.arange(stream.size)
    judged = (sent_index >= DISCARDED_BITS) & (sent_index < DISCARDED_BITS + JUDGED_BITS) & (sent_index < bits.size)
    if np.count_nonzero(judged) == 0:
        raise SimulationFailed("no received bit falls in the judged range")
    errors = int(np.count_nonzero(stream[judged] != bits[sent_index[judged]]))
    report("errors", errors)
    report("bits", int(np.count_nonzero(judged)))
    report("latency_ps", (edges[0] - first_sent * UI) * 1e12)

    # stimulus as the deck reads it, the photocurrent through the channel
    photo_time, photo = stimulus.read_pwl(photo_card)
    _, reaching = stimulus.channel_output(photo_time, photo, photo_time[-1])
    _, aggressor = stimulus.read_pwl(aggressor_card)
    report("photocurrent_uapp", measure.span(reaching) * 1e6)
    report("photodiode_uapp", measure.span(table["photodiode"]) / stimulus.CHANNEL_OHMS * 1e6)
    report("supply_noise_mvpp", measure.span(aggressor) * 1e3)

    # eye at the slicer input
    differential = table["outp"] - table["outn"]
    judged_bits = bits[DISCARDED_BITS:DISCARDED_BITS + JUDGED_BITS]
    delays = np.arange(0, 6 * UI, 0.5e-12)
    height, width, best = measure.eye(time, differential, judged_bits, DISCARDED_BITS * UI, UI, delays)
    report("eye_height_mv", height * 1e3)
    report("eye_width_ui", width)
    report("eye_centre_ps", best * 1e12)

    # model eye on the same bits
    model_wave = model_waveform(bits, model.pulse_time, model.pulse, time, bits.mean(), model.limit)
    model_height, model_width, _ = measure.eye(time, model_wave, judged_bits, DISCARDED_BITS * UI, UI, delays)
    report("model_eye_height_mv", model_height * 1e3)
    report("model_eye_width_ui", model_width)
    if height > 0 and width > 0:
        report("eye_height_err_pct", abs(model_height - height) / height * 100)
        report("eye_width_err_pct", abs(model_width - width) / width * 100)

    # Average the slicer input over the judged bits and over the last pattern period in the run. Every
    # period holds the same bits, so a settled baseline gives both the same mean.
    pattern = 127 * UI
    start = DISCARDED_BITS * UI + best
    last = np.floor((time[-1] - best) / UI) * UI + best - pattern
    report("mean_first_mv", measure.average(time, differential, start, start + pattern) * 1e3)
    report("mean_last_mv", measure.average(time, differential, last, last + pattern) * 1e3)
    report("mean_apart_bits", round((last - start) / UI))

    # die supply and energy over the judged bits
    window = (time >= start) & (time <= start + JUDGED_BITS * UI)
    die = table["vdd_die"][window] - table["vss_die"][window]
    report("die_min_v", die.min())
    report("die_pp_mv", measure.span(die) * 1e3)
    energy = measure.energy_per_bit(time, -table["supply"], corner.vdd, start, start + JUDGED_BITS * UI, BIT_RATE)
    report("energy_pj_per_bit", energy * 1e12)

    # sampling instant of the handed-over code against clk0 at the d0 slicer
    clock_edges, phases = clock_phases(time, table["reference"], table["clk0"] - table["vss_die"], threshold)
    measured = float(np.median(phases[clock_edges > start]))
    difference = (model.clock_times[model.code] - measured + PERIOD / 2) % PERIOD - PERIOD / 2
    report("sample_offset_ps", difference * 1e12)
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="dumrx model and lane benches")
    parser.add_argument("--stage", choices=["model", "lane"], required=True)
    options = parser.parse_args(argv)
    try:
        corner = Corner.from_environment()
        model = model_stage(corner)
        if options.stage == "lane":
            lane_stage(corner, model)
    except (SimulationFailed, ValueError) as failure:
        print(f"lane bench failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
