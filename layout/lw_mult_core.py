# lw_mult_core from the SG13G2 PCells: klayout -zz -r layout/lw_mult_core.py -rd gds=OUT.gds

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "EXTBlock": (111, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "Metal1.text": (8, 25),
}
METALS = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]
GAP = 1.0
TRACK_PITCH = 0.5
COLUMN_PITCH = 0.8
PIN_Y = 0.6

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("lw_mult_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(kind, x, y, **params):
    cell = layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def boxes(cell, name):
    region = pya.Region(cell.begin_shapes_rec(layer[name])).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda box: box.left)


def via_stack(x, y, lower, upper):
    for name in METALS[METALS.index(lower):METALS.index(upper) + 1]:
        square(name, x, y, 0.19 if name.startswith("Via") else 0.5 if name == "Metal1" else 0.4)


def mos(kind, w, l, left, gate, right):
    return kind, w, l, left, gate, right


def dummy(kind, w, l):
    rail = "VSS" if kind == "n" else "VDD"
    return kind, w, l, rail, rail, rail


# Conveyor rows, bottom first. Nets are the core's; c1_ and c2_ are each conveyor's own nodes.
# Matched groups have a dummy at each end, and a reference sits beside or between its copies.
ROWS = [
    # CCII2's Z sink, each device in two halves around the centre (ABBA)
    [dummy("n", 2.5, 20),
     mos("n", 2.5, 20, "VSS", "c2_ZP", "c2_ZO"), mos("n", 2.5, 20, "c2_ZD", "c2_ZP", "VSS"),
     mos("n", 2.5, 20, "VSS", "c2_ZP", "c2_ZD"), mos("n", 2.5, 20, "c2_ZO", "c2_ZP", "VSS"),
     dummy("n", 2.5, 20)],
    # CCII2's pair load, second stage, standing sinks, Z cascodes and cascode bias
    [dummy("n", 1, 8), mos("n", 1, 8, "c2_DA", "c2_DB", "VSS"), mos("n", 1, 8, "VSS", "c2_DB", "c2_DB"),
     dummy("n", 1, 8),
     mos("n", 0.3, 8, "c2_DP", "c2_DA", "VSS"),
     mos("n", 2, 8, "X2", "NB", "VSS"), mos("n", 2, 8, "VSS", "NB", "c2_ZP"),
     mos("n", 5, 4, "c2_ZP", "c2_VC", "c2_ZD"), mos("n", 5, 4, "c2_ZO", "c2_VC", "Z2"),
     mos("n", 0.15, 30, "c2_VC", "c2_VC", "VSS")],
    # CCII1's nMOS mirror MNC, MNA, the cascode bias and PD's sink
    [dummy("n", 2, 8),
     mos("n", 2, 8, "VSS", "c1_DA", "c1_DC"), mos("n", 2, 8, "c1_DA", "c1_DA", "VSS"),
     dummy("n", 2, 8),
     mos("n", 0.15, 30, "c1_VC", "c1_VC", "VSS"),
     mos("n", 1, 4, "c1_PD", "NB", "VSS")],
    # CCII1's nMOS output mirror MNX, MNB, MNZ and its cascodes; a row of its own for their length
    [dummy("n", 4, 16),
     mos("n", 4, 16, "VSS", "c1_DB", "c1_NX"), mos("n", 4, 16, "c1_DB", "c1_DB", "VSS"),
     mos("n", 4, 16, "VSS", "c1_DB", "c1_NZ"),
     dummy("n", 4, 16),
     mos("n", 0.3, 15, "c1_NX", "c1_VC", "X1"), mos("n", 0.3, 15, "c1_PZC", "c1_VC", "c1_NZ")],
    # CCII1's pair in halves (ABBA), tail, Z's last cascode and the cascode bias
    [dummy("p", 2, 2),
     mos("p", 2, 2, "c1_DA", "XS1", "c1_T"), mos("p", 2, 2, "c1_T", "Y1", "c1_DB"),
     mos("p", 2, 2, "c1_DB", "Y1", "c1_T"), mos("p", 2, 2, "c1_T", "XS1", "c1_DA"),
     dummy("p", 2, 2),
     mos("p", 1.4, 10, "VDD", "PB", "c1_T"),
     mos("p", 2, 4, "Z1", "c1_PD", "c1_PZC"),
     mos("p", 5, 10, "VDD", "PB", "c1_VC")],
    # CCII1's pMOS output mirror MPX, MPC, MPZ, its cascodes and their bias
    [dummy("p", 4, 16),
     mos("p", 4, 16, "c1_PX", "c1_DC", "VDD"), mos("p", 4, 16, "VDD", "c1_DC", "c1_DC"),
     mos("p", 4, 16, "c1_PZ", "c1_DC", "VDD"),
     dummy("p", 4, 16),
     mos("p", 2, 8, "c1_PX", "c1_PC", "X1"), mos("p", 2, 8, "c1_PZC", "c1_PC", "c1_PZ"),
     mos("p", 0.15, 9, "c1_PC", "c1_PC", "VDD"), mos("p", 2, 2, "c1_PC", "c1_PD", "c1_PD")],
    # CCII2's pair in halves (ABBA), tail, output mirror MO, MP, MOC and cascode bias
    [dummy("p", 2, 2),
     mos("p", 2, 2, "c2_DA", "XS2", "c2_T"), mos("p", 2, 2, "c2_T", "Y2", "c2_DB"),
     mos("p", 2, 2, "c2_DB", "Y2", "c2_T"), mos("p", 2, 2, "c2_T", "XS2", "c2_DA"),
     dummy("p", 2, 2),
     mos("p", 1.25, 10, "VDD", "PB", "c2_T"),
     dummy("p", 4, 8),
     mos("p", 4, 8, "X2", "c2_DP", "VDD"), mos("p", 4, 8, "VDD", "c2_DP", "c2_DP"),
     mos("p", 4, 8, "c2_ZP", "c2_DP", "VDD"),
     dummy("p", 4, 8),
     mos("p", 5, 10, "VDD", "PB", "c2_VC")],
]

