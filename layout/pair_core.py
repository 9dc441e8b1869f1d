import os

import pya

OUTPUT = os.environ.get("CORE_GDS", "build/layout/core.gds")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
core = layout.create_cell("core")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def rect(name, x1, y1, x2, y2):
    core.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def place(cell, x, y):
    core.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


# VIAS
def via1(x, y):
    square("Via1", x, y, 0.19)
    square("Metal1", x, y, 0.29)
    square("Metal2", x, y, 0.29)


def via2(x, y):
    square("Via2", x, y, 0.19)
    square("Metal2", x, y, 0.29)
    square("Metal3", x, y, 0.4)


def stack_m3_m5(x, y):
    square("Metal3", x, y, 0.4)
    square("Via3", x, y, 0.19)
    square("Metal4", x, y, 0.4)
    square("Via4", x, y, 0.19)
    square("Metal5", x, y, 0.62)


def stack_m3_tm2(x, y):
    stack_m3_m5(x, y)
    square("TopVia1", x, y, 0.42)
    square("TopMetal1", x, y, 2.0)
    square("TopVia2", x, y, 0.9)
    square("TopMetal2", x, y, 2.0)


# TRACKS
# Every device terminal is brought on Metal1 to a Metal2 track of its own net. Nets that meet in
# more than one band are joined by Metal3 verticals, one x for each net. The mirror outputs of A and
# B lie between two supply tracks, so each has one supply and one mirror output beside it.
verticals = {}   # net: x, or a tuple of x for the supplies
stack_tops = {}  # net: y where its vertical meets a via stack from above
tracks = []      # (net, y, x1, x2)
taps = []        # (band, net, x) where a Metal1 strip meets its track


def vertical_list():
    return [(net, x) for net, xs in verticals.items() for x in (xs if isinstance(xs, tuple) else (xs,))]


class Band:
    def __init__(self, top, rows):
        self.rows = {}
        for index, nets in enumerate(rows):
            for net in nets.split("|"):
                self.rows[net] = top - 0.9 * index

    def y(self, net):
        return self.rows[net]


def connect(band, net, x, y_from):
    # Metal1 strip from a terminal at y_from to the net's track, and a Via1 there
    y = band.y(net)
    rect("Metal1", x - 0.145, y_from, x + 0.145, y - 0.145 if y < y_from else y + 0.145)
    via1(x, y)
    taps.append((band, net, x))


def finish_tracks(bands):
    for band in bands:
        points = {}
        for tap_band, net, x in taps:
            if tap_band is band:
                points.setdefault(net, []).append(x)
        for net, x in vertical_list():
            if net in band.rows and net in points:
                points[net].append(x)
        for net, x in vertical_list():
            if net in band.rows and net in points:
                via2(x, band.y(net))
        for net, xs in points.items():
            tracks.append((net, band.y(net), min(xs) - 0.2, max(xs) + 0.2))
    for net, y, x1, x2 in tracks:
        rect("Metal2", x1, y - 0.2, x2, y + 0.2)
    for net, y, x1, x2 in tracks:
        for other, y2, u1, u2 in tracks:
            if other != net and abs(y2 - y) < 0.6:
                assert x2 + 0.21 <= u1 or u2 + 0.21 <= x1, (net, other, y)
    for net, x in vertical_list():
        ys = [y for name, y, x1, x2 in tracks if name == net and x1 <= x <= x2]
        top = max(ys + [stack_tops.get(net, -1e9)])
        rect("Metal3", x - 0.2, min(ys) - 0.2, x + 0.2, top + 0.2)
    xs = sorted(x for net, x in vertical_list())
    assert all(b - a >= 0.95 for a, b in zip(xs, xs[1:])), xs


# DEVICES
def mos(kind, w, l, x, top, band_gate, band_drain, left, gate, right):
    # Activ spans x .. x + l + 0.68 with its top edge at `top`; gate goes up, source and drain down
    width = l + 0.68
    place(pcell(kind, w=f"{w}u", l=f"{l}u", ng="1"), x, top - w)
    centre = x + width / 2
    pad = max(l, 0.3)
    rect("GatPoly", centre - l / 2, top, centre + l / 2, top + 0.25)
    rect("GatPoly", centre - pad / 2, top + 0.25, centre + pad / 2, top + 0.55)
    square("Cont", centre, top + 0.4, 0.16)
    connect(band_gate, gate, centre, top + 0.27)
    for strip, net in ((x + 0.15, left), (x + width - 0.15, right)):
        rect("Metal1", strip - 0.145, top - w, strip + 0.145, top)
        connect(band_drain, net, strip, top)


