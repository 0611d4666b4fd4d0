# Comparator slice layout
#
# Run as `klayout -zz -r scripts/draw_slice.py` from the project root, with
# KLAYOUT_PATH on the kit's klayout folder so that the SG13_dev PCells load.
# It also writes doc/slice_layout.png, a generated picture that is committed.

import os

import pya

GDS = "build/layout/slice.gds"
PICTURE = "doc/slice_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("slice")

ACTIVE = layout.layer(1, 0)
POLY = layout.layer(5, 0)
CONTACT = layout.layer(6, 0)
PIMPLANT = layout.layer(14, 0)
NWELL = layout.layer(31, 0)
METAL = {1: layout.layer(8, 0), 2: layout.layer(10, 0), 3: layout.layer(30, 0), 4: layout.layer(50, 0)}
PIN = {1: layout.layer(8, 2), 2: layout.layer(10, 2), 3: layout.layer(30, 2), 4: layout.layer(50, 2)}
VIA = {1: layout.layer(19, 0), 2: layout.layer(29, 0), 3: layout.layer(49, 0)}

# Device sizes, w and l in um, as in the schematic. A device drawn in parts
# takes its share of w and of the fingers in each, and a resistor drawn in
# series its share of l. The dummies are the drawing's own.
SIZE = {
    "XM1": ("nmos", 40, 0.5, 4), "XM2": ("nmos", 40, 0.5, 4), "XM3": ("nmos", 40, 0.5, 4), "XM4": ("nmos", 40, 0.5, 4),
    "XT1": ("nmos", 10, 1, 2), "XT2": ("nmos", 10, 1, 2),
    "XNM1": ("nmos", 30, 0.5, 3), "XNM3": ("nmos", 30, 0.5, 3),
    "XRP": ("rppd", 2, 20, 1), "XRN": ("rppd", 2, 20, 1),
    "XI1N": ("nmos", 1, 0.13, 1), "XI1P": ("pmos", 2, 0.13, 1),
    "XI2N": ("nmos", 0.5, 0.13, 1), "XI2P": ("pmos", 1, 0.13, 1),
    "XI3N": ("nmos", 0.5, 0.13, 1), "XI3P": ("pmos", 2, 0.13, 1),
    "XI4N": ("nmos", 1, 0.13, 1), "XI4P": ("pmos", 1, 0.13, 1),
    "XPN2": ("nmos", 2, 0.13, 1), "XPP1": ("pmos", 0.5, 0.13, 1), "XPP2": ("pmos", 2, 0.13, 1),
    "XA1": ("pmos", 2, 0.13, 1), "XA2": ("pmos", 2, 0.13, 1), "XEQ": ("pmos", 2, 0.13, 1),
    "XMC1": ("nmos", 14, 0.4, 2), "XMC2": ("nmos", 14, 0.4, 2),
    "XRT": ("rppd", 1, 22, 1), "XM0": ("nmos", 2, 0.13, 1), "XM00": ("nmos", 2, 0.13, 1),
    "XRL1": ("rppd", 2, 86, 1), "XRL2": ("rppd", 2, 86, 1),
    "XW1": ("pmos", 3, 0.13, 1), "XW2": ("pmos", 3, 0.13, 1),
    "XN1": ("nmos", 3, 0.3, 1), "XN2": ("nmos", 3, 0.3, 1), "XN0": ("nmos", 3, 0.13, 1),
    "XP1": ("pmos", 1.5, 0.3, 1), "XP2": ("pmos", 1.5, 0.3, 1),
    "XS1N": ("nmos", 1, 0.13, 1), "XS1P": ("pmos", 2, 0.13, 1),
    "XS2N": ("nmos", 1, 0.13, 1), "XS2P": ("pmos", 2, 0.13, 1),
    "XG1N1": ("nmos", 2, 0.13, 1), "XG1N2": ("nmos", 1.5, 0.13, 1),
    "XG1P1": ("pmos", 0.5, 0.13, 1), "XG1P2": ("pmos", 1, 0.13, 1),
    "XG2N1": ("nmos", 2, 0.13, 1), "XG2N2": ("nmos", 1.5, 0.13, 1),
    "XG2P1": ("pmos", 0.5, 0.13, 1), "XG2P2": ("pmos", 1, 0.13, 1),
    "XQN1": ("nmos", 2, 0.13, 1), "XQN2": ("nmos", 2, 0.13, 1), "XQP1": ("pmos", 2, 0.13, 1),
    "XQP2": ("pmos", 1, 0.13, 1),
    "XRN1": ("nmos", 2, 0.13, 1), "XRN2": ("nmos", 2, 0.13, 1), "XRP1": ("pmos", 2, 0.13, 1),
    "XRP2": ("pmos", 1, 0.13, 1),
    # dummies, each one finger of its neighbour
    "quad dummy": ("nmos", 10, 0.5, 1), "pair dummy": ("nmos", 7, 0.4, 1),
    "latch dummy n": ("nmos", 1.5, 0.3, 1), "latch dummy p": ("pmos", 0.75, 0.3, 1),
}

# Room left above and below the logic rows for the small devices, whose
# widths may still double
LOGIC_ROOM = 1000

# Metal2 and Metal3 wires as wide as the via pads, so that two vias close
# together on one wire leave no notch
WIRE = {1: 200, 2: 290, 3: 290, 4: 290}


# Drawing helpers

