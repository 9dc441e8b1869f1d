"""SPICE netlist of the routed sequencer on the kit's standard-cell netlists, with the extracted wire loads.

Run as `python3 -m wetmark.logic_netlist NETLIST.json SPEF CELLS.spice OUT.sp`. NETLIST.json is the flow's
routed Verilog as Yosys writes it (`write_json`), SPEF the flow's extraction of the same design and CELLS.spice
the kit's cell netlists. Every cell becomes an instance of its kit subcircuit with the supplies on VDD and VSS,
and every net's total capacitance from the SPEF goes to VSS. The output includes the kit's cell netlists by
their absolute path. Resistance is left out, because the netlist is used for supply current, not for delay.
"""

import json
import re
import sys
from pathlib import Path

from wetmark.measure import MeasureError

TOP = "sequencer"

# Port order of the subcircuit, which the benches instantiate by position.
PORTS = (
    ["VDD", "VSS", "clk", "pd"]
    + [f"tick[{index}]" for index in range(8)]
    + [f"bit_in[{index}]" for index in range(8)]
    + [f"en[{index}]" for index in range(8)]
    + [f"key[{index}]" for index in range(8)]
    + ["valid", "fault"]
)
SUPPLIES = {"VDD": "VDD", "VSS": "VSS"}

# Last clock of the bias wait: the reset synchroniser out of reset and the timer at BIAS_WAIT - 1 (42), so that
# the next clock edge enables pair 0.
BIAS_WAIT_LAST = 42
BIAS_END = ["reset_sync[0]", "reset_sync[1]"] + [f"timer[{bit}]" for bit in range(6) if BIAS_WAIT_LAST >> bit & 1]
CAP_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}


def node_name(name):
    """A SPICE node for a Verilog net name: bus bits as name_index, other characters as underscores."""
    name = re.sub(r"\[(\d+)\]$", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def read_cells(path):
    """{cell: [pins in subcircuit order]} of the kit's cell netlists."""
    cells = {}
    lines = Path(path).read_text().splitlines()
    for number, line in enumerate(lines):
        if line.lower().startswith(".subckt"):
            words = line.split()
            # Continuation lines carry more pins.
            following = number + 1
            while following < len(lines) and lines[following].startswith("+"):
                words += lines[following][1:].split()
                following += 1
            cells[words[1]] = words[2:]
    if not cells:
        raise MeasureError(f"{path}: no subcircuits")
    return cells


def read_design(path):
    """Ports, nets by bit and cells of the top module of a Yosys JSON netlist."""
    try:
        design = json.loads(Path(path).read_text())
        module = design["modules"][TOP]
        ports = module["ports"]
        netnames = module["netnames"]
        cells = module["cells"]
    except (OSError, ValueError, KeyError) as error:
        raise MeasureError(f"{path}: not a Yosys netlist of {TOP} ({error})") from None

    # Pin directions of the library cells, whose blackboxes Yosys writes beside the top module.
    directions = {
        kind: {pin: port["direction"] for pin, port in body.get("ports", {}).items()}
        for kind, body in design["modules"].items()
        if kind != TOP
    }

    # Bit names, ports first so that a port's name wins over an internal alias.
    names = {}
    for name, port in ports.items():
        for index, bit in enumerate(port["bits"]):
            names.setdefault(bit, f"{name}[{index}]" if len(port["bits"]) > 1 else name)
    for name in sorted(netnames):
        net = netnames[name]
        offset = net.get("offset", 0)
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int):
                names.setdefault(bit, f"{name}[{offset + index}]" if len(net["bits"]) > 1 else name)
    return ports, netnames, names, cells, directions


def bit_of(net, netnames):
    """The bit that a SPEF net name stands for: a scalar net, or one bit of a bus."""
    name = net.replace("\\", "")
    if name in netnames and len(netnames[name]["bits"]) == 1:
        return netnames[name]["bits"][0]
    match = re.fullmatch(r"(.+)\[(\d+)\]", name)
    if match and match.group(1) in netnames:
        bus = netnames[match.group(1)]
        index = int(match.group(2)) - bus.get("offset", 0)
        if 0 <= index < len(bus["bits"]):
            return bus["bits"][index]
    raise MeasureError(f"SPEF net {net} is not in the netlist")


def read_spef(path, netnames):
    """{bit: capacitance in F} from each *D_NET's total capacitance."""
    text = Path(path).read_text()
    unit = re.search(r"^\*C_UNIT\s+([\d.eE+-]+)\s+(\w+)\s*$", text, re.M)
    if not unit or unit.group(2).upper() not in CAP_UNITS:
        raise MeasureError(f"{path}: no *C_UNIT in FF, PF or NF")
    scale = float(unit.group(1)) * CAP_UNITS[unit.group(2).upper()]

    name_map = dict(re.findall(r"^\*(\d+)\s+(\S+)\s*$", text.split("*D_NET", 1)[0], re.M))
    loads = {}
    for line in text.splitlines():
        if not line.startswith("*D_NET"):
            continue
        words = line.split()
        if len(words) != 3:
            raise MeasureError(f"{path}: unread line {line!r}")
        net = words[1]
        if net.startswith("*"):
            if net[1:] not in name_map:
                raise MeasureError(f"{path}: {net} is not in the name map")
            net = name_map[net[1:]]
        try:
            value = float(words[2]) * scale
        except ValueError:
            raise MeasureError(f"{path}: capacitance of {net} is not a number") from None
        bit = bit_of(net, netnames)
        loads[bit] = loads.get(bit, 0.0) + value
    if not loads:
        raise MeasureError(f"{path}: no *D_NET")
    return loads


