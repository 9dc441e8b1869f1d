import json
import math
import re
import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DOC = Path(__file__).resolve().parent
BUILD = Path("build/signoff/wetmark")
SWEEP = Path("build/datasheet_sweep")
BUDGET = Path("build/budget")

RUN_NAME = re.compile(r"^(?P<corner>[a-z]+(?:_[a-z]+)?)(?:_temp_(?P<temp>-?[\d.]+)_vdd_(?P<vdd>[\d.]+))?"
                      r"(?:_sample_(?P<sample>\d+))?$")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

FREQUENCY_LIMITS = (20.0, 30.0)   # MHz, row frequency
PAIR_WINDOW_FREQUENCY = 23.5      # MHz, the lowest that keeps a pair within 1.1 us
REFERENCE = "27 C, 1.2 V"


class PlotError(Exception):
    pass


# READING RUN FOLDERS

def read_figures(path):
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PlotError(f"{path}: {match.group(1)} is not a number")
    return figures


def bench_runs(folder, bench, needed):
    """Each run folder of one bench with its corner, temperature, supply, sample and figures."""
    root = folder / "spec" / bench
    if not root.is_dir():
        raise PlotError(f"{root} does not exist")
    runs, missing = [], []
    for run in sorted(root.iterdir()):
        match = RUN_NAME.match(run.name)
        if not run.is_dir() or not match:
            continue
        log = run / "command.log"
        figures = read_figures(log) if log.is_file() else {}
        if not all(name in figures for name in needed):
            missing.append(run.name)
            continue
        runs.append({
            "corner": match.group("corner"),
            "temp": float(match.group("temp")) if match.group("temp") else None,
            "vdd": float(match.group("vdd")) if match.group("vdd") else None,
            "sample": int(match.group("sample")) if match.group("sample") else None,
            **figures,
        })
    if missing:
        raise PlotError(f"{bench} runs without {', '.join(needed)}: {', '.join(missing)}")
    if not runs:
        raise PlotError(f"no run under {root} printed {', '.join(needed)}")
    return runs


def save(figure, name):
    path = DOC / name
    figure.savefig(path, dpi=100, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"{path} ({path.stat().st_size // 1024} kB)")


# FLIPS BENCH

def plot_flips(build):
    runs = bench_runs(build, "flips", ["flipped", "lead_ref_ps"])
    conditions = sorted({(run["temp"], run["vdd"]) for run in runs})

    # Every condition reruns the same draw at the reference, so the reference leads must agree.
    reference = {}
    for run in runs:
        lead = reference.setdefault(run["sample"], run["lead_ref_ps"])
        if abs(lead - run["lead_ref_ps"]) > 0.5:
            raise PlotError(f"sample {run['sample']}: reference leads {lead} and {run['lead_ref_ps']} ps differ")
    samples = sorted(reference)

    figure, (leads, marks) = plt.subplots(2, 1, figsize=(6.4, 3.8), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    leads.bar(samples, [reference[s] for s in samples], color="0.55", width=0.7)
    leads.axhline(0, color="black", linewidth=0.6)
    leads.set_yscale("symlog", linthresh=100)
    leads.set_ylabel(f"lead at {REFERENCE} (ps)", fontsize=8)
    leads.set_title(f"Lead of A over B, {len(samples)} seeds, flipped bits per condition", fontsize=9)

    for row, (temp, vdd) in enumerate(conditions):
        here = {run["sample"]: run["flipped"] for run in runs if (run["temp"], run["vdd"]) == (temp, vdd)}
        flipped = [s for s in samples if here.get(s) == 1]
        kept = [s for s in samples if here.get(s) == 0]
        marks.scatter(kept, [row] * len(kept), s=6, color="0.75")
        marks.scatter(flipped, [row] * len(flipped), s=28, marker="x", color="tab:red")
        for sample in flipped:
            leads.axvspan(sample - 0.4, sample + 0.4, color="tab:red", alpha=0.08, linewidth=0)
        marks.text(samples[-1] + 1, row, f"{len(flipped)}/{len(here)}", va="center", fontsize=7)
    marks.set_yticks(range(len(conditions)))
    marks.set_yticklabels([f"{temp:g} C, {vdd:g} V" for temp, vdd in conditions], fontsize=7)
    marks.set_ylim(-0.7, len(conditions) - 0.3)
    marks.set_xlabel("seed", fontsize=8)
    marks.set_xlim(0, samples[-1] + 3)
    for axes in (leads, marks):
        axes.tick_params(labelsize=7)
    figure.tight_layout()
    save(figure, "flips_leads.png")


# FREQUENCY SWEEP

def plot_frequency(build, sweep):
    runs = bench_runs(sweep, "bits", ["freq_mhz"])
    corners = [run for run in bench_runs(build, "bits", ["freq_mhz"]) if run["sample"] is None]
    supplies = sorted({run["vdd"] for run in runs if run["vdd"] is not None})
    if not supplies:
        raise PlotError(f"{sweep} holds no run at a set supply and temperature")

    figure, axes = plt.subplots(figsize=(5.4, 3.4))
    for vdd in supplies:
        points = sorted((run["temp"], run["freq_mhz"]) for run in runs if run["vdd"] == vdd)
        axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", markersize=3,
                  label=f"tt, {vdd:g} V")
    corner_temps = {"tt": 27, "ss_cold": -40, "ff_hot": 125}
    for run in corners:
        if run["corner"] in corner_temps:
            axes.scatter(corner_temps[run["corner"]], run["freq_mhz"], marker="s", s=22, color="black", zorder=3,
                         label="CI corners" if run is corners[0] else None)
            axes.annotate(run["corner"], (corner_temps[run["corner"]], run["freq_mhz"]), fontsize=6,
                          xytext=(4, 4), textcoords="offset points")
    for limit in FREQUENCY_LIMITS:
        axes.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
    axes.axhline(PAIR_WINDOW_FREQUENCY, color="tab:orange", linewidth=0.8, linestyle=":")
    axes.text(30, PAIR_WINDOW_FREQUENCY + 0.15, "23.5 MHz, pair window", fontsize=6, color="tab:orange")
    axes.set_xlim(-50, 145)
    axes.set_ylim(FREQUENCY_LIMITS[0] - 1, FREQUENCY_LIMITS[1] + 1)
    axes.set_xlabel("temperature (C)", fontsize=8)
    axes.set_ylabel("frequency (MHz)", fontsize=8)
    axes.set_title("Locked pair frequency, mismatch off", fontsize=9)
    axes.tick_params(labelsize=7)
    axes.legend(fontsize=6, loc="lower center", ncol=4, frameon=False)
    figure.tight_layout()
    save(figure, "frequency_temperature.png")


