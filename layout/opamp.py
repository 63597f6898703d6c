# opamp layout from the SG13G2 PCells, drawn and wired by hand
import math
import os

import pya

# sizes from the schematic (um)
CC = 1.1e-12                 # F, square cap_cmim at 1.5 fF/um2
RZ = 35e3                    # ohm, rppd at 260 ohm/sq
RZ_WIDTH = 1.0
RZ_BENDS = 3
PAIR_UNIT = (1.25, 1.5)      # xm1, xm2: four units each
LOAD_TOP = (2.7, 3.0)        # xm3, xm4: two units each; xm3g, xm4g: one
LOAD_BOTTOM = (1.0, 2.0)     # xm3b, xm4b: two units each; xm3gb, xm4gb: one
SOURCE_UNIT = (6.0, 3.0)     # xm5: six units, xm5g: three, xm7: nine
SWITCH = (1.0, 0.13)         # xs8, xs3g, xs4g
M6_TOP = (4.3, 4.0)          # xm6: five units
M6_BOTTOM = (0.98, 2.0)      # xm6b: five units
INPUT_SWITCH = (0.15, 0.13)  # xcia, xcjb on inn and xcib, xcja on inp, a stack each
CHOPPER_SWITCH = (2.0, 0.13) # xcga, xcgb on gl and xcta, xctb on g6, a stack each

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
DIFF = 0.34        # source and drain beyond the gate in the kit's MOS PCells
STRIP = 0.15       # their contact strips, centre to activ edge
GAP = 0.6          # between unit actives
PITCH = 0.6        # channel tracks
MARGIN = 1.2       # devices to their ring
FAR = 0.55         # a far-side gate's lead, activ edge to contact

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("opamp")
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


def place(name, trans, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell


def stack(x, y, low, high):
    """Via stack between two metals, with a pad on every metal it touches."""
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        square(metal, x, y, 0.4)
    for lower in levels[:-1]:
        square(f"via{METALS.index(lower) + 1}", x, y, 0.19)


def pin(net, metal, x, y):
    number = LAYERS[metal][0]
    square(metal, x, y, 0.4)
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(x - 0.2, y - 0.2, x + 0.2, y + 0.2))
    top.shapes(layout.layer(number, 25)).insert(pya.DText(net, pya.DTrans(x, y)))


def label(net, metal, x, y):
    top.shapes(layout.layer(LAYERS[metal][0], 25)).insert(pya.DText(net, pya.DTrans(x, y)))


class Channel:
    """M2 tracks fed by M1 drops from the rows on either side; nets in a tuple share a track."""

    def __init__(self, bottom, tracks):
        self.y = {}
        for index, track in enumerate(tracks):
            for net in track if isinstance(track, tuple) else (track,):
                self.y[net] = bottom + index * PITCH
        self.ends = {net: [] for net in self.y}

    def drop(self, net, x, start, width=0.16):
        y = self.y[net]
        box("m1", x - width / 2, start, x + width / 2, y)
        square("m1", x, y, 0.29)
        square("via1", x, y, 0.19)
        self.ends[net].append(x)

    def reach(self, net, x):
        self.ends[net].append(x)

    def tie(self, net, x):
        """Via down to a ring's Metal1 under the track."""
        square("via1", x, self.y[net], 0.19)
        self.reach(net, x)

    def draw(self):
        for net, xs in self.ends.items():
            if xs:
                box("m2", min(xs) - 0.25, self.y[net] - 0.15, max(xs) + 0.25, self.y[net] + 0.15)


def mos(kind, size, x, edge, facing, nets, channel, far=False):
    """One unit with its activ edge on `edge` and its channel above (facing 1) or below (-1).

    With far set, the gate is led out on the other side and the place of its via to
    Metal2 is returned.
    """
    w, l = size
    place(kind, pya.DTrans(x, edge - w if facing > 0 else edge), w=um(w), l=um(l), ng="1")
    source, gate, drain = nets
    middle = x + DIFF + l / 2
    channel.drop(source, x + STRIP, edge - facing * 0.1)
    channel.drop(drain, x + l + 2 * DIFF - STRIP, edge - facing * 0.1)
    if far:
        # A 0.13 um gate has no room for its contact between the drops, so it is contacted
        # beyond the activ's other edge and leaves on Metal2.
        back = edge - facing * w
        head = back - facing * FAR
        box("poly", x + DIFF, back, x + DIFF + l, head)
        square("poly", middle, head, 0.36)
        square("cont", middle, head, 0.16)
        via = head - facing * 0.45
        box("m1", middle - 0.13, head + facing * 0.13, middle + 0.13, via - facing * 0.145)
        square("via1", middle, via, 0.19)
        square("m2", middle, via, 0.29)
        return middle, via
    head = edge + facing * 0.24
    box("poly", x + DIFF, edge, x + DIFF + l, edge + facing * 0.39)
    square("cont", middle, head, 0.16)
    square("m1", middle, head, 0.26)
    channel.drop(gate, middle, head, width=0.26)
    return None


