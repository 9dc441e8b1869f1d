import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from waves import pair, write

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("budget", ROOT / "benches/blocks/budget.py")
budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget)


# NETLIST COPIES

def test_device_line_is_split():
    name, nodes, kit, parameters = budget.device("XMLD1 D1 D1 VSS VSS sg13_lv_nmos w=0.6u l=0.3u   ; load")
    assert (name, nodes, kit, parameters) == ("XMLD1", ["D1", "D1", "VSS", "VSS"], "sg13_lv_nmos", ["w=0.6u", "l=0.3u"])
    assert budget.device("XWL_D1 D1 VSS cparasitic c=1f") is None
    assert budget.device("* XMLD1 D1 D1 VSS VSS sg13_lv_nmos w=0.6u") is None


@pytest.mark.parametrize("line", ["XM1 D G sg13_lv_nmos w=1u l=1u", "XM1 D G S B sg13_lv_nmos w=1u 1u",
                                  "XM1 D G S B sg13_lv_nmos w=1u mm_ok=1", "XC1 A B C cap_cmim w=5u l=5u"])
def test_garbled_device_line_fails(line):
    with pytest.raises(budget.BudgetError):
        budget.device(line)


def test_only_the_group_asked_for_keeps_its_mismatch():
    text = budget.switched((CASES / "budget_cell.sp").read_text(), "cells/comp_hi.sp", budget.keeper(budget.INPUTS))
    lines = text.split("\n")
    assert "XMINP D1 INP TAIL VSS sg13_lv_nmos w=5.6u l=0.7u    ; input" in lines
    assert "XMINM D2 INM TAIL VSS sg13_lv_nmos w=5.6u  l=0.7u" in lines
    assert "XMTAIL TAIL NB VSS VSS sg13_lv_nmos w=6u l=1u mm_ok=0" in lines
    assert "XMLD1 D1 D1 VDD VDD sg13_lv_pmos w=1.2u l=0.3u mm_ok=0" in lines
    assert "XWL_D1 D1 VSS cparasitic c=1f" in lines

    # each device switched off is followed by a dummy that draws its mismatch in its place
    load = lines.index("XMLD1 D1 D1 VDD VDD sg13_lv_pmos w=1.2u l=0.3u mm_ok=0")
    assert lines[load + 1] == "XMLD1_draw 0 0 0 0 sg13_lv_pmos w=1.2u l=0.3u"
    assert sum("mm_ok=0" in line for line in lines) == 2
    assert sum("_draw" in line for line in lines) == 2


def test_subgroup_keeps_its_own_instances_in_its_own_file():
    text = (CASES / "budget_cell.sp").read_text()
    lines = budget.switched(text, "cells/comp_hi.sp", budget.keeper("comp_hi tail")).split("\n")
    assert "XMTAIL TAIL NB VSS VSS sg13_lv_nmos w=6u l=1u       ; tail" in lines
    assert sum("mm_ok=0" in line for line in lines) == 3

    # the same instance in the other comparator stays off
    lines = budget.switched(text, "cells/comp_lo.sp", budget.keeper("comp_hi tail")).split("\n")
    assert sum("mm_ok=0" in line for line in lines) == 4


def test_output_subgroup_keeps_only_the_output_logic():
    text = ("XMTAIL TAIL NB VSS VSS sg13_lv_nmos w=5u l=1u\n"
            "XMGN N2 NB VSS VSS sg13_lv_nmos w=2.9u l=1u\n"
            "XMOP1 OUT N2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u\n"
            "XMON1 OUT N2 NS VSS sg13_lv_nmos w=0.6u l=0.13u\n")
    lines = budget.switched(text, "cells/comp_lo.sp", budget.keeper("comp_lo output")).split("\n")
    assert [line.split()[0] for line in lines if "mm_ok=0" in line] == ["XMTAIL", "XMGN"]
    assert "XMOP1 OUT N2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u" in lines

    # comp_hi's output subgroup leaves comp_lo's output off
    lines = budget.switched(text, "cells/comp_lo.sp", budget.keeper("comp_hi output")).split("\n")
    assert sum("mm_ok=0" in line for line in lines) == 4


def test_every_source_leaves_the_cell_alone():
    text = (CASES / "budget_cell.sp").read_text()
    assert budget.switched(text, "cells/comp_hi.sp", budget.keeper(budget.EVERY)) == budget.joined(text)


def test_device_outside_every_group_fails():
    text = "XMNEW A B C D sg13_lv_nmos w=1u l=1u\n"
    with pytest.raises(budget.BudgetError, match="no device group"):
        budget.switched(text, "cells/core.sp", budget.keeper(budget.MIM))
    with pytest.raises(budget.BudgetError, match="no device group"):
        budget.switched("XQ1 A B C D sg13_lv_nmos w=1u l=1u\n", "cells/comp_lo.sp", budget.keeper(budget.INPUTS))
    with pytest.raises(budget.BudgetError, match="unknown group"):
        budget.keeper("comparator inputs")


