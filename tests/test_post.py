import numpy as np
import pytest

import waves as waves_module

from wetmark import post
from wetmark.measure import MeasureError
from waves import pair, write


def test_bits_figures(tmp_path):
    write(tmp_path / "waves.txt", pair(period=40e-9, lead=-250e-12))
    write_comparators(tmp_path, MARGINS)
    figures = post.bits(tmp_path)
    assert figures["bit"] == 0
    assert figures["lead_ps"] == pytest.approx(-250, abs=2)
    assert figures["lead_abs_ps"] == pytest.approx(250, abs=2)
    assert figures["freq_mhz"] == pytest.approx(25, rel=1e-3)
    assert figures["headroom_mv"] == pytest.approx(-30, abs=0.5)


def test_flip_is_seen_in_either_order(tmp_path):
    write_comparators(tmp_path, MARGINS, "_row")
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

def write_comparators(folder, margins, suffix=""):
    """margins maps (comparator, oscillator) to (pair, tail) distances from triode in volts."""
    for (comparator, side), (pair_margin, tail_margin) in margins.items():
        write(folder / f"headroom_{comparator}_{side}{suffix}.txt", waves_module.comparator(comparator, pair_margin, tail_margin))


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
    write_comparators(tmp_path, MARGINS, "_row")
    figures = post.flips(tmp_path)
    assert figures["hi_pair_mv"] == pytest.approx(-30, abs=0.5)
    assert figures["lo_tail_mv"] == pytest.approx(44, abs=0.5)
