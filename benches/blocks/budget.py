"""Mismatch budget of one pair by device group, on the bits bench at 27 C and the four flips conditions.

Run from the project root: python3 benches/blocks/budget.py --out /tmp/NAME/budget --seeds 8
"""

import argparse
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from wetmark.measure import MeasureError  # noqa: E402
from wetmark.post import pair_figures  # noqa: E402

# DEVICES THAT DRAW MISMATCH
# Number of nodes of each kit device that carries a mismatch section.
KIT_DEVICES = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4,
               "cap_cmim": 2, "rppd": 3, "rsil": 3, "rhigh": 3}

# DEVICE GROUPS
# First match wins, by file and instance name. Every mismatch device of the pair bench must fall in one group.
INPUTS, LOADS, TAILS = "comparator input pairs", "comparator loads and gain stage", "comparator tails and output logic"
CHARGE, DISCHARGE, MIM, COUPLER = "charge mirrors", "discharge mirrors", "MIM", "coupler"
LATCHES, SAMPLER, BIAS = "latches and steering", "sampler", "bias and ladder"
GROUPS = [INPUTS, LOADS, TAILS, CHARGE, DISCHARGE, MIM, COUPLER, LATCHES, SAMPLER, BIAS]
COMPARATOR_RULES = [(r"XMIN", INPUTS), (r"XML|XRL|XMG", LOADS), (r"XMT|XMO", TAILS)]
RULES = {
    "cells/comp_lo.sp": COMPARATOR_RULES,
    "cells/comp_hi.sp": COMPARATOR_RULES,
    "cells/core.sp": [(r"XMCP[AB]\d*$|XMDP", CHARGE), (r"XMCN[AB]\d*$|XMDN", DISCHARGE), (r"XC[ABD]\d*$", MIM),
                      (r"XMCPL$", COUPLER), (r"XM(EP|EN|[IJK][AB]|[ST][PN][AB])$", LATCHES)],
    "cells/latch.sp": [(r"X", LATCHES)],
    "cells/sampler.sp": [(r"X", SAMPLER)],
    "cells/pair.sp": [(r"XMB[IO]|XMT[IO]", SAMPLER), (r"X", BIAS)],
    "cells/bias.sp": [(r"X", BIAS)],
    "cells/pbias.sp": [(r"X", BIAS)],
    "cells/ladder.sp": [(r"X", BIAS)],
    "benches/pair_fixture.inc": [(r"X", BIAS)],
    "benches/idle_pairs.inc": [(r"X", BIAS)],
}
# Finer groups that can be asked for by name, each a part of one group above, by file and instance name.
SUBGROUPS = {"comp_hi input pairs": ("cells/comp_hi.sp", r"XMIN"), "comp_lo input pairs": ("cells/comp_lo.sp", r"XMIN"),
             "comp_hi loads and gain stage": ("cells/comp_hi.sp", r"XML|XRL|XMG"),
             "comp_lo loads and gain stage": ("cells/comp_lo.sp", r"XML|XRL|XMG"),
             "comp_hi loads": ("cells/comp_hi.sp", r"XML|XRL"), "comp_lo loads": ("cells/comp_lo.sp", r"XML|XRL"),
             "comp_hi gain stage": ("cells/comp_hi.sp", r"XMG"), "comp_lo gain stage": ("cells/comp_lo.sp", r"XMG"),
             "comp_hi tail": ("cells/comp_hi.sp", r"XMT"), "comp_lo tail": ("cells/comp_lo.sp", r"XMT"),
             "comp_hi output": ("cells/comp_hi.sp", r"XMO"), "comp_lo output": ("cells/comp_lo.sp", r"XMO")}
EVERY = "every source"

# CONDITIONS
CONDITIONS = {"27C_1.20V": (27, 1.2), "-40C_1.08V": (-40, 1.08), "-40C_1.32V": (-40, 1.32),
              "125C_1.08V": (125, 1.08), "125C_1.32V": (125, 1.32)}
