"""Coupling per cycle of the pair, from threshold steps and from the coupler's own conductance.

Run as `python3 -m wetmark.coupling free` or `steps` after the benches of benches/coupling.toml (run folder
from SIGNOFF_DIR), or as `python3 -m wetmark.coupling table FOLDER` on a folder of whole runs (make coupling-steps).
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from wetmark.measure import MeasureError, crossings, leads, read_wrdata, time_mean
from wetmark.post import print_figures

FREE_WAVES = ["vdd", "vha", "vhb", "vla", "vlb", "qa", "qb"]
LOCKED_WAVES = FREE_WAVES + ["capa", "capb", "gds", "ids", "charge"]
SETTLE_EDGES = 8       # edges after the enable, while the period still settles
WHOLE_PERIODS = 4      # whole periods at the end of a run that every figure is taken over
RAMP_MIDDLE = 0.5      # share of the charge ramp, about its middle, that the slope is fitted on
SMALLEST_STEP = 1e-3   # V
ALPHA_AGREEMENT = 0.15


def run_edges(path, waves):
    """Rising and falling edges of QA and QB at half the supply, with enough of them to judge a settled run."""
    vdd = float(np.median(waves["vdd"]))
    edges = {}
    for side in ("a", "b"):
        for rising in (True, False):
            found = crossings(waves["time"], waves[f"q{side}"], 0.5 * vdd, rising=rising)
            if len(found) < SETTLE_EDGES + WHOLE_PERIODS + 1:
                raise MeasureError(f"{path}: {len(found)} edges of Q{side.upper()}, "
                                   f"{SETTLE_EDGES + WHOLE_PERIODS + 1} needed")
            edges[side, rising] = found
    return edges


def last_periods(edges):
    """Start and end of the last whole periods, and their mean length."""
    start, stop = edges[-1 - WHOLE_PERIODS], edges[-1]
    return start, stop, (stop - start) / WHOLE_PERIODS


def threshold_means(waves, start, stop):
    return {name: time_mean(waves["time"], waves[name], start, stop) for name in ("vha", "vhb", "vla", "vlb")}


def checked_step(step, what):
    if abs(step) < SMALLEST_STEP:
        raise MeasureError(f"{what} of {step * 1e3:.3f} mV is too small to read")
    return step


# FREE RUNS

def free_run(path):
    """Periods of A and B and the divider means over the last whole periods of one run."""
    waves = read_wrdata(path, FREE_WAVES)
    edges = run_edges(path, waves)
    start_a, stop_a, period_a = last_periods(edges["a", True])
    start_b, stop_b, period_b = last_periods(edges["b", True])
    return {"period_a": period_a, "period_b": period_b} | threshold_means(waves, max(start_a, start_b),
                                                                          min(stop_a, stop_b))


def split_slope(run):
    """Period that B gains on A per volt that VHB sits under VHA, in one free run (s/V)."""
    step = checked_step(run["vha"] - run["vhb"], "threshold difference")
    return (run["period_a"] - run["period_b"]) / step


def common_slope(even, common):
    """Period lost per volt by which both upper thresholds are lowered together (s/V)."""
    step = checked_step(even["vha"] - common["vha"], "common threshold step")
    return (even["period_a"] - common["period_a"]) / step


def free(folder):
    split = free_run(folder / "free_split.txt")
    even = free_run(folder / "free_even.txt")
    common = free_run(folder / "free_common.txt")
    return {
        "period_ns": even["period_a"] * 1e9,
        "step_split_mv": (split["vha"] - split["vhb"]) * 1e3,
        "step_common_mv": (even["vha"] - common["vha"]) * 1e3,
        "p_ps_per_mv": split_slope(split) * 1e9,
        "p_twin_ps_per_mv": common_slope(even, common) * 1e9,
    }


# LOCKED RUNS

def charge_ramps(time, cap, low, high):
    """(start, stop) of each rising stretch of cap that passes from low to high."""
    rises, falls = crossings(time, cap, low), crossings(time, cap, high)
    ramps = []
    for start in rises:
        later = falls[falls > start]
        if later.size:
            ramps.append((start, later[0]))
    return ramps


def ramp_capacitance(waves, start, stop):
    """Charge current over ramp slope of CAPA, over the middle of each charge ramp between start and stop.

    Taken where A and B run in phase, so the coupler carries no current and the charge switch's current is
    all that reaches CAPA.
    """
    time, cap = waves["time"], waves["capa"]
    window = (time >= start) & (time <= stop)
    low, high = np.min(cap[window]), np.max(cap[window])
    margin = 0.5 * (1 - RAMP_MIDDLE) * (high - low)
    values = []
    for ramp_start, ramp_stop in charge_ramps(time, cap, low + margin, high - margin):
        inside = (time >= ramp_start) & (time <= ramp_stop)
        if ramp_start < start or ramp_stop > stop or np.count_nonzero(inside) < 4:
            continue
        slope = np.polyfit(time[inside], cap[inside], 1)[0]
        values.append(time_mean(time, np.abs(waves["charge"]), ramp_start, ramp_stop) / slope)
    if not values:
        raise MeasureError(f"no whole charge ramp of CAPA in the last {WHOLE_PERIODS} periods")
    return float(np.mean(values))


def locked_run(path):
    """Leads at both edges, period, thresholds and the coupler's conductance over the last whole periods."""
    waves = read_wrdata(path, LOCKED_WAVES)
    time = waves["time"]
    edges = run_edges(path, waves)
    start, stop, period = last_periods(edges["a", True])
    result = {"period": period} | threshold_means(waves, start, stop)
    for rising, name in ((True, "lead_rise"), (False, "lead_fall")):
        values = leads(edges["a", rising], edges["b", rising])
        if values.size < 2 * WHOLE_PERIODS:
            raise MeasureError(f"{path}: only {values.size} paired edges")
        result[name] = float(np.mean(values[-WHOLE_PERIODS:]))
        result[name + "_drift"] = result[name] - float(np.mean(values[-2 * WHOLE_PERIODS:-WHOLE_PERIODS]))
    result["g_gds"] = time_mean(time, waves["gds"], start, stop)
    current = time_mean(time, np.abs(waves["ids"]), start, stop)
    voltage = time_mean(time, np.abs(waves["capa"] - waves["capb"]), start, stop)
    result["g_iv"] = current / voltage if voltage > 0 else math.nan
    result["waves"], result["window"] = waves, (start, stop)
    return result


