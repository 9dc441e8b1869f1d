"""Wide seed record of the flips bench: the flips row judged on each draw, and the turning of the leads.

Run as `python3 -m wetmark.wide [--limits FILE] FOLDER...`, one folder per draw as
`signoff sim ... flips --seed N --out FOLDER` wrote it. Each draw is judged on its own at each of the bench's
conditions against the specification's flips row (the share of flipped samples, 2 of 32 at most), whose limit
and sample count are read from the limits file. For each condition it also prints each flipped sample with its
lead at 27 C and 1.2 V, and how far the leads there have turned against their 27 C leads over every draw: the
leads at the condition are fitted as a + b * (lead at 27 C), and the residual's rms over the sigma of the leads
at the condition is the share that no single scale explains. It exits with 1 when any draw misses the row.
"""

import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from wetmark.measure import MeasureError

RUN_NAME = re.compile(r"^tt_temp_(?P<temp>-?[\d.]+)_vdd_(?P<vdd>[\d.]+)_sample_(?P<sample>\d+)$")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NEEDED = ("flipped", "lead_ref_ps", "lead_row_ps")
SAMPLES = 32
LIMITS = Path("signoff/wetmark.limits.toml")
ROW = "flips"


def read_run(path):
    """The figures that one flips run printed in its command.log."""
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            raise MeasureError(f"{path}: unread line {line!r}")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}: {match.group(1)} is not a number") from None
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return figures


def read_draw(folder, samples=SAMPLES):
    """{(temp, vdd): {sample: figures}} of one draw; every condition must hold the same samples, as many as asked."""
    root = Path(folder) / "spec" / "flips"
    if not root.is_dir():
        raise MeasureError(f"{root} does not exist")
    draw = {}
    for run in sorted(root.iterdir()):
        match = RUN_NAME.match(run.name)
        if not match:
            raise MeasureError(f"{run}: not a flips run folder of the typical corner")
        log = run / "command.log"
        if not log.is_file():
            raise MeasureError(f"{run}: no command.log, the run never started")
        condition = (float(match.group("temp")), float(match.group("vdd")))
        draw.setdefault(condition, {})[int(match.group("sample"))] = read_run(log)
    if not draw:
        raise MeasureError(f"no flips runs under {root}")
    names = set(next(iter(draw.values())))
    for condition, runs in draw.items():
        if len(runs) != samples or set(runs) != names:
            raise MeasureError(f"{folder}: {len(runs)} samples at {condition}, the same {samples} expected at each")
    return draw


def flips_row(limits=LIMITS):
    """(largest flipped share, samples per draw) of the specification's flips row."""
    try:
        specs = tomllib.loads(Path(limits).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{limits}: {error}") from None
    rows = [spec for spec in specs if spec.get("name") == ROW]
    if len(rows) != 1:
        raise MeasureError(f"{limits}: {len(rows)} rows named {ROW}, one expected")
    row = rows[0]
    if row.get("figure") != "flips.flipped" or row.get("statistic") != "mean" or "max" not in row:
        raise MeasureError(f"{limits}: row {ROW} is not a largest mean of flips.flipped")
    return float(row["max"]), int(row.get("samples", SAMPLES))


def turning(reference, row):
    """Scale b of the fit row = a + b * reference, and the residual's rms over the sigma of row."""
    reference, row = np.asarray(reference, dtype=float), np.asarray(row, dtype=float)
    if reference.size < 3 or reference.size != row.size:
        raise MeasureError("a fit needs three or more pairs of leads")
    slope, offset = np.polyfit(reference, row, 1)
    residual = row - (offset + slope * reference)
    return float(slope), float(np.sqrt(np.mean(residual ** 2)) / np.std(row))


def record(folders, samples=SAMPLES, largest=None):
    """Per condition: flipped count, samples run, flipped (draw, sample, lead at 27 C), the turning of the leads,
    and per draw its flipped count and whether its share is within the largest share given."""
    draws = {str(folder): read_draw(folder, samples) for folder in folders}
    conditions = sorted(set().union(*draws.values()))
    result = {}
    for condition in conditions:
        flipped, reference, row, per_draw = [], [], [], {}
        for name, draw in draws.items():
            if condition not in draw:
                raise MeasureError(f"{name}: no runs at {condition}")
            count = 0
            for sample, figures in sorted(draw[condition].items()):
                reference.append(figures["lead_ref_ps"])
                row.append(figures["lead_row_ps"])
                if figures["flipped"] not in (0.0, 1.0):
                    raise MeasureError(f"{name} sample {sample}: flipped = {figures['flipped']:g}, not 0 or 1")
                if figures["flipped"]:
                    flipped.append((name, sample, figures["lead_ref_ps"]))
                    count += 1
            runs = len(draw[condition])
            met = None if largest is None else count / runs <= largest
            per_draw[name] = {"flipped": count, "runs": runs, "met": met}
        slope, share = turning(reference, row)
        result[condition] = {"flipped": len(flipped), "runs": len(row), "which": flipped,
                             "scale": slope, "residual_share": share, "per_draw": per_draw}
    return result


def main(argv):
    args = argv[1:]
    limits = LIMITS
    if args[:1] == ["--limits"]:
        if len(args) < 2:
            args = []
        else:
            limits, args = Path(args[1]), args[2:]
    if not args:
        print("usage: python3 -m wetmark.wide [--limits FILE] DRAW_FOLDER...", file=sys.stderr)
        return 2
    try:
        largest, samples = flips_row(limits)
        result = record(args, samples, largest)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    allowed = int(largest * samples + 1e-9)
    missed = 0
    print(f"flips row per draw: {allowed} of {samples} at most at each condition")
    for (temp, vdd), figures in result.items():
        print(f"{temp:g} C, {vdd:g} V: {figures['flipped']} of {figures['runs']} flipped, leads {figures['scale']:.3f} "
              f"times their 27 C leads, residual {figures['residual_share']:.3f} of sigma")
        for name, draw in figures["per_draw"].items():
            verdict = "met" if draw["met"] else "MISSED"
            missed += not draw["met"]
            print(f"    {name}: {draw['flipped']} of {draw['runs']}, {verdict}")
        for name, sample, lead in figures["which"]:
            print(f"    {name} sample {sample}: {lead:.1f} ps at 27 C")
    print(f"draws and conditions missed: {missed}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
