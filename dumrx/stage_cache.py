"""Model stage shared between runs"""

import contextlib
import fcntl
import hashlib
import os
import pickle
import re

from dumrx import runner
from dumrx.runner import ROOT, progress, report

FOLDER = ROOT / "build" / "model_stage"
SOURCES = ("spice", "benches", "dumrx")

# ngspice's seed drives no part of the model stage, which draws its aggressor from its own seed
_SEED_LINE = re.compile(r"^\.option\s+seed\s*=\s*\S+$", re.I)
_PARAM_LINE = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)$", re.I)


def header_settings(text):
    """The header's cards without comments or the seed, numeric parameters written one way."""
    settings = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*") or _SEED_LINE.match(line):
            continue
        match = _PARAM_LINE.match(line)
        if match:
            try:
                line = f".param {match.group(1).lower()}={float(match.group(2))!r}"
            except ValueError:
                pass
        settings.append(line)
    return "\n".join(settings)


def key(corner, sources=SOURCES, root=ROOT):
    """Digest of everything that the model stage reads: the corner's header and netlist and the project's
    circuits, benches and code."""
    digest = hashlib.sha256()
    header = header_settings(corner.header.read_text())
    cells = "\n".join(line for line in corner.netlist.read_text().splitlines() if not line.startswith("*"))
    for part in (header, cells):
        digest.update(part.encode())
        digest.update(b"\0")
    for folder in sources:
        for path in sorted((root / folder).rglob("*")):
            if path.is_file() and "__pycache__" not in path.parts:
                digest.update(str(path.relative_to(root)).encode())
                digest.update(b"\0")
                digest.update(path.read_bytes())
    return digest.hexdigest()[:24]


@contextlib.contextmanager
def recording():
    """Collect the figures reported inside the block."""
    figures = []
    runner.RECORDERS.append(figures)
    try:
        yield figures
    finally:
        runner.RECORDERS.remove(figures)


def shared(corner, compute, folder=FOLDER):
    """compute(corner), or its stored value from an earlier run with the same key.

    The model, lane and logic benches at one corner run the same model stage. The first run to reach it
    computes and stores the value with the figures that it reported; the others wait on the lock and then
    print the stored figures again, so that every bench still reports them.
    """
    place = folder / key(corner)
    place.mkdir(parents=True, exist_ok=True)
    stored = place / "stage.pickle"
    with open(place / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stored.exists():
            try:
                with open(stored, "rb") as handle:
                    value, figures = pickle.load(handle)
            except (OSError, EOFError, pickle.UnpicklingError, AttributeError, ValueError) as failure:
                progress(f"model: stored stage in {place} unreadable ({failure}), running it again")
            else:
                progress(f"model: stage taken from an earlier run at the same key, {place.name}")
                for name, figure in figures:
                    report(name, figure)
                report("model_stage_stored", 1)
                return value

        with recording() as figures:
            value = compute(corner)
        partial = place / f"stage.{os.getpid()}.tmp"
        with open(partial, "wb") as handle:
            pickle.dump((value, figures), handle)
        partial.replace(stored)
        report("model_stage_stored", 0)
        return value
