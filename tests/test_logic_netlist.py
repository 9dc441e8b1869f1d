import shutil
from pathlib import Path

import pytest

from wetmark import logic_netlist
from wetmark.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "logic_netlist"


def build(folder=CASES):
    return logic_netlist.subcircuit(folder / "design.json", folder / "design.spef", folder / "cells.spice")


def copy_case(tmp_path):
    for name in ("design.json", "design.spef", "cells.spice"):
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def test_instances_follow_the_kit_pin_order():
    lines, _, count = build()
    assert count == 3
    # flop_cell's pins are Q CLK D RESET_B VDD VSS, its subcircuit continued on a second line.
    assert "x_101_ n_state_1 clk tick_2 n__007_ VDD VSS flop_cell" in lines
    assert "x_100_ n__007_ pd VDD VSS inv_cell" in lines


def test_an_unconnected_output_gets_a_node_of_its_own():
    lines, _, _ = build()
    assert "xclkload0 nc_clkload0_Y clk VDD VSS inv_cell" in lines


def test_wire_loads_known_answer():
    lines, total, _ = build()
    assert total == pytest.approx(10.5e-15, rel=1e-9)
    loads = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("c")}
    assert loads == pytest.approx({"n__007_": 2e-15, "n_state_1": 3.5e-15, "tick_2": 1e-15, "clk": 4e-15})


def test_ports_in_fixed_order():
    lines, _, _ = build()
    ports = lines[0].split()[2:]
    assert ports[:4] == ["VDD", "VSS", "clk", "pd"]
    assert ports[4] == "tick_0" and ports[11] == "tick_7"
    assert ports[-2:] == ["valid", "fault"]
    assert len(ports) == 38


def test_capacitance_unit_is_read(tmp_path):
    folder = copy_case(tmp_path)
    spef = folder / "design.spef"
    spef.write_text(spef.read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    _, total, _ = build(folder)
    assert total == pytest.approx(10.5e-18, rel=1e-9)


@pytest.mark.parametrize(
    "file, old, new",
    [
        ("design.spef", "*C_UNIT 1 PF\n", ""),
        ("design.spef", "*D_NET clk 0.004", "*D_NET clk 4 fF"),
        ("design.spef", "*D_NET clk 0.004", "*D_NET clk_missing 0.004"),
        ("design.spef", "*D_NET *3 0.001", "*D_NET *9 0.001"),
        ("design.json", '"type": "inv_cell", "connections": {"A": [3], "Y": [61]}', '"type": "nand_cell", "connections": {"A": [3], "Y": [61]}'),
        ("design.json", '"connections": {"CLK": [2], "D": [12], "RESET_B": [61], "Q": [60]}', '"connections": {"CLK": [2], "D": [12], "Q": [60]}'),
        ("design.json", '"valid": {"direction": "output", "bits": [50]},', ""),
        ("design.json", '"sequencer"', '"other"'),
    ],
)
def test_garbled_input_fails(tmp_path, file, old, new):
    folder = copy_case(tmp_path)
    path = folder / file
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(MeasureError):
        build(folder)


def test_missing_file_fails(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "design.spef").unlink()
    with pytest.raises((MeasureError, OSError)):
        build(folder)


def held(ones, design="flops.json", cells="flops.spice"):
    return logic_netlist.held_state(CASES / design, CASES / cells, "xseq", ones)


def test_held_state_known_answer():
    lines = held(["timer[1]", "reset_sync[1]"])
    assert lines == [
        ".ic v(xseq.xreset_sync_1___DFF_PP0_.net5)={held_one}",
        ".ic v(xseq.xstate_0___DFF_PN1_.net5)={0}",
        ".ic v(xseq.xtimer_0___DFFE_PN0P_.net5)={0}",
        ".ic v(xseq.xtimer_1___DFFE_PN0P_.net5)={held_one}",
    ]


def test_held_state_bits_are_not_swapped():
    lines = held(["timer[0]"])
    assert ".ic v(xseq.xtimer_0___DFFE_PN0P_.net5)={held_one}" in lines
    assert ".ic v(xseq.xtimer_1___DFFE_PN0P_.net5)={0}" in lines


def test_bias_end_holds_the_timer_at_42():
    assert logic_netlist.BIAS_END == ["reset_sync[0]", "reset_sync[1]", "timer[1]", "timer[3]", "timer[5]"]
    assert sum(1 << int(bit[6]) for bit in logic_netlist.BIAS_END if bit.startswith("timer")) == 42


def test_held_state_refuses_an_inverted_or_missing_bit():
    # state[0] resets to 1, so its flop stores the inverse on net _014_ and cannot be held as state[0].
    with pytest.raises(MeasureError):
        held(["state[0]"])
    with pytest.raises(MeasureError):
        held(["timer[2]"])


def test_held_state_refuses_a_latch(tmp_path):
    text = (CASES / "flops.json").read_text().replace(
        '"hold1": {"type": "sg13g2_dlygate4sd3_1", "connections": {"A": [10], "X": [15]}}',
        '"hold1": {"type": "sg13g2_dlhq_1", "connections": {"D": [10], "Q": [15], "GATE": [2]}}',
    )
    (tmp_path / "flops.json").write_text(text)
    with pytest.raises(MeasureError):
        logic_netlist.held_state(tmp_path / "flops.json", CASES / "flops.spice", "xseq", ["timer[1]"])


def test_held_state_refuses_a_flop_of_another_topology(tmp_path):
    (tmp_path / "flops.spice").write_text((CASES / "flops.spice").read_text().replace("XN15 Q net1", "XN15 Q net2"))
    with pytest.raises(MeasureError):
        logic_netlist.held_state(CASES / "flops.json", tmp_path / "flops.spice", "xseq", ["timer[1]"])
