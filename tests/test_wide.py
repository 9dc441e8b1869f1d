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
            run.joinpath("command.log").write_text(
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


def test_run_without_command_log_fails(tmp_path):
    write_draw(tmp_path, {(125.0, 1.08): (1.0, 0.0)})
    (tmp_path / "spec" / "flips" / "tt_temp_125_vdd_1.08_sample_3" / "command.log").unlink()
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


LIMITS = """
[[spec]]
name = "flips"
figure = "flips.flipped"
max = 0.0625
statistic = "mean"
samples = 32
at = {temp = [-40, 125], vdd = [1.08, 1.32]}
"""


def write_counts(folder, counts, first=1):
    """A flips draw in which the first n samples of each condition change sign: n flipped, the rest kept."""
    for (temp, vdd), n in counts.items():
        for sample in range(1, 33):
            run = folder / "spec" / "flips" / f"tt_temp_{temp:g}_vdd_{vdd}_sample_{first + sample - 1}"
            run.mkdir(parents=True)
            reference = REFERENCE[sample - 1]
            row = -reference if sample <= n else 2.0 * reference
            run.joinpath("command.log").write_text(
                f"flipped = {int(sample <= n)}\nlead_ref_ps = {reference}\nlead_row_ps = {row}\n")


def test_limit_is_read_from_the_flips_row(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    assert wide.flips_row(tmp_path / "limits.toml") == (0.0625, 32)


def test_project_limits_file_gives_two_of_32():
    largest, samples = wide.flips_row()
    assert int(largest * samples + 1e-9) == 2 and samples == 32


def test_each_draw_is_judged_on_its_own_in_both_orders(tmp_path):
    # Three flipped on one draw and none on the other: 3 of 64 pooled would pass, the first draw must not.
    write_counts(tmp_path / "three", {(125.0, 1.08): 3, (-40.0, 1.32): 2}, first=7770001)
    write_counts(tmp_path / "none", {(125.0, 1.08): 0, (-40.0, 1.32): 2}, first=1010001)
    for order in ([tmp_path / "three", tmp_path / "none"], [tmp_path / "none", tmp_path / "three"]):
        result = wide.record(order, 32, 0.0625)
        hot = result[(125.0, 1.08)]["per_draw"]
        assert hot[str(tmp_path / "three")] == {"flipped": 3, "runs": 32, "met": False}
        assert hot[str(tmp_path / "none")] == {"flipped": 0, "runs": 32, "met": True}
        cold = result[(-40.0, 1.32)]["per_draw"]
        assert all(draw["met"] and draw["flipped"] == 2 for draw in cold.values())
        assert result[(125.0, 1.08)]["flipped"] == 3


def test_main_fails_on_a_missed_draw_and_passes_at_the_limit(tmp_path, capsys):
    (tmp_path / "limits.toml").write_text(LIMITS)
    write_counts(tmp_path / "at", {(125.0, 1.08): 2})
    assert wide.main(["wide", "--limits", str(tmp_path / "limits.toml"), str(tmp_path / "at")]) == 0
    write_counts(tmp_path / "over", {(125.0, 1.08): 3})
    assert wide.main(["wide", "--limits", str(tmp_path / "limits.toml"), str(tmp_path / "at"),
                      str(tmp_path / "over")]) == 1
    out = capsys.readouterr().out
    assert "3 of 32, MISSED" in out and "2 of 32, met" in out and "draws and conditions missed: 1" in out


def test_flipped_figure_other_than_0_or_1_fails(tmp_path):
    write_counts(tmp_path, {(125.0, 1.08): 0})
    log = tmp_path / "spec" / "flips" / "tt_temp_125_vdd_1.08_sample_5" / "command.log"
    log.write_text(log.read_text().replace("flipped = 0", "flipped = 0.5"))
    with pytest.raises(MeasureError):
        wide.record([tmp_path], 32, 0.0625)


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(MeasureError):
        wide.flips_row(tmp_path / "none.toml")
    (tmp_path / "garbled.toml").write_text("[[spec]\nname = flips")
    with pytest.raises(MeasureError):
        wide.flips_row(tmp_path / "garbled.toml")
    (tmp_path / "other.toml").write_text(LIMITS.replace('statistic = "mean"', 'statistic = "max"'))
    with pytest.raises(MeasureError):
        wide.flips_row(tmp_path / "other.toml")
    write_counts(tmp_path / "draw", {(125.0, 1.08): 0})
    assert wide.main(["wide", "--limits", str(tmp_path / "none.toml"), str(tmp_path / "draw")]) == 1