def row(kind, units, x, edge, facing, channel, far=()):
    """Units side by side from x, each (size, nets); returns the gate vias of the units in far."""
    start = x
    vias = []
    for index, (size, nets) in enumerate(units):
        via = mos(kind, size, x, edge, facing, nets, channel, far=index in far)
        if via:
            vias.append(via)
        x += size[1] + 2 * DIFF + GAP

    # one pSD over the row, because the units' own pSD would leave 0.24 um gaps (pSD.b)
    if kind == "pmos":
        width = max(size[0] for size, _ in units)
        box("psd", start - 0.18, edge - facing * (width + 0.3), x - GAP + 0.18, edge + facing * 0.3)
    return vias


def series_pair(kind, size, x, edge, nets, heads, channel):
    """Two units in series on one activ below the channel, sharing the middle diffusion.

    nets are (outer, gate, middle, gate, outer). Both gates are led out below the row to
    their heads, and the places of their vias to Metal2 are returned with the stack's end.
    """
    w, l = size
    cell = layout.create_cell(kind, "SG13_dev", {"w": um(w), "l": um(l), "ng": "1"})
    active = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["activ"]))).bbox().to_dtype(layout.dbu)
    poly = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["poly"]))).bbox().to_dtype(layout.dbu)

    # The second unit's source contact sits on the first unit's drain contact. Under 0.3 um the
    # kit draws a dogbone whose contact pads are taller than w, so its height is read back.
    pitch = active.width() - 2 * STRIP
    bottom = edge - active.height()
    for index in (0, 1):
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x + index * pitch, bottom)))
    for index, net in ((0, nets[0]), (1, nets[2]), (2, nets[4])):
        channel.drop(net, x + index * pitch + STRIP, edge - 0.1)

    vias = []
    for index, head in enumerate(heads):
        left = x + index * pitch + poly.left
        middle = left + l / 2
        box("poly", left, bottom + poly.bottom, left + l, head)
        square("poly", middle, head, 0.36)
        square("cont", middle, head, 0.16)
        via = head - 0.45
        box("m1", middle - 0.13, head + 0.13, middle + 0.13, via - 0.145)
        square("via1", middle, via, 0.19)
        square("m2", middle, via, 0.29)
        vias.append((middle, via))
    return vias, x + pitch + active.width()


def ring(kind, x1, y1, x2, y2):
    """Tap ring 1 um wide on the box, of ptap1 or ntap1 strips. Returns the sides' centres."""
    # The side strips stop 0.1 um short of the others, so that no contacts overlap, and
    # the gaps are filled with activ and Metal1.
    x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
    place(kind, pya.DTrans(x1, y1), w=um(x2 - x1), l="1u")
    place(kind, pya.DTrans(x1, y2 - 1), w=um(x2 - x1), l="1u")
    for x in (x1, x2 - 1):
        place(kind, pya.DTrans(x, y1 + 1.1), w="1u", l=um(y2 - y1 - 2.2))
        for y in (y1 + 1, y2 - 1.1):
            box("activ", x, y, x + 1, y + 0.1)
            if kind == "ptap1":
                box("psd", x - 0.03, y - 0.03, x + 1.03, y + 0.13)
    sides = ((x1, y1, x2, y1 + 1), (x1, y2 - 1, x2, y2), (x1, y1, x1 + 1, y2), (x2 - 1, y1, x2, y2))
    for left, bottom, right, upper in sides:
        box("m1", left + 0.08, bottom + 0.08, right - 0.08, upper - 0.08)
    return x1 + 0.5, x2 - 0.5


def trunk(x, ends, reach=()):
    """M3 riser at x joining tracks, each (channel, net), and reaching the given heights."""
    ys = list(reach)
    for channel, net in ends:
        channel.reach(net, x)
        square("via2", x, channel.y[net], 0.19)
        ys.append(channel.y[net])
    box("m3", x - 0.15, min(ys) - 0.25, x + 0.15, max(ys) + 0.25)
    return min(ys) - 0.25, max(ys) + 0.25


def unit_is_dummy(nets):
    return len(set(nets)) == 1


def span(units):
    return sum(size[1] + 2 * DIFF + GAP for size, _ in units) - GAP