def step_size(even, stepped, threshold):
    """Threshold step against the even run (V), positive where it narrows B's swing."""
    if threshold == "high":
        step = (stepped["vha"] - stepped["vhb"]) - (even["vha"] - even["vhb"])
    else:
        step = (stepped["vlb"] - stepped["vla"]) - (even["vlb"] - even["vla"])
    return checked_step(step, f"{threshold} threshold step")


def lead_slopes(even, stepped, threshold):
    """Lead that B gains on A per volt of the step at rising and at falling edges (s/V); positive: B ahead."""
    step = step_size(even, stepped, threshold)
    return tuple(-(stepped[name] - even[name]) / step for name in ("lead_rise", "lead_fall")), step


def alpha_from_edges(high, low):
    """Coupling per cycle from the leads at both edges of both steps, with no period slope needed.

    An upper step makes the falling-edge lead (P/2)coth(alpha/2), and the rising-edge lead decays from there over
    the falling ramp; a lower step does the same the other way round. The product of the two ratios is
    cosh(alpha/2) squared, whatever share of the cycle each ramp takes.
    """
    (high_rise, high_fall), (low_rise, low_fall) = high, low
    if min(high_rise, high_fall, low_rise, low_fall) <= 0:
        raise MeasureError("a step that lets A gain on B, so B's thresholds or the edges are swapped")
    square = (high_fall / high_rise) * (low_rise / low_fall)
    if square < 1:
        raise MeasureError(f"edge lead ratios give cosh(alpha/2) squared of {square:.3f}, under 1")
    return 2 * math.acosh(math.sqrt(square))


