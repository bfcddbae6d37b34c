"""Supply budget by stage"""

import sys

import numpy as np

from dumrx import mismatch, psrr, runner
from dumrx.runner import ROOT, SimulationFailed, progress, report

SEEDS = psrr.SEEDS
STOP = psrr.STOP

# each tap: its name, its differential nodes, and the block whose output it is
TAPS = (
    ("tia", "xafe.tiap", "xafe.tian", "xafe.xtia"),
    ("stage1", "xafe.ch1p", "xafe.ch1n", "xafe.xch1"),
    ("stage2", "xafe.ch2p", "xafe.ch2n", "xafe.xch2"),
    ("stage3", "outp", "outn", "xafe.xch3"),
)


def columns():
    """wrdata probes: each tap's differential as real and imaginary parts, and its common mode in volts a volt."""
    probes = []
    for name, plus, minus, _ in TAPS:
        probes.append((f"{name}_re", f"real(v({plus})-v({minus}))"))
        probes.append((f"{name}_im", f"imag(v({plus})-v({minus}))"))
        probes.append((f"{name}_cm", f"mag((v({plus})+v({minus}))/2)"))
    return probes


def differential_db(table, name, less=None):
    """A tap's differential in dB, less the same tap of another run (complex) where given."""
    value = table[f"{name}_re"] + 1j * table[f"{name}_im"]
    if less is not None:
        if len(less["time"]) != len(table["time"]) or not np.allclose(less["time"], table["time"], rtol=1e-9):
            raise SimulationFailed("the runs to subtract have different sweeps")
        value = value - (less[f"{name}_re"] + 1j * less[f"{name}_im"])
    magnitude = np.abs(value)
    if not np.all(np.isfinite(magnitude)):
        raise SimulationFailed(f"{name}: non-finite differential")
    return 20 * np.log10(np.maximum(magnitude, 1e-15))


def peak(frequency, values):
    """(highest value, its frequency) over the sweep."""
    values = np.asarray(values, dtype=float)
    if values.size != len(frequency) or values.size < 2 or not np.all(np.isfinite(values)):
        raise SimulationFailed("a sweep column is short or not finite")
    index = int(np.argmax(values))
    return float(values[index]), float(frequency[index])


def at_ends(frequency, values):
    """Values at the sweep's first and last points, 1 kHz and 6 GHz."""
    psrr.check_span(frequency)
    return float(values[0]), float(values[-1])


def worst(entries):
    """The entry (value, seed, frequency) with the highest value; ties go to the lower seed."""
    entries = list(entries)
    if not entries:
        raise SimulationFailed("no samples")
    if not all(np.isfinite(value) for value, _, _ in entries):
        raise SimulationFailed(f"non-finite sample values: {entries}")
    return max(entries, key=lambda entry: (entry[0], -entry[1]))


def run_sample(corner, netlist, seed, under):
    """Sweep from the die supply with one seed's mismatch, drawn below `under` alone or everywhere."""
    label = under.split(".")[-1] if under else "all"
    drawn = netlist.sample(seed, {"xafe": "afe"}, under=under)
    copies = corner.folder / f"stages_seed{seed}_{label}.spice"
    copies.write_text(f"* front end, mismatch seed {seed}, drawn on {under or 'every block'}\n{drawn.text}")
    table = runner.run_deck(corner, f"stages_seed{seed}_{label}",
                            psrr.deck_body(copies.name, drawn.cells["xafe"]), STOP, columns())
    psrr.check_span(table["time"])
    return table


def between_taps(table):
    """Each tap's gain over the tap ahead of it at 1 kHz and 6 GHz, in dB, and the first tap's own level."""
    gains = {}
    previous = None
    for name, _, _, _ in TAPS:
        low, high = at_ends(table["time"], differential_db(table, name))
        gains[name] = (low, high) if previous is None else (low - previous[0], high - previous[1])
        previous = (low, high)
    return gains


def nominal_run(corner, drive):
    """Sweep of the front end without mismatch, from the die supply or from the photodiode."""
    table = runner.run_deck(corner, f"stages_nominal_{drive}",
                            psrr.deck_body(ROOT / "spice" / "afe.sp", "afe", drive=drive), STOP, columns())
    psrr.check_span(table["time"])
    return table


def own_conversion(table, nominal, index):
    """A block's own conversion at its output in dB: the first block's whole differential, since nothing
    ahead of it converts, and for a later block the change from the run without mismatch, which takes
    out what the blocks ahead pass on from their symmetric devices."""
    name = TAPS[index][0]
    return differential_db(table, name, less=None if index == 0 else nominal)


def main():
    try:
        corner = runner.Corner.from_environment()

        # read the cells and the front end above them
        netlist = mismatch.Netlist(corner.netlist.read_text(), str(corner.netlist))
        netlist.add((ROOT / "spice" / "afe.sp").read_text(), "spice/afe.sp")

        # symmetric devices
        nominal = nominal_run(corner, "supply")

        # each seed: every block drawn, then each block alone
        cm = {name: [] for name, *_ in TAPS}
        own = {name: [] for name, *_ in TAPS}
        total = {name: [] for name, *_ in TAPS}
        ends = {name: [] for name, *_ in TAPS}
        for seed in SEEDS:
            table = run_sample(corner, netlist, seed, None)
            frequency = table["time"]
            for name, *_ in TAPS:
                value, at = peak(frequency, differential_db(table, name))
                total[name].append((value, seed, at))
                value, at = peak(frequency, table[f"{name}_cm"])
                cm[name].append((value, seed, at))
                ends[name].append(at_ends(frequency, differential_db(table, name)))
            for index, (name, _, _, block) in enumerate(TAPS):
                table = run_sample(corner, netlist, seed, block)
                value, at = peak(table["time"], own_conversion(table, nominal, index))
                own[name].append((value, seed, at))
            progress(f"seed {seed}: " + ", ".join(f"{name} {own[name][-1][0]:.1f}/{total[name][-1][0]:.1f} dB"
                                                 for name, *_ in TAPS))

        # signal gain between the taps
        gains = between_taps(nominal_run(corner, "photodiode"))
    except (SimulationFailed, mismatch.MismatchError, ValueError, OSError) as failure:
        print(f"supply_stages bench failed: {failure}", file=sys.stderr)
        return 1

    for name, *_ in TAPS:
        value, at = peak(nominal["time"], differential_db(nominal, name))
        report(f"{name}_nominal_db", value)
        report(f"{name}_nominal_ghz", at / 1e9)
        value, seed, at = worst(cm[name])
        report(f"{name}_cm_v_per_v", value)
        report(f"{name}_cm_ghz", at / 1e9)
        value, seed, at = worst(own[name])
        report(f"{name}_own_db", value)
        report(f"{name}_own_seed", seed)
        report(f"{name}_own_ghz", at / 1e9)
        value, seed, at = worst(total[name])
        report(f"{name}_total_db", value)
        report(f"{name}_total_seed", seed)
        report(f"{name}_total_ghz", at / 1e9)
        report(f"{name}_total_db_at_1khz", max(low for low, _ in ends[name]))
        report(f"{name}_total_db_at_6ghz", max(high for _, high in ends[name]))
        low, high = gains[name]
        unit = "dbohm" if name == "tia" else "db"
        report(f"{name}_gain_{unit}_at_1khz", low)
        report(f"{name}_gain_{unit}_at_6ghz", high)
    report("start_hz", psrr.START)
    report("samples", len(list(SEEDS)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