def series_span(size):
    """Width of a two-unit stack's activ."""
    cell = layout.create_cell("nmos", "SG13_dev", {"w": um(size[0]), "l": um(size[1]), "ng": "1"})
    width = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["activ"]))).bbox().to_dtype(layout.dbu).width()
    return 2 * width - 2 * STRIP


# NMOS units
m3_unit = (LOAD_TOP, ("ma", "gl", "trima"))
m4_unit = (LOAD_TOP, ("mb", "gl", "trimb"))
m3b_unit = (LOAD_BOTTOM, ("vss", "gl", "ma"))
m4b_unit = (LOAD_BOTTOM, ("vss", "gl", "mb"))
m3g_unit = (LOAD_TOP, ("m3g", "gl", "d3g"))
m4g_unit = (LOAD_TOP, ("m4g", "gl", "d4g"))
m3gb_unit = (LOAD_BOTTOM, ("vss", "gl", "m3g"))
m4gb_unit = (LOAD_BOTTOM, ("vss", "gl", "m4g"))
m6_unit = (M6_TOP, ("m6", "g6", "out"))
m6b_unit = (M6_BOTTOM, ("vss", "g6", "m6"))
upper_dummy = (LOAD_TOP, ("vss",) * 3)
lower_dummy = (LOAD_BOTTOM, ("vss",) * 3)
m6_dummy = (M6_TOP, ("vss",) * 3)
m6b_dummy = (M6_BOTTOM, ("vss",) * 3)
s3g_unit = (SWITCH, ("d3g", "g8", "trima"))
s4g_unit = (SWITCH, ("d4g", "g8", "trimb"))
upper_load = [upper_dummy, m3_unit, m4_unit, m3g_unit, m4g_unit, m4_unit, m3_unit, upper_dummy]
lower_load = [lower_dummy, m3b_unit, m4b_unit, m3gb_unit, m4gb_unit, m4b_unit, m3b_unit, lower_dummy]
upper_m6 = [m6_unit] * 5 + [m6_dummy]
lower_m6 = [m6b_unit] * 5 + [m6b_dummy]
switches = [s3g_unit, s4g_unit]

# chopper stacks, each mirrored about its middle so that a and b, and inn and inp, are wired alike
stacks = [
    (INPUT_SWITCH, ("ga", "cha", "inn", "chb", "gb")),
    (INPUT_SWITCH, ("gb", "cha", "inp", "chb", "ga")),
    (CHOPPER_SWITCH, ("trima", "cha", "gl", "chb", "trimb")),
    (CHOPPER_SWITCH, ("trimb", "cha", "g6", "chb", "trima")),
]

load_width = span(upper_load)
nmos_width = load_width + GAP + span(upper_m6)
nmos_left = -nmos_width / 2
nmos_right = -nmos_left
m6_left = nmos_left + load_width + GAP

# The lower row's gates are led out below it: the gain-8 switches' on one Metal2 line, then
# cha and chb of every stack on two more, one under the other.
nmos_lower = 6.2
stack_heads = (nmos_lower - CHOPPER_SWITCH[0] - FAR, nmos_lower - CHOPPER_SWITCH[0] - FAR - 1.0)
# m3g and m4g are each local to one column, so they share a track.
nmos = Channel(nmos_lower + 0.8, ["vss", ("m3g", "m4g"), "mb", "ma", "m6", "gl", "g6", "trimb", "trima",
                                  "ga", "gb", "inn", "inp", "d3g", "d4g", "out"])
nmos_upper = nmos.y["out"] + 0.8

# load: ABBA over abba with dummies, the gain-8 units in the middle; the second stage beside it
row("nmos", upper_load, nmos_left, nmos_upper, -1, nmos)
row("nmos", upper_m6, m6_left, nmos_upper, -1, nmos)
# Each bottom unit sits under its top unit, so that the drops of the two rows clear each other.
for index, (size, nets) in enumerate(lower_load):
    mos("nmos", size, nmos_left + index * (LOAD_TOP[1] + 2 * DIFF + GAP), nmos_lower, 1, nets, nmos)
# Each xm6b unit sits under its xm6 unit, so that the drops of the two rows clear each other.
# The end dummy sits 1 um in, where its drain drop lands on the upper dummy's gate drop.
for index, (size, nets) in enumerate(lower_m6):
    shift = 1.0 if unit_is_dummy(nets) else 0.0
    mos("nmos", size, m6_left + index * (M6_TOP[1] + 2 * DIFF + GAP) + shift, nmos_lower, 1, nets, nmos)

