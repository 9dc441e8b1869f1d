import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

NUMBERS = rules.layer_map(rules.default_properties())


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, x1, y1, x2, y2 in shapes:
        index = layout.layer(*NUMBERS[name])
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def tie(x, y):
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            ("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def n_active(x, y):
    return [("Activ", x, y, x + 2, y + 1)]


def lines(name, width, gap, run, x=0.0, y=0.0):
    # a line of the given width and a 0.2 um line beside it over the given run
    return [(name, x, y, x + width, y + run), (name, x + width + gap, y, x + width + gap + 0.2, y + run)]


def violations(tmp_path, shapes, name="case.gds"):
    return rules.check(write(tmp_path / name, shapes))


# LU.B
def test_n_active_near_a_tie_passes(tmp_path):
    assert violations(tmp_path, tie(0, 0) + n_active(18.5, 0)) == []


def test_n_active_beyond_reach_fails(tmp_path):
    found = violations(tmp_path, tie(0, 0) + n_active(19.5, 0))
    assert len(found) == 1 and found[0].startswith("LU.b") and "(21,0;21.5,1)" in found[0]


def test_only_the_far_part_of_a_long_active_is_reported(tmp_path):
    found = violations(tmp_path, tie(0, 0) + [("Activ", 5, 0, 40, 1)])
    assert len(found) == 1
    assert "(21" in found[0] and "40" in found[0]


def test_tie_reach_is_measured_on_both_sides(tmp_path):
    assert violations(tmp_path, tie(0, 0) + n_active(-19.5, 0)) == []
    assert len(violations(tmp_path, tie(0, 0) + n_active(-22.0, 0))) == 1


def test_active_in_a_well_needs_no_tie(tmp_path):
    shapes = tie(0, 0) + n_active(40, 0) + [("NWell", 39, -1, 43, 2)]
    assert violations(tmp_path, shapes) == []


def test_tie_without_contact_does_not_count(tmp_path):
    shapes = [shape for shape in tie(0, 0) if shape[0] != "Cont"] + n_active(5, 0)
    assert len(violations(tmp_path, shapes)) == 1


# WIDE METAL SPACING
def test_metal1_wide_line_space(tmp_path):
    assert violations(tmp_path, lines("Metal1", 0.4, 0.22, 5)) == []
    found = violations(tmp_path, lines("Metal1", 0.4, 0.2, 5))
    assert len(found) == 1 and "Metal1 wider than 0.3" in found[0] and "0.200" in found[0]


def test_metal1_narrow_line_and_short_run_pass(tmp_path):
    assert violations(tmp_path, lines("Metal1", 0.3, 0.2, 5)) == []
    assert violations(tmp_path, lines("Metal1", 0.4, 0.2, 0.9)) == []


def test_wide_line_on_either_side(tmp_path):
    shapes = [("Metal2", 0, 0, 0.5, 5), ("Metal2", -0.42, 0, -0.22, 5)]
    found = violations(tmp_path, shapes)
    assert len(found) == 1 and "Metal2 wider than 0.39" in found[0]


def test_two_wide_lines_are_reported_once(tmp_path):
    shapes = [("Metal1", 0, 0, 0.5, 5), ("Metal1", 0.7, 0, 1.2, 5)]
    assert len(violations(tmp_path, shapes)) == 1


def test_upper_metals_use_their_own_values(tmp_path):
    for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
        assert violations(tmp_path, lines(name, 0.5, 0.24, 5), f"{name}_clean.gds") == []
        assert len(violations(tmp_path, lines(name, 0.5, 0.23, 5), f"{name}_bad.gds")) == 1


def test_ten_micron_lines_need_0_6(tmp_path):
    assert violations(tmp_path, lines("Metal3", 12, 0.6, 20)) == []
    found = violations(tmp_path, lines("Metal3", 12, 0.5, 20))
    assert len(found) == 1 and "wider than 10" in found[0]
    assert violations(tmp_path, lines("Metal3", 12, 0.5, 9)) == []


def test_top_metal2_five_microns(tmp_path):
    assert violations(tmp_path, lines("TopMetal2", 6, 5.0, 60)) == []
    found = violations(tmp_path, lines("TopMetal2", 6, 4.9, 60))
    assert len(found) == 1 and "TopMetal2" in found[0]
    assert violations(tmp_path, lines("TopMetal2", 6, 2.5, 40)) == []


def test_clean_and_broken_layouts(tmp_path):
    clean = tie(0, 0) + n_active(10, 0) + lines("Metal1", 0.5, 0.3, 5, y=10) + lines("TopMetal2", 6, 6, 60, y=20)
    broken = tie(0, 0) + n_active(30, 0) + lines("Metal1", 0.5, 0.2, 5, y=10) + lines("TopMetal2", 6, 4, 60, y=20)
    assert rules.main([str(write(tmp_path / "clean.gds", clean))]) == 0
    assert rules.main([str(write(tmp_path / "broken.gds", broken))]) == 1
    assert len(rules.check(tmp_path / "broken.gds")) == 3


# BAD INPUT
def test_missing_file_fails(tmp_path):
    assert rules.main([str(tmp_path / "absent.gds")]) == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file\x00\x01")
    assert rules.main([str(path)]) == 2


def test_missing_layer_map_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(rules.RuleError):
        rules.default_properties()
