import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from wetmark import coupling
from wetmark.measure import MeasureError
from waves import VDD, write

CASES = Path(__file__).parent / "cases"
EDGE = 200e-12
START = 50e-9


# SYNTHETIC RUNS

def pulse_points(rises, falls):
    """Breakpoints of 0 to VDD pulses whose edges cross half the supply at the given times."""
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    return points


def grid(points_lists, stop):
    """A 1 ns grid with every breakpoint added, so piecewise linear waves are exact between points."""
    times = [np.arange(0.0, stop, 1e-9)] + [np.array([time for time, _ in points]) for points in points_lists]
    time = np.unique(np.concatenate(times))
    return time[(time >= 0) & (time <= stop)]


def sample(time, points):
    return np.interp(time, [point for point, _ in points], [value for _, value in points])


def free_waves(path, period_a=40e-9, period_b=40e-9, vha=0.66, vhb=0.66, vla=0.30, vlb=0.30, cycles=20):
    rises_a = START + period_a * np.arange(cycles)
    rises_b = START + period_b * np.arange(cycles)
    qa = pulse_points(rises_a, rises_a + period_a / 2)
    qb = pulse_points(rises_b, rises_b + period_b / 2)
    stop = START + cycles * max(period_a, period_b)
    time = grid([qa, qb], stop)
    flat = np.ones_like(time)
    write(path, [time, VDD * flat, vha * flat, vhb * flat, vla * flat, vlb * flat, sample(time, qa), sample(time, qb)])


def locked_waves(path, period=40e-9, lead_rise=0.0, lead_fall=0.0, vha=0.66, vhb=0.66, vla=0.30, vlb=0.30,
                 g=5e-6, cap=300e-15, cycles=20):
    """A locked pair whose ramps turn at their thresholds; B's edges sit lead_rise and lead_fall behind A's."""
    rises = START + period * np.arange(cycles)
    falls = rises + period / 2
    qa = pulse_points(rises, falls)
    qb = pulse_points(rises + lead_rise, falls + lead_fall)
    capa = [(time, level) for rise, fall in zip(rises, falls) for time, level in ((rise, vla), (fall, vha))]
    capb = [(time, level) for rise, fall in zip(rises + lead_rise, falls + lead_fall)
            for time, level in ((rise, vlb), (fall, vhb))]
    current = cap * (vha - vla) / (period / 2)
    charge = [(time, level) for rise, fall in zip(rises, falls)
              for time, level in ((rise, 0.0), (rise + 1e-12, current), (fall - 1e-12, current), (fall, 0.0))]
    stop = START + cycles * period
    time = grid([qa, qb, capa, capb, charge], stop)
    flat = np.ones_like(time)
    va, vb = sample(time, capa), sample(time, capb)
    write(path, [time, VDD * flat, vha * flat, vhb * flat, vla * flat, vlb * flat, sample(time, qa),
                 sample(time, qb), va, vb, g * flat, g * np.abs(va - vb), sample(time, charge)])


STEP = 5e-3


def steps_folder(folder, g=5e-6, cap=300e-15, period=40e-9, high=(-300e-12, -330e-12), low=(-400e-12, -330e-12),
                 period_slope=70e-12 / 1e-3):
    """Even, upper, lower and common runs with known slopes: 60 and 80 ps/mV at rising edges, 66 at falling."""
    folder.mkdir(parents=True, exist_ok=True)
    locked_waves(folder / "steps_even.txt", period, g=g, cap=cap)
    locked_waves(folder / "steps_high.txt", period, *high, vhb=0.66 - STEP, g=g, cap=cap)
    locked_waves(folder / "steps_low.txt", period, *low, vlb=0.30 + STEP, g=g, cap=cap)
    locked_waves(folder / "steps_common.txt", period - period_slope * STEP, vha=0.66 - STEP, vhb=0.66 - STEP,
                 g=g, cap=cap)
    return folder


def free_folder(folder, period=40e-9, split=420e-12, twin=300e-12):
    """Free runs: B 84 ps/mV faster in the split run, and 60 ps/mV for both thresholds together."""
    folder.mkdir(parents=True, exist_ok=True)
    free_waves(folder / "free_split.txt", period, period - split, vhb=0.66 - STEP)
    free_waves(folder / "free_even.txt", period, period)
    free_waves(folder / "free_common.txt", period - twin, period - twin, vha=0.66 - STEP, vhb=0.66 - STEP)
    return folder


# MEASUREMENTS

def test_time_mean_weights_uneven_steps():
    time = np.array([0.0, 1.0, 1.1, 1.2, 4.0])
    assert coupling.time_mean(time, time, 0.5, 3.5) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        coupling.time_mean(time, time, 3.0, 5.0)


def test_free_slopes(tmp_path):
    figures = coupling.free(free_folder(tmp_path))
    assert figures["p_ps_per_mv"] == pytest.approx(84, rel=1e-3)
    assert figures["p_twin_ps_per_mv"] == pytest.approx(60, rel=1e-3)
    assert figures["step_split_mv"] == pytest.approx(5, rel=1e-6)
    assert figures["period_ns"] == pytest.approx(40, rel=1e-6)