# LEADS

def test_lead_is_read_with_its_sign(tmp_path):
    write(tmp_path / "waves.txt", pair(period=40e-9, lead=-250e-12))
    assert budget.read_lead(tmp_path / "waves.txt") == pytest.approx(-250, abs=2)
    write(tmp_path / "waves.txt", pair(period=40e-9, lead=500e-12))
    assert budget.read_lead(tmp_path / "waves.txt") == pytest.approx(500, abs=2)


def test_garbled_or_missing_waves_give_no_lead(tmp_path):
    assert math.isnan(budget.read_lead(CASES / "budget_garbled_waves.txt"))
    assert math.isnan(budget.read_lead(tmp_path / "missing.txt"))


# FIGURES

def test_weight_of_a_rotated_group():
    reference = np.array([-900.0, -300.0, 100.0, 400.0, 700.0])
    residual = np.array([30.0, -60.0, 30.0, 60.0, -60.0])
    residual -= np.polyval(np.polyfit(reference, residual, 1), reference)
    slope, spread = budget.weight(reference, 1.25 * reference + 50.0 + residual)
    assert slope == pytest.approx(1.25, rel=1e-9)
    assert spread == pytest.approx(math.sqrt(np.sum(residual ** 2) / 3), rel=1e-9)

    slope, spread = budget.weight(1.25 * reference, reference)
    assert slope == pytest.approx(0.8, rel=1e-9)
    assert spread == pytest.approx(0.0, abs=1e-9)


def test_weight_needs_finite_matching_leads():
    with pytest.raises(budget.BudgetError):
        budget.weight([1.0, 2.0, 3.0], [1.0, 2.0])
    with pytest.raises(budget.BudgetError):
        budget.weight([1.0, 2.0, 3.0], [1.0, math.nan, 3.0])
    with pytest.raises(budget.BudgetError):
        budget.sigma([5.0])


def test_sigma_share_and_flips():
    every = [300.0, -300.0, 300.0, -300.0]
    half = [150.0, -150.0, 150.0, -150.0]
    leads = {budget.EVERY: {"27C_1.20V": every, "125C_1.32V": [330.0, -270.0, -10.0, -300.0]},
             budget.INPUTS: {"27C_1.20V": half, "125C_1.32V": [-150.0, 150.0, -150.0, 150.0]}}
    rows = {(row[0], row[1]): row for row in budget.table(leads, ["27C_1.20V", "125C_1.32V"])}
    assert rows[(budget.EVERY, "27C_1.20V")][3] == pytest.approx(math.sqrt(4 * 300.0 ** 2 / 3))
    assert rows[(budget.INPUTS, "27C_1.20V")][4] == pytest.approx(0.25)
    assert rows[(budget.EVERY, "125C_1.32V")][7] == 1
    assert rows[(budget.INPUTS, "125C_1.32V")][5] == pytest.approx(-1.0)
    assert rows[(budget.INPUTS, "125C_1.32V")][7] == 4
    with pytest.raises(budget.BudgetError, match="every source"):
        budget.table({budget.INPUTS: leads[budget.INPUTS]}, ["27C_1.20V"])


def test_a_failed_seed_leaves_only_its_own_figures():
    leads = {budget.EVERY: {"27C_1.20V": [100.0, -200.0, math.nan, 400.0, -500.0],
                            "125C_1.32V": [150.0, math.nan, 300.0, 600.0, -750.0]}}
    rows = {row[1]: row for row in budget.table(leads, ["27C_1.20V", "125C_1.32V"])}
    assert rows["27C_1.20V"][3] == pytest.approx(np.std([100.0, -200.0, 400.0, -500.0], ddof=1))
    assert rows["125C_1.32V"][2] == 3
    assert rows["125C_1.32V"][5] == pytest.approx(1.5)
    assert rows["125C_1.32V"][6] == pytest.approx(0.0, abs=1e-6)


def test_dominance_picks_the_largest_other_group_in_either_order():
    assert budget.dominance({budget.INPUTS: 900.0, budget.LOADS: 300.0, budget.MIM: 450.0}, budget.INPUTS) == 0.5
    assert budget.dominance({budget.MIM: 450.0, budget.LOADS: 300.0, budget.INPUTS: 900.0}, budget.INPUTS) == 0.5
    with pytest.raises(budget.BudgetError):
        budget.dominance({budget.LOADS: 300.0}, budget.INPUTS)
