# network layout: common-centroid MIM array and its switches, from the SG13G2 PCells
import os

import pya

# Capacitor units, top row first: s is Cs (top, bot), a is Cfa (inn, out), b is Cfb
# (inn, fb) and d a dummy. Every group is point-symmetric about the array's centre.
ARRAY = """
d d d d d d d
d s s s s s d
d s a s b s d
d s b s a s d
d s s s s s d
d d d d d d d
"""
PLATES = {"s": ("top", "bot"), "a": ("inn", "out"), "b": ("inn", "fb"), "d": ("vss", "vss")}

# Each unit's top plate reaches the bus of one channel next to its row by the same
# TopMetal1 tab, so every group sees the same wiring on its inn side.
UNIT = 11.5
UNIT_GAP = 1.8        # MIM to MIM, for 0.6 um between the Metal5 plates
CHANNEL = 5.0         # MIM to MIM across a bus, for 1.64 um TopMetal1 spacing either side
BUS = 1.64
CHANNELS = {1: "top", 2: "inn", 3: "top"}     # bus above row k, rows counted from the bottom
LINES = {"bot": 2.0, "out": 5.75, "fb": 9.5}  # Metal4 lines under a row, from the MIM's bottom edge

# switches as (name, w, drain, gate, source), left to right
NMOS = [
    ("xtie", 0.15, "inn", "tie", "vcm"),
    ("xdjoin", 0.15, "inn", "joinb", "inn"),
    ("xjoin", 0.15, "top", "join", "inn"),
    ("xdpark", 0.15, "top", "parkb", "top"),
    ("xpark", 0.3, "top", "park", "vcm"),
    ("xdresetn", 0.15, "inn", "resetp", "inn"),
    ("xresetn", 0.3, "inn", "resetn", "out"),
    ("xfbout", 2.0, "fb", "fbout", "out"),
    ("xfbvcm", 1.0, "fb", "fbvcm", "vcm"),
    ("xsample", 2.0, "bot", "sample", "vin"),
    ("xhold", 2.0, "bot", "hold", "vcm"),
    ("xinp", 0.15, "inp", "vdd", "vcm"),
]
PMOS = [
    ("xinpp", 0.3, "inp", "vss", "vcm"),
    ("xfboutp", 2.0, "fb", "fboutb", "out"),
    ("xfbvcmp", 1.0, "fb", "fbvcmb", "vcm"),
    ("xsamplep", 2.0, "bot", "sampleb", "vin"),
    ("xholdp", 2.0, "bot", "holdb", "vcm"),
]
RISERS = ["top", "inn", "bot", "out", "fb", "vcm", "vin", "inp"]
NMOS_TRACKS = ["inn", "top", "bot", "out", "fb", "vcm", "vin", "inp"]
# Magic gives the second terminal of a shorted dummy the whole Metal1 area and perimeter
# of its net as junction, so the dummies' nets leave their contacts on Metal2 (inn, first
# track) and Metal3 (top, across the inn track) instead of Metal1.
LIFTED = {"inn": "m2", "top": "m3"}
PMOS_TRACKS = ["bot", "out", "fb", "vcm", "vin", "inp"]
GAP = 0.6          # between switch actives
PITCH = 0.6        # channel tracks
MARGIN = 1.2       # devices to their ring

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("network")
if pya.Library.library_by_name("SG13_dev") is None:
    raise RuntimeError("SG13_dev not found: set KLAYOUT_PATH to the kit's klayout folder")


def snap(value):
    return round(value / 0.005) * 0.005


def um(value):
    return f"{snap(value):.3f}".rstrip("0").rstrip(".") + "u"


def box(name, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layout.layer(*LAYERS[name])).insert(pya.DBox(x1, y1, x2, y2))


def square(name, x, y, side):
    box(name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


pcells = {}


def place(name, x, y, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(pcells[key].cell_index(), pya.DTrans(snap(x), snap(y))))
    return pcells[key]


def extent(cell, name):
    found = pya.DBox()
    for shape in cell.shapes(layout.layer(*LAYERS[name])).each():
        found += shape.dbbox()
    return found


def stack(x, y, low, high):
    """Via stack between two metals, with a pad on every metal it touches."""
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        square(metal, x, y, 0.4)
    for lower in levels[:-1]:
        square(f"via{METALS.index(lower) + 1}", x, y, 0.19)


def top_via(x, y):
    """TopMetal1 down to Metal5."""
    square("topmetal1", x, y, BUS)
    square("topvia1", x, y, 0.42)
    square("m5", x, y, 0.7)


def pin(net, metal, x, y):
    number = LAYERS[metal][0]
    square(metal, x, y, 0.4)
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(x - 0.2, y - 0.2, x + 0.2, y + 0.2))
    top.shapes(layout.layer(number, 25)).insert(pya.DText(net, pya.DTrans(x, y)))