def subcircuit(design_path, spef_path, cells_path):
    """The routed sequencer as SPICE lines."""
    ports, netnames, names, cells, directions = read_design(design_path)
    kit = read_cells(cells_path)
    loads = read_spef(spef_path, netnames)

    port_nodes = {}
    for name in PORTS:
        if name in SUPPLIES:
            continue
        match = re.fullmatch(r"(\w+)\[(\d+)\]", name)
        base, index = (match.group(1), int(match.group(2))) if match else (name, 0)
        if base not in ports or index >= len(ports[base]["bits"]):
            raise MeasureError(f"{design_path}: no port {name}")
        port_nodes[ports[base]["bits"][index]] = node_name(name)
    missing = [name for name in ports if name not in {re.sub(r"\[\d+\]$", "", port) for port in PORTS}]
    if missing:
        raise MeasureError(f"{design_path}: ports {missing} are not in the subcircuit")

    def node(bit):
        if bit in port_nodes:
            return port_nodes[bit]
        if bit == "0":
            return "VSS"
        if bit == "1":
            return "VDD"
        if not isinstance(bit, int):
            raise MeasureError(f"{design_path}: undriven bit {bit!r}")
        return "n_" + node_name(names.get(bit, f"bit{bit}"))

    lines = [f".subckt {TOP} " + " ".join(node_name(port) for port in PORTS)]
    for instance in sorted(cells):
        cell = cells[instance]
        kind = cell["type"]
        if kind not in kit:
            raise MeasureError(f"{design_path}: cell {kind} has no netlist in {cells_path}")
        connections = cell.get("connections", {})
        pin_directions = directions.get(kind, {})
        pins = []
        for pin in kit[kind]:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
            elif pin in connections and len(connections[pin]) == 1:
                pins.append(node(connections[pin][0]))
            elif pin not in connections and pin_directions.get(pin) == "output":
                pins.append(f"nc_{node_name(instance)}_{pin}")
            else:
                raise MeasureError(f"{design_path}: pin {pin} of {instance} ({kind}) is not connected")
        lines.append(f"x{node_name(instance)} {' '.join(pins)} {kind}")

    for bit in sorted(loads, key=str):
        lines.append(f"c{node(bit)} {node(bit)} VSS {loads[bit]:.6e}")
    lines.append(f".ends {TOP}")
    return lines, sum(loads.values()), len(cells)


def held_state(design_path, cells_path, instance, ones):
    """Initial conditions that hold every flip-flop of the sequencer at 0 except the register bits in ones.

    instance is the bench's instance of the subcircuit, and the bench's parameter held_one gives the level of a
    held 1. Each flop is pinned at its slave latch (net5 of the kit's
    sg13g2_dfrbpq_1, whose Q follows net5 through two inverters), and the operating point sets every other node.
    A bit in ones must be the plain Q of a flop, not an inverted copy."""
    kit = Path(cells_path).read_text()
    flop = re.search(r"^\.subckt sg13g2_dfrbpq_1 .*?^\.ends", kit, re.M | re.S | re.I)
    if not flop or not re.search(r"^X\w+ net1 net5 VSS VSS", flop.group(0), re.M) or not re.search(
        r"^X\w+ Q net1 VSS VSS", flop.group(0), re.M
    ):
        raise MeasureError(f"{cells_path}: sg13g2_dfrbpq_1 does not drive Q from net5 through net1")

    _, _, names, cells, _ = read_design(design_path)
    held = {}
    for name, cell in cells.items():
        if not cell["type"].startswith("sg13g2_dfrbpq"):
            if re.match(r"sg13g2_(s?df|dl[^y])", cell["type"]):
                raise MeasureError(f"{design_path}: storage cell {name} ({cell['type']}) cannot be held")
            continue
        q = cell["connections"].get("Q", [None])[0]
        held[name] = names.get(q)
    missing = [bit for bit in ones if bit not in held.values()]
    if missing:
        raise MeasureError(f"{design_path}: no flop drives {', '.join(missing)} directly")
    return [
        f".ic v({instance}.x{node_name(name)}.net5)={{{'held_one' if held[name] in ones else 0}}}"
        for name in sorted(held)
    ]


def main():
    if len(sys.argv) not in (5, 7) or (len(sys.argv) == 7 and sys.argv[5] != "--bias-end"):
        sys.exit("usage: python3 -m wetmark.logic_netlist NETLIST.json SPEF CELLS.spice OUT.sp [--bias-end OUT.ic]")
    design, spef, cells, out = sys.argv[1:5]
    try:
        lines, wire, count = subcircuit(design, spef, cells)
        if len(sys.argv) == 7:
            state = held_state(design, cells, "xsequencer", BIAS_END)
    except (MeasureError, OSError) as error:
        sys.exit(f"logic netlist: {error}")
    if len(sys.argv) == 7:
        header = [
            "* Generated by wetmark/logic_netlist.py: the sequencer at the last clock of its bias wait.",
            f"* Reset synchroniser released, timer at {BIAS_WAIT_LAST}, every other flop at its reset value.",
        ]
        Path(sys.argv[6]).write_text("\n".join(header + state) + "\n")
    header = [
        f"* Generated by wetmark/logic_netlist.py from {Path(design).name} and {Path(spef).name}; not edited by hand.",
        f"* {count} cells, {wire * 1e12:.3f} pF of wire capacitance.",
        f".include {Path(cells).resolve()}",
    ]
    Path(out).write_text("\n".join(header + lines) + "\n")
    print(f"{out}: {count} cells, {wire * 1e12:.3f} pF of wire")


if __name__ == "__main__":
    main()