PORTS = ["VDD", "VSS", "Y1", "Z2", "X1", "XS1", "Z1", "Y2", "X2", "XS2", "PB", "NB"]

# Metal4 trunk of each net that leaves its channel, by x. The paired pins stay apart (B is Z1 and Y2).
TRUNKS = {
    "Y1": 12.2, "Y2": 13.0, "XS2": 13.8, "XS1": 14.6, "c1_DA": 17.8, "c2_DB": 20.2, "c1_DB": 33.8,
    "VDD": 43.4, "c2_DP": 49.0, "c1_DC": 53.0, "PB": 59.4, "c2_ZP": 65.8, "VSS": 68.2, "c2_ZD": 69.0,
    "c2_ZO": 69.8, "NB": 80.2, "Z2": 81.0, "c2_VC": 81.8, "X1": 89.8, "X2": 90.6, "c1_VC": 95.4,
    "Z1": 102.6, "c1_PZC": 108.2, "c1_PD": 110.6, "c2_DA": 132.2,
}


class Channel:
    """Metal3 tracks, one a net; each terminal reaches its net's track on Metal2."""

    def __init__(self):
        self.points = {}

    def add(self, net, x, y=None):
        self.points.setdefault(net, []).append((x, y))

    def stack(self, bottom):
        self.track = {net: bottom + index * TRACK_PITCH for index, net in enumerate(sorted(self.points))}
        return bottom + len(self.points) * TRACK_PITCH

    def draw(self):
        for net, points in self.points.items():
            track = self.track[net]
            for x, y in points:
                if y is not None:
                    square("Via1", x, y, 0.19)
                    rect("Metal2", x - 0.1, min(y, track) - 0.145, x + 0.1, max(y, track) + 0.145)
                    square("Via2", x, track, 0.19)
            left = min(x for x, _ in points) - 0.145
            right = max(max(x for x, _ in points) + 0.145, left + 0.8)
            rect("Metal3", left, track - 0.1, right, track + 0.1)


