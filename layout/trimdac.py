# trimdac: common-centroid PMOS trim DAC from the kit's PCells and standard cells
import os

import pya

# Rounding source width in um, drawn as two equal fingers in two unit slots.
# It is a tuning point, so it must follow circuits/trimdac.spice.
ROUNDING_WIDTH = 2.9
assert ROUNDING_WIDTH <= 3.2, "wider rounding fingers need a taller row"

UNIT_W, UNIT_L = 1.5, 10.0
CASCODE_L = 2.0
SWITCH_W = {0: 0.5, 1: 0.5, 2: 0.5, 3: 0.5, 4: 1.0, 5: 2.0, "r": 0.5}

# Unit array, top row first: 0 to 5 are the binary groups of 1 to 32 units,
# r the rounding source and d a dummy. Every group is point-symmetric about
# the centre slot, so all centroids coincide.
ARRAY = """
d d d d d d d
d 5 4 5 4 5 d
d 2 5 3 5 4 d
d 5 4 5 r 5 d
d 1 5 4 5 3 d
d 5 3 5 4 5 d
d 5 3 4 5 2 d
d 4 5 0 5 4 d
d 2 5 4 3 5 d
d 5 4 5 3 5 d
d 3 5 4 5 1 d
d 5 r 5 4 5 d
d 4 5 3 5 2 d
d 5 4 5 4 5 d
d d d d d d d
"""

# Cascodes beside the array: one PCell a row, from row 1 up, as (group, fingers).
# The switches of a group sit in the row of its last cascode.
CASCODES = [(5, 8), (5, 8), (5, 8), (5, 8), (4, 8), (4, 8), (3, 8), (2, 4), (1, 2), (0, 1), ("r", 2)]

# Every row has an ntap rail under it, so no PMOS is more than 20 um from a well tie
# (LU.a). The cascode rows sit 2.2 um above the unit rows, so that their Metal2 runs to
# the buses pass between the unit rows' drain tracks.
PITCH_X, PITCH_Y = 11.5, 4.2
CASCODE_RISE = 2.2
TRACKS = [0.15, 0.56, 0.97, 1.38]
GATE_Y = -0.38

LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
}
PIN_LAYERS = {"m1": ((8, 2), (8, 25)), "m3": ((30, 2), (30, 25))}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("trimdac")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def um(value):
    return f"{value:.3f}u"


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, half):
    rect(name, x - half, y - half, x + half, y + half)


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def pmos(w, l, fingers=1):
    return pcell("pmos", model="sg13_lv_pmos", w=um(w), l=um(l), ng=str(fingers), m="1")


def ntap(x, y, w, l):
    place(pcell("ntap1", w=um(w), l=um(l)), x, y)


def ptap(x, y, w, l):
    place(pcell("ptap1", w=um(w), l=um(l)), x, y)


