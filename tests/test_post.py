import numpy as np
import pytest

import waves as waves_module

from wetmark import post
from wetmark.measure import MeasureError
from waves import pair, write


def test_bits_figures(tmp_path):
    write(tmp_path / "waves.txt", pair(period=40e-9, lead=-250e-12))
    write_comparators(tmp_path, MARGINS, cycles=20)
    write(tmp_path / "thresholds.txt", waves_module.thresholds(VH_KICK, VL_KICK))
    figures = post.bits(tmp_path)
    assert figures["bit"] == 0
    assert figures["lead_ps"] == pytest.approx(-250, abs=2)
    assert figures["lead_abs_ps"] == pytest.approx(250, abs=2)
    assert figures["freq_mhz"] == pytest.approx(25, rel=1e-3)
    assert figures["headroom_mv"] == pytest.approx(-30, abs=0.5)
    assert figures["threshold_mv"] == pytest.approx(15, abs=0.1)


def test_flip_is_seen_in_either_order(tmp_path):
    write_comparators(tmp_path, MARGINS, "_row", cycles=20)
    write(tmp_path / "thresholds_row.txt", waves_module.thresholds(VH_KICK, VL_KICK))
    write(tmp_path / "waves_ref.txt", pair(lead=300e-12))
    write(tmp_path / "waves_row.txt", pair(lead=-100e-12))
    assert post.flips(tmp_path)["flipped"] == 1
    write(tmp_path / "waves_ref.txt", pair(lead=-100e-12))
    write(tmp_path / "waves_row.txt", pair(lead=300e-12))
    assert post.flips(tmp_path)["flipped"] == 1
    write(tmp_path / "waves_row.txt", pair(lead=-50e-12))
    assert post.flips(tmp_path)["flipped"] == 0


def test_coupling_counts_only_locked_codes(tmp_path):
    for code in range(4):
        write(tmp_path / f"waves_code{code}.txt", pair(lead=2e-9, lead_start=0.0, cycles=28))
    assert post.coupling(tmp_path)["codes_locked"] == 4
    late = pair(lead=2e-9, lead_start=0.0, cycles=28)
    late[3] = pair(lead=2e-9, lead_start=-6e-9, cycles=28)[3]
    write(tmp_path / "waves_code1.txt", late)
    assert post.coupling(tmp_path)["codes_locked"] == 4
    time = late[0]
    slipping = pair(lead=2e-9, cycles=28)
    slipping[3] = waves_module.pulses(time, 5e-9 + 37e-9 * np.arange(31), 18e-9)
    write(tmp_path / "waves_code2.txt", slipping)
    assert post.coupling(tmp_path)["codes_locked"] == 3


def test_coupling_missing_code_fails(tmp_path):
    for code in range(3):
        write(tmp_path / f"waves_code{code}.txt", pair())
    with pytest.raises(MeasureError):
        post.coupling(tmp_path)


def test_startup_counts_a_dead_oscillator(tmp_path):
    write(tmp_path / "waves_state0.txt", pair(lead=200e-12))
    dead = pair(lead=200e-12)
    dead[3][:] = 0.0
    write(tmp_path / "waves_state1.txt", dead)
    assert post.startup(tmp_path)["stuck_states"] == 1


def test_startup_with_no_states_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.startup(tmp_path)


# COMPARATORS AT THEIR TRIPS

def write_comparators(folder, margins, suffix="", **options):
    """margins maps (comparator, oscillator) to (pair, tail) distances from triode in volts."""
    for (comparator, side), (pair_margin, tail_margin) in margins.items():
        write(folder / f"headroom_{comparator}_{side}{suffix}.txt",
              waves_module.comparator(comparator, pair_margin, tail_margin, **options))


MARGINS = {("hi", "a"): (-0.030, 0.080), ("hi", "b"): (-0.025, 0.085),
           ("lo", "a"): (0.047, 0.044), ("lo", "b"): (0.052, 0.049)}


def test_headroom_known_answer(tmp_path):
    write_comparators(tmp_path, MARGINS)
    figures = post.headroom(tmp_path)
    assert figures["hi_pair_mv"] == pytest.approx(-30, abs=0.5)
    assert figures["hi_tail_mv"] == pytest.approx(80, abs=0.5)
    assert figures["lo_pair_mv"] == pytest.approx(47, abs=0.5)
    assert figures["lo_tail_mv"] == pytest.approx(44, abs=0.5)
    assert figures["headroom_mv"] == pytest.approx(-30, abs=0.5)
    assert figures["header_drop_mv"] == pytest.approx(35, abs=0.5)
    assert figures["header_dip_mv"] == pytest.approx(54, abs=0.5)


