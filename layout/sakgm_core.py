# sakgm_core layout

import os
import sys

import klayout.db as db

# Load the kit's PCell library
sys.modules["pya"] = db
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/sakgm_core.gds"

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("sakgm_core")
LAYER = {name: layout.layer(number, 0) for name, number in
         [("Activ", 1), ("GatPoly", 5), ("Cont", 6), ("Metal1", 8), ("Metal2", 10), ("pSD", 14),
          ("Via1", 19), ("Via2", 29), ("Metal3", 30), ("NWell", 31)]}
TEXT = {"Metal1": layout.layer(8, 25), "Metal2": layout.layer(10, 25), "Metal3": layout.layer(30, 25)}
WIRE = 0.3
STRIP = 0.08
BAR = 0.13


def box(layer, x0, y0, x1, y1):
    top.shapes(LAYER[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def label(net, layer, x, y):
    top.shapes(TEXT[layer]).insert(db.DText(net, db.DTrans(x, y)))


def hwire(layer, x0, x1, y):
    box(layer, min(x0, x1) - WIRE / 2, y - WIRE / 2, max(x0, x1) + WIRE / 2, y + WIRE / 2)


def vwire(layer, x, y0, y1):
    box(layer, x - WIRE / 2, min(y0, y1) - WIRE / 2, x + WIRE / 2, max(y0, y1) + WIRE / 2)


def via1(x, y):
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box("Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via2(x, y):
    box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box("Metal3", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def stack(x, y):
    # A lone Metal2 pad needs the larger square for the minimum area
    via1(x, y)
    via2(x, y)
    box("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via_array(layer, x0, y0, x1, y1):
    # Fill the rectangle with cuts at the minimum pitch, on the 5 nm grid
    count_x = max(1, int((x1 - x0 - 0.29) / 0.41) + 1)
    count_y = max(1, int((y1 - y0 - 0.29) / 0.41) + 1)
    for column in range(count_x):
        for row in range(count_y):
            cx = round(((x0 + x1) / 2 + (column - (count_x - 1) / 2) * 0.41) / 0.005) * 0.005
            cy = round(((y0 + y1) / 2 + (row - (count_y - 1) / 2) * 0.41) / 0.005) * 0.005
            box(layer, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)


def pcell(name, x, y, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


class Mos:
    def __init__(self, kind, x, y, w, l, ng=1, gate="top"):
        cell = pcell(kind, x, y, {"w": f"{w}u", "l": f"{l}u", "ng": ng})
        metal = [shape.dbox.moved(x, y) for shape in cell.each_shape(LAYER["Metal1"]) if shape.is_box()]
        poly = [shape.dbox.moved(x, y) for shape in cell.each_shape(LAYER["GatPoly"]) if shape.is_box()]
        self.strips = sorted({round(strip.center().x, 3) for strip in metal})
        self.bottom = min(strip.bottom for strip in metal)
        self.top = max(strip.top for strip in metal)
        self.right = x + max(shape.dbox.right for shape in cell.each_shape(LAYER["Activ"]))

        # Join the fingers with a poly bar beyond the channel
        left, right = min(p.left for p in poly), max(p.right for p in poly)
        if right - left < 0.3:
            left, right = (left + right) / 2 - 0.15, (left + right) / 2 + 0.15
        if gate == "top":
            edge = max(p.top for p in poly)
            box("GatPoly", left, edge, right, edge + 0.41)
            self.gate_y = edge + 0.23
        else:
            edge = min(p.bottom for p in poly)
            box("GatPoly", left, edge - 0.41, right, edge)
            self.gate_y = edge - 0.23

        # Contact the poly bar under a Metal1 bar
        self.gate_left, self.gate_right = left + 0.05, right - 0.05
        box("Metal1", self.gate_left, self.gate_y - BAR, self.gate_right, self.gate_y + BAR)
        count = max(1, int((right - left - 0.04) / 0.36))
        for index in range(count):
            cx = (left + right) / 2 + (index - (count - 1) / 2) * 0.36
            box("Cont", cx - 0.08, self.gate_y - 0.08, cx + 0.08, self.gate_y + 0.08)

    def reach(self, index, y):
        x = self.strips[index]
        box("Metal1", x - STRIP, min(y, self.bottom), x + STRIP, max(y, self.top))
        return x

    def via(self, index, y):
        x = self.reach(index, y) if not self.bottom + 0.15 <= y <= self.top - 0.15 else self.strips[index]
        via1(x, y)
        return x

    def diode(self, index):
        x = self.reach(index, self.gate_y + BAR if self.gate_y > self.top else self.gate_y - BAR)
        box("Metal1", x, self.gate_y - BAR, min(max(x, self.gate_left), self.gate_right), self.gate_y + BAR)

    def strap(self, a_parity, a_top, b_top):
        # Line every strip with Metal2, and the other terminal's strips with Metal3 as well
        for index, x in enumerate(self.strips):
            box("Metal1", x - 0.145, self.bottom, x + 0.145, self.top)
            via_array("Via1", x - 0.145, self.bottom, x + 0.145, self.top)
            if index % 2 == a_parity:
                box("Metal2", x - 0.145, self.bottom, x + 0.145, a_top)
                continue
            box("Metal2", x - 0.145, self.bottom, x + 0.145, self.top)
            via_array("Via2", x - 0.145, self.bottom, x + 0.145, self.top)
            box("Metal3", x - 0.3, self.bottom, x + 0.3, b_top)

    def dummy(self):
        for index in range(len(self.strips)):
            self.reach(index, self.gate_y)
        box("Metal1", self.strips[0] - STRIP, self.gate_y - BAR, self.strips[-1] + STRIP, self.gate_y + BAR)


def gate_bar(first, last):
    box("Metal1", first.gate_left, first.gate_y - BAR, last.gate_right, first.gate_y + BAR)


def bridge(first, first_index, second, second_index, y):
    box("Metal1", first.reach(first_index, y) - STRIP, y - 0.15, second.reach(second_index, y) + STRIP, y + 0.15)


def tie(kind, x0, x1, y):
    height = 0.78 if kind == "ptap1" else 1.0
    pcell(kind, x0, y, {"w": f"{round(x1 - x0, 2)}u", "l": f"{height}u"})
    return y + height / 2


class Resistor:
    def __init__(self, x, y):
        pcell("rppd", x, y, {"w": "2u", "l": "2.62u", "b": 0})
        self.x, self.centre = x, x + 1.0
        self.low, self.high = y - 0.28, y + 2.9

    def join(self, other, end):
        y = self.low if end == "low" else self.high
        box("Metal1", min(self.x, other.x) + 0.02, y - 0.15, max(self.x, other.x) + 1.98, y + 0.15)

    def short(self):
        box("Metal1", self.x + 0.7, self.low, self.x + 1.3, self.high)


# Floor plan in um, from the lower left of the trim resistors
ROW_B_Y, ROW_A_Y = 5.8, 10.14
NMOS_Y, NMOS_TOP = 16.5, 22.8
PMOS_Y, MIRROR_Y, MIRROR2_Y = 27.5, 33.2, 38.02
VSS_X, VDD_X = -2.2, -1.4
PBIAS_X, PDIODE_X, NBIAS_X, PMIRROR_X, NCASCODE_X, KICK_X = 6.0, 8.0, 20.0, 26.0, 50.0, 80.6
tracks = []

# Draw the substrate and well ties
print("drawing the substrate and well ties")
bottom_tie = tie("ptap1", -2.5, 66.0, -15.0)
middle_tie = tie("ptap1", -2.5, 88.0, 14.5)
upper_tie = tie("ptap1", -2.5, 88.0, 23.65)
lower_well = tie("ntap1", -1.8, 88.0, 25.3)
upper_well = tie("ntap1", -1.8, 74.0, 43.0)
box("NWell", -2.0, 24.95, 88.6, 30.6)
box("NWell", -2.0, 24.95, 74.5, 44.4)
for y in (bottom_tie, middle_tie, upper_tie):
    box("Metal1", -2.5, y - 0.23, 0.0, y + 0.23)
    stack(VSS_X, y)
for y in (lower_well, upper_well):
    box("Metal1", -1.8, y - 0.3, 0.0, y + 0.3)
    stack(VDD_X, y)
vwire("Metal3", VSS_X, bottom_tie, upper_tie)
vwire("Metal3", VDD_X, lower_well, upper_well)

# Place the trim resistors, the fixed part in row A and the six bits in row B
print("drawing the trim resistors and shunt switches")
PITCH = 2.9
row_a = [Resistor(index * PITCH, ROW_A_Y) for index in range(23)]
row_b = [Resistor(index * PITCH, ROW_B_Y) for index in range(23)]
fixed = row_a[5:22]
bit0, bit1, bit2 = row_b[18:22], row_b[16:18], row_b[15]
bit3, bit4 = [row_b[14], row_b[13]], [row_b[12], row_b[11], row_b[10], row_b[9]]
bit5 = [row_b[index] for index in range(8, 0, -1)]

# Chain the fixed part from vr at its first high end to seg0 at its last low end
for index in range(len(fixed) - 1):
    fixed[index].join(fixed[index + 1], "low" if index % 2 == 0 else "high")

# Chain the series bits, each from and to a low end
for series in (bit3, bit4, bit5):
    for index in range(len(series) - 1):
        series[index].join(series[index + 1], "high" if index % 2 == 0 else "low")

# Join the high ends of seg0 and seg2 in the channel between the rows, each with a via stack to Metal3
PLATE_LOW, PLATE_HIGH = 8.55, 9.45
# The seg0 plate reaches over the gap beside the dummy on Metal2 and Metal3 only, clear of its head.
top_plates = {"seg0": (bit0[0].x + 0.02, bit0[-1].x + 1.98, bit0[-1].x + 2.8),
              "seg2": (bit2.x + 0.02, bit1[-1].x + 1.98, bit1[-1].x + 1.98)}
for x0, x1, metal_x1 in top_plates.values():
    box("Metal1", x0, PLATE_LOW, x1, PLATE_HIGH)
    via_array("Via1", x0, PLATE_LOW, x1, PLATE_HIGH)
    for layer in ("Metal2", "Metal3"):
        box(layer, x0, PLATE_LOW, metal_x1, PLATE_HIGH)
    via_array("Via2", x0, PLATE_LOW, metal_x1, PLATE_HIGH)
box("Metal1", fixed[-1].x + 0.02, PLATE_HIGH, fixed[-1].x + 1.98, fixed[-1].low)

# Join the low ends of seg1, seg3, seg4, seg5 and vss on Metal1 and Metal2 plates
HEAD_LOW, PLATE_BOTTOM = 4.95, 3.05
bottom_plates = {"seg1": (bit1[0], bit0[-1]), "seg3": (bit3[0], bit2), "seg4": (bit4[0], bit3[-1]),
                 "seg5": (bit5[0], bit4[-1]), "vss": (row_b[0], bit5[-1])}
for net, (first, last) in bottom_plates.items():
    x0, x1 = first.x + 0.02, last.x + 1.98
    bottom_plates[net] = (x0, x1)
    box("Metal1", x0, HEAD_LOW, x1, first.low + 0.15)
    via_array("Via1", x0, HEAD_LOW, x1, first.low + 0.15)
    box("Metal2", x0, PLATE_BOTTOM, x1, first.low + 0.15)

# Bring seg0 and seg2 down between the row B units on Metal3
BAR_LOW, BAR_HIGH = 3.9, 4.9
for unit in bit0 + bit1[:1] + [bit2]:
    gap = unit.x + 2.45
    box("Metal3", gap - 0.35, BAR_LOW, gap + 0.35, PLATE_HIGH)

# Place each shunt switch under its own segment, gates on the lower edge
# Each terminal rises on its own strips: one on Metal2 into the plate above, the other on
# Metal3 into a bar that either meets the columns from the high ends or lands on its plate.
SHUNT_TOP, A_TOP = 2.8, 3.65
placement = [(53.77, 16.0, 16, 0, "seg1", "seg0"), (46.66, 16.0, 8, 0, "seg1", "seg2"),
             (43.6, 16.0, 4, 0, "seg3", "seg2"), (40.84, 8.0, 4, 0, "seg3", "seg4"),
             (32.5, 8.0, 2, 0, "seg4", "seg5"), (21.5, 8.0, 1, 1, "seg5", "vss")]
shunts = []
for x, finger, fingers, a_parity, a_net, b_net in placement:
    shunt = Mos("nmos", x, SHUNT_TOP - finger, finger * fingers, 0.13, ng=fingers, gate="bottom")
    shunt.strap(a_parity, A_TOP, BAR_HIGH)
    if fingers == 1:
        box("Metal1", shunt.gate_left - 0.1, shunt.gate_y - BAR, shunt.gate_right + 0.1, shunt.gate_y + BAR)
    shunts.append(shunt)
    a_strips = shunt.strips[a_parity::2]
    b_strips = shunt.strips[1 - a_parity::2]
    plate_x0, plate_x1 = bottom_plates[a_net]
    box("Metal2", min(a_strips[0] - 0.145, plate_x0), PLATE_BOTTOM, max(a_strips[-1] + 0.145, plate_x1), A_TOP)
    if b_net in top_plates:
        box("Metal3", b_strips[0] - 0.3, BAR_LOW, max(b_strips[-1] + 0.3, top_plates[b_net][2]), BAR_HIGH)
        continue
    plate_x0, plate_x1 = bottom_plates[b_net]
    if b_net != "vss":
        box("Metal3", plate_x0, BAR_LOW, b_strips[-1] + 0.3, BAR_HIGH)
        via_array("Via2", plate_x0, BAR_LOW, plate_x1, BAR_HIGH)
        continue

    # Give the MSB bypass a narrow bar and two cuts onto the vss plate, its share of the wiring.
    # Every lower switch pays about 3 Ohm for each of its terminals' strips in the resistance
    # extraction, so with few fingers their wiring adds up to more than the MSB's own.
    box("Metal3", plate_x1 - 0.9, 4.25, b_strips[-1] + 0.3, 4.55)
    via_array("Via2", plate_x1 - 0.9, 4.2, plate_x1, 4.6)

# Join the vss plate to the vss column
box("Metal2", VSS_X - 0.3, PLATE_BOTTOM, bottom_plates["vss"][0], row_b[0].low + 0.15)
via_array("Via2", VSS_X - 0.15, PLATE_BOTTOM, VSS_X + 0.15, row_b[0].low + 0.15)

# Tie the dummy resistors to vss
for unit in row_a[:5] + [row_a[22], row_b[0], row_b[22]]:
    unit.short()
for unit in row_a[:5] + [row_a[22]]:
    box("Metal1", unit.centre - 0.3, unit.high, unit.centre + 0.3, middle_tie)
box("Metal1", row_b[22].centre - 0.3, row_b[22].high, row_b[22].centre + 0.3, row_a[22].low)

# Place the NMOS pair, B B A B B with a dummy at each end
print("drawing the NMOS pair, bias and start-up devices")
pair = [Mos("nmos", index * 5.38, NMOS_Y, 6.3, 4.1, gate="bottom" if index in (0, 6) else "top")
        for index in range(7)]
m1, m2_units = pair[3], [pair[1], pair[2], pair[4], pair[5]]
for unit in (pair[0], pair[6]):
    unit.dummy()
    unit.reach(0, middle_tie)
    unit.reach(1, middle_tie)
m1.reach(0, middle_tie)
m1.diode(1)
VR_Y, M2_DRAIN_Y = NMOS_Y + 2.6, NMOS_Y + 4.2
vr_reach = [unit.via(0, VR_Y) for unit in m2_units]
drain_reach = [unit.via(1, M2_DRAIN_Y) for unit in m2_units]

# Place the NMOS bias, start-up and status devices, tops in line with the pair
x = pair[-1].right + 0.6


def nmos(w, l, height, ng=1):
    global x
    device = Mos("nmos", x, NMOS_TOP - height, w, l, ng=ng)
    x = device.right + 0.6
    return device


pbias_sink = nmos(1.6, 4.1, 1.6)
sense = nmos(1.5, 4.1, 1.5)
cascode_n = nmos(20, 4, 5, ng=4)
nbias_upper = nmos(5, 4, 5)
nbias_lower = nmos(3.2, 4.1, 3.2)
start_pbias2 = nmos(1, 1, 1)
start_pbias = nmos(1, 1, 1)
start_pcascode2 = nmos(1, 1, 1)
start_pcascode = nmos(1, 1, 1)
okn = nmos(0.5, 0.13, 0.5)

# Join the NMOS gates: nbias, ncascode, ncascode_mid and kick
gate_bar(pair[1], sense)
gate_bar(cascode_n, nbias_upper)
nbias_upper.diode(0)
nbias_lower.diode(0)
bridge(nbias_upper, 1, nbias_lower, 0, nbias_upper.bottom - 0.4)
gate_bar(start_pbias2, okn)
bridge(start_pbias2, 1, start_pbias, 0, start_pbias.bottom - 0.4)
bridge(start_pcascode2, 1, start_pcascode, 0, start_pcascode.bottom - 0.4)
for device, index in [(pbias_sink, 1), (sense, 0), (nbias_lower, 1), (start_pbias2, 0), (start_pcascode2, 0),
                      (okn, 0)]:
    device.reach(index, middle_tie)

# Bring the NMOS drains onto their tracks
PCASCODE_Y, PBIAS_Y, KICK_Y = NMOS_Y + 1.9, NMOS_Y + 2.5, NMOS_TOP - 0.5
drain_reach += [cascode_n.via(index, M2_DRAIN_Y) for index in (0, 2, 4)]
pbias_reach = [cascode_n.via(index, PBIAS_Y) for index in (1, 3)] + [start_pbias.via(1, PBIAS_Y)]
pcascode_reach = [pbias_sink.strips[0], start_pcascode.via(1, PCASCODE_Y)]
kick_reach = [sense.via(1, KICK_Y), KICK_X]
tracks += [(VR_Y, vr_reach + [fixed[0].centre]), (M2_DRAIN_Y, drain_reach), (PBIAS_Y, pbias_reach),
           (PCASCODE_Y, pcascode_reach), (KICK_Y, kick_reach)]

# Place the PMOS cascodes, cascode bias and nbias sources
print("drawing the PMOS cascodes, mirror and start-up devices")
cascode_b = Mos("pmos", 0.0, PMOS_Y, 48, 1, ng=12)
cascode_a = Mos("pmos", cascode_b.right + 0.6, PMOS_Y, 48, 1, ng=12)
pbias_diode = Mos("pmos", cascode_a.right + 0.6, PMOS_Y + 2, 2, 4)
nbias_sources = [Mos("pmos", pbias_diode.right + 0.6 + index * 5.28, PMOS_Y, 4, 4) for index in range(3)]
gate_bar(cascode_b, pbias_diode)
gate_bar(nbias_sources[0], nbias_sources[-1])
pbias_diode.diode(1)
VDD_Y, NCASCODE_Y, SOURCE_Y, DRAIN_Y = PMOS_Y + 0.6, PMOS_Y + 1.4, PMOS_Y + 2.4, PMOS_Y + 3.3
via2(VDD_X, VDD_Y)
tracks += [
    (VDD_Y, [VDD_X, pbias_diode.via(0, VDD_Y)] + [unit.via(0, VDD_Y) for unit in nbias_sources]),
    (NCASCODE_Y, [unit.via(1, NCASCODE_Y) for unit in nbias_sources] + [NCASCODE_X]),
    (SOURCE_Y, [cascode_b.via(index, SOURCE_Y) for index in range(0, 13, 2)] + [PDIODE_X]),
    (SOURCE_Y, [cascode_a.via(index, SOURCE_Y) for index in range(0, 13, 2)] + [PMIRROR_X]),
    (DRAIN_Y, [cascode_b.via(index, DRAIN_Y) for index in range(1, 13, 2)] + [PBIAS_X]),
    (DRAIN_Y, [cascode_a.via(index, DRAIN_Y) for index in range(1, 13, 2)] + [NBIAS_X]),
]

# Interdigitate the diode (A) and mirror (B) units in two rows sharing one gate bar
lower = [Mos("pmos", index * 5.28, MIRROR_Y, 4, 4, gate="bottom" if index in (0, 13) else "top")
         for index in range(14)]
upper = [Mos("pmos", index * 5.28, MIRROR2_Y, 4, 4, gate="top" if index in (0, 13) else "bottom")
         for index in range(14)]
gate_bar(lower[1], lower[12])
mirror_bar_y = lower[1].gate_y
mirror_tracks = {"lower": (MIRROR_Y + 0.6, MIRROR_Y + 2.0, MIRROR_Y + 3.3),
                 "upper": (MIRROR2_Y + 3.4, MIRROR2_Y + 2.0, MIRROR2_Y + 0.7)}
for name, units in (("lower", lower), ("upper", upper)):
    vdd_y, diode_y, mirror_y = mirror_tracks[name]
    reach = {vdd_y: [VDD_X], diode_y: [PDIODE_X], mirror_y: [PMIRROR_X]}
    for index, unit in enumerate(units):
        if index in (0, 13):
            unit.dummy()
            reach[vdd_y] += [unit.via(0, vdd_y), unit.via(1, vdd_y)]
            continue
        drain_y = diode_y if (index % 2 == 1) == (name == "lower") else mirror_y
        reach[vdd_y].append(unit.via(0, vdd_y))
        reach[drain_y].append(unit.via(1, drain_y))
    via2(VDD_X, vdd_y)
    tracks += list(reach.items())

# Merge the PMOS implants across the gaps between units
box("pSD", -0.18, PMOS_Y - 0.3, nbias_sources[-1].right + 0.18, PMOS_Y + 4.3)
box("pSD", -0.18, MIRROR_Y - 0.3, lower[-1].right + 0.18, MIRROR2_Y + 4.3)

# Place the start-up pull-up, kick capacitor and status PMOS
pullup = Mos("pmos", 68.0, PMOS_Y, 0.15, 10)
kickcap = Mos("pmos", 79.5, PMOS_Y, 2, 2)
okp = Mos("pmos", okn.strips[0] - 0.15, PMOS_Y + 1.0, 1, 0.13)
gate_bar(kickcap, okp)
for device, index in [(pullup, 0), (kickcap, 0), (kickcap, 1), (okp, 0)]:
    device.reach(index, lower_well)
kick_x = pullup.reach(1, kickcap.gate_y + BAR)
box("Metal1", kick_x - STRIP, kickcap.gate_y - BAR, kickcap.gate_left, kickcap.gate_y + BAR)

# Tie the pull-up gate to the substrate tie
gate_x = (pullup.gate_left + pullup.gate_right) / 2
via1(gate_x, pullup.gate_y)
via1(gate_x, upper_tie)
vwire("Metal2", gate_x, upper_tie, pullup.gate_y)

# Run the Metal3 columns, each with its Via2 landings and stacks down to Metal1
print("routing the columns and tracks")
nmos_gate_y, pmos_gate_y = pair[1].gate_y, cascode_b.gate_y
columns = [
    (PBIAS_X, [DRAIN_Y], [mirror_bar_y]),
    (cascode_n.strips[1], [PBIAS_Y], [pmos_gate_y, mirror_bar_y]),
    (PDIODE_X, [SOURCE_Y, mirror_tracks["lower"][1], mirror_tracks["upper"][1]], []),
    (PMIRROR_X, [SOURCE_Y, mirror_tracks["lower"][2], mirror_tracks["upper"][2]], []),
    (NBIAS_X, [DRAIN_Y], [nmos_gate_y]),
    (pbias_sink.strips[0], [PCASCODE_Y], [NMOS_TOP - 0.8, pmos_gate_y]),
    (NCASCODE_X, [NCASCODE_Y], [nmos_gate_y]),
    (KICK_X, [KICK_Y], [nmos_gate_y, kickcap.gate_y]),
    (okn.strips[1], [], [NMOS_TOP - 0.25, okp.bottom + 0.5]),
    (fixed[0].centre, [VR_Y], [fixed[0].high]),
]
for x, landings, stacks in columns:
    for y in landings:
        via2(x, y)
    for y in stacks:
        stack(x, y)
    vwire("Metal3", x, min(landings + stacks), max(landings + stacks))

# Run the Metal2 tracks
for y, xs in tracks:
    hwire("Metal2", min(xs), max(xs), y)

# Label the ports
label("vdd", "Metal1", -1.2, upper_well)
label("vss", "Metal1", -2.0, bottom_tie)
label("pbias", "Metal1", 30.0, mirror_bar_y)
label("nbias", "Metal1", 12.0, nmos_gate_y)
label("vr", "Metal2", 15.0, VR_Y)
label("core_ok", "Metal3", okn.strips[1], lower_well)
for bit, shunt in enumerate(shunts):
    label(f"t{bit}", "Metal1", (shunt.gate_left + shunt.gate_right) / 2, shunt.gate_y)

# Write the GDS
os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