def draw_row(devices, y, channel):
    """Devices from x = 2.5 with their Activ bottom at y, then a tie strip. Returns the row's top."""
    x, tops = 2.5, []
    for kind, w, l, left, gate, right in devices:
        cell = place({"n": "nmos", "p": "pmos"}[kind], x, y, w=f"{w}u", l=f"{l}u", ng=1)
        active = boxes(cell, "Activ")[-1]
        strips = boxes(cell, "Metal1")
        poly = boxes(cell, "GatPoly")[0]

        # source and drain pads, widened for Via1
        for strip, net in ((strips[0], left), (strips[-1], right)):
            xc, yc = x + strip.center().x, y + max(active.top, 0.4) - 0.2
            rect("Metal1", xc - 0.145, yc - 0.2, xc + 0.145, yc + 0.2)
            channel.add(net, xc, yc)

        # gate contact above the channel; the PCell draws none
        xg, yg = x + poly.center().x, y + active.top + 0.23
        rect("GatPoly", xg - 0.2, y + poly.top - 0.1, xg + 0.2, yg + 0.15)
        square("Cont", xg, yg, 0.16)
        square("Metal1", xg, yg, 0.36)
        channel.add(gate, xg, yg)
        tops.append(yg + 0.18)
        x += active.right + GAP

    # A tie strip along the whole row keeps every N+ area within a few um of a substrate tie (LU.b).
    tie_y, width = max(tops) + 0.8, x - GAP + 1.5
    if kind == "n":
        place("ptap1", 0.5, tie_y, w=f"{width:.2f}u", l="0.78u")
        net, tie_top = "VSS", tie_y + 0.78
    else:
        place("ntap1", 0.5, tie_y, w=f"{width:.2f}u", l="1u")
        net, tie_top = "VDD", tie_y + 1.0
        rect("NWell", 0.0, y - 0.6, width + 1.0, tie_top + 0.5)
    for xt in (1.1, width - 0.1):
        channel.add(net, xt, (tie_y + tie_top) / 2)
    return tie_top + 1.5


# conveyors, each row with its channel above; the resistors' channel lies under the first row
resistors = Channel()
channels = []
y = 4.5
for devices in ROWS:
    channel = Channel()
    y = channel.stack(draw_row(devices, y, channel)) + 1.0
    channels.append(channel)
plate_y = y

# C_m: four 63.25 um units over the conveyors. Their Metal5 plates abut, and the top plates are
# joined across the gaps. CCII2's compensation capacitor sits beside them on the same plate.
side, gap = 63.25, 1.2
cm_x, cm_y = 0.6, plate_y + 2.2
for i in range(2):
    for j in range(2):
        place("cmim", cm_x + i * (side + gap), cm_y + j * (side + gap), w=f"{side}u", l=f"{side}u")
cm_right = cm_x + 2 * side + gap
rect("TopMetal1", cm_x + side - 0.2, cm_y + 0.125, cm_x + side + gap + 0.2, cm_y + 2 * side + gap - 0.125)
rect("TopMetal1", cm_x + 0.125, cm_y + side - 0.2, cm_right - 0.125, cm_y + side + gap + 0.2)
cc_x, cc_y = cm_right + 1.6, cm_y
place("cmim", cc_x, cc_y, w="18u", l="18u")
rect("Metal5", cm_right, cc_y - 0.6, cc_x, cc_y + 18.6)

