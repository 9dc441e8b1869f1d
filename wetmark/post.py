"""Figures of the pair benches, from the waveforms that each deck writes in its run folder.

Run as `python3 -m wetmark.post BENCH` in the project root; the run folder comes from SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

import numpy as np

from wetmark.measure import (MeasureError, crossings, lead_alternation, lock_cycle, logic_level, mean_period,
                             read_wrdata, settled_lead)

WAVES = ["vdd", "qa", "qb", "bit", "tick"]
LOCK_CYCLES = 16
CODES = 4


def pair_figures(path):
    """Bit, settled lead, frequency and lock cycle of one pair transient."""
    waves = read_wrdata(path, WAVES)
    vdd = float(np.median(waves["vdd"]))
    edges_a = crossings(waves["time"], waves["qa"], 0.5 * vdd)
    edges_b = crossings(waves["time"], waves["qb"], 0.5 * vdd)
    if len(edges_a) < 8 or len(edges_b) < 8:
        return {"oscillates": False, "edges_a": len(edges_a), "edges_b": len(edges_b)}
    period = mean_period(edges_a[-8:])
    lead = settled_lead(edges_a, edges_b)
    tolerance = 0.1 * abs(lead) + 0.005 * period
    alternation, spread = lead_alternation(edges_a, edges_b)
    return {
        "oscillates": True,
        "bit": logic_level(waves["bit"][-1], vdd),
        "lead": lead,
        "alternation": alternation,
        "spread": spread,
        "freq": 1.0 / period,
        "lock": lock_cycle(edges_a, edges_b, tolerance),
    }


# COMPARATORS AT THEIR TRIPS

HEADROOM_WAVES = ["vdd", "vdds", "d1", "d2", "inp_vds", "inp_vdss", "inm_vds", "inm_vdss", "tail_vds", "tail_vdss"]
COMPARATORS = {"hi": ("a", "b"), "lo": ("a", "b")}
TRIPS = 8
VDS_TOLERANCE = 5e-3


def comparator_trips(path, kind, end=None):
    """The last trips of one comparator before end, with each device's distance from triode there and the supply behind the header.

    A trip is where the first stage's outputs cross, D2 rising through D1: both input devices then share one Vds.
    PSP prints vds and vdss as positive numbers for either device type, so vds - vdss is the distance from triode.
    The devices' vds must add up to the node voltages (tail and input device to D1 and D2, from VSS for the nMOS
    pair of "hi" and from VDDS for the pMOS pair of "lo"), or the vectors are not the devices' and nothing is judged.
    """
    waves = read_wrdata(path, HEADROOM_WAVES)
    time = waves["time"]
    trips = crossings(time, waves["d2"] - waves["d1"], 0.0)
    if end is not None:
        trips = trips[trips < end]
    if len(trips) < TRIPS:
        raise MeasureError(f"{path}: {len(trips)} trips, {TRIPS} needed")
    trips = trips[-TRIPS:]
    at = {name: np.interp(trips, time, value) for name, value in waves.items() if name != "time"}
    for device, node in (("inp", "d1"), ("inm", "d2")):
        span = at[f"{device}_vds"] + at["tail_vds"]
        expected = at[node] if kind == "hi" else at["vdds"] - at[node]
        if np.max(np.abs(span - expected)) > VDS_TOLERANCE:
            raise MeasureError(f"{path}: {device} and tail vds do not add up to {node} at the trips")
    margin = {device: at[f"{device}_vds"] - at[f"{device}_vdss"] for device in ("inp", "inm", "tail")}
    window = time >= trips[0]
    drop = waves["vdd"][window] - waves["vdds"][window]
    return {"pair": float(min(margin["inp"].min(), margin["inm"].min())), "tail": float(margin["tail"].min()),
            "drop_mean": float(drop.mean()), "drop_max": float(drop.max()), "trips": trips, "time": time}


def headroom(folder, suffix=""):
    """Least distance from triode of the input pairs and tails of both comparators of both oscillators, in mV."""
    result, drops = {}, []
    for comparator, oscillators in COMPARATORS.items():
        trips = [comparator_trips(folder / f"headroom_{comparator}_{side}{suffix}.txt", comparator)
                 for side in oscillators]
        for device in ("pair", "tail"):
            result[f"{comparator}_{device}_mv"] = 1e3 * min(trip[device] for trip in trips)
        drops += trips
    result["headroom_mv"] = min(result.values())
    result["header_drop_mv"] = 1e3 * max(trip["drop_mean"] for trip in drops)
    result["header_dip_mv"] = 1e3 * max(trip["drop_max"] for trip in drops)
    return result


# THRESHOLDS AT THE TRIPS

THRESHOLD_WAVES = ["vdd", "en", "vh", "vl", "vres"]
THRESHOLD_NODES = {"hi": "vh", "lo": "vl"}
TAP_SPAN = 200e-9
TAP_DRIFT = 0.2e-3


def window_mean(time, value, start, end):
    """Time-weighted mean of value from start to end."""
    inside = (time > start) & (time < end)
    span = np.concatenate(([start], time[inside], [end]))
    level = np.interp(span, time, value)
    return float(np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(span)) / (end - start))


def taps(time, waves, vdd):
    """VH, VL and VRES over the last TAP_SPAN before EN rises, checked to have settled there.

    The halves of the span must agree within TAP_DRIFT, or the ladder is still moving and no tap is taken.
    """
    rises = crossings(time, waves["en"], 0.5 * vdd)
    if len(rises) == 0:
        raise MeasureError("EN never rises, so there is no span with the pair disabled")
    enable = rises[-1]
    start = enable - TAP_SPAN
    if start < time[0]:
        raise MeasureError(f"EN rises at {enable * 1e9:.0f} ns, under {TAP_SPAN * 1e9:.0f} ns into the run")
    middle = start + 0.5 * TAP_SPAN
    result = {}
    for node in ("vh", "vl", "vres"):
        early = window_mean(time, waves[node], start, middle)
        late = window_mean(time, waves[node], middle, enable)
        if abs(late - early) > TAP_DRIFT:
            raise MeasureError(f"{node} moves {1e3 * (late - early):.2f} mV before EN rises: the ladder has not settled")
        result[node] = 0.5 * (early + late)
    if result["vh"] <= result["vl"]:
        raise MeasureError("VH sits at or below VL before EN rises: the columns are swapped")
    return result


def thresholds(folder, suffix="", end=None):
    """Largest distance of VH at comp_hi's trips and of VL at comp_lo's trips from their taps, in mV.

    Each trip is read from the comparator's own headroom file of the same run, so both must share one time axis.
    The ripple of VH, VL and VRES is taken from the earliest of those trips to the last, and trips after end
    are left out.
    """
    path = folder / f"thresholds{suffix}.txt"
    waves = read_wrdata(path, THRESHOLD_WAVES)
    time = waves["time"]
    vdd = float(np.median(waves["vdd"]))
    tap = taps(time, waves, vdd)
    result, first, last = {}, time[-1], time[0]
    for comparator, node in THRESHOLD_NODES.items():
        distance = []
        for side in COMPARATORS[comparator]:
            trips = comparator_trips(folder / f"headroom_{comparator}_{side}{suffix}.txt", comparator, end)
            if trips["time"].shape != time.shape or np.any(trips["time"] != time):
                raise MeasureError(f"{path} and the {comparator}_{side} headroom file are not from the same run")
            distance.append(np.interp(trips["trips"], time, waves[node]) - tap[node])
            first, last = min(first, trips["trips"][0]), max(last, trips["trips"][-1])
        result[f"{comparator}_threshold_mv"] = 1e3 * float(np.max(np.abs(np.concatenate(distance))))
    result["threshold_mv"] = max(result["hi_threshold_mv"], result["lo_threshold_mv"])
    locked = (time >= first) & (time <= last)
    for node in ("vh", "vl", "vres"):
        result[f"{node}_ripple_mv"] = 1e3 * float(np.ptp(waves[node][locked]))
    return result


# BENCHES

def bits(folder):
    figures = pair_figures(folder / "waves.txt")
    if not figures["oscillates"]:
        raise MeasureError(f"pair did not oscillate ({figures['edges_a']} and {figures['edges_b']} edges)")
    return {
        "bit": figures["bit"],
        "lead_ps": figures["lead"] * 1e12,
        "lead_abs_ps": abs(figures["lead"]) * 1e12,
        "lead_alternation_ps": figures["alternation"] * 1e12,
        "lead_spread_ps": figures["spread"] * 1e12,
        "freq_mhz": figures["freq"] * 1e-6,
    } | headroom(folder) | thresholds(folder)


def flips(folder):
    reference = pair_figures(folder / "waves_ref.txt")
    row = pair_figures(folder / "waves_row.txt")
    for name, figures in (("reference", reference), ("row", row)):
        if not figures["oscillates"]:
            raise MeasureError(f"pair did not oscillate in the {name} run")
    return {
        "flipped": int(reference["bit"] != row["bit"]),
        "lead_ref_ps": reference["lead"] * 1e12,
        "lead_row_ps": row["lead"] * 1e12,
    } | headroom(folder, "_row") | thresholds(folder, "_row")


def coupling(folder):
    locked, result = 0, {}
    for code in range(CODES):
        figures = pair_figures(folder / f"waves_code{code}.txt")
        ok = figures["oscillates"] and figures["lock"] is not None and figures["lock"] <= LOCK_CYCLES
        locked += int(ok)
        if figures["oscillates"]:
            result[f"lead_code{code}_ps"] = figures["lead"] * 1e12
    result["codes_locked"] = locked
    return result


def startup(folder):
    files = sorted(folder.glob("waves_state*.txt"))
    if not files:
        raise MeasureError(f"no waves_state*.txt in {folder}")
    stuck, result = 0, {}
    for path in files:
        figures = pair_figures(path)
        ok = figures["oscillates"] and figures["lock"] is not None and figures["lock"] <= LOCK_CYCLES
        stuck += int(not ok)
    result["stuck_states"] = stuck
    result["states_run"] = len(files)
    return result


MACRO_WAVES = (["vdd", "pd", "nb", "valid", "fault"] + [f"key{i}" for i in range(8)] + [f"en{i}" for i in range(8)]
               + [f"bit{i}" for i in range(8)])
SETTLE_SHARE = 0.01
DECISION_LEAD = 2e-9


def enable_windows(time, enables, vdd, release):
    """(rise, fall) of each pair's enable after PD release, in pair order; a pair never enabled fails.

    Edges before the release are left out, because every driver swings once as the supply starts from zero.
    """
    windows = []
    for index, enable in enumerate(enables):
        rises = crossings(time, enable, 0.5 * vdd)
        falls = crossings(time, enable, 0.5 * vdd, rising=False)
        rises, falls = rises[rises > release], falls[falls > release]
        if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
            raise MeasureError(f"pair {index}: {len(rises)} enable rises and {len(falls)} falls, one of each expected")
        windows.append((rises[0], falls[0]))
    return windows


def settle_time(time, value, start, final, end=None, share=SETTLE_SHARE):
    """Time after start at which value last leaves final by more than share of final, looking up to end.

    A value still outside at end is followed to the end of the run instead.
    """
    span = time >= start
    if end is not None:
        span &= time < end
    outside = np.abs(value - final) > share * abs(final)
    last = np.nonzero(span)[0][-1]
    if end is not None and outside[last]:
        return settle_time(time, value, start, final, None, share)
    found = np.nonzero(span & outside)[0]
    if found.size == 0:
        return 0.0
    if found[-1] == len(time) - 1:
        raise MeasureError("the value never settles within the run")
    return float(time[found[-1] + 1] - start)


def macro_run(path, names):
    """Waves, time, supply and the one PD release of a whole-macro run."""
    waves = read_wrdata(path, names)
    time = waves["time"]
    vdd = float(np.median(waves["vdd"]))
    release = crossings(time, waves["pd"], 0.5 * vdd, rising=False)
    if len(release) != 1:
        raise MeasureError(f"{len(release)} falling PD edges, one expected")
    return waves, time, vdd, release[0]


def macro(folder):
    waves, time, vdd, release = macro_run(folder / "waves.txt", MACRO_WAVES)
    valid_rise = crossings(time, waves["valid"], 0.5 * vdd)
    valid = int(len(valid_rise) == 1)
    windows = enable_windows(time, [waves[f"en{i}"] for i in range(8)], vdd, release)
    result = {"pair_us": max(fall - rise for rise, fall in windows) * 1e6}

    # BIAS
    # Judged up to the first enable. Each pair's header then kicks NB by about 2% for some 40 ns, which is a
    # load step on a settled bias, not settling.
    first = windows[0]
    final = float(np.median(waves["nb"][(time >= first[0]) & (time < first[1])]))
    result["bias_us"] = settle_time(time, waves["nb"], release, final, end=first[0]) * 1e6

    # WORD AGAINST THE SAMPLERS
    errors = 0
    if valid:
        after = time >= valid_rise[0]
        key = [logic_level(waves[f"key{i}"][-1], vdd) for i in range(8)]
        for i in range(8):
            held = waves[f"key{i}"][after]
            if np.any(np.abs(held - held[-1]) > 0.5 * vdd):
                valid = 0
        for i, (rise, fall) in enumerate(windows):
            decision = np.interp(fall - DECISION_LEAD, time, waves[f"bit{i}"])
            errors += int(logic_level(decision, vdd) != key[i])
        result["wake_us"] = (valid_rise[0] - release) * 1e6
        result["key"] = sum(bit << i for i, bit in enumerate(key))
    else:
        errors = 8
        result["wake_us"] = (time[-1] - release) * 1e6
    if logic_level(waves["fault"][-1], vdd):
        valid = 0
    result["valid"] = valid
    result["word_errors"] = errors
    return result


FAULT_WAVES = ["vdd", "pd", "valid", "fault"] + [f"key{i}" for i in range(8)] + [f"en{i}" for i in range(8)]


def fault(folder):
    """VALID and FAULT of a macro run in which no pair can tick."""
    waves, time, vdd, release = macro_run(folder / "waves.txt", FAULT_WAVES)
    valid_rise = crossings(time, waves["valid"], 0.5 * vdd)
    key = sum(logic_level(waves[f"key{i}"][-1], vdd) << i for i in range(8))
    windows = enable_windows(time, [waves[f"en{i}"] for i in range(8)], vdd, release)
    return {
        "valid": int(len(valid_rise) == 1),
        "fault": logic_level(waves["fault"][-1], vdd),
        "key": key,
        "wake_us": ((valid_rise[0] if len(valid_rise) else time[-1]) - release) * 1e6,
    } | {f"stall{index}_us": (fall - rise) * 1e6 for index, (rise, fall) in enumerate(windows)}


MACRO_PAIR_WAVES = ["vdd", "pd", "en", "qa", "qb"]
EDGES = 8


def macro_pair(folder):
    """Frequency, settled lead and thresholds of the first pair of a whole-macro run, while its EN is high."""
    waves, time, vdd, release = macro_run(folder / "waves.txt", MACRO_PAIR_WAVES)
    (rise, fall), = enable_windows(time, [waves["en"]], vdd, release)
    edges = {}
    for side in ("qa", "qb"):
        found = crossings(time, waves[side], 0.5 * vdd)
        edges[side] = found[(found > rise) & (found < fall)]
        if len(edges[side]) < EDGES:
            raise MeasureError(f"{side}: {len(edges[side])} rising edges while EN is high, {EDGES} needed")
    return {
        "lead_ps": settled_lead(edges["qa"], edges["qb"]) * 1e12,
        "freq_mhz": 1e-6 / mean_period(edges["qa"][-EDGES:]),
        "pair_us": (fall - rise) * 1e6,
    } | thresholds(folder, end=fall)


BENCHES = {"macro": macro, "fault": fault, "macro_pair": macro_pair, "bits": bits, "flips": flips,
           "coupling": coupling, "startup": startup}


def print_figures(benches, argv, usage):
    """Runs the measurement that argv names on the bench folder and prints its figures, one per line."""
    if len(argv) != 2 or argv[1] not in benches:
        print(usage, file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = benches[argv[1]](folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    return print_figures(BENCHES, argv, f"usage: python3 -m wetmark.post {{{','.join(BENCHES)}}}")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