def steps(folder):
    even = locked_run(folder / "steps_even.txt")
    high = locked_run(folder / "steps_high.txt")
    low = locked_run(folder / "steps_low.txt")
    common = locked_run(folder / "steps_common.txt")
    slopes_high, step_high = lead_slopes(even, high, "high")
    slopes_low, step_low = lead_slopes(even, low, "low")
    cap = ramp_capacitance(even["waves"], *even["window"])
    common_step = checked_step(even["vha"] - common["vha"], "common threshold step")
    drift = max(abs(run[name]) for run in (even, high, low, common) for name in ("lead_rise_drift", "lead_fall_drift"))
    return {
        "period_ns": even["period"] * 1e9,
        "lead_even_ps": even["lead_rise"] * 1e12,
        "lead_common_ps": common["lead_rise"] * 1e12,
        "drift_ps": drift * 1e12,
        "step_high_mv": step_high * 1e3,
        "step_low_mv": step_low * 1e3,
        "step_common_mv": common_step * 1e3,
        "p_locked_ps_per_mv": (even["period"] - common["period"]) / common_step * 1e9,
        "w_hi_ps_per_mv": slopes_high[0] * 1e9,
        "w_lo_ps_per_mv": slopes_low[0] * 1e9,
        "w_hi_fall_ps_per_mv": slopes_high[1] * 1e9,
        "w_lo_fall_ps_per_mv": slopes_low[1] * 1e9,
        "alpha_edges": alpha_from_edges(slopes_high, slopes_low),
        "g_us": even["g_gds"] * 1e6,
        "g_iv_us": high["g_iv"] * 1e6,
        "cap_ff": cap * 1e15,
        "alpha_g": 2 * even["g_gds"] * even["period"] / cap,
    }


# TABLE

def alpha_from_slopes(p, w_high):
    """Coupling per cycle from a period slope and the rising-edge lead slope of an upper step."""
    if p <= 0 or w_high <= 0:
        raise MeasureError(f"period slope {p:.4g} and lead slope {w_high:.4g} must both be positive")
    return 2 * math.asinh(p / (2 * w_high))


def row(free_figures, steps_figures):
    w_high, w_low = steps_figures["w_hi_ps_per_mv"], steps_figures["w_lo_ps_per_mv"]
    alpha = alpha_from_slopes(free_figures["p_ps_per_mv"], w_high)
    alpha_locked = alpha_from_slopes(steps_figures["p_locked_ps_per_mv"], w_high)
    alpha_g = steps_figures["alpha_g"]
    return {
        "p_ps_per_mv": free_figures["p_ps_per_mv"],
        "p_twin_ps_per_mv": free_figures["p_twin_ps_per_mv"],
        "p_locked_ps_per_mv": steps_figures["p_locked_ps_per_mv"],
        "w_hi_ps_per_mv": w_high,
        "w_lo_ps_per_mv": w_low,
        "alpha": alpha,
        "alpha_locked": alpha_locked,
        "alpha_edges": steps_figures["alpha_edges"],
        "ratio": w_low / w_high,
        "cosh_g": math.cosh(alpha_g / 2),
        "alpha_g": alpha_g,
        "g_us": steps_figures["g_us"],
        "g_iv_us": steps_figures["g_iv_us"],
        "cap_ff": steps_figures["cap_ff"],
        "agreement": alpha / alpha_g - 1,
        "agreement_locked": alpha_locked / alpha_g - 1,
        "agreement_edges": steps_figures["alpha_edges"] / alpha_g - 1,
    }


