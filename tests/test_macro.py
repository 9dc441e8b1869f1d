import numpy as np
import pytest

from wetmark import post
from wetmark.measure import MeasureError
from waves import VDD, write


def macro_waves(windows, bits, key=None, valid_at=9.0e-6, tau=100e-9, stop=10e-6, step=2e-9):
    """Columns in the order of post.MACRO_WAVES for a macro with the given enable windows and bits."""
    time = np.arange(0, stop, step)
    key = bits if key is None else key
    pd = np.where(time < 50e-9, VDD, 0.0)
    nb = np.where(time < 50e-9, 0.0, 0.5 * (1 - np.exp(-(time - 50e-9) / tau)))
    valid = np.where(time >= valid_at, VDD, 0.0)
    fault = np.zeros_like(time)
    keys = [np.where(time >= valid_at, VDD * k, 0.0) for k in key]
    enables = [np.where((time >= rise) & (time < fall), VDD, 0.0) for rise, fall in windows]
    bit_waves = [np.where((time >= rise) & (time < fall), VDD * b, 0.0) for (rise, fall), b in zip(windows, bits)]
    return [time, np.full_like(time, VDD), pd, nb, valid, fault] + keys + enables + bit_waves


def windows(lengths, start=0.95e-6):
    result = []
    for length in lengths:
        result.append((start, start + length))
        start += length + 40e-9
    return result


BITS = [1, 0, 1, 1, 0, 0, 1, 0]


def test_macro_known_answers(tmp_path):
    write(tmp_path / "waves.txt", macro_waves(windows([1.0e-6] * 8), BITS))
    figures = post.macro(tmp_path)
    assert figures["wake_us"] == pytest.approx(8.95, abs=0.01)
    assert figures["pair_us"] == pytest.approx(1.0, abs=0.01)
    assert figures["bias_us"] == pytest.approx(0.1 * np.log(100), abs=0.01)
    assert figures["valid"] == 1
    assert figures["word_errors"] == 0
    assert figures["key"] == 0b01001101


def test_longest_window_in_either_order(tmp_path):
    write(tmp_path / "waves.txt", macro_waves(windows([1.05e-6] + [0.9e-6] * 7), BITS))
    assert post.macro(tmp_path)["pair_us"] == pytest.approx(1.05, abs=0.01)
    write(tmp_path / "waves.txt", macro_waves(windows([0.9e-6] * 7 + [1.05e-6]), BITS))
    assert post.macro(tmp_path)["pair_us"] == pytest.approx(1.05, abs=0.01)


def test_word_error_is_counted(tmp_path):
    key = list(BITS)
    key[3] = 0
    write(tmp_path / "waves.txt", macro_waves(windows([1.0e-6] * 8), BITS, key=key))
    assert post.macro(tmp_path)["word_errors"] == 1


def test_missing_valid(tmp_path):
    write(tmp_path / "waves.txt", macro_waves(windows([1.0e-6] * 8), BITS, valid_at=20e-6))
    figures = post.macro(tmp_path)
    assert figures["valid"] == 0
    assert figures["wake_us"] > 9.9


def test_pair_never_enabled_fails(tmp_path):
    spans = windows([1.0e-6] * 8)
    spans[5] = (20e-6, 21e-6)
    write(tmp_path / "waves.txt", macro_waves(spans, BITS))
    with pytest.raises(MeasureError):
        post.macro(tmp_path)


def fault_waves(valid_at, fault_at, stalls, stop=12e-6, step=5e-9):
    """Columns in the order of post.FAULT_WAVES: each pair held enabled for its stall, 40 ns apart."""
    time = np.arange(0, stop, step)
    pd = np.where(time < 100e-9, VDD, 0.0)
    valid = np.where(time >= valid_at, VDD, 0.0)
    fault = np.where(time >= fault_at, VDD, 0.0)
    keys = [np.zeros_like(time) for _ in range(8)]
    enables = [np.where((time >= rise) & (time < fall), VDD, 0.0) for rise, fall in windows(stalls)]
    return [time, np.full_like(time, VDD), pd, valid, fault] + keys + enables


STALLS = [1.2e-6] * 7 + [0.6e-6]


def test_fault_run_known_answer(tmp_path):
    write(tmp_path / "waves.txt", fault_waves(valid_at=10.6e-6, fault_at=2.1e-6, stalls=STALLS))
    figures = post.fault(tmp_path)
    stalls = {f"stall{i}_us": pytest.approx(s * 1e6, abs=0.01) for i, s in enumerate(STALLS)}
    assert figures == {"valid": 1, "fault": 1, "key": 0, "wake_us": pytest.approx(10.5, abs=0.01)} | stalls


def test_fault_run_that_hangs(tmp_path):
    write(tmp_path / "waves.txt", fault_waves(valid_at=20e-6, fault_at=2.1e-6, stalls=STALLS))
    assert post.fault(tmp_path)["valid"] == 0


def test_fault_run_with_a_pair_never_enabled_fails(tmp_path):
    columns = fault_waves(valid_at=10.6e-6, fault_at=2.1e-6, stalls=STALLS)
    columns[-1] = np.zeros_like(columns[0])
    write(tmp_path / "waves.txt", columns)
    with pytest.raises(MeasureError):
        post.fault(tmp_path)


def test_enable_glitch_before_release_is_ignored(tmp_path):
    columns = macro_waves(windows([1.0e-6] * 8), BITS)
    time = columns[0]
    glitch = np.where(time < 10e-9, VDD, 0.0)
    for index in range(14, 22):
        columns[index] = np.maximum(columns[index], glitch)
    write(tmp_path / "waves.txt", columns)
    figures = post.macro(tmp_path)
    assert figures["pair_us"] == pytest.approx(1.0, abs=0.01)
    assert figures["valid"] == 1


def test_enable_glitch_after_release_fails(tmp_path):
    columns = macro_waves(windows([1.0e-6] * 8), BITS)
    time = columns[0]
    columns[16] = np.maximum(columns[16], np.where((time > 0.5e-6) & (time < 0.6e-6), VDD, 0.0))
    write(tmp_path / "waves.txt", columns)
    with pytest.raises(MeasureError):
        post.macro(tmp_path)


def test_bias_kick_after_enable_is_not_settling(tmp_path):
    columns = macro_waves(windows([1.0e-6] * 8), BITS)
    time = columns[0]
    kick = np.where((time > 2.0e-6) & (time < 2.04e-6), -0.02, 0.0)
    columns[3] = columns[3] + kick
    write(tmp_path / "waves.txt", columns)
    assert post.macro(tmp_path)["bias_us"] == pytest.approx(0.1 * np.log(100), abs=0.01)


def test_bias_unsettled_at_enable_is_followed(tmp_path):
    tau = 250e-9
    columns = macro_waves(windows([1.0e-6] * 8), BITS, tau=tau)
    write(tmp_path / "waves.txt", columns)
    time = columns[0]
    first = (time >= 0.95e-6) & (time < 1.95e-6)
    final = np.median(columns[3][first])
    expected = -tau * np.log(1 - 0.99 * final / 0.5)
    figure = post.macro(tmp_path)["bias_us"]
    assert figure == pytest.approx(expected * 1e6, abs=0.01)
    assert figure > 0.9