def test_free_slope_sign_follows_the_faster_side(tmp_path):
    free_folder(tmp_path, split=-420e-12)
    assert coupling.free(tmp_path)["p_ps_per_mv"] == pytest.approx(-84, rel=1e-3)


def test_locked_figures(tmp_path):
    figures = coupling.steps(steps_folder(tmp_path))
    assert figures["w_hi_ps_per_mv"] == pytest.approx(60, rel=1e-3)
    assert figures["w_lo_ps_per_mv"] == pytest.approx(80, rel=1e-3)
    assert figures["w_hi_fall_ps_per_mv"] == pytest.approx(66, rel=1e-3)
    assert figures["w_lo_fall_ps_per_mv"] == pytest.approx(66, rel=1e-3)
    assert figures["p_locked_ps_per_mv"] == pytest.approx(70, rel=1e-3)
    assert figures["alpha_edges"] == pytest.approx(2 * math.acosh(math.sqrt(80 / 60)), rel=1e-3)
    assert figures["g_us"] == pytest.approx(5, rel=1e-6)
    assert figures["g_iv_us"] == pytest.approx(5, rel=1e-3)
    assert figures["cap_ff"] == pytest.approx(300, rel=1e-3)
    assert figures["alpha_g"] == pytest.approx(2 * 5e-6 * 40e-9 / 300e-15, rel=1e-3)
    assert abs(figures["drift_ps"]) < 0.01


def test_edges_of_the_wrong_side_fail(tmp_path):
    steps_folder(tmp_path, high=(300e-12, 330e-12))
    with pytest.raises(MeasureError):
        coupling.steps(tmp_path)


def test_alpha_from_slopes_inverts_the_ideal_weight():
    alpha = 1.3
    p = 70.0
    w_high = (p / 2) / math.sinh(alpha / 2)
    assert coupling.alpha_from_slopes(p, w_high) == pytest.approx(alpha, rel=1e-9)
    with pytest.raises(MeasureError):
        coupling.alpha_from_slopes(p, -w_high)


def test_step_too_small_fails(tmp_path):
    folder = steps_folder(tmp_path)
    shutil.copy(folder / "steps_even.txt", folder / "steps_high.txt")
    with pytest.raises(MeasureError):
        coupling.steps(folder)


def test_missing_or_garbled_run_fails(tmp_path):
    folder = steps_folder(tmp_path)
    (folder / "steps_low.txt").unlink()
    with pytest.raises(MeasureError):
        coupling.steps(folder)
    shutil.copy(CASES / "coupling_garbled_steps.txt", folder / "steps_low.txt")
    with pytest.raises(MeasureError):
        coupling.steps(folder)


def test_dead_oscillator_fails(tmp_path):
    folder = free_folder(tmp_path)
    free_waves(folder / "free_even.txt", cycles=6)
    with pytest.raises(MeasureError):
        coupling.free(folder)


# TABLE

def test_worst_keeps_the_largest_magnitude_in_either_order():
    assert coupling.worst([0.05, -0.20]) == -0.20
    assert coupling.worst([-0.20, 0.05]) == -0.20
    assert coupling.worst([0.30, -0.20]) == 0.30
    with pytest.raises(MeasureError):
        coupling.worst([])


def test_table_pairs_each_locked_run_with_its_free_run(tmp_path):
    free_folder(tmp_path / "code0-corners/spec/coupling_free/tt")
    steps_folder(tmp_path / "code0-corners/spec/coupling_steps/tt")
    steps_folder(tmp_path / "code3-corners/spec/coupling_steps/tt_sel0_1.0_sel1_1.0", g=10e-6)
    lines, summary = coupling.table(tmp_path)
    assert len(lines) == 4
    assert lines[2].startswith("| tt | 0 |") and lines[3].startswith("| tt | 3 |")
    alpha = 2 * math.asinh(84 / 120)
    assert summary["agreement"] == pytest.approx(alpha / (2 * 10e-6 * 40e-9 / 300e-15) - 1, rel=1e-3)


def test_table_reads_the_condition_around_the_code(tmp_path):
    free_folder(tmp_path / "code0-flips/spec/coupling_free/tt_temp_125.0_vdd_1.08")
    free_folder(tmp_path / "code0-flips/spec/coupling_free/tt_temp_-40.0_vdd_1.32", split=210e-12)
    steps_folder(tmp_path / "code3-flips/spec/coupling_steps/tt_sel0_1.0_sel1_1.0_temp_-40.0_vdd_1.32")
    lines, _ = coupling.table(tmp_path)
    assert lines[2].startswith("| tt -40 C 1.32 V | 3 | 42.0 |")


def test_table_without_its_free_run_fails(tmp_path):
    steps_folder(tmp_path / "code0-flips/spec/coupling_steps/tt_temp_125")
    with pytest.raises(MeasureError):
        coupling.table(tmp_path)
    with pytest.raises(MeasureError):
        coupling.table(tmp_path / "empty")