# Via pads are long only along their wire, so that neighbouring tracks keep their spacing.
def via1(x, y):
    square("via1", x, y, 0.095)
    rect("m1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    rect("m2", x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def via2(x, y):
    square("via2", x, y, 0.095)
    rect("m2", x - 0.145, y - 0.1, x + 0.145, y + 0.1)
    rect("m3", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def gate_contact(x, y, top_of_pad):
    # poly pad hanging from a gate end, contact 0.38 um from the channel
    rect("poly", x - 0.15, y - 0.15, x + 0.15, top_of_pad)
    square("cont", x, y, 0.08)
    square("m1", x, y, 0.155)


def hline(name, x1, x2, y, width=0.2):
    rect(name, x1, y - width / 2, x2, y + width / 2)


def vline(name, x, y1, y2, width=0.2):
    rect(name, x - width / 2, y1, x + width / 2, y2)


def pin(net, metal, x, y, half=0.1):
    shape, text = PIN_LAYERS[metal]
    top.shapes(layout.layer(*shape)).insert(pya.DBox(x - half, y - half, x + half, y + half))
    top.shapes(layout.layer(*text)).insert(pya.DText(net, pya.DTrans(x, y)))


# assignment table
rows = [line.split() for line in ARRAY.strip().splitlines()][::-1]
row_count, column_count = len(rows), len(rows[0])
centre = ((column_count - 1) / 2, (row_count - 1) / 2)
for group in "012345r":
    slots = [(c, r) for r, row in enumerate(rows) for c, kind in enumerate(row) if kind == group]
    wanted = 2 if group == "r" else 1 << int(group)
    assert len(slots) == wanted, f"group {group} has {len(slots)} slots"
    assert sum(c for c, _ in slots) == centre[0] * wanted and sum(r for _, r in slots) == centre[1] * wanted, \
        f"group {group} is off centre"

nets = ["s0", "s1", "s2", "s3", "s4", "s5", "sr", "vbpd", "vbpc"]
array_right = (column_count - 1) * PITCH_X + UNIT_L + 0.68
bus_x = {net: array_right + 1.2 + 0.6 * index for index, net in enumerate(nets)}
cascode_x = bus_x["vbpc"] + 1.8
cascode_width = 8 * (CASCODE_L + 0.38) + 0.3
drain_line_x = cascode_x + cascode_width + 0.9
switch_x = drain_line_x + 0.8
trim_x = {"trima": switch_x + 3.0, "trimb": switch_x + 3.6}
inverter_x = switch_x + 5.2
ring_left, ring_right = -3.0, inverter_x + 11.2
ring_bottom, ring_top = -3.1, row_count * PITCH_Y + 0.2


def row_y(r):
    return r * PITCH_Y


# unit sources and dummies
unit = pmos(UNIT_W, UNIT_L)
finger = pmos(ROUNDING_WIDTH / 2, UNIT_L)
gate_x, source_x, drain_x = 0.34 + UNIT_L / 2, 0.15, UNIT_L + 0.68 - 0.15
for r, row in enumerate(rows):
    y = row_y(r)
    tracks = {}
    first_gate = None
    for c, kind in enumerate(row):
        x = c * PITCH_X
        place(finger if kind == "r" else unit, x, y)
        gate_contact(x + gate_x, y + GATE_Y, y - 0.18)
        vline("m1", x + source_x, y - 1.0, y, 0.16)
        if kind == "d":
            # dummy: gate, drain and source on the rail below
            vline("m1", x + drain_x, y - 1.0, y, 0.16)
            vline("m1", x + gate_x, y - 1.0, y + GATE_Y, 0.29)
            continue
        net = "sr" if kind == "r" else "s" + kind
        if net not in tracks:
            tracks[net] = (TRACKS[len(tracks)], x + drain_x)
        via1(x + drain_x, y + tracks[net][0])
        via1(x + gate_x, y + GATE_Y)
        if first_gate is None:
            first_gate = x + gate_x
    for net, (level, start) in tracks.items():
        hline("m2", start - 0.145, bus_x[net] + 0.145, y + level)
        via2(bus_x[net], y + level)
    if first_gate is not None:
        hline("m2", first_gate - 0.145, bus_x["vbpd"] + 0.145, y + GATE_Y)
        via2(bus_x["vbpd"], y + GATE_Y)

# array rails, one under every row and one on top
for r in range(row_count + 1):
    ntap(-1.7, row_y(r) - 1.8, array_right + 0.5 + 1.7, 1.0)
    rect("m1", ring_left + 0.5, row_y(r) - 1.64, -0.4, row_y(r) - 0.96)

# cascodes and switches
group_rows = {}
for index, (group, fingers) in enumerate(CASCODES):
    r = index + 1
    y = row_y(r) + CASCODE_RISE
    width = ROUNDING_WIDTH if group == "r" else UNIT_W * fingers
    place(pmos(width, CASCODE_L, fingers), cascode_x, y)
    group_rows.setdefault(group, []).append(r)
    pitch = CASCODE_L + 0.38
    strips = [cascode_x + 0.15 + pitch * k for k in range(fingers + 1)]

    # gates on one poly bar, to the vbpc bus
    rect("poly", cascode_x + 0.34, y - 0.53, cascode_x + 0.34 + pitch * (fingers - 1) + CASCODE_L, y - 0.18)
    contact_x = cascode_x + 0.34 + CASCODE_L / 2
    gate_contact(contact_x, y + GATE_Y, y - 0.18)
    via1(contact_x, y + GATE_Y)
    hline("m2", bus_x["vbpc"] - 0.145, contact_x, y + GATE_Y)
    via2(bus_x["vbpc"], y + GATE_Y)

    # sources to the unit bus, drains to the right
    source_net = "sr" if group == "r" else f"s{group}"
    for strip in strips[0::2]:
        via1(strip, y + TRACKS[0])
    hline("m2", bus_x[source_net] - 0.145, strips[-1 if fingers % 2 == 0 else -2] + 0.145, y + TRACKS[0])
    via2(bus_x[source_net], y + TRACKS[0])
    for strip in strips[1::2]:
        via1(strip, y + TRACKS[3])

    # rail below the row
    ntap(cascode_x - 1.1, row_y(r), cascode_width + 1.6, 1.0)
ntap(cascode_x - 1.1, row_y(len(CASCODES) + 1), cascode_width + 1.6, 1.0)
vline("m1", cascode_x - 0.85, ring_bottom, ring_top + 1.0, 0.5)

# switch pairs, trima side and trimb side
switch_gates = {}
for group, group_rows_list in group_rows.items():
    r = group_rows_list[-1]
    y = row_y(r) + CASCODE_RISE
    drain_start = cascode_x + 0.15 + (CASCODE_L + 0.38)
    if group == "r":
        sides = [("trima", "caln", switch_x)]
    else:
        sides = [("trima", f"code{group}", switch_x), ("trimb", f"code{group}n", switch_x + 1.5)]
    width = SWITCH_W[group]
    for output, gate_net, x in sides:
        place(pmos(width, 0.13), x, y)
        vline("m1", x + 0.15, y, y + max(width, TRACKS[3] + 0.105), 0.16)
        via1(x + 0.15, y + TRACKS[3])
        drain_level = 0.6 if output == "trima" else TRACKS[0]
        vline("m1", x + 0.66, y, y + max(width, drain_level + 0.105), 0.16)
        via1(x + 0.66, y + drain_level)
        hline("m2", x + 0.66, trim_x[output] + 0.145, y + drain_level)
        via2(trim_x[output], y + drain_level)
        gate_level = GATE_Y - 0.42 if output == "trima" else GATE_Y
        gate_contact(x + 0.405, y + GATE_Y, y - 0.18)
        vline("m1", x + 0.405, y + gate_level - 0.145, y + GATE_Y, 0.29)
        via1(x + 0.405, y + gate_level)
        switch_gates[gate_net] = (x + 0.405, y + gate_level)
    hline("m2", drain_start - 0.145, sides[-1][2] + 0.15 + 0.145, y + TRACKS[3])
    if len(group_rows_list) > 1:
        top_y = row_y(group_rows_list[-1]) + CASCODE_RISE + TRACKS[3]
        bottom_y = row_y(group_rows_list[0]) + CASCODE_RISE + TRACKS[3]
        for gr in group_rows_list:
            level = row_y(gr) + CASCODE_RISE + TRACKS[3]
            hline("m2", drain_start - 0.145, drain_line_x + 0.145, level)
            via2(drain_line_x, level)
        vline("m3", drain_line_x, bottom_y - 0.15, top_y + 0.15, 0.3)

for output, x in trim_x.items():
    levels = [row_y(rs[-1]) + CASCODE_RISE + (0.6 if output == "trima" else TRACKS[0])
              for g, rs in group_rows.items() if output == "trima" or g != "r"]
    vline("m3", x, min(levels) - 0.15, max(levels) + 0.15, 0.3)
    pin(output, "m3", x, min(levels))

# bit inverters, below the ring, one M3 line from each pin to its switch gate
inverter_y = ring_bottom - 4.3
library = pya.Layout()
library.read(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
inverter = layout.create_cell("sg13g2_inv_1")
inverter.copy_tree(library.cell("sg13g2_inv_1"))
for k, bit in enumerate(["code0", "code1", "code2", "code3", "code4", "code5", "cal"]):
    x = inverter_x + 1.44 * k
    place(inverter, x, inverter_y)
    for net, pin_x, pin_y in ((bit, 0.47, 1.685), (bit + "n", 0.97, 2.8)):
        px, py = x + pin_x, inverter_y + pin_y
        square("via1", px, py, 0.095)
        rect("m2", px - 0.145, py - 0.25, px + 0.145, py + 0.25)
        square("via2", px, py, 0.095)
        if net in switch_gates:
            gx, gy = switch_gates[net]
            hline("m2", gx - 0.145, px + 0.145, gy)
            via2(px, gy)
            vline("m3", px, py - 0.15, gy + 0.15)
        else:
            vline("m3", px, py - 0.15, py + 2.0)
        if net == bit:
            pin(net, "m3", px, py + 1.0, 0.09)
rect("m1", inverter_x, inverter_y + 3.9, inverter_x + 7 * 1.44, ring_bottom + 0.5)

# bus lines
bus_bottom, bus_top = row_y(1) + GATE_Y - 0.3, row_y(row_count - 2) + TRACKS[-1] + 0.3
for net, x in bus_x.items():
    vline("m3", x, bus_bottom, bus_top, 0.3)
pin("vbpd", "m3", bus_x["vbpd"], bus_top - 0.5)
pin("vbpc", "m3", bus_x["vbpc"], bus_top - 0.5)

# ntap guard ring and one well over every PMOS
ntap(ring_left, ring_bottom, ring_right - ring_left, 1.0)
ntap(ring_left, ring_top, ring_right - ring_left, 1.0)
ntap(ring_left, ring_bottom + 1.3, 1.0, ring_top - ring_bottom - 1.6)
ntap(ring_right - 1.0, ring_bottom + 1.3, 1.0, ring_top - ring_bottom - 1.6)
rect("m1", ring_left + 0.1, ring_bottom + 0.2, ring_left + 0.9, ring_top + 0.8)
rect("m1", ring_right - 0.9, ring_bottom + 0.2, ring_right - 0.1, ring_top + 0.8)
rect("nwell", ring_left - 0.24, ring_bottom - 0.24, ring_right + 0.24, ring_top + 1.24)
pin("vdd", "m1", ring_left + 0.5, ring_top + 0.5)

# ptap guard ring around everything, vss
outer_left, outer_right = ring_left - 2.0, ring_right + 2.0
outer_bottom, outer_top = inverter_y - 1.6, ring_top + 2.5
ptap(outer_left, outer_bottom, outer_right - outer_left, 1.0)
ptap(outer_left, outer_top, outer_right - outer_left, 1.0)
ptap(outer_left, outer_bottom + 1.4, 1.0, outer_top - outer_bottom - 1.8)
ptap(outer_right - 1.0, outer_bottom + 1.4, 1.0, outer_top - outer_bottom - 1.8)
rect("m1", outer_left + 0.1, outer_bottom + 0.2, outer_left + 0.9, outer_top + 0.8)
rect("m1", outer_right - 0.9, outer_bottom + 0.2, outer_right - 0.1, outer_top + 0.8)
rect("m1", inverter_x, outer_bottom + 0.5, inverter_x + 7 * 1.44, inverter_y)
pin("vss", "m1", outer_left + 0.5, outer_bottom + 0.5)

# output
options = pya.SaveLayoutOptions()
options.write_context_info = False
os.makedirs(os.path.dirname(gds) or ".", exist_ok=True)
layout.write(gds, options)

if "png" in globals():
    view = pya.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech/sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 560)