# Resistor row: R_k's twelve units and R_n in one row of 13 equal units plus a dummy at each end,
# each unit four straight pieces of 211.5 um in series, so K is a count of units.
# Both ends of a unit are at the bottom, next to the conveyors.
ROLES = ["VSS VSS", "Z1 K1", "K1 K2", "K2 K3", "K3 K4", "K4 K5", "K5 K6", "X2 VSS",
         "K6 K7", "K7 K8", "K8 K9", "K9 K10", "K10 K11", "K11 VSS", "VSS VSS"]
res_x, res_y, pitch = cc_x + 21.0, 4.0, 3.6
head_y = res_y - 0.28
ends = []
for index, role in enumerate(ROLES):
    x = res_x + index * pitch
    place("rhigh", x, res_y, w="0.5u", l=f"{846 / 4}u", b=0, NumberOfSegments=4, SegmentSpacing="0.9u")
    ends += list(zip((x + 0.25, x + 2.95), role.split()))
for name in ("pSD", "nSD", "EXTBlock"):
    rect(name, res_x - 0.18, res_y - 0.61, res_x + len(ROLES) * pitch - 0.22, res_y + 846 / 4 + 0.61)

# neighbouring ends of one node are bridged on Metal1, K6 steps over R_n on Metal3, the rest go down
for (x1, net1), (x2, net2) in zip(ends[1::2], ends[2::2]):
    if net1 == net2 and net1.startswith("K"):
        rect("Metal1", x1 - 0.23, head_y - 0.13, x2 + 0.23, head_y + 0.13)
k6 = [x for x, net in ends if net == "K6"]
for x in k6:
    via_stack(x, head_y, "Via1", "Via2")
rect("Metal3", k6[0] - 0.2, head_y - 0.2, k6[1] + 0.2, head_y + 0.2)
for x, net in ends:
    if not net.startswith("K"):
        resistors.add(net, x, head_y)
resistors.stack(1.5)

# trunks: down to a labelled Metal1 pin for a port, up to a plate for C_m and CCII2's capacitor
columns = sorted(TRUNKS.values())
assert all(b - a >= COLUMN_PITCH - 1e-6 for a, b in zip(columns, columns[1:])) and columns[-1] < res_x
everything = [resistors] + channels
plates = ("X1", "VSS", "c2_DA")
spread = {net for net in PORTS + list(plates)}
spread |= {net for channel in everything for net in channel.points
           if sum(net in other.points for other in everything) > 1}
assert spread == set(TRUNKS), f"trunks missing or unused: {spread ^ set(TRUNKS)}"
for net, x in TRUNKS.items():
    levels = [channel.track[net] for channel in everything if net in channel.points]
    levels += [PIN_Y] if net in PORTS else []
    levels += [plate_y] if net in plates else []
    rect("Metal4", x - 0.1, min(levels) - 0.145, x + 0.1, max(levels) + 0.145)
    for channel in everything:
        if net in channel.points:
            channel.add(net, x)
            square("Via3", x, channel.track[net], 0.19)
    if net in PORTS:
        via_stack(x, PIN_Y, "Metal1", "Metal4")
        top.shapes(layer["Metal1.text"]).insert(pya.DText(net, pya.DTrans(x, PIN_Y)))
missing = {net for channel in everything for net in channel.points if len(channel.points[net]) < 2}
assert not missing, f"nets with one terminal in a channel: {missing}"
for channel in everything:
    channel.draw()

# plates: the top plates on TopMetal1, the bottom plates on Metal5
for net, bottom in (("X1", cm_y), ("c2_DA", cc_y)):
    x = TRUNKS[net]
    square("Via4", x, plate_y, 0.19)
    square("Metal5", x, plate_y, 0.8)
    square("TopVia1", x, plate_y, 0.42)
    rect("TopMetal1", x - 0.82, plate_y - 0.82, x + 0.82, bottom + 1.0)
x = TRUNKS["VSS"]
square("Via4", x, plate_y, 0.19)
rect("Metal5", x - 0.3, plate_y - 0.3, x + 0.3, cm_y)

layout.write(globals().get("gds", "build/gds/lw_mult_core.gds"))