def test_headroom_worst_oscillator_in_either_order(tmp_path):
    write_comparators(tmp_path, {("hi", "a"): (0.020, 0.1), ("hi", "b"): (0.040, 0.1),
                                 ("lo", "a"): (0.1, 0.1), ("lo", "b"): (0.1, 0.1)})
    assert post.headroom(tmp_path)["hi_pair_mv"] == pytest.approx(20, abs=0.5)
    write_comparators(tmp_path, {("hi", "a"): (0.040, 0.1), ("hi", "b"): (0.020, 0.1)})
    assert post.headroom(tmp_path)["hi_pair_mv"] == pytest.approx(20, abs=0.5)


def test_headroom_is_read_at_the_rising_crossing(tmp_path):
    # At the falling crossing each device sits 0.2 V further out, so a swapped edge reads 230 mV, not 30.
    write_comparators(tmp_path, {key: (0.030, 0.060) for key in MARGINS})
    figures = post.headroom(tmp_path)
    assert figures["hi_pair_mv"] == pytest.approx(30, abs=0.5)
    assert figures["lo_tail_mv"] == pytest.approx(60, abs=0.5)


def test_headroom_missing_comparator_fails(tmp_path):
    write_comparators(tmp_path, {key: value for key, value in MARGINS.items() if key != ("lo", "b")})
    with pytest.raises(MeasureError):
        post.headroom(tmp_path)


def test_headroom_garbled_file_fails(tmp_path):
    write_comparators(tmp_path, MARGINS)
    write(tmp_path / "headroom_hi_a.txt", waves_module.comparator("hi", 0.03, 0.08)[:-2])
    with pytest.raises(MeasureError):
        post.headroom(tmp_path)


def test_headroom_too_few_trips_fails(tmp_path):
    write_comparators(tmp_path, MARGINS)
    write(tmp_path / "headroom_lo_a.txt", waves_module.comparator("lo", 0.03, 0.08, cycles=5))
    with pytest.raises(MeasureError):
        post.headroom(tmp_path)


def test_headroom_vectors_that_do_not_add_up_fail(tmp_path):
    # Device vectors that do not add up to the node voltages (another device's, or stale) must not be judged.
    write_comparators(tmp_path, MARGINS)
    columns = waves_module.comparator("lo", 0.047, 0.044)
    columns[7] = columns[7] - 0.05
    write(tmp_path / "headroom_lo_a.txt", columns)
    with pytest.raises(MeasureError):
        post.headroom(tmp_path)


def test_flips_reads_the_row_run_headroom(tmp_path):
    write(tmp_path / "waves_ref.txt", pair(lead=300e-12))
    write(tmp_path / "waves_row.txt", pair(lead=200e-12))
    write_comparators(tmp_path, MARGINS, "_row", cycles=20)
    write(tmp_path / "thresholds_row.txt", waves_module.thresholds(VH_KICK, VL_KICK))
    write(tmp_path / "thresholds.txt", waves_module.thresholds((0.1, 0.0, 0.0), VL_KICK))
    figures = post.flips(tmp_path)
    assert figures["hi_pair_mv"] == pytest.approx(-30, abs=0.5)
    assert figures["lo_tail_mv"] == pytest.approx(44, abs=0.5)
    assert figures["threshold_mv"] == pytest.approx(15, abs=0.1)


# THRESHOLDS AT THE TRIPS
# Kicks are (cosine, sine, offset) of the comparator's phase. With no delay a trip reads the cosine plus the
# offset (VH 15 mV over its tap, VL 8 mV under); a quarter period later it reads the sine plus the offset.

VH_KICK = (0.025, 0.030, -0.010)
VL_KICK = (-0.004, 0.0, -0.004)
QUARTER = 10e-9


def write_thresholds(folder, vh_kick=VH_KICK, vl_kick=VL_KICK, delayed="b", **options):
    for comparator in ("hi", "lo"):
        for side in ("a", "b"):
            delay = QUARTER if side == delayed else 0.0
            write(folder / f"headroom_{comparator}_{side}.txt",
                  waves_module.comparator(comparator, 0.1, 0.1, cycles=20, delay=delay))
    write(folder / "thresholds.txt", waves_module.thresholds(vh_kick, vl_kick, **options))


def test_thresholds_known_answer(tmp_path):
    # At the falling crossings VH reads 35 and 40 mV under its tap, so a swapped edge gives 40, not 20.
    write_thresholds(tmp_path)
    figures = post.thresholds(tmp_path)
    assert figures["hi_threshold_mv"] == pytest.approx(20, abs=0.1)
    assert figures["lo_threshold_mv"] == pytest.approx(8, abs=0.1)
    assert figures["threshold_mv"] == pytest.approx(20, abs=0.1)
    assert figures["vh_ripple_mv"] == pytest.approx(2e3 * np.hypot(0.025, 0.030), abs=0.1)
    assert figures["vl_ripple_mv"] == pytest.approx(8, abs=0.1)
    assert figures["vres_ripple_mv"] == pytest.approx(40, abs=0.1)


