import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

TIE_REACH = 20.0

# (layer, width above which a line is wide, parallel run above which the space applies, space)
WIDE_SPACING = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.6),
] + [
    (metal, width, run, space)
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5")
    for width, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))
] + [
    ("TopMetal2", 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def layer_map(properties):
    # Drawing layers by name from the kit's layer properties file
    numbers = {}
    root = ElementTree.parse(properties).getroot()
    for entry in root.iter("properties"):
        name = entry.findtext("name") or ""
        source = entry.findtext("source") or ""
        if name.endswith(".drawing") and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            numbers[name[: -len(".drawing")]] = (int(layer), int(datatype))
    return numbers


def default_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer map cannot be found")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def load(gds, top_name=None):
    path = Path(gds)
    if not path.is_file():
        raise RuleError(f"no layout at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {gds}: {error}") from error
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{gds} has no cell {top_name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise RuleError(f"{gds} has {len(tops)} top cells; name one")
        top = tops[0]
    return layout, top


def region(layout, top, numbers, name):
    index = layout.find_layer(*numbers[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def disc(radius, dbu, points=128):
    # Polygon inside a circle of the given radius, so reach is never overstated
    steps = [2 * math.pi * k / points for k in range(points)]
    return db.Polygon([db.Point(round(radius * math.cos(a) / dbu), round(radius * math.sin(a) / dbu)) for a in steps])


def tie_reach(layout, top, numbers):
    # LU.b: N+ active outside an n-well that lies farther than 20 um from every substrate tie
    active = region(layout, top, numbers, "Activ")
    psd = region(layout, top, numbers, "pSD")
    nwell = region(layout, top, numbers, "NWell")
    contacts = region(layout, top, numbers, "Cont")
    n_plus = active - psd - nwell
    ties = (active & psd - nwell).interacting(contacts)
    if n_plus.is_empty():
        return []
    reach = ties.minkowski_sum(disc(TIE_REACH, layout.dbu)) if not ties.is_empty() else db.Region()
    far = (n_plus - reach).merged()
    return [f"LU.b: N+ active at {box.to_dtype(layout.dbu)} is more than {TIE_REACH:g} um from a substrate tie"
            for box in (polygon.bbox() for polygon in far.each())]


def undirected(edge):
    return tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))


def wide_spacing(layout, top, numbers):
    # Space beside the wide part of a line, over a parallel run longer than the rule's
    found = []
    for name, width, run, space in WIDE_SPACING:
        metal = region(layout, top, numbers, name)
        if metal.is_empty():
            continue
        half = round(width / 2 / layout.dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        # Shielding is off because the wide part coincides with its own line in both inputs, which
        # would otherwise hide the gap between two wide lines. Each gap then comes twice.
        pairs = metal.separation_check(
            wide, round(space / layout.dbu), metrics=db.Region.Projection,
            min_projection=round(run / layout.dbu) + 1, shielded=False,
        )
        seen = set()
        for pair in pairs.each():
            key = frozenset((undirected(pair.first), undirected(pair.second)))
            if key in seen:
                continue
            seen.add(key)
            box = pair.bbox().to_dtype(layout.dbu)
            gap = pair.distance() * layout.dbu
            found.append(f"{name} wider than {width:g} um: space {gap:.3f} um under {space:g} um at {box}")
    return found


def check(gds, top_name=None, properties=None):
    numbers = layer_map(properties or default_properties())
    missing = [name for name in ("Activ", "pSD", "NWell", "Cont", "Metal1", "TopMetal2") if name not in numbers]
    if missing:
        raise RuleError(f"the layer map lacks {', '.join(missing)}")
    layout, top = load(gds, top_name)
    return tie_reach(layout, top, numbers) + wide_spacing(layout, top, numbers)


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, when the file has more than one")
    parser.add_argument("--layers", help="layer properties file (default: the kit's sg13g2.lyp)")
    arguments = parser.parse_args(argv)
    try:
        violations = check(arguments.gds, arguments.top, arguments.layers)
    except (RuleError, OSError, ElementTree.ParseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for line in violations:
        print(line)
    print(f"{len(violations)} violations in {arguments.gds}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