# gain-8 switches and chopper stacks start the lower row
x = nmos_left - GAP
chopper_vias = {"cha": [], "chb": []}
for size, nets in reversed(stacks):
    width = series_span(size)
    vias, _ = series_pair("nmos", size, x - width, nmos_lower, nets, stack_heads, nmos)
    chopper_vias[nets[1]].append(vias[0])
    chopper_vias[nets[3]].append(vias[1])
    x -= width + GAP
switch_left = x - span(switches)
g8_vias = row("nmos", switches, switch_left, nmos_lower, 1, nmos, far=(0, 1))
nmos_top = nmos_upper + M6_TOP[0] + MARGIN + 1
nmos_ring = ring("ptap1", switch_left - MARGIN - 1, 0, nmos_right + MARGIN + 1, nmos_top)

# input pair: ABBA over BAAB in a well on tail
m1_unit = (PAIR_UNIT, ("tail", "ga", "trima"))
m2_unit = (PAIR_UNIT, ("tail", "gb", "trimb"))
dummy = (PAIR_UNIT, ("tail",) * 3)
pair_rows = [
    [dummy, m1_unit, m2_unit, m2_unit, m1_unit, dummy],
    [dummy, m2_unit, m1_unit, m1_unit, m2_unit, dummy],
]
pair_left = -span(pair_rows[0]) / 2
pair_bottom = nmos_top + 3.0
pair_nets = ["tail", "trima", "trimb", "ga", "gb"]
pair_below = Channel(pair_bottom + 1 + 1.0, pair_nets[::-1])
pair_lower = pair_below.y["tail"] + 0.8
pair_upper = pair_lower + 2 * PAIR_UNIT[0] + 1.0
pair_above = Channel(pair_upper + 0.8, pair_nets)
row("pmos", pair_rows[1], pair_left, pair_lower, -1, pair_below)
row("pmos", pair_rows[0], pair_left, pair_upper, 1, pair_above)
pair_top = pair_above.y["gb"] + 1.0 + 1
pair_ring = ring("ntap1", pair_left - 2.5, pair_bottom, -pair_left + 2.5, pair_top)
box("nwell", pair_left - 2.8, pair_bottom - 0.3, -pair_left + 2.8, pair_top + 0.3)
for channel in (pair_below, pair_above):
    for x in pair_ring:
        channel.tie("tail", x)

# tail and second-stage source, one well on vdd
# Tail row ABAABAABA under the nine xm7 units, the gain-8 copies as B, matched with xm5.
# The gain-8 switch starts the row, gate led out below it.
m5_unit = (SOURCE_UNIT, ("vdd", "vbp", "tail"))
m5g_unit = (SOURCE_UNIT, ("vdd", "vbp", "tail8"))
s8_unit = (SWITCH, ("tail8", "g8b", "tail"))
tail_row = [m5_unit, m5g_unit, m5_unit] * 3
source_left = -span(tail_row) / 2
source_start = source_left - span([s8_unit]) - GAP
source_bottom = pair_top + 2.5
m5_edge = source_bottom + 1 + MARGIN + SOURCE_UNIT[0]
sources = Channel(m5_edge + 0.8, ["tail", "tail8", "vbp", "vdd", "out"])
m7_edge = sources.y["out"] + 0.8
row("pmos", [(SOURCE_UNIT, ("vdd", "vbp", "out"))] * 9, source_left, m7_edge, -1, sources)
g8b_vias = row("pmos", [s8_unit] + tail_row, source_start, m5_edge, 1, sources, far=(0,))
source_top = m7_edge + SOURCE_UNIT[0] + MARGIN + 1
source_ring = ring("ntap1", source_start - MARGIN - 1, source_bottom, -source_left + MARGIN + 1, source_top)
box("nwell", source_start - MARGIN - 1.3, source_bottom - 0.3, -source_left + MARGIN + 1.3, source_top + 0.3)
for x in source_ring:
    sources.tie("vdd", x)

# trunk columns either side of the widest region
left = min(source_start - MARGIN - 2.5, switch_left - MARGIN - 3.5)
right = max(-source_left + MARGIN + 2.5, nmos_right + MARGIN + 3.5)

# compensation: Cc above Rz, right of the trunks
side = snap(math.sqrt(CC / 1.5e-15))
cap_x = right + 5.5
cap_y = source_top - side - 0.6
place("cmim", pya.DTrans(cap_x, cap_y), w=um(side), l=um(side))