def rect(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(level, *points, width=None):
    # Manhattan path through the points, square ends half a width long
    half = (width or WIRE[level]) // 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        assert x1 == x2 or y1 == y2, (points, level)
        rect(METAL[level], min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(level, x, y):
    # one cut with 50 nm of enclosure all round on both metals
    rect(VIA[level], x - 95, y - 95, x + 95, y + 95)
    rect(METAL[level], x - 145, y - 145, x + 145, y + 145)
    rect(METAL[level + 1], x - 145, y - 145, x + 145, y + 145)


def stack(x, y, low, high):
    for level in range(low, high):
        via(level, x, y)
    for level in range(low + 1, high):
        island(level, x, y)


def island(level, x, y):
    # a via pad alone on its metal, long enough for the minimum area
    rect(METAL[level], x - 260, y - 145, x + 260, y + 145)


def label(level, net, x, y):
    rect(PIN[level], x - 100, y - 100, x + 100, y + 100)
    top.shapes(PIN[level]).insert(pya.Text(net, x, y))


def shapes_of(cell, layer):
    boxes = set()
    found = cell.begin_shapes_rec(layer)
    while not found.at_end():
        if not found.shape().is_text():
            box = found.shape().bbox().transformed(found.trans())
            boxes.add((box.left, box.bottom, box.right, box.top))
        found.next()
    return sorted(boxes)


class Device:
    """One kit PCell, placed by the lower left corner of its body."""

    def __init__(self, kind, name, w, l, ng=1):
        self.kind, self.name = kind, name
        params = {"w": w, "l": l}
        if kind in ("nmos", "pmos"):
            params["ng"] = ng
        if kind == "rppd":
            params["b"] = 0
        self.cell = layout.create_cell(kind, "SG13_dev", params)
        body = shapes_of(self.cell, POLY if kind == "rppd" else ACTIVE)
        if kind == "rppd":
            # the body alone, without the contact heads
            body = [(b[0], 0, b[2], max(c[3] for c in body) - 430) for b in body]
        self.body_left, self.body_bottom = min(b[0] for b in body), min(b[1] for b in body)
        self.width = max(b[2] for b in body) - self.body_left
        self.height = max(b[3] for b in body) - self.body_bottom
        self.metal = shapes_of(self.cell, METAL[1])
        self.dx = self.dy = 0
        self.fingers = []
        if kind in ("nmos", "pmos"):
            self.fingers = sorted(b for b in shapes_of(self.cell, POLY) if b[1] < 0 < b[3])

    def place(self, x, y):
        self.x, self.y = x, y
        self.dx, self.dy = x - self.body_left, y - self.body_bottom
        top.insert(pya.CellInstArray(self.cell.cell_index(), pya.Trans(self.dx, self.dy)))
        return self

    @property
    def top(self):
        return self.y + self.height

    @property
    def centre(self):
        return self.x + self.width // 2

    def s(self, index):
        # centre of a source or drain strip, from the left
        strips = sorted({b[0]: b for b in self.metal if b[3] - b[1] >= self.height - 10}.values())
        return (strips[index][0] + strips[index][2]) // 2 + self.dx

    def head(self, upper):
        lower, higher = sorted(self.metal, key=lambda b: b[1])
        box = higher if upper else lower
        return (box[0] + box[2]) // 2 + self.dx, (box[1] + box[3]) // 2 + self.dy

    def gate(self, side, x=None):
        """Poly bar over all fingers on one side, one contact at x, and its Metal1 pad."""
        fingers = [(b[0] + self.dx, b[2] + self.dx) for b in self.fingers]
        if x is None:
            x = (fingers[0][0] + fingers[-1][1]) // 2
        left, right = min(fingers[0][0], x - 150), max(fingers[-1][1], x + 150)
        if side == "bottom":
            edge, sign = self.y, -1
        else:
            edge, sign = self.top, 1
        rect(POLY, left, edge + sign * 180, right, edge + sign * 600)
        y = edge + sign * 420
        rect(CONTACT, x - 80, y - 80, x + 80, y + 80)
        rect(METAL[1], x - 145, y - 165, x + 145, y + 165)
        return x, y

    def strap(self, index, y):
        # strip extended in Metal1 to the height y
        x = self.s(index)
        rect(METAL[1], x - 80, min(y, self.y), x + 80, max(y, self.top))
        return x, y


def um(value):
    return "%gu" % round(value, 4)


def sized(name, parts=1):
    # one part of a device from the size table, a share of its fingers or of
    # its one finger
    kind, w, l, fingers = SIZE[name]
    assert fingers % parts == 0 or fingers == 1, name
    return Device(kind, name, um(w / parts), um(l), max(fingers // parts, 1))


def in_series(name, parts):
    # one of a resistor's parts in series, a share of its length
    kind, w, l, _ = SIZE[name]
    return Device(kind, name, um(w), um(l / parts))


def width_of(name):
    # drawn width of a one-finger device, in nm
    return round(SIZE[name][1] * 1000)


def tap(kind, height, width="1u"):
    return Device(kind, kind, width, "%.2fu" % (height / 1000))


# Floorplan, in nm, from the bottom up; every wire is placed by hand

XC = 20200                 # mirror axis of the slice


def mirror(x):
    return 2 * XC - x


PAIR = 49900               # bottom of the comparator pair
# IP and IM tracks over it, far enough apart that they couple little
PAIR_DRAINS = (PAIR + 3500, PAIR + 6500)
RAIL_LOW = 57600           # VSS tap under the latch


# Latch loads at the left edge, each as two halves in series, folded ABBA
# with XRL1 outside. The heads of both outputs are at the pair's height, so
# that IP and IM join the pair's drain tracks straight from their loads.
LOAD_PITCH = 2400          # the salicide blocks of neighbours merge
# The upper heads sit under both tracks, so that neither output rises back
# over its own body
LOAD_HEADS = PAIR_DRAINS[0] - 700
LOAD_ORDER = ("XRL1", "XRL2", "XRL2", "XRL1")
loads = [in_series(name, 2) for name in LOAD_ORDER]
LOAD_BOTTOM = LOAD_HEADS - loads[0].head(True)[1] + loads[0].body_bottom
for k, device in enumerate(loads):
    device.place(400 + k * LOAD_PITCH, LOAD_BOTTOM)
IP_HEAD, IM_HEAD = loads[3].head(True), loads[2].head(True)
# one implant and one salicide block over the group, with no notch between halves
EXTBLOCK, SALBLOCK = layout.layer(111, 0), layout.layer(28, 0)
for layer, margin, end in ((PIMPLANT, 180, 610), (EXTBLOCK, 200, 610), (SALBLOCK, 200, 0)):
    rect(layer, loads[0].x - margin, LOAD_BOTTOM - end, loads[-1].x + loads[-1].width + margin, loads[0].top + end)
# The load columns rise from the pair to the latch switches just outside
# them, well away from the supply lines
IP_X, IM_X = XC - 7000, mirror(XC - 7000)

# Supplies run in Metal3, VSS mirrored beside the pair, and VDD on the left
# over a gap between XRL1 and XRL2, which it passes alike
VSS_X = (XC - 9900, mirror(XC - 9900))
VDD_X = ((loads[0].centre + loads[1].centre) // 2, VSS_X[1] + 1000)
label(3, "VDD", VDD_X[0], 40000)
label(3, "VSS", VSS_X[0], 40000)


def to_supply(net, y, x_from, right=False):
    # Metal1 from a rail or tap out to the supply line on one side. A wide
    # tap's Metal1 stops short of its diffusion, so start well inside it.
    x = (VDD_X if net == "VDD" else VSS_X)[1 if right else 0]
    wire(1, (x_from, y), (x, y), width=300)
    stack(x, y, 1, 3)


# upper heads of the outer halves to VDD
y = loads[0].head(True)[1]
wire(1, (loads[0].head(True)[0], y), (loads[1].head(True)[0], y), width=300)
stack(VDD_X[0], y, 1, 3)
# lower heads in series, XRL2's in Metal1 and XRL1's over it in Metal2
y = loads[1].head(False)[1]
wire(1, (loads[1].head(False)[0], y), (loads[2].head(False)[0], y), width=300)
for device in (loads[0], loads[3]):
    via(1, device.head(False)[0], y)
wire(2, (loads[0].head(False)[0], y), (loads[3].head(False)[0], y))


# Preamp input quad: every device in two halves on the diagonals, so all four
# share one centroid, with a shorted dummy finger at each end of both rows.
# Each row is also the mirror image of itself with INP and INN, REFP and REFN,
# PP and PN exchanged, so that the two outputs see the same wiring.
QUAD_PITCH = 2500
LOWER = 1600
UPPER = 12800


def column(k):
    return XC + (2 * k - 5) * QUAD_PITCH // 2


def half(name):
    return sized(name[:-1], 2)


def dummy(k, y):
    # one finger, as far from its neighbour as the halves are from each other
    device = sized("quad dummy")
    neighbour = column(1 if k == 0 else 4)
    gap = QUAD_PITCH - 2060
    x = neighbour - 1030 - gap - device.width if k == 0 else neighbour + 1030 + gap
    return device.place(x, y)


lower = [half(name) for name in ("XM1b", "XM2b", "XM4b", "XM3b")]
upper = [half(name) for name in ("XM3a", "XM4a", "XM2a", "XM1a")]
for k, (one, two) in enumerate(zip(lower, upper)):
    one.place(column(k + 1) - one.width // 2, LOWER)
    two.place(column(k + 1) - two.width // 2, UPPER)
dummies = [(dummy(0, LOWER), dummy(5, LOWER)), (dummy(0, UPPER), dummy(5, UPPER))]
quad_taps = [tap("ptap1", 22400).place(x, LOWER - 600) for x in (XC - 9000, mirror(XC - 8000))]

# Metal3 columns through the quad, mirrored about the axis, each reference
# between its input and the outputs. A few fF between INN and PN alone would
# upset the balance of the Miller dummies.
S1_X, S2_X = XC - 450, XC + 450
PN_X, PP_X = XC - 1350, XC + 1350
REFP_X, REFN_X = XC - 2250, XC + 2250
INP_X, INN_X = XC - 3150, XC + 3150

# lower row gates below it: the inputs on Metal1 from the outer halves, the
# references on Metal2 from the inner ones
BOTTOM_LANE = LOWER - 420
for device, net_x in ((lower[0], INP_X), (lower[3], INN_X)):
    x, y = device.gate("bottom")
    wire(1, (x, y), (net_x, y))
    stack(net_x, y, 1, 3)
for device, net_x in ((lower[1], REFP_X), (lower[2], REFN_X)):
    x, y = device.gate("bottom")
    via(1, x, y)
    wire(2, (x, y), (net_x, y))
    via(2, net_x, y)

# sources and drains on Metal2 tracks over each row, each track as far as its column
LOW_TRACKS = {"S2": LOWER + 1500, "S1": LOWER + 3500, "PP": LOWER + 5500, "PN": LOWER + 7500}
HIGH_TRACKS = {"S1": UPPER + 1500, "S2": UPPER + 3500, "PN": UPPER + 5500, "PP": UPPER + 7500}


def track(y, net_x, strips):
    for x in strips:
        via(1, x, y)
    wire(2, (min(strips + [net_x]), y), (max(strips + [net_x]), y))
    via(2, net_x, y)


def sources(devices):
    return [device.s(i) for device in devices for i in (0, 2)]


track(LOW_TRACKS["S1"], S1_X, sources(lower[0:2]))
track(LOW_TRACKS["S2"], S2_X, sources(lower[2:4]))
track(LOW_TRACKS["PN"], PN_X, [lower[0].s(1), lower[2].s(1)])
track(LOW_TRACKS["PP"], PP_X, [lower[1].s(1), lower[3].s(1)])
track(HIGH_TRACKS["S2"], S2_X, sources(upper[0:2]))
track(HIGH_TRACKS["S1"], S1_X, sources(upper[2:4]))
track(HIGH_TRACKS["PP"], PP_X, [upper[0].s(1), upper[2].s(1)])
track(HIGH_TRACKS["PN"], PN_X, [upper[1].s(1), upper[3].s(1)])

# upper row gates above it, one Metal2 track each; the inputs leave the quad
# on theirs towards the Miller dummies. The tracks are in mirror order, the
# two inputs in the middle.
TOP_LANE = UPPER + 10000 + 420
TOP_TRACKS = {"REFP": TOP_LANE, "INP": TOP_LANE + 600, "INN": TOP_LANE + 1200, "REFN": TOP_LANE + 1800}
NEUTRAL_X = (XC - 6370, mirror(XC - 6370))
for device, net, net_x, far_x in ((upper[3], "INP", INP_X, NEUTRAL_X[1]), (upper[2], "REFP", REFP_X, REFP_X),
                                  (upper[0], "INN", INN_X, NEUTRAL_X[0]), (upper[1], "REFN", REFN_X, REFN_X)):
    x, y = device.gate("top")
    y_track = TOP_TRACKS[net]
    wire(1, (x, y), (x, y_track))
    via(1, x, y_track)
    wire(2, (min(x, net_x, far_x), y_track), (max(x, net_x, far_x), y_track))
    via(2, net_x, y_track)

# dummies: gate, source and drain to the tap beside them
for (left, right), gate_side, bar in ((dummies[0], "bottom", LOWER + 10300), (dummies[1], "top", UPPER - 300)):
    for device, tap_x, outer in ((left, quad_taps[0].centre, 0), (right, quad_taps[1].centre, 1)):
        x, y = device.gate(gate_side)
        wire(1, (x, y), (tap_x, y))
        device.strap(0, bar)
        device.strap(1, bar)
        wire(1, (device.s(1 - outer), bar), (tap_x, bar))
for device, right in ((quad_taps[0], False), (quad_taps[1], True)):
    to_supply("VSS", (LOWER + 10000 + UPPER) // 2, device.centre, right)

# columns through the quad, all up to the highest track, labelled in its middle
LABEL_Y = (LOWER + UPPER) // 2 + 5000
for net, x in (("REFN", REFN_X), ("REFP", REFP_X), ("INN", INN_X), ("INP", INP_X)):
    wire(3, (x, BOTTOM_LANE), (x, max(TOP_TRACKS.values())))
    label(3, net, x, LABEL_Y)
wire(3, (S2_X, LOW_TRACKS["S2"]), (S2_X, HIGH_TRACKS["S2"]))
wire(3, (S1_X, LOW_TRACKS["S1"]), (S1_X, HIGH_TRACKS["S1"]))
wire(3, (PP_X, LOW_TRACKS["PP"]), (PP_X, HIGH_TRACKS["PP"]))
# PN's column starts at PP's lowest track, so that the two are as long
wire(3, (PN_X, LOW_TRACKS["PP"]), (PN_X, HIGH_TRACKS["PN"]))


# Preamp tails, Miller dummies and loads, the comparator's tail resistor
TAILS = 26400
JOG = 25600                # Metal2 from the quad's source columns to the tails
tail_taps = [tap("ptap1", 18600).place(x, TAILS - 600) for x in (XC - 9400, mirror(XC - 8400))]
tail_one = sized("XT1")
tail_one.place(NEUTRAL_X[0] - tail_one.width // 2, TAILS)
tail_two = sized("XT2")
tail_two.place(NEUTRAL_X[1] - tail_two.width // 2, TAILS)
neutral_three = sized("XNM3")
neutral_three.place(NEUTRAL_X[0] - neutral_three.width // 2, TAILS + 6600)
neutral_one = sized("XNM1")
neutral_one.place(NEUTRAL_X[1] - neutral_one.width // 2, TAILS + 6600)
load_pn = sized("XRN").place(XC - 3500, TAILS)
load_pp = sized("XRP").place(XC + 1500, TAILS)
# The tail resistor sits 0.7 um low, so that its upper head's via stack
# clears PP's gate line under the pair.
tail_resistor = sized("XRT").place(XC - 500, TAILS - 700)

for device, tap_device, source_x, input_y, output_x, right in (
        (tail_one, tail_taps[0], S1_X, TOP_TRACKS["INN"], PN_X, False),
        (tail_two, tail_taps[1], S2_X, TOP_TRACKS["INP"], PP_X, True)):
    neutral = neutral_three if not right else neutral_one
    # sources to the tap below the device
    bar = device.y - 300
    for i in (0, 2):
        device.strap(i, bar)
    wire(1, (device.s(0), bar), (device.s(2), bar))
    wire(1, (device.s(2 if right else 0), bar), (tap_device.centre, bar))
    # drain from the quad's source column
    wire(3, (source_x, HIGH_TRACKS["S2" if right else "S1"]), (source_x, JOG))
    via(2, source_x, JOG)
    wire(2, (source_x, JOG), (device.s(1), JOG), (device.s(1), device.y + 1000))
    via(1, device.s(1), device.y + 1000)
    # Miller dummy gate from the input's track, its four strips to the output column
    x, y = neutral.gate("bottom")
    stack(x, y, 1, 3)
    via(2, x, input_y)
    wire(3, (x, TOP_LANE), (x, y))
    bar = neutral.top + 300
    for i in range(4):
        neutral.strap(i, bar)
    wire(1, (neutral.s(0), bar), (neutral.s(3), bar))
    via(1, neutral.s(1), bar)
    wire(2, (neutral.s(1), bar), (output_x, bar))
    via(2, output_x, bar)
    to_supply("VSS", TAILS + 9000, tap_device.centre, right)

# bias of both tails
VBN_Y = TAILS + 5420
for device in (tail_one, tail_two):
    x, y = device.gate("top")
    via(1, x, y)
wire(2, (tail_one.centre, VBN_Y), (tail_two.centre, VBN_Y))
label(2, "VBN", XC, VBN_Y)

# preamp loads: outputs below, VDD above
for load, net_x, right in ((load_pn, PN_X, False), (load_pp, PP_X, True)):
    x, y = load.head(False)
    via(1, x, y)
    wire(2, (x, y), (net_x, y))
    via(2, net_x, y)
    x, y = load.head(True)
    to_supply("VDD", y, x, right)


# Comparator pair over the tail resistor, ABBA on its four fingers with a
# dummy finger at each end. The outer halves (XMC2, IP) have their drains
# outwards and the inner ones (XMC1, IM) towards the axis.
PAIR_PITCH = 1600
PAIR_ORDER = ("pair dummy", "XMC2", "XMC1", "XMC1", "XMC2", "pair dummy")
PAIR_DRAIN = (None, 0, 1, 0, 1, None)      # drain strip of each finger
pair = []
for k, name in enumerate(PAIR_ORDER):
    device = sized(name, 1 if "dummy" in name else 2)
    device.place(XC + (2 * k - 5) * PAIR_PITCH // 2 - device.width // 2, PAIR)
    pair.append(device)

# gates below: XMC2's on a Metal2 line to PN, XMC1's one step lower to PP
PN_GATE_Y, PP_GATE_Y = PAIR - 420, PAIR - 1200
for k in (1, 4):
    via(1, *pair[k].gate("bottom"))
for k in (2, 3):
    x, y = pair[k].gate("bottom")
    wire(1, (x, y), (x, PP_GATE_Y), width=290)
    via(1, x, PP_GATE_Y)
wire(2, (pair[1].centre, PN_GATE_Y), (pair[4].centre, PN_GATE_Y))
wire(2, (PN_X, PP_GATE_Y), (PP_X, PP_GATE_Y))
via(2, PN_X, PN_GATE_Y)
via(2, PP_X, PP_GATE_Y)
# both output columns rise to the upper line
wire(3, (PN_X, HIGH_TRACKS["PN"]), (PN_X, PN_GATE_Y))
wire(3, (PP_X, HIGH_TRACKS["PP"]), (PP_X, PN_GATE_Y))

# Sources on one Metal2 line between the IP and IM tracks, so that the tail
# couples onto both alike
SOURCE_Y = (PAIR_DRAINS[0] + PAIR_DRAINS[1]) // 2
sources_x = [pair[k].s(1 - PAIR_DRAIN[k]) for k in range(1, 5)]
for x in sources_x:
    via(1, x, SOURCE_Y)
wire(2, (sources_x[0], SOURCE_Y), (sources_x[-1], SOURCE_Y))
ip_drains = [pair[k].s(PAIR_DRAIN[k]) for k in (1, 4)]
im_drains = [pair[k].s(PAIR_DRAIN[k]) for k in (2, 3)]
for x in ip_drains:
    via(1, x, PAIR_DRAINS[0])
for x in im_drains:
    via(1, x, PAIR_DRAINS[1])
# Both tracks start at their load's head. IP's runs on past its last drain
# to 1.8 um short of IM's column, where the two outputs weigh the same in
# the extraction.
for (x, y), track in ((IP_HEAD, PAIR_DRAINS[0]), (IM_HEAD, PAIR_DRAINS[1])):
    wire(1, (x, y), (x, track), width=300)
    via(1, x, track)
wire(2, (IP_HEAD[0], PAIR_DRAINS[0]), (IM_X - 1800, PAIR_DRAINS[0]))
wire(2, (IM_HEAD[0], PAIR_DRAINS[1]), (IM_X, PAIR_DRAINS[1]))
via(2, IP_X, PAIR_DRAINS[0])
via(2, IM_X, PAIR_DRAINS[1])

# dummies: gate, source and drain to the VSS tap above the pair
for device in (pair[0], pair[-1]):
    x, y = device.gate("bottom")
    for i in (0, 1):
        device.strap(i, y)
        device.strap(i, RAIL_LOW + 300)
    wire(1, (device.s(0), y), (device.s(1), y), width=330)

# tail: resistor's upper head up the axis to the sources
x, y = tail_resistor.head(True)
stack(XC, y, 1, 3)
wire(3, (XC, y), (XC, SOURCE_Y))
via(2, XC, SOURCE_Y)

# Switch end of the tail resistor, from its lower head up the axis in
# Metal4 over the pair and in Metal3 through the latch. It falls at the
# strobe, so it passes PP and PN, IP and IM, XP and XM alike.
TS_JOG = RAIL_LOW - 300
x, y = tail_resistor.head(False)
wire(1, (x, y), (x, y + 1600), width=300)
stack(XC, y + 1600, 1, 4)
wire(4, (XC, y + 1600), (XC, TS_JOG))
via(3, XC, TS_JOG)


# Latch
CLOSER = 59000             # XN0
LT_Y = 62500
LATCH_N = 64500            # top of the latch NMOS
LATCH_P = 66100            # bottom of the latch PMOS
XM_TRACK = LATCH_N + 450
XP_TRACK = LATCH_N + 1150
PAD_Y = LATCH_N + 800
PW_Y = 69520
CLKD_Y = 70100
VDD_RAIL = 70100
LATCH_PITCH = 1300         # columns of the latch row
NP_X, NM_X = XC - 6 * LATCH_PITCH - 475, mirror(XC - 6 * LATCH_PITCH - 475)
CLKC_X = XC - 800          # where CLKC drops from Metal4 to XN0

low_rail = tap("ptap1", 600, width="16.8u").place(XC - 8400, RAIL_LOW)
to_supply("VSS", RAIL_LOW + 300, low_rail.x + 200, False)
to_supply("VSS", RAIL_LOW + 300, low_rail.x + low_rail.width - 200, True)

closer = sized("XN0").place(XC - 405, CLOSER)
x, y = closer.gate("bottom", x=closer.s(0))
via(1, x, y)
closer.strap(0, LT_Y)
closer.strap(1, RAIL_LOW + 300)


# Core columns, mirror-symmetric about the axis; each column is one NMOS half
# under one PMOS half with a common gate. Outputs join through the gap
# between the rows, the gates are contacted in the gap beside them. The
# inner columns have their outputs towards the axis, so that each output
# strip has one LT strip beside it, as the outer ones have.
CORE = [("XN1", "XP1", XC - 2 * LATCH_PITCH, "XP", 0), ("XN2", "XP2", XC - LATCH_PITCH, "XM", 1),
        ("XN2", "XP2", XC + LATCH_PITCH, "XM", 0), ("XN1", "XP1", XC + 2 * LATCH_PITCH, "XP", 1)]
UPPER_TRACK, LOWER_TRACK = XP_TRACK, XM_TRACK


def track_of(net, x):
    # XP above XM left of the axis, XM above XP right of it
    return UPPER_TRACK if (net == "XP") == (x < XC) else LOWER_TRACK


core = []
for name_n, name_p, centre, output, side in CORE:
    device_n = sized(name_n, 2)
    device_n.place(centre - device_n.width // 2, LATCH_N - device_n.height)
    device_p = sized(name_p, 2)
    device_p.place(centre - device_p.width // 2, LATCH_P)
    core.append((device_n, device_p, output, side))

# End dummies of both rows, one column beyond the core, each device's gate
# and strips on its own supply
for centre in (XC - 3 * LATCH_PITCH, XC + 3 * LATCH_PITCH):
    device_n = sized("latch dummy n")
    device_n.place(centre - device_n.width // 2, LATCH_N - device_n.height)
    x, y = device_n.gate("bottom")
    for i in (0, 1):
        device_n.strap(i, y)
        device_n.strap(i, RAIL_LOW + 300)
    wire(1, (device_n.s(0), y), (device_n.s(1), y), width=330)
    device_p = sized("latch dummy p")
    device_p.place(centre - device_p.width // 2, LATCH_P)
    x, y = device_p.gate("top")
    for i in (0, 1):
        device_p.strap(i, y)
        device_p.strap(i, VDD_RAIL + 500)
    wire(1, (device_p.s(0), y), (device_p.s(1), y), width=330)

for device_n, device_p, output, side in core:
    finger = device_n.fingers[0]
    left, right = finger[0] + device_n.dx, finger[2] + device_n.dx
    rect(POLY, left, LATCH_N, right, LATCH_P)
    out_x, pad_x = device_n.s(side), device_n.s(1 - side)
    gate_net = "XM" if output == "XP" else "XP"
    # output strip through the gap, on its track
    wire(1, (out_x, LATCH_N), (out_x, LATCH_P), width=160)
    via(1, out_x, track_of(output, out_x))
    # gate pad beside the finger
    rect(POLY, min(left, pad_x - 150), PAD_Y - 150, max(right, pad_x + 150), PAD_Y + 150)
    rect(CONTACT, pad_x - 80, PAD_Y - 80, pad_x + 80, PAD_Y + 80)
    track = track_of(gate_net, pad_x)
    wire(1, (pad_x, PAD_Y), (pad_x, track), width=260)
    via(1, pad_x, track)
    # sources: LT below, VDD above
    device_n.strap(1 - side, LT_Y)
    device_p.strap(1 - side, VDD_RAIL + 500)
wire(1, (core[0][0].s(1), LT_Y), (core[3][0].s(0), LT_Y))

# reset devices and latch switches, gates contacted above the row
equaliser = sized("XEQ").place(XC - 405, LATCH_P)
reset_p = sized("XA1").place(XC - 4 * LATCH_PITCH - 405, LATCH_P)
reset_m = sized("XA2").place(mirror(XC - 4 * LATCH_PITCH) - 405, LATCH_P)
switch_p = sized("XW2").place(XC - 5 * LATCH_PITCH + 50 - 405, LATCH_P)
switch_m = sized("XW1").place(mirror(XC - 5 * LATCH_PITCH + 50) - 405, LATCH_P)

# latch nodes of the outer devices on the upper track, each on its own side
for x in (reset_p.s(1), switch_p.s(1), reset_m.s(0), switch_m.s(0)):
    wire(1, (x, LATCH_P), (x, UPPER_TRACK), width=160)
    via(1, x, UPPER_TRACK)
reset_p.strap(0, VDD_RAIL + 500)
reset_m.strap(1, VDD_RAIL + 500)

# switch outer ends to the load columns on the lower track. Both columns
# start at IP's track, IM's a stub below its own.
for device, index, net_x in ((switch_p, 0, IP_X), (switch_m, 1, IM_X)):
    x = device.s(index)
    wire(1, (x, LATCH_P), (x, LOWER_TRACK), width=160)
    via(1, x, LOWER_TRACK)
    wire(2, (x, LOWER_TRACK), (net_x, LOWER_TRACK))
    via(2, net_x, LOWER_TRACK)
    wire(3, (net_x, PAIR_DRAINS[0]), (net_x, LOWER_TRACK))

# Crossing on the axis: XM rises in Metal2 on it, and XP passes under in
# Metal1 from its upper track on the left to its lower track on the right,
# down the equaliser's XP drain
CROSS = 520
via(1, XC - CROSS, UPPER_TRACK)
wire(1, (XC - CROSS, UPPER_TRACK), (equaliser.s(0), UPPER_TRACK), width=290)
wire(1, (equaliser.s(0), LATCH_P), (equaliser.s(0), LOWER_TRACK), (XC + CROSS, LOWER_TRACK), width=160)
via(1, XC + CROSS, LOWER_TRACK)
wire(1, (equaliser.s(1), LATCH_P), (equaliser.s(1), UPPER_TRACK), width=160)
via(1, equaliser.s(1), UPPER_TRACK)
wire(2, (XC, LOWER_TRACK), (XC, UPPER_TRACK))

# Reset pulse gates on one Metal2 line, clock of the switches on another,
# both a step above their pads and mirrored about the axis
PW_X = XC + 3675          # where PW comes down from the logic
pads = [reset_p.gate("top", x=reset_p.s(1)), equaliser.gate("top"), reset_m.gate("top", x=reset_m.s(0))]
for x, y in pads:
    via(1, x, y)
    wire(2, (x, y), (x, PW_Y))
wire(2, (pads[0][0], PW_Y), (pads[2][0], PW_Y))
pads = [switch_p.gate("top"), switch_m.gate("top")]
for x, y in pads:
    via(1, x, y)
    wire(2, (x, y), (x, CLKD_Y))
wire(2, (pads[0][0], CLKD_Y), (pads[1][0], CLKD_Y))

# SR input inverters at the two ends
sense = []
for name_n, name_p, centre, gate_net, out_side in (("XS2N", "XS2P", XC - 6 * LATCH_PITCH, "XP", 0),
                                                    ("XS1N", "XS1P", mirror(XC - 6 * LATCH_PITCH), "XM", 1)):
    device_n = sized(name_n)
    device_n.place(centre - 405, LATCH_N - device_n.height)
    device_p = sized(name_p)
    device_p.place(centre - 405, LATCH_P)
    finger = device_n.fingers[0]
    left, right = finger[0] + device_n.dx, finger[2] + device_n.dx
    rect(POLY, left, LATCH_N, right, LATCH_P)
    out_x, pad_x = device_n.s(out_side), device_n.s(1 - out_side)
    wire(1, (out_x, LATCH_N), (out_x, LATCH_P), width=160)
    rect(POLY, min(left, pad_x - 150), PAD_Y - 150, max(right, pad_x + 150), PAD_Y + 150)
    rect(CONTACT, pad_x - 80, PAD_Y - 80, pad_x + 80, PAD_Y + 80)
    track = UPPER_TRACK
    wire(1, (pad_x, PAD_Y), (pad_x, track), width=260)
    via(1, pad_x, track)
    device_n.strap(1 - out_side, RAIL_LOW + 300)
    device_p.strap(1 - out_side, VDD_RAIL + 500)
    # output a step outwards on the upper track, then straight up in Metal3
    net_x = NP_X if gate_net == "XP" else NM_X
    via(1, out_x, track)
    wire(2, (out_x, track), (net_x, track))
    via(2, net_x, track)
    sense.append((device_n, device_p, pad_x))

# The two latch nodes, each on the upper track on its own side and on the
# lower one across the core on the other side, so that the lines above and
# below the gap see both alike. XP passes the axis in Metal1, which sees
# more of the substrate and the well than XM's step in Metal2, so XM's lower
# run starts 3.2 um beyond XP's outer drain, where the two weigh the same.
wire(2, (sense[0][2], UPPER_TRACK), (XC - CROSS, UPPER_TRACK))
wire(2, (XC, UPPER_TRACK), (sense[1][2], UPPER_TRACK))
wire(2, (core[0][0].s(0) - 3200, LOWER_TRACK), (XC, LOWER_TRACK))
wire(2, (XC + CROSS, LOWER_TRACK), (core[3][0].s(1), LOWER_TRACK))

vdd_rail = tap("ntap1", 1000, width="16.8u").place(XC - 8400, VDD_RAIL)
to_supply("VDD", VDD_RAIL + 500, vdd_rail.x + 200, False)
to_supply("VDD", VDD_RAIL + 500, vdd_rail.x + vdd_rail.width - 200, True)


# Clock and SR logic: NMOS on top, PMOS below, each column one gate with its
# poly running through the gap between the rows, where the gates are
# contacted and the outputs join on five Metal2 tracks. The SR latch is split
# round the clock chain, so that NP and NM each rise straight from their
# inverter to the gate above it.
# NMOS, PMOS, gate pad (strip, track), joined output (strip, track), PMOS
# strip alone in the gap (strip, track), NMOS strips above
COLUMNS = [
    ("XG2N1", "XG2P2", (1, 4), (0, 1), None, {1: "G2"}),
    ("XG2N2", "XG2P1", (1, 0), None, (0, 1), {0: "G2", 1: "VSS"}),
    ("XRN2", "XRP1", (0, 1), None, (1, 3), {0: "VSS", 1: "H2"}),
    ("XRN1", "XRP2", (0, 2), (1, 3), None, {0: "H2"}),
    ("XQN1", "XQP2", (0, 3), (1, 2), None, {0: "H1"}),
    ("XQN2", "XQP1", (1, 1), None, (0, 2), {0: "H1", 1: "VSS"}),
    ("XI1N", "XI1P", (0, 0), (1, 1), None, {0: "VSS"}),
    ("XI2N", "XI2P", (0, 1), (1, 2), None, {0: "VSS"}),
    ("XI3N", "XI3P", (0, 2), (1, 3), None, {0: "VSS"}),
    ("XI4N", "XI4P", (0, 3), (1, 2), None, {0: "VSS"}),
    ("XPN2", "XPP2", (0, 2), (1, 4), None, {0: "CLKC"}),
    ("XM00", "XPP1", (1, 1), None, (0, 4), {0: "VSS", 1: "TE"}),
    ("XM0", None, (None, 3), None, None, {0: "TE", 1: "TS"}),
    ("XG1N2", "XG1P1", (1, 0), None, (0, 1), {0: "VSS", 1: "G1"}),
    ("XG1N1", "XG1P2", (0, 4), (1, 1), None, {0: "G1"}),
]
# rows from the widest device of each, with room to grow
WIDEST_P = max(width_of(column[1]) for column in COLUMNS if column[1])
WIDEST_N = max(width_of(column[0]) for column in COLUMNS)
LOGIC_P = VDD_RAIL + 1000 + 700 + WIDEST_P + LOGIC_ROOM   # top of the logic PMOS
LOGIC_N = LOGIC_P + 3200   # bottom of the logic NMOS
T = [LOGIC_P + 500 * (k + 1) for k in range(5)]
LINK_Y = LOGIC_N + WIDEST_N + 400 + LOGIC_ROOM
SB_Y = LINK_Y + 600
HIGH_RAIL = LINK_Y + 1000

logic = []
for index, (name_n, name_p, pad, out, alone, above) in enumerate(COLUMNS):
    centre = XC + 1050 * (index - 7)
    device_n = sized(name_n).place(centre - 405, LOGIC_N)
    device_p = None
    if name_p:
        device_p = sized(name_p)
        device_p.place(centre - 405, LOGIC_P - device_p.height)
    finger = device_n.fingers[0]
    left, right = finger[0] + device_n.dx, finger[2] + device_n.dx
    strip, track = pad
    pad_x = centre if strip is None else device_n.s(strip)
    pad_y = T[track]
    rect(POLY, left, pad_y - 150 if device_p is None else LOGIC_P, right, LOGIC_N)
    rect(POLY, min(left, pad_x - 150), pad_y - 150, max(right, pad_x + 150), pad_y + 150)
    rect(CONTACT, pad_x - 80, pad_y - 80, pad_x + 80, pad_y + 80)
    rect(METAL[1], pad_x - 145, pad_y - 165, pad_x + 145, pad_y + 165)
    via(1, pad_x, pad_y)
    if out:
        x = device_n.s(out[0])
        wire(1, (x, LOGIC_P), (x, LOGIC_N), width=160)
        via(1, x, T[out[1]])
    if alone:
        x = device_p.s(alone[0])
        wire(1, (x, LOGIC_P), (x, T[alone[1]]), width=160)
        via(1, x, T[alone[1]])
    if device_p:
        busy = [item[0] for item in (out, alone) if item]
        for i in (0, 1):
            if i not in busy:
                device_p.strap(i, VDD_RAIL + 500)
    for i, net in above.items():
        device_n.strap(i, HIGH_RAIL + 300 if net == "VSS" else LINK_Y)
    logic.append((device_n, device_p, pad_x))


def n_strip(index, i):
    return logic[index][0].s(i)


def p_strip(index, i):
    return logic[index][1].s(i)


def pad_of(index):
    return logic[index][2]


# Metal2 tracks in the gap
wire(2, (pad_of(1), T[0]), (pad_of(13), T[0]))                     # CLKC
wire(2, (n_strip(0, 0), T[1]), (pad_of(2), T[1]))                  # RB
wire(2, (n_strip(6, 1), T[1]), (pad_of(11), T[1]))                 # CLKB
wire(2, (p_strip(13, 0), T[1]), (n_strip(14, 1), T[1]))            # SB
wire(2, (pad_of(3), T[2]), (p_strip(5, 0), T[2]))                  # Q
wire(2, (n_strip(7, 1), T[2]), (pad_of(8), T[2]))                  # CLKD
wire(2, (n_strip(9, 1), T[2]), (pad_of(10), T[2]))                 # E2
wire(2, (p_strip(2, 1), T[3]), (pad_of(4), T[3]))                  # QB
wire(2, (n_strip(8, 1), T[3]), (pad_of(12), T[3]))                 # E1
wire(2, (NP_X, T[4]), (pad_of(0), T[4]))                           # NP
wire(2, (n_strip(10, 1), T[4]), (p_strip(11, 0), T[4]))            # PW
wire(2, (pad_of(14), T[4]), (NM_X, T[4]))                          # NM
label(2, "Q", (pad_of(3) + p_strip(5, 0)) // 2, T[2])
label(2, "QB", (p_strip(2, 1) + pad_of(4)) // 2, T[3])

# internal nodes of the series stacks, above the NMOS
for first, i, second, j in ((0, 1, 1, 0), (2, 1, 3, 0), (4, 0, 5, 0), (11, 1, 12, 0), (13, 1, 14, 0)):
    wire(1, (n_strip(first, i), LINK_Y), (n_strip(second, j), LINK_Y))

high_rail = tap("ptap1", 600, width="15u").place(XC - 7500, HIGH_RAIL)
for x in VDD_X + VSS_X:
    wire(3, (x, 700), (x, HIGH_RAIL + 300), width=600)
to_supply("VSS", HIGH_RAIL + 300, high_rail.x + 200, False)
to_supply("VSS", HIGH_RAIL + 300, high_rail.x + high_rail.width - 200, True)

# SR inputs straight up from their inverters
for net_x, y in ((NP_X, UPPER_TRACK), (NM_X, UPPER_TRACK)):
    wire(3, (net_x, y), (net_x, T[4]))
    via(2, net_x, T[4])

# SB across the clock chain, over the NMOS
for x in (pad_of(5), p_strip(13, 0)):
    via(2, x, T[1])
    wire(3, (x, T[1]), (x, SB_Y))
    via(2, x, SB_Y)
island(2, pad_of(5), T[1])
wire(2, (pad_of(5), SB_Y), (p_strip(13, 0), SB_Y))

# CLKD down to the latch switches
x = (n_strip(7, 1) + pad_of(8)) // 2
via(2, x, T[2])
wire(3, (x, T[2]), (x, CLKD_Y))
via(2, x, CLKD_Y)

# PW down to the reset devices
assert PW_X == (n_strip(10, 1) + p_strip(11, 0)) // 2
via(2, PW_X, T[4])
wire(3, (PW_X, T[4]), (PW_X, PW_Y))
via(2, PW_X, PW_Y)

# CLKC: from the source of XPN2 down to the track, and down the axis on
# Metal4 to XN0, away from the latch load columns: beside one of them, its
# edges land on one latch node only.
x = n_strip(10, 0)
stack(x, LINK_Y, 1, 3)
wire(3, (x, LINK_Y), (x, T[0]))
stack(x, T[0], 2, 4)
wire(4, (x, T[0]), (XC, T[0]), (XC, CLOSER - 420), (CLKC_X, CLOSER - 420))
stack(CLKC_X, CLOSER - 420, 2, 4)
wire(2, (CLKC_X, CLOSER - 420), (closer.s(0), CLOSER - 420))
label(4, "CLKC", XC, 66000)

# TS up the axis through the latch, along the VDD tap, then up to XM0
TS_RAIL = VDD_RAIL + 500
x = n_strip(12, 1)
wire(3, (XC, TS_JOG), (XC, TS_RAIL))
via(2, XC, TS_RAIL)
wire(2, (XC, TS_RAIL), (x, TS_RAIL))
via(2, x, TS_RAIL)
wire(3, (x, TS_RAIL), (x, LINK_Y))
stack(x, LINK_Y, 1, 3)


# Wells and implants
left = min(device.x for device in (sense[0][1], logic[0][1])) - 310
right = max(vdd_rail.x + vdd_rail.width, logic[14][1].x + logic[14][1].width) + 310
rect(NWELL, min(left, vdd_rail.x - 310), LATCH_P - 410, right, LOGIC_P + 310)
# One implant over each PMOS row, because the PCells' own implants leave
# slivers under the pSD spacing between neighbours.
row_c = [sense[0][1], switch_p, reset_p] + [device_p for _, device_p, _, _ in core] + \
    [equaliser, reset_m, switch_m, sense[1][1]]
rect(PIMPLANT, min(d.x for d in row_c) - 180, LATCH_P - 300, max(d.x + d.width for d in row_c) + 180,
     max(d.top for d in row_c) + 300)
row_b = [device_p for _, device_p, _ in logic if device_p]
rect(PIMPLANT, min(d.x for d in row_b) - 180, min(d.y for d in row_b) - 300,
     max(d.x + d.width for d in row_b) + 180, LOGIC_P + 300)

# Fill exclusion of the kit (the nofill datatype of each layer that its
# filler macros read), over the quad, the comparator pair and the latch, so
# that chip fill lands nowhere near them instead of landing on one side.
NOFILL = [layout.layer(160, 0)]


def keep_fill_off(devices, margin=1000):
    box = (min(d.x for d in devices) - margin, min(d.y for d in devices) - margin,
           max(d.x + d.width for d in devices) + margin, max(d.top for d in devices) + margin)
    for layer in NOFILL:
        rect(layer, *box)


keep_fill_off(lower + upper + [device for pair_of in dummies for device in pair_of])
keep_fill_off(pair)
keep_fill_off(loads)
keep_fill_off([switch_p, switch_m] + [device for column in core for device in column[:2]])

layout.write(GDS)
print("slice: %.2f x %.2f um" % (top.bbox().width() / 1000, top.bbox().height() / 1000))


# Picture
view = pya.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()
view.save_image(PICTURE, 330, 1100)
