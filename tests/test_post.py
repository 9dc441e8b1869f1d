import numpy as np
import pytest

import waves as waves_module

from wetmark import post
from wetmark.measure import MeasureError
from waves import pair, write


def test_bits_figures(tmp_path):
    write(tmp_path / "waves.txt", pair(period=40e-9, lead=-250e-12))
    figures = post.bits(tmp_path)
    assert figures["bit"] == 0
    assert figures["lead_ps"] == pytest.approx(-250, abs=2)
    assert figures["lead_abs_ps"] == pytest.approx(250, abs=2)
    assert figures["freq_mhz"] == pytest.approx(25, rel=1e-3)


def test_flip_is_seen_in_either_order(tmp_path):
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