# MISMATCH BUDGET

PLANNED_INPUT_SHARE = 0.85
INPUTS = "comparator input pairs"


def plot_budget(budget):
    """Each group's share of the summed lead variance at each condition of a budget bench output."""
    path = budget / "leads.json"
    try:
        leads = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise PlotError(f"{path}: {error}")
    groups = [group for group in leads if group != "every source"]
    if INPUTS not in groups:
        raise PlotError(f"{path} has no group {INPUTS!r}")
    conditions = list(leads[INPUTS])

    variance = {}
    for group in groups:
        for condition in conditions:
            values = leads[group].get(condition, [])
            if len(values) < 2 or not all(v is not None and math.isfinite(v) for v in values):
                raise PlotError(f"{path}: {group} at {condition} lacks a lead in one or more runs")
            variance[group, condition] = statistics.pstdev(values) ** 2
    shown = [g for g in groups if max(variance[g, c] for c in conditions) > 0.0]

    figure, axes = plt.subplots(figsize=(6.0, 2.9))
    width = 0.8 / len(conditions)
    for k, condition in enumerate(conditions):
        total = sum(variance[g, condition] for g in groups)
        axes.barh([i + (k - (len(conditions) - 1) / 2) * width for i in range(len(shown))],
                  [variance[g, condition] / total for g in shown], height=width,
                  label=condition.replace("C_", " C, ").replace("V", " V"))
    axes.axvline(PLANNED_INPUT_SHARE, color="tab:red", linestyle="--", linewidth=0.8)
    axes.set_yticks(range(len(shown)))
    axes.set_yticklabels(shown)
    axes.invert_yaxis()
    axes.set_xlim(0, 1)
    axes.set_xlabel("share of summed lead variance (planned 0.85 for the input pairs)", fontsize=7)
    axes.set_title("Mismatch budget by device group", fontsize=8)
    axes.legend(fontsize=6, loc="lower right")
    axes.tick_params(labelsize=6)
    figure.tight_layout()
    save(figure, "mismatch_budget.png")


# MODEL

def plot_hamming(build):
    """Share of chip pairs and of chips against Hamming distance, between chips and across temperature and supply."""
    corners = ["tt", "ss_cold", "ff_hot"]
    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    for corner, colour in zip(corners, ["C0", "C1", "C2"]):
        path = build / "spec" / "model" / corner / "hamming.json"
        if not path.is_file():
            raise PlotError(f"{path} does not exist")
        data = json.loads(path.read_text())
        width = data["bits"]
        for key, style, what in (("between", "-", "between chips"), ("within", "--", "across temperature and supply")):
            counts = data[key]
            if len(counts) != width + 1 or sum(counts) == 0:
                raise PlotError(f"{path}: {key} holds {len(counts)} counts for {width} bits")
            share = [100.0 * count / sum(counts) for count in counts]
            axes.step([100.0 * bits / width for bits in range(width + 1)], share, where="mid", linestyle=style,
                      color=colour, linewidth=0.8, label=f"{corner}, {what}")
    axes.set_xlabel("Hamming distance (% of 128 bits)", fontsize=7)
    axes.set_ylabel("share of pairs or chips (%)", fontsize=7)
    axes.set_xlim(0, 70)
    axes.legend(fontsize=5.5, loc="upper right")
    axes.tick_params(labelsize=6)
    figure.tight_layout()
    save(figure, "model_hamming.png")


def main(argv):
    build = Path(argv[1]) if len(argv) > 1 else BUILD
    sweep = Path(argv[2]) if len(argv) > 2 else SWEEP
    budget = Path(argv[3]) if len(argv) > 3 else BUDGET
    model = Path(argv[4]) if len(argv) > 4 else build
    try:
        plot_flips(build)
        plot_frequency(build, sweep)
        plot_budget(budget)
        plot_hamming(model)
    except (PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