class Channel:
    """M2 tracks, one per net, fed by M1 drops from the switch row."""

    def __init__(self, first, step, nets):
        self.y = {net: first + index * step for index, net in enumerate(nets)}
        self.ends = {net: [] for net in nets}

    def drop(self, net, x, start):
        y = self.y[net]
        box("m1", x - 0.08, start, x + 0.08, y)
        square("m1", x, y, 0.29)
        square("via1", x, y, 0.19)
        self.ends[net].append(x)

    def lift(self, net, x, start, edge):
        """Via just below an active whose channel is below it, and the rest of the way on Metal2 or Metal3."""
        y, via = self.y[net], edge - 0.2
        box("m1", x - 0.08, via, x + 0.08, start)
        square("m1", x, via, 0.29)
        square("via1", x, via, 0.19)
        if LIFTED[net] == "m2":
            box("m2", x - 0.145, y, x + 0.145, via + 0.145)
        else:
            box("m2", x - 0.13, via - 0.23, x + 0.13, via + 0.33)   # 0.146 um2 for M2.d
            square("via2", x, via, 0.19)
            box("m3", x - 0.145, y - 0.145, x + 0.145, via + 0.145)
            square("via2", x, y, 0.19)
        self.ends[net].append(x)

    def draw(self):
        for net, xs in self.ends.items():
            if xs:
                box("m2", min(xs) - 0.25, self.y[net] - 0.15, max(xs) + 0.25, self.y[net] + 0.15)


def ring(kind, x1, y1, x2, y2):
    """Tap ring 1 um wide on the box, of ptap1 or ntap1 strips. Returns the sides' centres."""
    # The side strips stop 0.1 um short of the others, so that no contacts overlap, and
    # the gaps are filled with activ and Metal1.
    x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
    place(kind, x1, y1, w=um(x2 - x1), l="1u")
    place(kind, x1, y2 - 1, w=um(x2 - x1), l="1u")
    for x in (x1, x2 - 1):
        place(kind, x, y1 + 1.1, w="1u", l=um(y2 - y1 - 2.2))
        for y in (y1 + 1, y2 - 1.1):
            box("activ", x, y, x + 1, y + 0.1)
            if kind == "ptap1":
                box("psd", x - 0.03, y - 0.03, x + 1.03, y + 0.13)
    sides = ((x1, y1, x2, y1 + 1), (x1, y2 - 1, x2, y2), (x1, y1, x1 + 1, y2), (x2 - 1, y1, x2, y2))
    for left, bottom, right, upper in sides:
        box("m1", left + 0.08, bottom + 0.08, right - 0.08, upper - 0.08)
    return x1 + 0.5, y1 + 0.5, x2 - 0.5, y2 - 0.5


def switch_row(kind, devices, x, edge, facing, channel, gate_ends):
    """Switches side by side from x with their actives on `edge`, the channel below (facing -1)
    or above (1), and each gate's Metal2 line running away from the channel to gate_ends."""
    start, widest, gates = x, 0.0, {}
    for name, w, drain, gate, source in devices:
        cell = place(kind, x, edge if facing < 0 else edge - w, w=um(w), l="0.13u", ng="1")
        active, poly = extent(cell, "activ"), extent(cell, "poly")
        strips = sorted(shape.dbbox().center().x for shape in cell.shapes(layout.layer(8, 0)).each())
        base = edge if facing < 0 else edge - w
        for net, strip in zip((source, drain), (strips[0], strips[-1])):
            if net in LIFTED:
                if facing > 0:
                    raise ValueError(f"{name}: {net} is lifted off Metal1 only in the NMOS row")
                channel.lift(net, x + strip, edge - facing * 0.1, edge)
            else:
                channel.drop(net, x + strip, edge - facing * 0.1)

        # gate pad beyond the far end of the channel, contact 0.38 um out of the active
        middle = x + poly.center().x
        if facing < 0:
            contact, poly_end = base + active.top + 0.38, base + poly.top
            box("poly", middle - 0.15, poly_end, middle + 0.15, contact + 0.15)
        else:
            contact, poly_end = base + active.bottom - 0.38, base + poly.bottom
            box("poly", middle - 0.15, contact - 0.15, middle + 0.15, poly_end)
        square("cont", middle, contact, 0.16)
        square("m1", middle, contact, 0.31)
        square("via1", middle, contact, 0.19)
        square("m2", middle, contact, 0.4)
        box("m2", middle - 0.15, contact, middle + 0.15, gate_ends)
        gates[gate] = middle
        widest = max(widest, w)
        x += active.width() + GAP

    # one pSD over the row, because the units' own pSD would leave 0.24 um gaps (pSD.b)
    if kind == "pmos":
        box("psd", start - 0.18, edge + facing * 0.3, x - GAP + 0.18, edge - facing * (widest + 0.3))
    return gates, x - GAP


