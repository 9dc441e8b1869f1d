"""The pair benches bits and flips, run as signoff commands.

Run as `python3 -m wetmark.pair_bench bits` or `python3 -m wetmark.pair_bench flips` in the project root, under
signoff's command bench, which gives the run's header (corner, temperature, supply and seed), netlist and folder.

bits simulates benches/bits.sp at the run's condition. flips simulates benches/flips.sp at the row's temperature
and supply, and takes the seed's own bit at 27 C and 1.2 V from benches/bits.sp with the same header and netlist.
That reference is the same deck for the seed's four flips conditions and for its bits run at typical, so every
bits.sp run is kept in build/pair_runs under a digest of its whole deck (header, netlist, deck and included files,
comments aside) and its ngspice start-up lines, and taken from there when the digest is found again: each seed's
27 C run is simulated once where it was simulated five times. A kept run is the output of that very deck; a
changed cell, fixture, model corner, seed, temperature or supply gives another digest. `make check` empties the
store first, so that every run of a sign-off is simulated in it.
"""

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from wetmark import post
from wetmark.measure import MeasureError
from wetmark.model import ModelError, condition_header, kit_models, log_faults, spiceinit

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
STORE = ROOT / "build" / "pair_runs"
REFERENCE = (27.0, 1.2)
DONE = "done"
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


class BenchError(RuntimeError):
    """A run that failed or an input that cannot be used."""


# DECKS

def expanded(text, root, seen=()):
    """Deck text with every .include of a project file ($ROOT/...) written out in place, recursively."""
    lines = []
    for line in text.split("\n"):
        found = INCLUDE.match(line.strip())
        if found and found.group(1).startswith("$ROOT/"):
            path = root / found.group(1)[len("$ROOT/"):]
            if path in seen:
                raise BenchError(f"{path} includes itself")
            if not path.is_file():
                raise BenchError(f"included file {path} not found")
            lines.append(expanded(path.read_text(), root, seen + (path,)))
        else:
            lines.append(line)
    return "\n".join(lines)


def deck_text(deck, header, netlist, root=ROOT):
    """A whole deck: the deck's title, the header, the netlist, then the deck's body with its project files."""
    title, _, body = deck.read_text().partition("\n")
    return f"{title}\n{header.rstrip()}\n{netlist.rstrip()}\n{expanded(body, root)}\n"


def digest(text, init):
    """SHA-256 of a deck and its start-up lines, without comment and blank lines and with spaces evened."""
    kept = []
    for line in (init + "\n" + text).split("\n"):
        line = " ".join(line.split())
        if line and not line.startswith("*"):
            kept.append(line)
    return hashlib.sha256("\n".join(kept).encode()).hexdigest()


# RUNS

def simulate(folder, text, init):
    """One ngspice run of a whole deck in its folder; a non-zero exit or a fault in its log is an error."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    faults = log_faults((folder / "run.log").read_text(errors="replace"))
    if result.returncode != 0 or faults:
        raise BenchError(f"ngspice in {folder} failed (exit {result.returncode}): {'; '.join(faults[:3])}")


def kept_run(text, init, store=STORE, run=simulate):
    """The folder of a finished run of this deck, simulated here unless the store holds it.

    Returns the folder and whether it was simulated in this call. A lock on the digest makes a second run of the
    same deck wait for the first rather than simulate it again. A folder without its done mark is a run that did
    not finish, and is simulated again.
    """
    key = digest(text, init)
    store.mkdir(parents=True, exist_ok=True)
    folder = store / key
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (folder / DONE).is_file():
            return folder, False
        partial = store / f"{key}.partial"
        shutil.rmtree(partial, ignore_errors=True)
        shutil.rmtree(folder, ignore_errors=True)
        run(partial, text, init)
        (partial / DONE).write_text(key + "\n")
        partial.rename(folder)
        return folder, True


def copy_outputs(source, target, rename=None):
    """Copies a run's deck, log and written waves into the bench's run folder, each under its new name if given."""
    rename = rename or {}
    for path in sorted(source.iterdir()):
        if path.suffix in (".txt", ".sp", ".log") and path.name != DONE:
            shutil.copyfile(path, target / rename.get(path.name, path.name))


# BENCHES

def bits(work, header, netlist, condition, init, store=STORE, run=simulate):
    text = deck_text(BENCHES / "bits.sp", condition_header(header, *condition), netlist)
    folder, simulated = kept_run(text, init, store, run)
    copy_outputs(folder, work)
    note(work, "run", folder, simulated)
    return post.bits(work)


def flips(work, header, netlist, condition, init, store=STORE, run=simulate):
    run(work, deck_text(BENCHES / "flips.sp", condition_header(header, *condition), netlist), init)
    text = deck_text(BENCHES / "bits.sp", condition_header(header, *REFERENCE), netlist)
    folder, simulated = kept_run(text, init, store, run)
    (work / "reference").mkdir(exist_ok=True)
    copy_outputs(folder, work / "reference")
    shutil.copyfile(folder / "waves.txt", work / "waves_ref.txt")
    note(work, "reference at 27 C and 1.2 V", folder, simulated)
    return post.flips(work)


def note(work, what, folder, simulated):
    how = "simulated in this run" if simulated else "found in the store, simulated by an earlier run"
    (work / "pair_run.txt").write_text(f"{what}: {folder.name}, {how}\n")


MEASURES = {"bits": bits, "flips": flips}


def main(argv):
    if len(argv) != 2 or argv[1] not in MEASURES:
        print(f"usage: python3 -m wetmark.pair_bench {{{','.join(MEASURES)}}}", file=sys.stderr)
        return 2
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        condition = (float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
        init = spiceinit(kit_models(header))
    except (KeyError, OSError, ValueError) as error:
        print(f"pair_bench: bench environment incomplete: {error}", file=sys.stderr)
        return 2
    try:
        figures = MEASURES[argv[1]](work, header, netlist, condition, init)
    except (BenchError, ModelError, MeasureError, OSError) as error:
        print(f"pair_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
