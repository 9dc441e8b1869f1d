"""Phase model of a Wetmark pair built from block runs at one corner, and its figures over 1,000 chips.

Run as `python3 -m wetmark.model` in the project root, under signoff's command bench.
"""

import json
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import integrate, special, stats

from wetmark.measure import MeasureError, crossings, leads, read_wrdata, time_mean

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"

# CONDITIONS
REFERENCE = (27.0, 1.2)
FLIP_CONDITIONS = [(-40.0, 1.08), (-40.0, 1.32), (125.0, 1.08), (125.0, 1.32)]

# CHIPS
CHIPS = 1000
MACROS = 16
PAIRS = 8
CHIP_SEED = 1
SAMPLES = 7

def ladder_tap(netlist):
    """The ladder's rppd unit width and string length, and the share of the string and the decoupling area of its
    VH and VL taps, all in um.

    The string is followed unit by unit from VSS to the header's node.
    """
    block = re.search(r"^\.subckt\s+ladder\b.*?^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not block:
        raise ModelError("subcircuit ladder not found")
    units = {bottom.lower(): (top.lower(), float(width), float(length)) for top, bottom, width, length in re.findall(
        r"^XR\w*\s+(\S+)\s+(\S+)\s+\S+\s+rppd\s+w=([0-9.]+)u\s+l=([0-9.]+)u", block.group(0), re.MULTILINE | re.IGNORECASE)}
    node, widths, length, below = "vss", set(), 0.0, {}
    while node in units:
        node, width, unit_length = units.pop(node)
        widths.add(width)
        length += unit_length
        if node in ("vl", "vh"):
            below[node] = length
    if units or node != "top" or set(below) != {"vl", "vh"} or below["vl"] >= below["vh"] or len(widths) != 1:
        raise ModelError("the ladder's rppd string is not one chain of equal widths from VSS through VL and VH to "
                         "its top")
    area = {}
    for tap in ("VL", "VH"):
        decoupling = re.search(rf"^XDEC_{tap}\s+{tap}\s+VSS\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u", block.group(0),
                               re.MULTILINE | re.IGNORECASE)
        if not decoupling:
            raise ModelError(f"the ladder's {tap} decoupling capacitor not found")
        area[tap] = float(decoupling.group(1)) * float(decoupling.group(2))
    return {"width": widths.pop(), "length": length, "share": below["vh"] / length, "decoupling": area["VH"],
            "low_share": below["vl"] / length, "low_decoupling": area["VL"]}


# BLOCK RUNS
# Three block runs side by side by default. A smaller machine sets WETMARK_MODEL_JOBS, which changes no figure.
PARALLEL = int(os.environ.get("WETMARK_MODEL_JOBS", "3"))
SHARE_STEP = 0.005
OSCILLATOR_CYCLES = 3
TWIN_TOLERANCE = 3e-3  # about half the step between the two runs (0.005 of 1.08 V); kickback moves each mean by about 1 mV
PAIR_CYCLES = 4
CODES = 4

# PHASE MODEL
TIME_STEP = 20e-12
PAIR_WINDOW = 420e-9
THRESHOLD_STEP = 1e-3
RELATIVE_STEP = 1e-3
NOISE_FLOOR_HZ = 1e5


class ModelError(ValueError):
    """A block run or a kit file that the model cannot use."""


# KIT MISMATCH COEFFICIENTS

def kit_models(header):
    """The folder of the kit's ngspice model files, from the .lib lines of the header."""
    folders = {Path(path).parent for path in re.findall(r"^\.lib\s+(\S+)", header, re.MULTILINE | re.IGNORECASE)}
    if len(folders) != 1:
        raise ModelError(f"header names {len(folders)} model folders, one expected")
    return folders.pop()


def parameter(text, name):
    """A plain numeric .param of a kit file."""
    found = re.findall(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ModelError(f"kit parameter {name} found {len(found)} times")
    return float(found[0])


def mismatch_coefficients(folder):
    """Pelgrom coefficients in SI units: V·m for thresholds, m for current factors and the MIM's area term; the
    width and length terms are sigmas of the drawn width and length in m, whatever the device's size."""
    mos = (folder / "sg13g2_moslv_mismatch.lib").read_text()
    mim = (folder / "capacitors_mod_mismatch.lib").read_text()
    block = re.search(r"^\.subckt\s+cap_cmim\b.*?^\.ends", mim, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    area = re.findall(r"cap_carea_mm\s*=\s*'agauss\(1,\s*([-+0-9.eE]+),", block.group(0) if block else "")
    if len(area) != 1:
        raise ModelError("MIM area mismatch term not found in the kit")
    micron = 1e-6
    return {
        "nmos_vt": parameter(mos, "sg13g2_lv_nmos_delvto_mm") * micron,
        "pmos_vt": parameter(mos, "sg13g2_lv_pmos_delvto_mm") * micron,
        "nmos_beta": parameter(mos, "sg13g2_lv_nmos_factuo_mm") * micron,
        "pmos_beta": parameter(mos, "sg13g2_lv_pmos_factuo_mm") * micron,
        "nmos_dw": parameter(mos, "sg13g2_lv_nmos_dw_mm"),
        "nmos_dl": parameter(mos, "sg13g2_lv_nmos_dl_mm"),
        "pmos_dw": parameter(mos, "sg13g2_lv_pmos_dw_mm"),
        "pmos_dl": parameter(mos, "sg13g2_lv_pmos_dl_mm"),
        "mim": float(area[0]) * micron,
    }


# DEVICE GEOMETRY

def geometry(netlist, cell, device):
    """(w, l) in metres of one device of one subcircuit."""
    block = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not block:
        raise ModelError(f"subcircuit {cell} not found")
    line = re.search(rf"^{device}\s.*$", block.group(0), re.MULTILINE | re.IGNORECASE)
    if not line:
        raise ModelError(f"device {device} not found in {cell}")
    values = dict(re.findall(r"\b([wl])=([0-9.]+)u\b", line.group(0)))
    if set(values) != {"w", "l"}:
        raise ModelError(f"device {device} of {cell} has no w and l in um")
    return float(values["w"]) * 1e-6, float(values["l"]) * 1e-6


def count(netlist, cell, pattern):
    block = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not block:
        raise ModelError(f"subcircuit {cell} not found")
    return len(re.findall(rf"^{pattern}\s", block.group(0), re.MULTILINE | re.IGNORECASE))


# BLOCK RUNS

@dataclass
class Run:
    name: str
    deck: str
    temp: float
    vdd: float
    shares: tuple
    low_shares: tuple = ()


def condition_header(header, temp, vdd):
    """The corner's header at another temperature and supply."""
    text, temps = re.subn(r"^\.temp[ \t]+\S+[ \t]*$", f".temp {temp:g}", header, flags=re.MULTILINE)
    text, supplies = re.subn(r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={vdd:g}", text, flags=re.MULTILINE)
    if temps != 1 or supplies != 1:
        raise ModelError("header must hold one .temp line and one vdd parameter")
    return text


def deck_text(run, header_path, netlist_path, tap):
    """The deck with the header, the netlist, its shares and the ladder's VH and VL taps halved for each of A and B."""
    lines = (DECKS / run.deck).read_text().split("\n")
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    halves = (f".param model_tap_width={tap['width']:.4f}u model_tap_length={2 * tap['length']:.4f}u "
              f"model_tap_side={math.sqrt(tap['decoupling'] / 2):.4f}u "
              f"model_tap_low_side={math.sqrt(tap['low_decoupling'] / 2):.4f}u")
    settings = [(f"model_share_{side}", share) for side, share in zip("ab", run.shares)]
    settings += [(f"model_low_share_{side}", share) for side, share in zip("ab", run.low_shares)]
    for name, share in settings:
        body, found = re.subn(rf"^\.param {name}=\S+$", f".param {name}={share:.6f}", body, flags=re.MULTILINE)
        if found > 1:
            raise ModelError(f"{run.deck} sets {name} more than once")
    return f"{lines[0]}\n.include {header_path}\n.include {netlist_path}\n{halves}\n{body}"


def spiceinit(folder):
    """ngspice start-up lines that load the kit's compiled models."""
    osdi = sorted((folder.parent / "osdi").glob("*.osdi"))
    if not osdi:
        raise ModelError(f"no compiled models in {folder.parent / 'osdi'}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    return "\n".join(lines + [f"osdi {path}" for path in osdi]) + "\n"


def simulate(run, work, header, netlist_path, models, tap):
    folder = work / run.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(models))
    header_path = folder / "header.spice"
    header_path.write_text(condition_header(header, run.temp, run.vdd))
    (folder / "run.sp").write_text(deck_text(run, header_path, netlist_path, tap))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    faults = log_faults((folder / "run.log").read_text(errors="replace"))
    if result.returncode != 0 or faults:
        raise ModelError(f"block run {run.name} failed (exit {result.returncode}): {'; '.join(faults[:3])}")
    return folder


def log_faults(text):
    """Lines of an ngspice log that void the run.

    A failed gmin step is followed by source stepping, and failed source stepping by ngspice's transient
    operating point, so each of those is a fault only if nothing after it reports success.
    """
    lines = text.split("\n")
    faults = []
    for index, line in enumerate(lines):
        if not re.search(r"\berror\b|failed|aborted|too small", line, re.IGNORECASE):
            continue
        rest = "\n".join(lines[index + 1:])
        if re.search(r"gmin stepping failed", line, re.IGNORECASE):
            continue
        if re.search(r"source stepping failed", line, re.IGNORECASE) and \
                re.search(r"transient op finished successfully", rest, re.IGNORECASE):
            continue
        faults.append(line)
    return faults


def simulate_all(runs, work, header, netlist_path, models, tap):
    with ThreadPoolExecutor(PARALLEL) as pool:
        folders = list(pool.map(lambda run: simulate(run, work, header, netlist_path, models, tap), runs))
    return dict(zip((run.name for run in runs), folders))


# BLOCK FIGURES

def printed(log):
    """Every 'name = number' line of an ngspice log."""
    values = {}
    for name, number in re.findall(r"^(\S+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE):
        try:
            values[name] = float(number)
        except ValueError:
            raise ModelError(f"garbled value {number!r} for {name}") from None
    return values


def needed(values, names, source):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise ModelError(f"{source} lacks {', '.join(missing)}")
    return [values[name] for name in names]


def ramp_slopes(time, cap, low, high):
    """Slopes of the rising and falling ramps between two levels, by a line fit over each segment."""
    rising, falling = [], []
    slope = np.gradient(cap, time)
    inside = (cap > low) & (cap < high)
    edges = np.flatnonzero(np.diff(inside.astype(int)))
    for start, stop in zip(edges[:-1] + 1, edges[1:] + 1):
        if stop - start < 4 or not inside[start]:
            continue
        fit = np.polyfit(time[start:stop], cap[start:stop], 1)[0]
        (rising if np.median(slope[start:stop]) > 0 else falling).append(fit)
    if len(rising) < 2 or len(falling) < 2:
        raise MeasureError("too few ramps between the fit levels")
    return float(np.mean(rising)), -float(np.mean(falling))


def oscillator_figures(path):
    """Period, turning points, thresholds and slopes of the free-running twins A and B, which run at one pair of
    thresholds.

    A and B of one run share PBL and the supply. At two thresholds they beat, and the slow walk of their phase
    moves each one's turning points and period, so one run holds one pair of thresholds and each step is a run
    of its own.
    """
    waves = read_wrdata(path, ["vdd", "vla", "vlb", "vha", "vhb", "capa", "capb", "qa", "qb"])
    time = waves["time"]
    vdd = float(np.median(waves["vdd"]))
    sides = {"period": [], "top": [], "bottom": [], "vh": [], "vl": []}
    windows = {}
    for side in "ab":
        edges = crossings(time, waves["q" + side], 0.5 * vdd)
        if edges.size < OSCILLATOR_CYCLES + 2:
            raise MeasureError(f"oscillator {side.upper()} gave {edges.size} edges")
        window = windows[side] = time >= edges[-OSCILLATOR_CYCLES - 1]
        cap = waves["cap" + side]
        sides["period"].append(float(np.mean(np.diff(edges[-OSCILLATOR_CYCLES - 1:]))))
        sides["top"].append(float(np.max(cap[window])))
        sides["bottom"].append(float(np.min(cap[window])))
        # Kickback ripples the thresholds at the trips, where the time points crowd, so they are averaged over
        # time and over whole periods.
        for threshold in ("vh", "vl"):
            sides[threshold].append(time_mean(time, waves[threshold + side], edges[-OSCILLATOR_CYCLES - 1], edges[-1]))
    for threshold in ("vh", "vl"):
        apart = abs(sides[threshold][0] - sides[threshold][1])
        if apart > TWIN_TOLERANCE:
            raise MeasureError(f"the twins' {threshold.upper()} differ by {apart * 1e3:.2f} mV")
    result = {name: float(np.mean(values)) for name, values in sides.items()}
    window = windows["a"]
    span = sides["top"][0] - sides["bottom"][0]
    low, high = sides["bottom"][0] + 0.25 * span, sides["bottom"][0] + 0.75 * span
    result["slope_up"], result["slope_down"] = ramp_slopes(time[window], waves["capa"][window], low, high)
    result["fit_level"] = 0.5 * (low + high)
    return result


def threshold_response(nominal, upper, lower):
    """Turning points and period per volt of each threshold, from the twins' nominal run, a run with VH stepped and
    one with VL stepped.

    Each step also moves the other threshold a little through kickback, so both runs are solved together: a run's
    change is its VH change times the VH shares plus its VL change times the VL shares.
    """
    steps = np.array([[upper[name] - nominal[name] for name in ("vh", "vl")],
                      [lower[name] - nominal[name] for name in ("vh", "vl")]])
    if abs(steps[0, 0]) < 1e-4 or abs(steps[1, 1]) < 1e-4:
        raise MeasureError("a stepped oscillator run has the nominal run's threshold")
    if abs(steps[0, 1]) > 0.2 * abs(steps[0, 0]) or abs(steps[1, 0]) > 0.2 * abs(steps[1, 1]):
        raise MeasureError("a step moved the other threshold by more than a fifth of itself")
    changes = np.array([[run[name] - nominal[name] for name in ("top", "bottom", "period")] for run in (upper, lower)])
    shares = np.linalg.solve(steps, changes)
    return {"top_share": shares[0, 0], "bottom_share": shares[0, 1], "period_per_volt": shares[0, 2],
            "low_top_share": shares[1, 0], "low_bottom_share": shares[1, 1], "low_period_per_volt": shares[1, 2]}


def pair_figures(path):
    """Settled lead of A over B (positive: A first) and the threshold difference VHA - VHB."""
    waves = read_wrdata(path, ["vdd", "vha", "vhb", "qa", "qb"])
    time = waves["time"]
    vdd = float(np.median(waves["vdd"]))
    edges_a = crossings(time, waves["qa"], 0.5 * vdd)
    edges_b = crossings(time, waves["qb"], 0.5 * vdd)
    values = leads(edges_a, edges_b)
    if values.size < PAIR_CYCLES + 4:
        raise MeasureError(f"only {values.size} paired cycles")
    settled = values[-PAIR_CYCLES:]
    if np.ptp(settled) > 0.05 * abs(np.mean(settled)) + 5e-12:
        raise MeasureError("the lead has not settled")
    last = time >= edges_a[-PAIR_CYCLES - 1]
    return float(np.mean(settled)), float(np.mean(waves["vha"][last] - waves["vhb"][last]))


def table(path, names):
    """Columns of a wrdata file whose sweep variable may restart, as in a nested DC sweep."""
    try:
        values = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if values.shape[0] < 2 or values.shape[1] != 2 * len(names) or not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns of numbers for {names}")
    return {name: values[:, 2 * index + 1] for index, name in enumerate(names)} | {"sweep": values[:, 0]}


def sweep(path):
    """Mirror current into CAPA and coupler conductance against the cap voltage, from the held-cap sweep.

    The sweep runs at VDIFF = -20 mV and then +20 mV, CAPB following CAPA. Current is positive into the cap.
    """
    waves = table(path, ["capa", "capb", "ivcapa", "ivdiff"])
    rows = waves["capa"].size
    if rows % 2 or rows < 8:
        raise MeasureError(f"{path}: {rows} rows, two equal sweeps expected")
    half = rows // 2
    parts = {"low": slice(0, half), "high": slice(half, rows)}
    into_a = {key: -waves["ivcapa"][part] + waves["ivdiff"][part] for key, part in parts.items()}
    difference = {key: waves["capb"][part] - waves["capa"][part] for key, part in parts.items()}
    if not (np.all(difference["low"] < 0) and np.all(difference["high"] > 0)):
        raise MeasureError(f"{path}: the two sweeps do not hold CAPB below and then above CAPA")
    # CAPA sits at the same voltage in both sweeps, so its mirror cancels in the difference and only the coupler's
    # G·(VB - VA) remains. CAPB's side would add its mirror's output conductance.
    conductance = -(into_a["high"] - into_a["low"]) / (difference["high"] - difference["low"])
    level = 0.5 * (waves["capa"][parts["low"]] + waves["capa"][parts["high"]])
    mirror = -0.5 * (into_a["low"] + into_a["high"] + conductance * (difference["low"] + difference["high"]))
    return level, mirror, conductance


def noise_spectrum(path):
    """Frequency and input-referred density (V/sqrt(Hz)) of a .noise run."""
    spectrum = read_wrdata(path, ["input", "output"])
    return spectrum["time"], spectrum["input"]


def noise_summary_names(path):
    text = Path(path).read_text(errors="replace")
    return {name: float(value) for name, value in re.findall(r"^inoise_total_(\S+)\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)}


def dc_figures(folder):
    values = printed((folder / "run.log").read_text(errors="replace"))
    names = ["v(vl)", "v(vh)", "v(vres)", "v(inh)", "v(inl)",
             "@n.xhigh.xminp.nsg13_lv_nmos[gm]", "@n.xhigh.xminp.nsg13_lv_nmos[ids]",
             "@n.xhigh.xmld1.nsg13_lv_pmos[gm]",
             "@n.xlow.xminm.nsg13_lv_pmos[gm]", "@n.xlow.xminm.nsg13_lv_pmos[ids]",
             "@n.xlow.xmld1.nsg13_lv_nmos[gm]", "@n.xlow.xmld1.nsg13_lv_nmos[ids]", "v(xlow.s1)",
             "@n.xbias.xmref1.nsg13_lv_nmos[gm]", "@n.xbias.xmref1.nsg13_lv_nmos[ids]",
             "@n.xpbias.xmpd1.nsg13_lv_pmos[gm]", "@n.xpbias.xmpd1.nsg13_lv_pmos[ids]"]
    (vl, vh, vres, trip_hi, trip_lo, gm_hi, id_hi, gm_hi_load, gm_lo, id_lo, gm_lo_load, id_lo_load, source_lo,
     gm_discharge, id_discharge, gm_charge, id_charge) = needed(values, names, folder / "run.log")
    charge = sweep(folder / "sweep_charge.txt")
    discharge = sweep(folder / "sweep_discharge.txt")
    degeneration = source_lo / abs(id_lo_load)

    # COUPLER AT EVERY VRES CODE
    conductance_codes = [0.5 * (charge[2] + discharge[2])]
    for code in range(1, CODES):
        charge_code = sweep(folder / f"sweep_charge_code{code}.txt")
        discharge_code = sweep(folder / f"sweep_discharge_code{code}.txt")
        if charge_code[0].shape != charge[0].shape or not np.allclose(charge_code[0], charge[0], atol=1e-3):
            raise MeasureError(f"{folder}: the coupler sweep of code {code} runs over other levels than code 0's")
        conductance_codes.append(0.5 * (charge_code[2] + discharge_code[2]))
    vres_codes = [vres]
    for code in range(1, CODES):
        path = folder / f"vres_code{code}.txt"
        if not path.exists():
            raise ModelError(f"{path} is missing")
        vres_codes += needed(printed(path.read_text(errors="replace")), [f"vres_code{code}"], path)
    return {
        "vl": vl, "vh": vh, "vres": vres, "trip_hi": trip_hi, "trip_lo": trip_lo,
        "hi_load_ratio": abs(gm_hi_load / gm_hi), "hi_beta_volts": abs(id_hi / gm_hi),
        "lo_load_ratio": abs(gm_lo_load / (1 + abs(gm_lo_load) * degeneration) / gm_lo),
        "lo_beta_volts": abs(id_lo / gm_lo) / (1 + abs(gm_lo_load) * degeneration),
        "charge_gm_per_amp": abs(gm_charge / id_charge), "discharge_gm_per_amp": abs(gm_discharge / id_discharge),
        "level": charge[0], "up": charge[1], "down": -discharge[1],
        "conductance": conductance_codes[0], "conductance_codes": conductance_codes, "vres_codes": vres_codes,
    }


# PHASE MODEL

@dataclass
class Oscillators:
    """One operating condition; thresholds and scales are (variants, 2) arrays, A in column 0."""
    level: np.ndarray
    up: np.ndarray
    down: np.ndarray
    conductance: np.ndarray
    capacitance: float
    high: np.ndarray
    low: np.ndarray
    delay_high: float
    delay_low: float
    up_scale: np.ndarray
    down_scale: np.ndarray
    cap_scale: np.ndarray


def pair_transient(osc, window=PAIR_WINDOW, step=TIME_STEP):
    """Both caps from VSS, charging together; rising edges of QA and QB (start of each charge) per variant.

    C dV/dt = ±I(V) + G(Vcm)·(Vother - V). Each comparator turns its ramp a fixed delay after its crossing, and a
    turn inside a step splits that step's mirror current in proportion.
    """
    shape = osc.high.shape
    volts = np.zeros(shape)
    direction = np.ones(shape)
    pending = np.full(shape, np.inf)
    edges = [[[] for _ in range(2)] for _ in range(shape[0])]
    capacitance = osc.capacitance * osc.cap_scale

    def mirror(v, sign):
        return np.where(sign > 0, np.interp(v, osc.level, osc.up) * osc.up_scale,
                        -np.interp(v, osc.level, osc.down) * osc.down_scale)

    for index in range(int(window / step)):
        now = index * step
        turning = pending < now + step
        share = np.clip((pending - now) / step, 0.0, 1.0)
        current = mirror(volts, direction)
        if turning.any():
            turned = np.where(turning, -direction, direction)
            current = np.where(turning, share * current + (1 - share) * mirror(volts, turned), current)
            for variant, side in zip(*np.nonzero(turning & (direction < 0))):
                edges[variant][side].append(pending[variant, side])
            direction = turned
            pending = np.where(turning, np.inf, pending)
        common = 0.5 * (volts[:, 0] + volts[:, 1])
        coupling = np.interp(common, osc.level, osc.conductance)[:, None] * (volts[:, ::-1] - volts)
        after = volts + step * (current + coupling) / capacitance
        rising = (direction > 0) & (volts < osc.high) & (after >= osc.high) & np.isinf(pending)
        falling = (direction < 0) & (volts > osc.low) & (after <= osc.low) & np.isinf(pending)
        crossed = np.where(rising, osc.high, osc.low)
        cross_time = now + step * (crossed - volts) / np.where(after != volts, after - volts, 1.0)
        pending = np.where(rising, cross_time + osc.delay_high, pending)
        pending = np.where(falling, cross_time + osc.delay_low, pending)
        volts = after
    return edges


def settled_leads(edges):
    result = []
    for edges_a, edges_b in edges:
        values = leads(edges_a, edges_b)
        if values.size < PAIR_CYCLES + 2:
            raise ModelError("the phase model gave too few paired cycles")
        result.append(float(np.mean(values[-PAIR_CYCLES:])))
    return np.array(result)


def lock_memory(edges_a, edges_b):
    """Cycles over which the lead forgets an error, from the approach to the settled lead."""
    values = leads(edges_a, edges_b)
    error = np.abs(values - np.mean(values[-PAIR_CYCLES:]))
    usable = np.flatnonzero(error > 0.02 * error[0])
    if usable.size < 2:
        raise ModelError("the phase model's lead settles too fast to give its memory")
    slope = np.polyfit(usable, np.log(error[usable]), 1)[0]
    if slope >= 0:
        raise ModelError("the phase model's lead does not settle")
    return float(max(1.0, -1.0 / slope))


SOURCES = ["high", "low", "up", "down", "cap"]


def source_variants(block):
    """Nominal, then each source stepped by +h/2 on A and -h/2 on B (a difference of h), then the reverse (-h).

    A threshold step moves both turning points by the shares that the oscillator runs measured for that threshold.
    """
    steps = {"high": THRESHOLD_STEP, "low": THRESHOLD_STEP, "up": RELATIVE_STEP, "down": RELATIVE_STEP,
             "cap": RELATIVE_STEP}
    count = 1 + 2 * len(SOURCES)
    arrays = {name: np.ones((count, 2)) for name in ("up_scale", "down_scale", "cap_scale")}
    high = np.full((count, 2), block["trip_high"])
    low = np.full((count, 2), block["trip_low"])
    for index, source in enumerate(SOURCES):
        for sign, row in ((1, 1 + 2 * index), (-1, 2 + 2 * index)):
            delta = np.array([0.5, -0.5]) * sign * steps[source]
            if source == "high":
                high[row] += block["top_share"] * delta
                low[row] += block["bottom_share"] * delta
            elif source == "low":
                low[row] += block["low_bottom_share"] * delta
                high[row] += block["low_top_share"] * delta
            else:
                arrays[f"{source}_scale"][row] += delta
    return Oscillators(level=block["level"], up=block["up"], down=block["down"], conductance=block["conductance"],
                       capacitance=block["capacitance"], high=high, low=low, delay_high=block["delay_high"],
                       delay_low=block["delay_low"], **arrays)


def weight_ratio(weights):
    """Lower threshold weight over upper threshold weight, positive when each narrower swing speeds its side up."""
    if weights["high"] == 0 or not math.isfinite(weights["high"]):
        raise ModelError("the upper threshold weight is zero or not a number")
    return -weights["low"] / weights["high"]


def central_difference(plus, minus, step):
    """Slope from the values at a difference of +step and of -step, which lie 2 step apart."""
    return (plus - minus) / (2 * step)


def lead_weights(block):
    """Lead of A over B per unit difference (A minus B) of each source: s/V for thresholds, s per unit otherwise."""
    edges = pair_transient(source_variants(block))
    values = settled_leads(edges)
    per_unit = {"high": THRESHOLD_STEP, "low": THRESHOLD_STEP, "up": RELATIVE_STEP, "down": RELATIVE_STEP,
                "cap": RELATIVE_STEP}
    weights = {source: central_difference(values[1 + 2 * index], values[2 + 2 * index], per_unit[source])
               for index, source in enumerate(SOURCES)}
    return weights, values[0], lock_memory(*edges[1])


def phase_block(dc, oscillator, response):
    """Phase model parameters of one condition from its DC run, its oscillator run and the threshold response."""
    current_up = float(np.interp(oscillator["fit_level"], dc["level"], dc["up"]))
    current_down = float(np.interp(oscillator["fit_level"], dc["level"], dc["down"]))
    capacitance = 0.5 * (current_up / oscillator["slope_up"] + current_down / oscillator["slope_down"])
    offset_high = dc["trip_hi"] - dc["vh"]
    offset_low = dc["trip_lo"] - dc["vl"]
    trip_high = oscillator["vh"] + offset_high
    trip_low = oscillator["vl"] + offset_low
    delay_high = (oscillator["top"] - trip_high) / oscillator["slope_up"]
    delay_low = (trip_low - oscillator["bottom"]) / oscillator["slope_down"]
    if not (0 < delay_high < 10e-9 and 0 < delay_low < 10e-9 and 10e-15 < capacitance < 5e-12):
        raise ModelError(f"implausible block figures: delays {delay_high:.3g}, {delay_low:.3g} s, C {capacitance:.3g} F")
    return {
        "level": dc["level"], "up": dc["up"], "down": dc["down"], "conductance": dc["conductance"],
        "capacitance": capacitance, "trip_high": trip_high, "trip_low": trip_low,
        "delay_high": delay_high, "delay_low": delay_low,
        "top_share": response["top_share"], "bottom_share": response["bottom_share"],
        "low_top_share": response["low_top_share"], "low_bottom_share": response["low_bottom_share"],
        "low_period_per_volt": response["low_period_per_volt"],
        "slope_up": oscillator["slope_up"], "slope_down": oscillator["slope_down"],
        "period": oscillator["period"], "period_per_volt": response["period_per_volt"],
    }


# MISMATCH DRAWS

def device_sigmas(netlist, core, kit):
    """Sigma of each device's threshold and current factor; MIM sigma per unit.

    The current factor goes as W/L, so the kit's width and length terms add dW/W and dL/L to its area term.
    """

    def pelgrom(w_l, kind):
        w, l = w_l
        area = math.sqrt(w * l)
        beta = math.sqrt((kit[kind + "_beta"] / area) ** 2 + (kit[kind + "_dw"] / w) ** 2 + (kit[kind + "_dl"] / l) ** 2)
        return kit[kind + "_vt"] / area, beta

    result = {
        "hi_input": pelgrom(geometry(netlist, "comp_hi", "XMINP"), "nmos"),
        "hi_load": pelgrom(geometry(netlist, "comp_hi", "XMLD1"), "pmos"),
        "lo_input": pelgrom(geometry(netlist, "comp_lo", "XMINP"), "pmos"),
        "lo_load": pelgrom(geometry(netlist, "comp_lo", "XMLD1"), "nmos"),
        "charge": pelgrom(geometry(core, "core", "XMCPA1"), "pmos"),
        "discharge": pelgrom(geometry(core, "core", "XMCNA1"), "nmos"),
    }
    w, l = geometry(core, "core", "XCA1")
    result["mim"] = kit["mim"] / math.sqrt(w * l)
    result["fingers"] = count(core, "core", r"XMCPA\d+"), count(core, "core", r"XMCNA\d+"), count(core, "core", r"XCA\d+")
    return result


def draw(rng, sigmas, shape):
    """Unit-free device draws, one per device and per oscillator, scaled to volts and shares."""
    charge_fingers, discharge_fingers, units = sigmas["fingers"]
    draws = {}
    for group in ("hi_input", "hi_load", "lo_input", "lo_load"):
        vt, beta = sigmas[group]
        # Two devices per comparator, two comparators of a kind per pair: (..., oscillator, device).
        draws[group + "_vt"] = vt * rng.standard_normal(shape + (2, 2))
        draws[group + "_beta"] = beta * rng.standard_normal(shape + (2, 2))
    for group, fingers in (("charge", charge_fingers), ("discharge", discharge_fingers)):
        vt, beta = sigmas[group]
        draws[group + "_vt"] = vt / math.sqrt(fingers) * rng.standard_normal(shape + (2,))
        draws[group + "_beta"] = beta / math.sqrt(fingers) * rng.standard_normal(shape + (2,))
    draws["mim"] = sigmas["mim"] / math.sqrt(units) * rng.standard_normal(shape + (2,))
    return draws


def pair_sources(draws, dc):
    """Input-referred threshold offsets (V) and relative current and cap errors per oscillator at one condition."""

    def offset(group, ratio, beta_volts):
        inputs = draws[group + "_input_vt"][..., 0] - draws[group + "_input_vt"][..., 1]
        loads = draws[group + "_load_vt"][..., 0] - draws[group + "_load_vt"][..., 1]
        beta = (draws[group + "_input_beta"][..., 0] - draws[group + "_input_beta"][..., 1]
                + draws[group + "_load_beta"][..., 0] - draws[group + "_load_beta"][..., 1])
        return inputs + ratio * loads + beta_volts * beta

    return {
        "high": offset("hi", dc["hi_load_ratio"], dc["hi_beta_volts"]),
        "low": offset("lo", dc["lo_load_ratio"], dc["lo_beta_volts"]),
        "up": dc["charge_gm_per_amp"] * draws["charge_vt"] + draws["charge_beta"],
        "down": dc["discharge_gm_per_amp"] * draws["discharge_vt"] + draws["discharge_beta"],
        "cap": draws["mim"],
    }


def chip_leads(sources, weights, systematic):
    lead = np.full(sources["cap"].shape[:-1], float(systematic))
    for name, weight in weights.items():
        lead += weight * (sources[name][..., 0] - sources[name][..., 1])
    return lead


GROUPS = {"inputs": ("hi_input", "lo_input"), "loads": ("hi_load", "lo_load"), "charge": ("charge",),
          "discharge": ("discharge",), "mim": ("mim",)}


def variance_shares(draws, dc, weights):
    """Share of the lead variance that each device group gives alone, with the others' draws at zero."""
    shares = {}
    for group, prefixes in GROUPS.items():
        alone = {name: value if name.startswith(prefixes) else np.zeros_like(value) for name, value in draws.items()}
        shares[group] = float(np.var(chip_leads(pair_sources(alone, dc), weights, 0.0)))
    total = sum(shares.values())
    return {group: value / total for group, value in shares.items()}


# FIGURES

def step_sensitivity(first, second):
    """Lead per volt of VHA - VHB and the lead at no difference, from two runs of (lead, VHA - VHB)."""
    (lead_first, difference_first), (lead_second, difference_second) = first, second
    if abs(difference_first - difference_second) < 1e-4:
        raise ModelError("the two pair runs have the same threshold difference")
    per_volt = (lead_first - lead_second) / (difference_first - difference_second)
    return per_volt, lead_first - per_volt * difference_first


def agreement_error(model, transistors):
    """|model - transistors| / |transistors|, in %."""
    if transistors == 0 or not math.isfinite(transistors):
        raise ModelError("the transistor sensitivity is zero or not a number")
    return 100 * abs(model - transistors) / abs(transistors)


def uniqueness(bits):
    """Mean pairwise Hamming distance between chips, as a share of the bits; bits is (chips, bits)."""
    bits = np.asarray(bits, dtype=int)
    chips, width = bits.shape
    if chips < 2:
        raise ModelError("uniqueness needs two chips or more")
    ones = bits.sum(axis=0)
    return float(np.sum(ones * (chips - ones)) / (chips * (chips - 1) / 2) / width)


def hamming_histograms(reference, others):
    """Counts of the Hamming distance, in bits, between every two chips at the reference and between each chip at
    the reference and itself at each other condition; reference is (chips, bits), others a list of the same."""
    reference = np.asarray(reference, dtype=int)
    chips, width = reference.shape
    if chips < 2 or not others:
        raise ModelError("the histograms need two chips or more and one other condition or more")
    distance = reference @ (1 - reference).T + (1 - reference) @ reference.T
    between = np.bincount(distance[np.triu_indices(chips, 1)], minlength=width + 1)
    within = np.zeros(width + 1, dtype=int)
    for other in others:
        other = np.asarray(other, dtype=int)
        if other.shape != reference.shape:
            raise ModelError("a condition's bits differ in shape from the reference's")
        within += np.bincount(np.sum(reference != other, axis=1), minlength=width + 1)
    return between, within


def drift_and_vote(leads_by_condition, corner, jitter):
    """Largest share of bits that differ from their reference sign over the flips conditions, and the mean chance
    that noise wins the vote at the corner; leads_by_condition maps each condition to the same chips' leads."""
    missing = [condition for condition in [REFERENCE, corner] + FLIP_CONDITIONS if condition not in leads_by_condition]
    if missing:
        raise ModelError(f"no leads at {', '.join(label(condition) for condition in missing)}")
    reference = leads_by_condition[REFERENCE] > 0
    drift = max(float(np.mean((leads_by_condition[condition] > 0) != reference)) for condition in FLIP_CONDITIONS)
    return drift, float(np.mean(voted_error(leads_by_condition[corner], jitter)))


def voted_error(lead, jitter, samples=SAMPLES):
    """Chance that the majority of independent samples, each the lead plus Gaussian jitter, has the wrong sign."""
    wrong = special.ndtr(-np.abs(lead) / jitter)
    return stats.binom.sf(samples // 2, samples, wrong)


def input_noise(frequency, density, bandwidth):
    """Input-referred rms voltage from NOISE_FLOOR_HZ up to the comparator's noise bandwidth."""
    inside = (frequency >= NOISE_FLOOR_HZ) & (frequency <= bandwidth)
    if inside.sum() < 3:
        raise ModelError("noise spectrum does not cover the comparator bandwidth")
    return math.sqrt(integrate.trapezoid(density[inside] ** 2, frequency[inside]))


def jitter_estimate(folder, block, memory):
    """Lead jitter of one sample, from the comparators' input-referred noise at their trip points.

    Each crossing's noise bandwidth is taken as 1/(4 delay) and the ramp slope turns volts into seconds. Both
    oscillators add their period errors each cycle, and the lock forgets them as a first-order loop with the
    phase model's memory.
    """
    crossing = []
    for name, delay, slope in (("hi", block["delay_high"], block["slope_up"]),
                               ("lo", block["delay_low"], block["slope_down"])):
        frequency, density = noise_spectrum(folder / f"noise_{name}.txt")
        crossing.append(input_noise(frequency, density, 0.25 / delay) / slope)
    period = math.hypot(*crossing)
    kept = math.exp(-1.0 / memory)
    return period * math.sqrt(2.0 / (1.0 - kept ** 2)), crossing


def noise_sources_present(folder):
    names = noise_summary_names(folder / "noise_hi_summary.txt")
    string = [value for name, value in names.items() if re.match(r"n\.xladder\.xr\d+\.", name)]
    mirrors = [value for name, value in names.items() if re.match(r"n\.(xbias\.xmref|xpbias\.xmpg|xpbias\.xmpd)\d\.nsg13_lv_[np]mos$", name)]
    if not string or not mirrors or max(string) <= 0 or max(mirrors) <= 0:
        raise ModelError("the noise summary lacks the rppd string or the mirrors")


# BENCH

def conditions(corner):
    return [corner] + [condition for condition in [REFERENCE] + FLIP_CONDITIONS if condition != corner]


def label(condition):
    return f"{condition[0]:g}C_{condition[1]:g}V".replace("-", "m")


def figure_label(condition):
    return label(condition).lower().replace(".", "")


def block_runs(corner, share, low_share):
    """The locked pair at the corner, then block runs at every condition.

    The two pair runs are the longest, so they start first and the block runs fill the other threads beside
    them. VL is stepped upwards, because a lower VL takes room from comp_lo's input pair at ss_cold and from the
    discharge mirror at 125 C and 1.08 V.
    """
    runs = [Run("pair_lower", "pair_step.sp", *corner, shares=(share, share - SHARE_STEP)),
            Run("pair_higher", "pair_step.sp", *corner, shares=(share, share + SHARE_STEP))]
    even, low = (share, share), (low_share, low_share)
    for condition in conditions(corner):
        runs.append(Run("dc_" + label(condition), "blocks_dc.sp", *condition, shares=even))
        runs.append(Run("oscillator_" + label(condition), "oscillator.sp", *condition, shares=even, low_shares=low))
        runs.append(Run("oscillator_step_" + label(condition), "oscillator.sp", *condition,
                        shares=(share - SHARE_STEP, share - SHARE_STEP), low_shares=low))
        runs.append(Run("oscillator_low_step_" + label(condition), "oscillator.sp", *condition, shares=even,
                        low_shares=(low_share + SHARE_STEP, low_share + SHARE_STEP)))
    return runs


def main():
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
        netlist = netlist_path.read_text()
        corner = (float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, OSError, ValueError) as error:
        print(f"model: bench environment incomplete: {error}", file=sys.stderr)
        return 2
    try:
        figures = run_bench(work, header, netlist_path, netlist, corner)
    except (ModelError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def run_bench(work, header, netlist_path, netlist, corner):
    models = kit_models(header)
    kit = mismatch_coefficients(models)
    sigmas = device_sigmas(netlist, (ROOT / "cells" / "core.sp").read_text(), kit)
    tap = ladder_tap(netlist)
    folders = simulate_all(block_runs(corner, tap["share"], tap["low_share"]), work, header, netlist_path, models, tap)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    # BLOCKS AT EACH CONDITION
    dc, blocks, weights = {}, {}, {}
    for condition in conditions(corner):
        dc[condition] = dc_figures(folders["dc_" + label(condition)])
        nominal, upper, lower = (oscillator_figures(folders[prefix + label(condition)] / "oscillator.txt")
                                 for prefix in ("oscillator_", "oscillator_step_", "oscillator_low_step_"))
        blocks[condition] = phase_block(dc[condition], nominal, threshold_response(nominal, upper, lower))
        weights[condition], _, memory = lead_weights(blocks[condition])
        if condition == corner:
            corner_memory = memory

    # TRANSISTOR PAIR AGAINST THE MODEL
    pair_per_volt, systematic = step_sensitivity(pair_figures(folders["pair_lower"] / "pair_step.txt"),
                                                 pair_figures(folders["pair_higher"] / "pair_step.txt"))
    model_per_volt = weights[corner]["high"]

    # CHIPS
    rng = np.random.default_rng(CHIP_SEED)
    draws = draw(rng, sigmas, (CHIPS, MACROS * PAIRS))
    chip = {condition: chip_leads(pair_sources(draws, dc[condition]), weights[condition], systematic)
            for condition in conditions(corner)}
    bits = {condition: chip[condition] > 0 for condition in chip}
    flips = [np.mean(bits[condition] != bits[REFERENCE]) for condition in FLIP_CONDITIONS]
    between, within = hamming_histograms(bits[REFERENCE], [bits[condition] for condition in FLIP_CONDITIONS])
    (work / "hamming.json").write_text(json.dumps({
        "corner": label(corner), "reference": label(REFERENCE), "bits": MACROS * PAIRS,
        "conditions": [label(condition) for condition in FLIP_CONDITIONS],
        "between": between.tolist(), "within": within.tolist()}) + "\n")

    # NOISE
    noise_sources_present(folders["dc_" + label(corner)])
    jitter, crossing = jitter_estimate(folders["dc_" + label(corner)], blocks[corner], corner_memory)
    lead = chip[corner]

    # FLIP BUDGET OF EACH VRES CODE
    # The systematic lead was measured at code 0 and is scaled with the upper threshold's weight.
    budget = {}
    for code in range(CODES):
        code_weights = {}
        for condition in conditions(corner):
            coupled = blocks[condition] | {"conductance": dc[condition]["conductance_codes"][code]}
            code_weights[condition], _, memory = lead_weights(coupled)
            if condition == corner:
                code_memory = memory
        scale = code_weights[corner]["high"] / weights[corner]["high"]
        code_chip = {condition: chip_leads(pair_sources(draws, dc[condition]), code_weights[condition], systematic * scale)
                     for condition in conditions(corner)}
        code_jitter, _ = jitter_estimate(folders["dc_" + label(corner)], blocks[corner], code_memory)
        code_drift, code_voted = drift_and_vote(code_chip, corner, code_jitter)
        budget |= {f"vres_code{code}_v": dc[corner]["vres_codes"][code],
                   f"lead_per_mv_code{code}_ps": code_weights[corner]["high"] * 1e-3 * 1e12,
                   f"lead_sigma_code{code}_ps": float(np.std(code_chip[corner])) * 1e12,
                   f"jitter_code{code}_estimate_ps": code_jitter * 1e12,
                   f"drift_code{code}_pct": 100 * code_drift,
                   f"voted_code{code}_pct": 100 * code_voted,
                   f"flip_budget_code{code}_pct": 100 * (code_drift + code_voted)}
    budget["flip_budget_pct"] = max(budget[f"flip_budget_code{code}_pct"] for code in range(CODES))

    block = blocks[corner]
    shares = variance_shares(draws, dc[corner], weights[corner])
    drift = {f"drift_{source}_{figure_label(condition)}": weights[condition][source] / weights[REFERENCE][source]
             for condition in FLIP_CONDITIONS for source in ("high", "low")}
    turning = {f"low_high_ratio_{figure_label(condition)}": weight_ratio(weights[condition])
               for condition in [REFERENCE] + FLIP_CONDITIONS}
    return {
        "uniqueness_pct": 100 * uniqueness(bits[corner]),
        "block_cpu_s": children.ru_utime + children.ru_stime,
        "lead_sens_error_pct": agreement_error(model_per_volt, pair_per_volt),
        "model_lead_per_mv_ps": model_per_volt * 1e-3 * 1e12,
        "model_lo_per_mv_ps": weights[corner]["low"] * 1e-3 * 1e12,
        "pair_lead_per_mv_ps": pair_per_volt * 1e-3 * 1e12,
        "flips_pct": 100 * max(flips),
        "flips_mean_pct": 100 * float(np.mean(flips)),
        "ber_voted": float(np.mean(voted_error(lead, jitter))),
        "weak_pairs_pct": 100 * float(np.mean(np.abs(lead) < 2 * jitter)),
        "jitter_estimate_ps": jitter * 1e12,
        "crossing_jitter_hi_estimate_ps": crossing[0] * 1e12,
        "crossing_jitter_lo_estimate_ps": crossing[1] * 1e12,
        "lead_sigma_ps": float(np.std(lead)) * 1e12,
        "ones_pct": 100 * float(np.mean(bits[corner])),
        "systematic_lead_ps": systematic * 1e12,
        "period_per_mv_ps": block["period_per_volt"] * 1e-3 * 1e12,
        "period_ns": block["period"] * 1e9,
        "ceff_ff": block["capacitance"] * 1e15,
        "coupler_kohm": 1e-3 / float(np.interp(0.5 * (block["trip_high"] + block["trip_low"]), block["level"], block["conductance"])),
        "delay_high_ns": block["delay_high"] * 1e9,
        "delay_low_ns": block["delay_low"] * 1e9,
        "top_share": block["top_share"],
        "bottom_share": block["bottom_share"],
        "low_top_share": block["low_top_share"],
        "low_bottom_share": block["low_bottom_share"],
        "low_period_per_mv_ps": block["low_period_per_volt"] * 1e-3 * 1e12,
    } | {f"share_{group}_pct": 100 * value for group, value in shares.items()} | drift | turning | budget


if __name__ == "__main__":
    sys.exit(main())