REFERENCE = "27C_1.20V"

# Typical models with the mismatch sections, as signoff's bits and flips benches load them.
MODELS = [("cornerMOSlv.lib", "mos_tt_mismatch"), ("cornerMOShv.lib", "mos_tt_mismatch"),
          ("cornerRES.lib", "res_typ_mismatch"), ("cornerCAP.lib", "cap_typ_mismatch"),
          ("cornerHBT.lib", "hbt_typ_mismatch"), ("cornerDIO.lib", "dio_tt")]


class BudgetError(ValueError):
    """A netlist line or a result that the budget cannot use."""


# NETLIST COPIES

def device(line):
    """(name, nodes, kit device, parameters) of a mismatch device line, or None for any other line."""
    words = line.split(";")[0].split()
    if not words or not words[0][0] in "xX":
        return None
    kit = [index for index, word in enumerate(words) if word in KIT_DEVICES]
    if not kit:
        return None
    index = kit[0]
    if index - 1 != KIT_DEVICES[words[index]]:
        raise BudgetError(f"{words[0]}: {index - 1} nodes for {words[index]}, {KIT_DEVICES[words[index]]} expected")
    parameters = words[index + 1:]
    if any("=" not in word for word in parameters) or any(word.lower().startswith("mm_ok") for word in parameters):
        raise BudgetError(f"{words[0]}: parameters that the budget cannot rewrite: {' '.join(parameters)}")
    return words[0], words[1:index], words[index], parameters


def group_of(source, name, groups=RULES):
    for pattern, group in groups[source]:
        if re.match(pattern, name, re.I):
            return group
    raise BudgetError(f"{source}: {name} belongs to no device group")


def switched(text, source, keep):
    """The netlist text with mismatch off on every device outside keep(source, group).

    Each device switched off is followed by a dummy of the same kind on node 0 that draws its mismatch, so every
    device left on gets the same draw as in the bits bench with the same seed.
    """
    lines = []
    for line in joined(text).split("\n"):
        found = device(line)
        if found is None or keep(source, group_of(source, found[0]), found[0]):
            lines.append(line)
            continue
        name, nodes, kit, parameters = found
        lines.append(" ".join([name, *nodes, kit, *parameters, "mm_ok=0"]))
        lines.append(" ".join([f"{name}_draw", *["0"] * len(nodes), kit, *parameters]))
    return "\n".join(lines)


def joined(text):
    """Continuation lines joined to the line they continue."""
    if re.search(r"^\s*\+", text.split("\n")[0]):
        raise BudgetError("the first line is a continuation")
    return re.sub(r"\n\s*\+", " ", text)


def keeper(group):
    """Test of (file, device group, instance) that keeps mismatch on for the group asked for."""
    if group == EVERY:
        return lambda source, found, name: True
    if group in SUBGROUPS:
        file, pattern = SUBGROUPS[group]
        return lambda source, found, name: source == file and re.match(pattern, name, re.I) is not None
    if group in GROUPS:
        return lambda source, found, name: found == group
    raise BudgetError(f"unknown group {group!r}")


def library(config):
    """The cells that signoff puts into the bits bench, and the [spice] options."""
    data = tomllib.loads((ROOT / config).read_text())
    pattern = data["library"]["schematic"]
    return [pattern.format(cell=cell) for cell in data["library"]["cells"]], data.get("spice", {}).get("options", "")


