"""Stored model stages"""

import contextlib
import fcntl
import hashlib
import io
import os
import pickle
import re
import shutil
import sys
import tempfile
import time
from pathlib import Path

from dumrx.runner import ROOT, SimulationFailed, progress

# The lane, model, logic and mismatched-lane benches all begin with the same model stage. A run keeps
# its stage under a digest of everything that the stage reads, and a later run whose digest is the same
# takes the stage from there instead of simulating it again.
STORE = ROOT / "build" / "stages"
SOURCES = ("spice", "benches", "dumrx")

# paths that change from run to run; the digest takes the files' text instead
PATH_SETTINGS = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")

RESULT = "result.pickle"
PRINTED = "printed.txt"


def without_comments(text):
    """Netlist or header text less its comment lines, which name the bench or settings of the run."""
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))


def _setting_line(name):
    return re.compile(rf"^\s*\.param\s+{re.escape(name)}\s*=", re.I)


def digest(corner, stage, root=ROOT, environment=None, ignore=()):
    """Digest of the stage's name, the project's circuits, benches and code, the corner's header and
    netlist text, and the run's settings, less the settings named in ignore."""
    environment = os.environ if environment is None else environment
    left_out = {f"SIGNOFF_{name.upper()}" for name in ignore}
    header = "\n".join(line for line in without_comments(corner.header.read_text()).splitlines()
                       if not any(_setting_line(name).match(line) for name in ignore))
    hashed = hashlib.sha256()

    def add(label, data):
        hashed.update(label.encode() + b"\0" + data + b"\0")

    add("stage", stage.encode())
    for folder in SOURCES:
        for path in sorted((root / folder).rglob("*")):
            if path.is_file() and "__pycache__" not in path.parts and path.suffix != ".pyc":
                add(str(path.relative_to(root)), path.read_bytes())
    add("header", header.encode())
    add("netlist", without_comments(corner.netlist.read_text()).encode())
    for key in sorted(environment):
        if key.startswith("SIGNOFF_") and key not in PATH_SETTINGS and key not in left_out:
            add(key, str(environment[key]).encode())
    add("PDK_ROOT", environment.get("PDK_ROOT", "").encode())
    return hashed.hexdigest()


class _Tee(io.TextIOBase):
    """Standard output that is also kept."""

    def __init__(self, stream):
        self.stream, self.kept = stream, io.StringIO()

    def write(self, text):
        self.kept.write(text)
        return self.stream.write(text)

    def flush(self):
        self.stream.flush()


def _complete(entry, files):
    return all((entry / name).is_file() for name in (RESULT, PRINTED, *files))


def _decks_naming(folder, since, names):
    """Decks written in the folder since the given time that name any of the settings."""
    pattern = re.compile(r"\b(" + "|".join(re.escape(name) for name in names) + r")\b", re.I)
    return sorted(deck.name for deck in folder.glob("*.sp")
                  if deck.stat().st_mtime >= since and pattern.search(deck.read_text(errors="replace")))


def reuse(corner, stage, make, files=(), root=ROOT, environment=None, ignore=()):
    """The stage's result: from the store when a run with the same digest left it complete, or else from
    make(), whose standard output and the named files in the run's folder are then stored.

    A stored stage prints again what it printed, and its files are copied into the run's folder. The
    settings named in ignore stay out of the digest, and a deck of make() that names one fails the run.
    """
    store = root / STORE.relative_to(ROOT)
    key = digest(corner, stage, root, environment, ignore)
    entry = store / stage / key[:24]
    store.joinpath(stage).mkdir(parents=True, exist_ok=True)

    # one run makes a digest's stage while the others wait for it
    with open(store / stage / f"{key[:24]}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if _complete(entry, files):
            progress(f"{stage}: stage taken from {entry}, stored by a run with the same digest")
            try:
                result = pickle.loads((entry / RESULT).read_bytes())
            except (pickle.UnpicklingError, EOFError, AttributeError) as problem:
                raise SimulationFailed(f"the stored {stage} stage in {entry} can't be read: {problem}")
            for name in files:
                shutil.copyfile(entry / name, corner.folder / name)
            sys.stdout.write((entry / PRINTED).read_text())
            sys.stdout.flush()
            return result

        tee = _Tee(sys.stdout)
        started = time.time() - 1
        with contextlib.redirect_stdout(tee):
            result = make()
        if ignore and (naming := _decks_naming(corner.folder, started, ignore)):
            raise SimulationFailed(f"the {stage} stage's digest leaves out {', '.join(ignore)}, "
                                   f"which its decks {', '.join(naming)} name")
        made = Path(tempfile.mkdtemp(prefix=f"{key[:24]}.", dir=store / stage))
        for name in files:
            shutil.copyfile(corner.folder / name, made / name)
        (made / PRINTED).write_text(tee.kept.getvalue())
        (made / RESULT).write_bytes(pickle.dumps(result))
        shutil.rmtree(entry, ignore_errors=True)
        os.rename(made, entry)
        return result