COLUMNS = [("p_ps_per_mv", "P", "{:.1f}"), ("p_twin_ps_per_mv", "P twin", "{:.1f}"),
           ("p_locked_ps_per_mv", "P locked", "{:.1f}"), ("w_hi_ps_per_mv", "w_hi", "{:.1f}"),
           ("w_lo_ps_per_mv", "w_lo", "{:.1f}"), ("alpha", "alpha", "{:.3f}"),
           ("alpha_locked", "alpha locked", "{:.3f}"), ("alpha_edges", "alpha edges", "{:.3f}"),
           ("ratio", "w_lo/w_hi", "{:.3f}"), ("cosh_g", "cosh(alpha_g/2)", "{:.3f}"), ("alpha_g", "alpha_g", "{:.3f}"),
           ("g_us", "g (uS)", "{:.2f}"), ("g_iv_us", "I/V (uS)", "{:.2f}"), ("cap_ff", "C (fF)", "{:.0f}"),
           ("agreement", "alpha/alpha_g", "{:+.1%}"), ("agreement_locked", "locked/alpha_g", "{:+.1%}"),
           ("agreement_edges", "edges/alpha_g", "{:+.1%}")]


CONDITION_ORDER = {"tt": 0, "ss_cold": 1, "ff_hot": 2}


def label(condition):
    """A run folder's condition as the table shows it, for example tt_temp_-40.0_vdd_1.08 as tt -40 C 1.08 V."""
    found = re.fullmatch(r"(\w+?)_temp_(-?[\d.]+)_vdd_([\d.]+)", condition)
    if not found:
        return condition
    return f"{found[1]} {float(found[2]):g} C {float(found[3]):g} V"


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise MeasureError("no rows")
    return max(values, key=abs)


def table(root):
    """One row for each run of the steps bench under root, beside the free run of the same condition.

    root holds signoff --out folders named codeN-WHERE, and the free runs in any of them. A run folder's name
    is its condition, with any Vres code parameters at its end.
    """
    root = Path(root)
    free_runs = {path.name: path for path in root.glob("*/spec/coupling_free/*") if path.is_dir()}
    steps_runs = sorted(path for path in root.glob("code*/spec/coupling_steps/*") if path.is_dir())
    if not steps_runs:
        raise MeasureError(f"{root}: no runs of coupling_steps")
    lines = ["| condition | code | " + " | ".join(title for _, title, _ in COLUMNS) + " |",
             "|" + "---|" * (len(COLUMNS) + 2)]
    rows = []
    for path in steps_runs:
        code = path.parents[2].name.split("-")[0].removeprefix("code")
        condition = re.sub(r"_sel0_[^_]+_sel1_[^_]+", "", path.name)
        if condition not in free_runs:
            raise MeasureError(f"{path}: no free run at {condition}")
        figures = row(free(free_runs[condition]), steps(path))
        rows.append((condition, code, figures))
    rows.sort(key=lambda item: (CONDITION_ORDER.get(item[0], len(CONDITION_ORDER)), item[0], item[1]))
    for condition, code, figures in rows:
        cells = [form.format(figures[name]) for name, _, form in COLUMNS]
        lines.append(f"| {label(condition)} | {code} | " + " | ".join(cells) + " |")
    summary = {name: worst([figures[name] for _, _, figures in rows])
               for name in ("agreement", "agreement_locked", "agreement_edges")}
    return lines, summary


def main(argv):
    if len(argv) >= 2 and argv[1] == "table":
        if len(argv) != 3:
            print("usage: python3 -m wetmark.coupling table FOLDER", file=sys.stderr)
            return 2
        try:
            lines, summary = table(argv[2])
        except MeasureError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        print()
        for name, value in summary.items():
            print(f"largest {name}: {value:+.1%} (aim within {ALPHA_AGREEMENT:.0%})")
        return 0
    return print_figures({"free": free, "steps": steps}, argv,
                         "usage: python3 -m wetmark.coupling {free,steps,table}")

if __name__ == "__main__":
    sys.exit(main(sys.argv))
