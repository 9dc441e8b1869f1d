import numpy as np
import pytest

from wetmark import wide
from wetmark.measure import MeasureError

REFERENCE = np.linspace(-1000.0, 1000.0, 32)
# Orthogonal to a constant and to REFERENCE, so a least-squares fit leaves exactly this residual.
PATTERN = np.tile([1.0, -1.0, -1.0, 1.0], 8)


def write_draw(folder, conditions, samples=32, skip=None, extra="", first=1):
    """A flips draw whose leads at each condition are scale * reference + residual * PATTERN.

    Samples are numbered from first, as signoff numbers them from a seed (1010001 for --seed 101)."""
    for (temp, vdd), (scale, residual) in conditions.items():
        for sample in range(1, samples + 1):
            if skip == (temp, vdd, sample):
                continue
            run = folder / "spec" / "flips" / f"tt_temp_{temp:g}_vdd_{vdd}_sample_{first + sample - 1}"
            run.mkdir(parents=True)
            reference = REFERENCE[sample - 1]
            row = scale * reference + residual * PATTERN[sample - 1]
            flipped = int((reference > 0) != (row > 0))
            run.joinpath("post.log").write_text(
                f"flipped = {flipped}\nlead_ref_ps = {reference}\nlead_row_ps = {row}\n{extra}")


def test_scale_and_residual_known_answer(tmp_path):
    write_draw(tmp_path, {(125.0, 1.08): (2.0, 30.0), (-40.0, 1.32): (0.5, 0.0)})
    result = wide.record([tmp_path])
    hot = result[(125.0, 1.08)]
    row = 2.0 * REFERENCE + 30.0 * PATTERN
    assert hot["scale"] == pytest.approx(2.0, rel=1e-9)
    assert hot["residual_share"] == pytest.approx(30.0 / np.std(row), rel=1e-9)
    assert result[(-40.0, 1.32)]["scale"] == pytest.approx(0.5, rel=1e-9)
    assert result[(-40.0, 1.32)]["residual_share"] == pytest.approx(0.0, abs=1e-9)


def test_flipped_samples_are_counted_over_draws(tmp_path):
    # A residual of 60 ps turns the two samples nearest zero (+-32 ps at 27 C) at scale 1.
    conditions = {(125.0, 1.08): (1.0, 60.0), (-40.0, 1.08): (1.0, 0.0)}
    write_draw(tmp_path / "a", conditions, first=1010001)
    write_draw(tmp_path / "b", conditions, first=2020001)
    result = wide.record([tmp_path / "a", tmp_path / "b"])
    assert result[(125.0, 1.08)]["runs"] == 64
    assert result[(125.0, 1.08)]["flipped"] == 2 * int(np.sum((REFERENCE > 0) != (REFERENCE + 60 * PATTERN > 0)))
    assert result[(125.0, 1.08)]["flipped"] > 0
    assert result[(-40.0, 1.08)]["flipped"] == 0
    leads = sorted(abs(lead) for _, _, lead in result[(125.0, 1.08)]["which"])
    assert leads[0] == pytest.approx(1000.0 / 31, rel=1e-6)


def test_missing_sample_fails(tmp_path):
    write_draw(tmp_path, {(125.0, 1.08): (1.0, 0.0)}, skip=(125.0, 1.08, 7))
    with pytest.raises(MeasureError):
        wide.record([tmp_path])


def test_run_without_post_log_fails(tmp_path):
    write_draw(tmp_path, {(125.0, 1.08): (1.0, 0.0)})
    (tmp_path / "spec" / "flips" / "tt_temp_125_vdd_1.08_sample_3" / "post.log").unlink()
    with pytest.raises(MeasureError):
        wide.record([tmp_path])


def test_garbled_line_fails(tmp_path):
    write_draw(tmp_path, {(125.0, 1.08): (1.0, 0.0)}, extra="error: pair did not oscillate\n")
    with pytest.raises(MeasureError):
        wide.record([tmp_path])


def test_empty_draw_fails(tmp_path):
    with pytest.raises(MeasureError):
        wide.record([tmp_path])


def test_draw_missing_a_condition_fails(tmp_path):
    write_draw(tmp_path / "a", {(125.0, 1.08): (1.0, 0.0), (-40.0, 1.08): (1.0, 0.0)})
    write_draw(tmp_path / "b", {(125.0, 1.08): (1.0, 0.0)})
    with pytest.raises(MeasureError):
        wide.record([tmp_path / "a", tmp_path / "b"])


def test_conditions_with_other_samples_fail(tmp_path):
    write_draw(tmp_path, {(125.0, 1.08): (1.0, 0.0)}, first=1)
    write_draw(tmp_path, {(-40.0, 1.08): (1.0, 0.0)}, first=2)
    with pytest.raises(MeasureError):
        wide.record([tmp_path])