def write_deck(folder, group, config, deck, keep_decks=False):
    """Switched copies of the cells, the fixture and the deck's body, in folder. Returns the body's path.

    With keep_decks, copies written by an earlier run of the budget stay as they are.
    """
    if keep_decks and (folder / "stamp").exists():
        return folder / "body.sp"
    folder.mkdir(parents=True, exist_ok=True)
    keep = keeper(group)
    cells, _ = library(config)
    parts = []
    for source in cells:
        parts.append(switched((ROOT / source).read_text(), source, keep))
    (folder / "cells.spice").write_text("\n".join(parts) + "\n")

    body = []
    for line in (ROOT / deck).read_text().split("\n")[1:]:
        include = re.match(r"\.include \$ROOT/(\S+)", line)
        if include:
            source = include[1]
            copy = folder / Path(source).name
            copy.write_text(switched((ROOT / source).read_text(), source, keep) + "\n")
            line = f".include {copy}"
        elif line.strip().lower() == ".end":
            continue
        body.append(line)
    text = switched("\n".join(body), "benches/pair_fixture.inc", keep).replace("$ROOT", str(ROOT))
    (folder / "body.sp").write_text(text + "\n")
    digest = hashlib.sha256()
    for path in sorted(folder.glob("*.s*")) + sorted(folder.glob("*.inc")):
        digest.update(path.read_bytes())
    (folder / "stamp").write_text(digest.hexdigest())
    return folder / "body.sp"


