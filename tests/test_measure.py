import numpy as np
import pytest

from wetmark.measure import (MeasureError, crossings, lead_alternation, leads, lock_cycle, logic_level, mean_period,
                             read_wrdata, settled_lead)
from waves import VDD, pair, pulses, write


def test_crossings_rising_and_falling_are_not_swapped():
    time = np.linspace(0, 100e-9, 10001)
    value = pulses(time, [10e-9, 50e-9], 20e-9, edge=1e-9)
    rising = crossings(time, value, VDD / 2)
    falling = crossings(time, value, VDD / 2, rising=False)
    assert rising == pytest.approx([10.5e-9, 50.5e-9], abs=1e-12)
    assert falling == pytest.approx([30.5e-9, 70.5e-9], abs=1e-12)


def test_period_of_25_mhz():
    time, _, qa, *_ = pair(period=40e-9)
    assert mean_period(crossings(time, qa, VDD / 2)) == pytest.approx(40e-9, rel=1e-3)


def test_lead_sign_follows_the_first_edge():
    time, _, qa, qb, *_ = pair(lead=200e-12)
    edges_a, edges_b = crossings(time, qa, VDD / 2), crossings(time, qb, VDD / 2)
    assert settled_lead(edges_a, edges_b) == pytest.approx(200e-12, abs=2e-12)
    assert settled_lead(edges_b, edges_a) == pytest.approx(-200e-12, abs=2e-12)


def test_lead_of_twice_the_size():
    time, _, qa, qb, *_ = pair(lead=-400e-12)
    edges_a, edges_b = crossings(time, qa, VDD / 2), crossings(time, qb, VDD / 2)
    assert settled_lead(edges_a, edges_b) == pytest.approx(-400e-12, abs=2e-12)


def test_lock_cycle_of_a_settling_lead():
    time, _, qa, qb, *_ = pair(lead=1e-9, lead_start=0.0, cycles=30)
    edges_a, edges_b = crossings(time, qa, VDD / 2), crossings(time, qb, VDD / 2)
    cycle = lock_cycle(edges_a, edges_b, tolerance=0.1e-9 + 1e-12)
    assert cycle == 9


def test_slipping_pair_never_locks():
    time = np.arange(0, 1.2e-6, 10e-12)
    qa = pulses(time, 5e-9 + 40e-9 * np.arange(29), 20e-9)
    qb = pulses(time, 5e-9 + 38e-9 * np.arange(31), 19e-9)
    edges_a, edges_b = crossings(time, qa, VDD / 2), crossings(time, qb, VDD / 2)
    assert lock_cycle(edges_a, edges_b, tolerance=100e-12) is None


def test_logic_level():
    assert logic_level(1.1, 1.2) == 1
    assert logic_level(0.05, 1.2) == 0
    with pytest.raises(MeasureError):
        logic_level(0.62, 1.2)


def test_too_few_edges_fails():
    with pytest.raises(MeasureError):
        leads([1e-9], [1.1e-9])
    with pytest.raises(MeasureError):
        mean_period([])


def test_wrdata_round_trip(tmp_path):
    columns = pair(lead=300e-12, cycles=5)
    write(tmp_path / "waves.txt", columns)
    waves = read_wrdata(tmp_path / "waves.txt", ["vdd", "qa", "qb", "bit", "tick"])
    assert waves["qb"] == pytest.approx(columns[3])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["qa"])


def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 1.2 0 0.0\n1e-9 1.2 oops 0.1\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["vdd", "qa"])


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "waves.txt"
    write(path, pair(cycles=3)[:3])
    with pytest.raises(MeasureError):
        read_wrdata(path, ["vdd", "qa", "qb"])


# LEAD ALTERNATION

def alternating_edges(lead_even, lead_odd, cycles=12, period=40e-9):
    edges_a = 5e-9 + period * np.arange(cycles)
    edges_b = edges_a + np.where(np.arange(cycles) % 2 == 0, lead_even, lead_odd)
    return edges_a, edges_b


def test_alternation_of_a_lead_that_takes_turns():
    alternation, spread = lead_alternation(*alternating_edges(2e-12, 6e-12))
    assert alternation == pytest.approx(4e-12, abs=1e-15)
    assert spread == pytest.approx(4e-12, abs=1e-15)


def test_alternation_does_not_depend_on_which_cycle_is_larger():
    first = lead_alternation(*alternating_edges(10e-12, 2e-12))
    second = lead_alternation(*alternating_edges(2e-12, 10e-12))
    assert first[0] == pytest.approx(8e-12, abs=1e-15)
    assert second[0] == pytest.approx(first[0], abs=1e-15)


def test_steady_lead_does_not_alternate():
    alternation, spread = lead_alternation(*alternating_edges(5e-12, 5e-12))
    assert alternation == pytest.approx(0.0, abs=1e-15)
    assert spread == pytest.approx(0.0, abs=1e-15)


def test_pattern_of_three_cycles_shows_in_the_spread():
    edges_a = 5e-9 + 40e-9 * np.arange(12)
    edges_b = edges_a + np.array([7e-12, 2e-12, -0.5e-12] * 4)
    _, spread = lead_alternation(edges_a, edges_b)
    assert spread == pytest.approx(7.5e-12, abs=1e-15)


def test_alternation_needs_enough_cycles():
    with pytest.raises(MeasureError):
        lead_alternation(*alternating_edges(1e-12, 2e-12, cycles=6))
    with pytest.raises(MeasureError):
        lead_alternation(*alternating_edges(1e-12, 2e-12), last=7)