def test_thresholds_worst_oscillator_in_either_order(tmp_path):
    write_thresholds(tmp_path, delayed="a")
    assert post.thresholds(tmp_path)["hi_threshold_mv"] == pytest.approx(20, abs=0.1)
    write_thresholds(tmp_path, vh_kick=(0.030, 0.025, -0.010), delayed="a")
    assert post.thresholds(tmp_path)["hi_threshold_mv"] == pytest.approx(20, abs=0.1)


def test_thresholds_distance_under_the_tap_counts(tmp_path):
    write_thresholds(tmp_path, vh_kick=(0.002, 0.002, 0.0), vl_kick=(-0.020, 0.0, -0.010))
    figures = post.thresholds(tmp_path)
    assert figures["lo_threshold_mv"] == pytest.approx(30, abs=0.1)
    assert figures["threshold_mv"] == pytest.approx(30, abs=0.1)


def test_thresholds_missing_file_fails(tmp_path):
    write_thresholds(tmp_path)
    (tmp_path / "thresholds.txt").unlink()
    with pytest.raises(MeasureError):
        post.thresholds(tmp_path)
    write_thresholds(tmp_path)
    (tmp_path / "headroom_lo_b.txt").unlink()
    with pytest.raises(MeasureError):
        post.thresholds(tmp_path)


def test_thresholds_garbled_file_fails(tmp_path):
    write_thresholds(tmp_path)
    write(tmp_path / "thresholds.txt", waves_module.thresholds(VH_KICK, VL_KICK)[:-1])
    with pytest.raises(MeasureError):
        post.thresholds(tmp_path)


def test_thresholds_swapped_columns_fail(tmp_path):
    write_thresholds(tmp_path)
    columns = waves_module.thresholds(VH_KICK, VL_KICK)
    columns[3], columns[4] = columns[4], columns[3]
    write(tmp_path / "thresholds.txt", columns)
    with pytest.raises(MeasureError):
        post.thresholds(tmp_path)


def test_thresholds_unsettled_ladder_fails(tmp_path):
    write_thresholds(tmp_path, drift=5e-3)
    with pytest.raises(MeasureError):
        post.thresholds(tmp_path)


def test_thresholds_without_enable_fail(tmp_path):
    write_thresholds(tmp_path, enable=1.0)
    with pytest.raises(MeasureError):
        post.thresholds(tmp_path)


def test_thresholds_from_another_run_fail(tmp_path):
    write_thresholds(tmp_path)
    write(tmp_path / "headroom_hi_a.txt", waves_module.comparator("hi", 0.1, 0.1, cycles=20, step=0.2e-9))
    with pytest.raises(MeasureError):
        post.thresholds(tmp_path)


# FIRST PAIR OF THE MACRO

def write_macro_pair(folder, fall=1.0e-6):
    time = np.arange(0, 1.2e-6, 50e-12)
    rises_a = 5e-9 + 40e-9 * np.arange(29)
    rises_b = rises_a + np.where(rises_a < 1.0e-6, 300e-12, -500e-12)
    pd = np.where(time < 50e-9, waves_module.VDD, 0.0)
    enable = np.where((time >= 300e-9) & (time < fall), waves_module.VDD, 0.0)
    write(folder / "waves.txt", [time, np.full_like(time, waves_module.VDD), pd, enable,
                                 waves_module.pulses(time, rises_a, 20e-9), waves_module.pulses(time, rises_b, 20e-9)])
    write_comparators(folder, MARGINS, cycles=30)
    columns = waves_module.thresholds(VH_KICK, VL_KICK, cycles=30)
    columns[3] = np.where(columns[0] > 1.0e-6, columns[3] + 0.05, columns[3])
    write(folder / "thresholds.txt", columns)


def test_macro_pair_reads_only_its_window(tmp_path):
    # After EN falls the lead turns to -500 ps and VH kicks 50 mV more; neither may count.
    write_macro_pair(tmp_path)
    figures = post.macro_pair(tmp_path)
    assert figures["lead_ps"] == pytest.approx(300, abs=2)
    assert figures["freq_mhz"] == pytest.approx(25, rel=1e-3)
    assert figures["pair_us"] == pytest.approx(0.7, abs=1e-3)
    assert figures["hi_threshold_mv"] == pytest.approx(15, abs=0.1)


def test_macro_pair_without_the_end_of_its_window_fails(tmp_path):
    write_macro_pair(tmp_path, fall=2.0e-6)
    with pytest.raises(MeasureError):
        post.macro_pair(tmp_path)