# Rz legs: the kit's model adds 2w/1.85 + ps for each bend, so the legs are shortened
# to keep the effective length at rz/260 squares.
leg = (RZ / 260 - RZ_BENDS * (2 / 1.85 * (RZ_WIDTH + 0.006) + 0.18)) / (RZ_BENDS + 1)
resistor = layout.create_cell("rppd", "SG13_dev", {"w": um(RZ_WIDTH), "l": um(leg), "b": str(RZ_BENDS)})
res_box = resistor.dbbox()
res_trans = pya.DTrans(pya.DTrans.R180, pya.DVector(cap_x + 1.0 + res_box.right, cap_y - 3.6 + res_box.bottom))
top.insert(pya.DCellInstArray(resistor.cell_index(), res_trans))
heads = sorted((res_trans * shape.dbbox().center() for shape in resistor.shapes(layout.layer(8, 2)).each()),
               key=lambda point: point.x + point.y)
rz_zc, rz_g6 = heads[-1], heads[0]
rz_bottom = res_trans.disp.y - res_box.top

# outer substrate ring
outer = ring("ptap1", left - 9.5, min(-3.0, rz_bottom - 3.0), cap_x + side + 3.0, source_top + 2.5)
nmos.tie("vss", nmos_ring[0])
nmos.tie("vss", nmos_ring[1])
nmos.tie("vss", outer[0])

# trunks and ports
trunk(left, [(sources, "tail"), (pair_above, "tail"), (pair_below, "tail")])
low, high = trunk(left - 1.0, [(nmos, "trima"), (pair_above, "trima"), (pair_below, "trima")])
pin("trima", "m3", left - 1.0, low + 0.2)
low, high = trunk(left - 3.0, [(sources, "vbp")], reach=[source_top])
pin("vbp", "m3", left - 3.0, high - 0.2)
low, high = trunk(right, [(nmos, "trimb"), (pair_above, "trimb"), (pair_below, "trimb")])
pin("trimb", "m3", right, low + 0.2)

# pair gates: ga on the left and gb on the right, from the pair down to the input stacks
trunk(left - 2.0, [(nmos, "ga"), (pair_above, "ga"), (pair_below, "ga")])
trunk(right + 2.0, [(nmos, "gb"), (pair_above, "gb"), (pair_below, "gb")])

# inputs, side by side on the left, so that their tracks are equally long
for net, x in (("inn", left - 5.0), ("inp", left - 6.0)):
    low, high = trunk(x, [(nmos, net)], reach=[nmos.y["vss"]])
    pin(net, "m3", x, low + 0.2)

# gain and chopper switches' gates, on Metal2 out of their rows
for net, vias in (("g8", g8_vias), ("g8b", g8b_vias), ("cha", chopper_vias["cha"]), ("chb", chopper_vias["chb"])):
    y = vias[0][1]
    box("m2", left - 4.2, y - 0.15, max(x for x, _ in vias) + 0.145, y + 0.15)
    square("via2", left - 4.0, y, 0.19)
    pin(net, "m3", left - 4.0, y)

# g6: second-stage gates, the tap stack's middle and Rz
trunk(right + 1.0, [(nmos, "g6")], reach=[rz_g6.y])
box("m2", right + 1.0 - 0.25, rz_g6.y - 0.15, rz_g6.x, rz_g6.y + 0.15)
square("via2", right + 1.0, rz_g6.y, 0.19)
stack(rz_g6.x, rz_g6.y, "m1", "m2")

# The inner nets are labelled, so that the extracted netlist keeps the names the benches probe.
for net in ("ga", "gb", "gl", "g6"):
    label(net, "m2", nmos.ends[net][0], nmos.y[net])

# out: both stages and the bottom plate of Cc
low, high = trunk(right + 4.0, [(nmos, "out"), (sources, "out")], reach=[cap_y + 1.5])
box("m5", right + 4.0 - 0.3, cap_y + 1.0, cap_x, cap_y + 2.0)
stack(right + 4.0, cap_y + 1.5, "m3", "m5")
pin("out", "m3", right + 4.0, low + 0.2)

# zc: top plate of Cc down to Rz
zc_x = rz_zc.x
box("topmetal1", zc_x - 0.82, cap_y - 2.6, zc_x + 0.82, cap_y + 1.0)
square("m5", zc_x, cap_y - 1.8, 1.0)
square("topvia1", zc_x, cap_y - 1.8, 0.42)
stack(zc_x, rz_zc.y, "m1", "m5")
box("m5", zc_x - 0.3, rz_zc.y, zc_x + 0.3, cap_y - 1.8)

# supplies
pin("vdd", "m1", source_ring[0], source_top - 0.5)
pin("vss", "m1", outer[0], source_top + 2.0)
for channel in (nmos, pair_below, pair_above, sources):
    channel.draw()

layout.write(gds)

# picture for the documentation
if "png" in globals():
    view = pya.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 600)