# capacitor array: rows from the bottom, each with its MIM's bottom edge
rows = [line.split() for line in ARRAY.strip().splitlines()][::-1]
row_count, column_count = len(rows), len(rows[0])
gaps = [CHANNEL if k in CHANNELS else UNIT_GAP for k in range(row_count - 1)]
row_y = [sum(UNIT + gap for gap in gaps[:k]) for k in range(row_count)]
column_x = [c * (UNIT + UNIT_GAP) for c in range(column_count)]
array_right = column_x[-1] + UNIT
bus_y = {k: row_y[k] + UNIT + CHANNEL / 2 for k in CHANNELS}
riser_x = {net: array_right + 3.2 + 0.8 * index for index, net in enumerate(RISERS)}
reach = {net: [] for net in RISERS}
lines = {}

for k, row in enumerate(rows):
    for c, kind in enumerate(row):
        x, y = column_x[c], row_y[k]
        place("cmim", x, y, w=um(UNIT), l=um(UNIT))
        plus, minus = PLATES[kind]
        middle = x + UNIT / 2

        # dummy: the right column's top plates down to Metal5 beside the array, the
        # others strapped on TopMetal1 to their neighbours. Both plates are on vss, so
        # LVS drops the dummies as shorted capacitors.
        if kind == "d":
            if c == column_count - 1:
                centre = y + UNIT / 2
                box("topmetal1", x + UNIT - 1.0, centre - BUS / 2, x + UNIT + 2.1, centre + BUS / 2)
                box("m5", x + UNIT, centre - BUS / 2, x + UNIT + 1.8, centre + BUS / 2)
                top_via(x + UNIT + 1.45, centre)
            if k in (0, row_count - 1) and c + 1 < column_count:
                box("topmetal1", x + UNIT - 1.0, y + UNIT / 2 - 1.0, column_x[c + 1] + 1.0, y + UNIT / 2 + 1.0)
            if c == 0 and k + 1 < row_count:
                box("topmetal1", x + UNIT / 2 - 1.0, y + UNIT - 1.0, x + UNIT / 2 + 1.0, row_y[k + 1] + 1.0)
            continue

        # top plate: one tab to the bus of its net, below the row or above it
        if CHANNELS.get(k - 1) == plus:
            box("topmetal1", middle - BUS / 2, bus_y[k - 1], middle + BUS / 2, y + 1.0)
        elif CHANNELS.get(k) == plus:
            box("topmetal1", middle - BUS / 2, y + UNIT - 1.0, middle + BUS / 2, bus_y[k])
        else:
            raise ValueError(f"unit {c}, {k} ({kind}) has no {plus} bus beside its row")

        # bottom plate: vias onto its Metal4 line under the row
        for offset in (-2.0, 0.0, 2.0):
            square("via4", middle + offset, y + LINES[minus], 0.19)
        lines.setdefault((minus, y + LINES[minus]), []).append(middle - 2.5)

# dummies joined into one Metal5 ring
for k, row in enumerate(rows):
    for c, kind in enumerate(row):
        x, y = column_x[c], row_y[k]
        if kind == "d" and c + 1 < column_count and rows[k][c + 1] == "d":
            box("m5", x + UNIT, y - 0.6, x + UNIT + UNIT_GAP, y + UNIT + 0.6)
        if kind == "d" and k + 1 < row_count and rows[k + 1][c] == "d":
            box("m5", x - 0.6, y + UNIT, x + UNIT + 0.6, row_y[k + 1])

# Metal4 lines out to the risers, one per net and row
for (net, y), xs in lines.items():
    box("m4", min(xs), y - 0.5, riser_x[net] + 0.2, y + 0.5)
    stack(riser_x[net], y, "m3", "m4")
    reach[net].append(y)

# top-plate buses, down to their risers
bus_left = column_x[1] + UNIT / 2 - BUS / 2
for k, net in CHANNELS.items():
    box("topmetal1", bus_left, bus_y[k] - BUS / 2, riser_x[net] + BUS / 2, bus_y[k] + BUS / 2)
    top_via(riser_x[net], bus_y[k])
    stack(riser_x[net], bus_y[k], "m3", "m5")
    reach[net].append(bus_y[k])