def header(seed, temperature, vdd, options):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    lines = [f".lib {models / name} {section}" for name, section in MODELS]
    lines.append(f".include {models / 'sg13g2_bondpad.lib'}")
    lines += [f".option seed={seed} {options}", f".temp {temperature}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def start_file(folder):
    """ngspice start-up file with the kit's compiled models, one thread."""
    osdi = sorted((Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


# RUNS

def run_one(task):
    folder, deck_folder, seed, temperature, vdd, options, start = task
    waves = folder / "waves.txt"
    stamp = (deck_folder / "stamp").read_text() + options

    # A run is reused only if it ran the same netlists.
    if (folder / "done").exists() and (folder / "done").read_text() == stamp:
        return read_lead(waves)
    folder.mkdir(parents=True, exist_ok=True)
    cells = deck_folder / "cells.spice"
    text = f"* budget run, seed {seed}, {temperature} C, {vdd} V\n{header(seed, temperature, vdd, options)}"
    text += f".include {cells}\n{(deck_folder / 'body.sp').read_text()}.end\n"
    (folder / "run.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(start))
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)
    errors = [line for line in (folder / "run.log").read_text().split("\n")
              if re.search(r"Timestep too small|^\s*Error|simulation\(s\) aborted|interrupted", line, re.I)]
    if errors:
        return math.nan
    (folder / "done").write_text(stamp)
    return read_lead(waves)


def read_lead(path):
    try:
        figures = pair_figures(path)
    except MeasureError:
        return math.nan
    return figures["lead"] * 1e12 if figures["oscillates"] else math.nan


# FIGURES

def sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise BudgetError("a sigma needs two finite leads or more")
    return float(np.std(values, ddof=1))


def weight(reference, condition):
    """Slope and residual sigma of the leads at a condition fitted on the same seeds' leads at the reference."""
    reference = np.asarray(reference, dtype=float)
    condition = np.asarray(condition, dtype=float)
    if reference.shape != condition.shape or reference.size < 3:
        raise BudgetError("a weight needs the same three seeds or more at both conditions")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(condition))):
        raise BudgetError("a weight needs finite leads")
    slope, offset = np.polyfit(reference, condition, 1)
    residual = condition - (slope * reference + offset)
    return float(slope), float(math.sqrt(np.sum(residual ** 2) / (reference.size - 2)))


def flips(reference, condition):
    return int(np.sum(np.sign(reference) != np.sign(condition)))


def dominance(sigmas, dominant):
    """Largest sigma of the other groups over the dominant group's sigma."""
    if dominant not in sigmas or len(sigmas) < 2:
        raise BudgetError(f"no {dominant!r} among the groups, or nothing to compare it with")
    return max(value for name, value in sigmas.items() if name != dominant) / sigmas[dominant]


def table(leads, conditions):
    """Rows of (group, condition, seeds, sigma, share, slope, residual, flips) from {group: {condition: [lead]}}.

    A failed run is a nan lead. Its seed leaves the sigma of its own condition and the weight against the reference.
    """
    if EVERY not in leads:
        raise BudgetError("the budget needs the run with every source on")
    rows = []
    for group, by_condition in leads.items():
        reference = np.asarray(by_condition[REFERENCE], dtype=float)
        for condition in conditions:
            values = np.asarray(by_condition[condition], dtype=float)
            every = np.asarray(leads[EVERY][condition], dtype=float)
            spread = sigma(values[np.isfinite(values)])
            share = spread ** 2 / sigma(every[np.isfinite(every)]) ** 2

            # Weights and flips compare the seeds that gave a lead at both conditions.
            both = np.isfinite(values) & np.isfinite(reference)
            if condition == REFERENCE:
                slope, residual, flipped = 1.0, 0.0, 0
            else:
                slope, residual = weight(reference[both], values[both])
                flipped = flips(reference[both], values[both])
            rows.append((group, condition, int(np.sum(both)), spread, share, slope, residual, flipped))
    return rows


def markdown(rows):
    lines = [f"| group | condition | seeds | sigma (ps) | share | weight | residual (ps) | flips |",
             "|---|---|---|---|---|---|---|---|"]
    for group, condition, count, spread, share, slope, residual, flipped in rows:
        lines.append(f"| {group} | {condition} | {count} | {spread:.0f} | {share:.3f} | {slope:.3f} | {residual:.0f} | "
                     f"{flipped} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--seeds", type=int, default=8)
    parser.add_argument("--groups", default=",".join([EVERY] + GROUPS))
    parser.add_argument("--conditions", default=",".join(CONDITIONS))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--config", default="signoff/wetmark.toml")
    parser.add_argument("--deck", default="benches/bits.sp")
    parser.add_argument("--keep-decks", action="store_true", help="reuse the netlist copies already in --out")
    parser.add_argument("--options", help="simulator options in place of the configuration's")
    arguments = parser.parse_args()

    # ngspice runs in each seed's folder, so the decks need whole paths
    arguments.out = arguments.out.resolve()
    groups = arguments.groups.split(",")
    conditions = arguments.conditions.split(",")
    if EVERY not in groups or REFERENCE not in conditions:
        raise SystemExit(f"the budget needs the group {EVERY!r} and the condition {REFERENCE}")
    _, options = library(arguments.config)
    options = options if arguments.options is None else arguments.options
    start = start_file(arguments.out / "spice")

    tasks, keys = [], []
    for group in groups:
        deck_folder = arguments.out / re.sub(r"\W+", "_", group)
        write_deck(deck_folder, group, arguments.config, arguments.deck, arguments.keep_decks)
        for condition in conditions:
            temperature, vdd = CONDITIONS[condition]
            for seed in range(1, arguments.seeds + 1):
                tasks.append((deck_folder / condition / f"seed{seed}", deck_folder, seed, temperature, vdd, options,
                              start))
                keys.append((group, condition, seed))
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(run_one, tasks))

    leads = {group: {condition: [] for condition in conditions} for group in groups}
    for (group, condition, seed), lead in zip(keys, results):
        leads[group][condition].append(lead)
    (arguments.out / "leads.json").write_text(json.dumps(leads, indent=1))
    failed = [f"{group} {condition} seed {seed}" for (group, condition, seed), lead in zip(keys, results)
              if not math.isfinite(lead)]

    rows = table(leads, conditions)
    text = markdown(rows)
    sigmas = {row[0]: row[3] for row in rows if row[1] == REFERENCE and row[0] != EVERY}
    if INPUTS in sigmas and len(sigmas) > 1:
        text += f"\n\nlargest other group over the input pairs at {REFERENCE}: {dominance(sigmas, INPUTS):.2f}"
    if failed:
        text += f"\n\nruns without a lead, left out: {', '.join(failed)}"
    (arguments.out / "budget.md").write_text(text + "\n")
    print(text)
    if failed:
        raise SystemExit(1)


if __name__ == "__main__":
    main()