def tap_column(kind, x, top, height, band, net):
    # Substrate (p) or well (n) tie, 0.5 um wide, joined to its supply track below
    rect("Activ", x - 0.25, top - height, x + 0.25, top)
    if kind == "p":
        rect("pSD", x - 0.4, top - height - 0.15, x + 0.4, top + 0.15)
    y = top - 0.25
    while y >= top - height + 0.25:
        square("Cont", x, y, 0.16)
        y -= 0.36
    rect("Metal1", x - 0.145, top - height, x + 0.145, top)
    connect(band, net, x, top)


def mirrored(x, width):
    return -x - width


# CAPACITOR ARRAY
# Four columns by six rows of 76 fF units at a 10 um pitch. The two inner columns hold the active
# units, A B B A and B A A B from the top, and every outer unit is a dummy.
UNIT = 7.05
columns = [-15.0, -5.0, 5.0, 15.0]
rows = [55.0, 45.0, 35.0, 25.0, 15.0, 5.0]
active = {(-5.0, 45.0): "A", (-5.0, 35.0): "B", (-5.0, 25.0): "B", (-5.0, 15.0): "A",
          (5.0, 45.0): "B", (5.0, 35.0): "A", (5.0, 25.0): "A", (5.0, 15.0): "B"}
unit = pcell("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
for x in columns:
    for y in rows:
        place(unit, x - UNIT / 2, y - UNIT / 2)
rect("Metal5", -22.0, -2.0, 22.0, 62.0)

# Dummy top plates reach the VSS sheet through a tab and a TopVia1 outside the MIM. The tab starts 0.25 um
# inside the unit's TopMetal1 plate, because the PCell's margin of that plate to the MIM moves with the unit size.
plate = unit.dbbox_per_layer(layer["TopMetal1"]).right - UNIT / 2 - 0.25
for x in columns:
    for y in rows:
        if (x, y) in active:
            continue
        if abs(x) > 10:
            side = 1 if x > 0 else -1
            rect("TopMetal1", x + side * plate, y - 0.85, x + side * 6.63, y + 0.85)
            square("TopVia1", x + side * 6.0, y, 0.42)
        else:
            side = 1 if y > 30 else -1
            rect("TopMetal1", x - 0.85, y + side * plate, x + 0.85, y + side * 6.63)
            square("TopVia1", x, y + side * 6.0, 0.42)

# Top plate routes on TopMetal2, A on the left and B as its mirror image. The stub of B that crosses
# to the far column runs one row below that of A, so each crosses one unit of the other node.
TRUNK = 24.0
for side, name in ((-1, "A"), (1, "B")):
    rect("TopMetal2", side * (TRUNK - 1.0), -5.0, side * (TRUNK + 1.0), 46.0)
    for y in (45.0, 15.0):
        x = side * 5.0
        rect("TopMetal2", side * TRUNK, y - 1.0, x - side * 1.0, y + 1.0)
        square("TopVia2", x, y, 0.9)
    cross_y = 35.0 if name == "A" else 25.0
    far = -side * 5.0
    rect("TopMetal2", side * TRUNK, cross_y - 1.0, far - side * 1.0, cross_y + 1.0)
    square("TopVia2", far, cross_y, 0.9)
    # the two units of a node that sit side by side in the inner rows share a TopMetal1 bridge
    rect("TopMetal1", far - 1.0, 25.0, far + 1.0, 35.0)
    stack_m3_tm2(side * TRUNK, -4.0)
    stack_tops["CAP" + name] = -4.0
    verticals["CAP" + name] = side * TRUNK

# bottom plate sheet to the VSS verticals
for side in (-1, 1):
    rect("Metal5", side * 22.0, -1.5, side * 45.3, -0.5)
    stack_m3_m5(side * 45.0, -1.0)
stack_tops["VSS"] = -1.0

# BANDS
coupler_gate = Band(-6.0, ["VRES"])
coupler_drain = Band(-10.0, ["VSS", "CAPA|CAPB"])
pgate = Band(-12.5, ["UPA|UPB", "DNA|DNB", "PB", "EN", "VDD"])
PTOP = -17.5
pdrain = Band(-21.8, ["VDD", "CHA", "CHB", "VSS", "DNA|DNB", "CAPA|CAPB", "ENB"])
ngate = Band(-28.7, ["UPA|UPB", "DNA|DNB", "NB", "ENB", "EN", "VSS"])
NTOP = -34.6
ndrain = Band(-37.1, ["VSS", "DSA", "DSB", "VDD", "DNA|DNB", "CAPA|CAPB", "ENB"])
bands = [coupler_gate, coupler_drain, pgate, pdrain, ngate, ndrain]

for side, name in ((-1, "A"), (1, "B")):
    verticals["UP" + name] = side * 42.0
    verticals["DN" + name] = side * 43.0
verticals["VDD"] = (-44.0, 44.0)
verticals["VSS"] = (-45.0, 45.0)
verticals["EN"] = 47.0
verticals["ENB"] = 48.0

# COUPLER
# On the axis, with CAPA on its left end and CAPB on its right end.
mos("nmos", 0.5, 9.0, -4.84, -7.0, coupler_gate, coupler_drain, "CAPA", "VRES", "CAPB")
rect("Activ", -1.0, -9.0, 1.0, -8.5)
rect("pSD", -1.15, -9.15, 1.15, -8.35)
for x in (-0.72, -0.36, 0.0, 0.36, 0.72):
    square("Cont", x, -8.75, 0.16)
rect("Metal1", -0.85, -8.9, 0.85, -8.6)
connect(coupler_drain, "VSS", 0.0, -8.6)

# CHARGE MIRRORS
# Four 3 um fingers per side, A B B A B A A B, with a dummy at each end and a well tie on the axis.
pattern = "DABBABAABD"


def mirror_row(kind, width, length, finger, pitch, top, gate_band, drain_band, rail, gate, output):
    """Fingers in the order of pattern, mirrored about the axis, with dummies tied to the rail."""
    for index, name in enumerate(pattern):
        if index < 5:
            x = -1.0 - finger - (4 - index) * pitch
        else:
            x = 1.0 + (index - 5) * pitch
        if name == "D":
            mos(kind, width, length, x, top, gate_band, drain_band, rail, rail, rail)
        else:
            mos(kind, width, length, x, top, gate_band, drain_band, rail, gate, output + name)


P_FINGER = 3.18
P_PITCH = 3.8
mirror_row("pmos", 3.0, 2.5, P_FINGER, P_PITCH, PTOP, pgate, pdrain, "VDD", "PB", "CH")
for side in (-1, 1):
    rect("pSD", side * 0.82, PTOP - 3.3, side * (1.0 + 4 * P_PITCH + P_FINGER + 0.18), PTOP + 0.3)
for x in (-20.5, 0.0, 20.5):
    tap_column("n", x, PTOP, 3.0, pdrain, "VDD")



def switch_row(kind, top, gate_band, drain_band, devices):
    """Short devices placed for A on the left and mirrored for B; devices gives x, width and nets for each side."""
    for side, name in ((-1, "A"), (1, "B")):
        for x, width, (left, gate, right) in devices(name):
            if side > 0:
                x, left, right = mirrored(x, 0.81), right, left
            mos(kind, width, 0.13, x, top, gate_band, drain_band, left, gate, right)


# pMOS switches and inverters
switch_row("pmos", PTOP, pgate, pdrain, lambda name: [
    (-22.3, 1.0, ("CH" + name, "UP" + name, "VSS")),          # XMTP dump
    (-23.8, 1.0, ("CH" + name, "DN" + name, "CAP" + name)),   # XMSP steer
    (-25.3, 1.0, ("VDD", "UP" + name, "DN" + name)),          # XMI inverter
])

# ENB inverter beside the right edge, in its own well
mos("pmos", 0.6, 0.13, 49.5, PTOP, pgate, pdrain, "VDD", "EN", "ENB")
rect("NWell", 48.9, PTOP - 1.5, 52.1, PTOP + 0.5)
tap_column("n", 51.3, PTOP, 1.0, pdrain, "VDD")

rect("NWell", -27.0, PTOP - 3.5, 27.0, PTOP + 0.5)

# DISCHARGE MIRRORS
N_FINGER = 5.68
N_PITCH = 6.2
mirror_row("nmos", 1.5, 5.0, N_FINGER, N_PITCH, NTOP, ngate, ndrain, "VSS", "NB", "DS")
for x in (-33.0, 0.0, 33.0):
    tap_column("p", x, NTOP, 1.5, ndrain, "VSS")

switch_row("nmos", NTOP, ngate, ndrain, lambda name: [
    (-35.3, 1.0, ("CAP" + name, "ENB", "VSS")),               # XMK clamp
    (-36.8, 1.0, ("DS" + name, "UP" + name, "VDD")),          # XMTN dump
    (-38.3, 1.0, ("DS" + name, "DN" + name, "CAP" + name)),   # XMSN steer
    (-39.8, 0.5, ("VSS", "UP" + name, "DN" + name)),          # XMJ inverter
])

mos("nmos", 0.4, 0.13, 49.5, NTOP, ngate, ndrain, "VSS", "EN", "ENB")

finish_tracks(bands)

# PINS
pins = [
    ("VDD", pdrain, -44.0), ("VSS", coupler_drain, -45.0), ("EN", pgate, 47.5), ("NB", ngate, 0.0),
    ("PB", pgate, 0.0), ("VRES", coupler_gate, 0.0), ("UPA", pgate, -42.0), ("UPB", pgate, 42.0),
    ("CAPA", coupler_drain, -24.0), ("CAPB", coupler_drain, 24.0),
]
for net, band, x in pins:
    y = band.y(net)
    rect("Metal2.pin", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    core.shapes(layer["Metal2.text"]).insert(pya.DText(net, pya.DTrans(x, y)))

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUTPUT, options)
print(f"wrote {OUTPUT}")