# switches: NMOS over PMOS beside the array, level with its middle
switch_left = riser_x[RISERS[-1]] + 2.0
nmos_edge = bus_y[2] + 4.0
nmos_tracks = Channel(nmos_edge - 0.8, -PITCH, NMOS_TRACKS)
nmos_ring_bottom = nmos_tracks.y[NMOS_TRACKS[-1]] - 0.8 - 1.0
nmos_ring_top = nmos_edge + max(w for _, w, *_ in NMOS) + 0.53 + MARGIN + 1.0
nmos_pins = nmos_ring_top + 1.0
nmos_gates, nmos_right = switch_row("nmos", NMOS, switch_left + 1.0 + MARGIN, nmos_edge, -1, nmos_tracks, nmos_pins)
nmos_ring = ring("ptap1", switch_left, nmos_ring_bottom, nmos_right + MARGIN + 1.0, nmos_ring_top)

pmos_ring_top = nmos_ring_bottom - 2.5
pmos_tracks = Channel(pmos_ring_top - 1.0 - 0.8 - (len(PMOS_TRACKS) - 1) * PITCH, PITCH, PMOS_TRACKS)
pmos_edge = pmos_tracks.y[PMOS_TRACKS[0]] - 0.8
pmos_ring_bottom = pmos_edge - max(w for _, w, *_ in PMOS) - 0.53 - MARGIN - 1.0
pmos_pins = pmos_ring_bottom - 1.0
pmos_width = sum(0.81 + GAP for _ in PMOS) - GAP   # actives 0.81 um wide at l = 0.13 um
pmos_left = nmos_ring[2] + 0.5 - 1.0 - MARGIN - pmos_width - MARGIN - 1.0
pmos_gates, pmos_right = switch_row("pmos", PMOS, pmos_left + 1.0 + MARGIN, pmos_edge, 1, pmos_tracks, pmos_pins)
pmos_ring = ring("ntap1", pmos_left, pmos_ring_bottom, pmos_right + MARGIN + 1.0, pmos_ring_top)
box("nwell", pmos_left - 0.3, pmos_ring_bottom - 0.3, pmos_right + MARGIN + 1.3, pmos_ring_top + 0.3)

# tracks out to the risers
for channel in (nmos_tracks, pmos_tracks):
    for net, y in channel.y.items():
        channel.ends[net].append(riser_x[net])
        stack(riser_x[net], y, "m2", "m3")
        reach[net].append(y)
    channel.draw()

# risers, with the ports that reach the array or leave the block
for net, ys in reach.items():
    box("m3", riser_x[net] - 0.15, min(ys) - 0.2, riser_x[net] + 0.15, max(ys) + 0.2)
for net in ("inn", "out", "vcm", "vin", "inp"):
    pin(net, "m3", riser_x[net], min(reach[net]))

# gate ports at the ends of their lines
for gates, y in ((nmos_gates, nmos_pins), (pmos_gates, pmos_pins)):
    for net, x in gates.items():
        if net not in ("vdd", "vss"):
            pin(net, "m2", x, y)

# xinp's gate over to the n-well ring and xinpp's down to the substrate ring
vdd_x = nmos_ring[2] + 1.5
box("m2", nmos_gates["vdd"] - 0.15, nmos_pins - 0.15, vdd_x + 0.2, nmos_pins + 0.15)
stack(vdd_x, nmos_pins, "m2", "m3")
box("m3", vdd_x - 0.15, pmos_ring[1], vdd_x + 0.15, nmos_pins)
box("m3", pmos_ring[2], pmos_ring[1] - 0.15, vdd_x, pmos_ring[1] + 0.15)
stack(pmos_ring[2], pmos_ring[1], "m1", "m3")
vss_x = pmos_left - 1.0
box("m2", vss_x - 0.2, pmos_pins - 0.15, pmos_gates["vss"] + 0.15, pmos_pins + 0.15)
stack(vss_x, pmos_pins, "m2", "m3")
box("m3", vss_x - 0.15, pmos_pins, vss_x + 0.15, nmos_ring[1])
stack(vss_x, nmos_ring[1], "m1", "m3")

# dummy ring down to the substrate ring on Metal5
dummy_y = nmos_edge + 1.0
box("m5", array_right, dummy_y - 0.5, nmos_ring[0] + 0.2, dummy_y + 0.5)
stack(nmos_ring[0], dummy_y, "m1", "m5")

# supplies
pin("vdd", "m1", pmos_ring[2], pmos_ring[3])
pin("vss", "m1", nmos_ring[2], nmos_ring[3])

options = pya.SaveLayoutOptions()
options.write_context_info = False
os.makedirs(os.path.dirname(gds) or ".", exist_ok=True)
layout.write(gds, options)

# picture for the documentation
if "png" in globals():
    view = pya.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 600)
