# gs_core layout

import os
import re
import sys
from collections import defaultdict

import klayout.db as db

BUILD = os.environ.get("LAYOUT_DIR", "build/layout")
DEVICES = os.path.join(BUILD, "devices")
TABLE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "devices.tcl")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44),
    "m5": (72, 20),
}
PIN = {"m1": (68, 16, 68, 5), "m2": (69, 16, 69, 5), "m3": (70, 16, 70, 5),
       "m4": (71, 16, 71, 5)}
SPACE = {"li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3, "m5": 1.6}

# via size, spacing and enclosure
VIA = {
    "via1": ("m1", "m2", 0.15, 0.17, 0.085),
    "via2": ("m2", "m3", 0.20, 0.20, 0.085),
    "via3": ("m3", "m4", 0.20, 0.20, 0.09),
    "via4": ("m4", "m5", 0.80, 0.80, 0.31),
}
STACK = ["m1", "via1", "m2", "via2", "m3", "via3", "m4", "via4", "m5"]
PAD = {"m1": 0.32, "m2": 0.37, "m3": 0.5, "m4": 0.5, "m5": 1.6}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("gs_core")
shapes = defaultdict(list)
drawn_in_cells = defaultdict(list)
labels = []
PMOS_BOXES = []


def box(x0, y0, x1, y1):
    return db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


GRID = 0.005


def snap(v):
    return round(v / GRID) * GRID


def draw(layer, net, b):
    shapes[(layer, net)].append(db.DBox(snap(b.left), snap(b.bottom), snap(b.right), snap(b.top)))


def tag(layer, net, b):
    drawn_in_cells[(layer, net)].append(b)


def rect(layer, net, x0, y0, x1, y1):
    draw(layer, net, box(x0, y0, x1, y1))


def hwire(layer, net, x0, x1, y, width):
    rect(layer, net, x0, y - width / 2, x1, y + width / 2)


def vwire(layer, net, x, y0, y1, width):
    rect(layer, net, x - width / 2, y0, x + width / 2, y1)


# fill a rectangle with cuts
def vias(name, net, b):
    lower, upper, size, space, enclose = VIA[name]
    inner = b.enlarged(-enclose, -enclose)
    nx = max(1, int((inner.width() + space + 1e-6) // (size + space)))
    ny = max(1, int((inner.height() + space + 1e-6) // (size + space)))
    x0 = b.center().x - (nx * size + (nx - 1) * space) / 2
    y0 = b.center().y - (ny * size + (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            draw(name, net, db.DBox(x, y, x + size, y + size))


# stack vias between two metals
def stack(net, x, y, lower, upper, width=None, height=None):
    i, j = STACK.index(lower), STACK.index(upper)
    pads = {}
    for k in range(i, j + 1, 2):
        metal = STACK[k]
        w = max(PAD[metal], width or 0)
        h = max(PAD[metal], height or width or 0)
        if metal == "m4" and upper == "m5":
            w, h = max(w, PAD["m5"]), max(h, PAD["m5"])
        pads[metal] = db.DBox(x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        draw(metal, net, pads[metal])
    for k in range(i + 1, j, 2):
        a, b = pads[STACK[k - 1]], pads[STACK[k + 1]]
        vias(STACK[k], net, a & b)


def label(layer, net, x, y):
    text_layer, text_type = PIN[layer][2:]
    labels.append((None, None, text_layer, text_type, net, db.DBox(x, y, x, y)))


def pin(layer, net, x0, y0, x1, y1):
    pin_layer, pin_type, text_layer, text_type = PIN[layer]
    b = box(x0, y0, x1, y1)
    draw(layer, net, b)
    labels.append((pin_layer, pin_type, text_layer, text_type, net, b))


# read the device table
def read_table(path):
    text = open(path).read()
    body = re.search(r"set devices \{(.*?)\n\}", text, re.S)
    if not body:
        sys.exit("no device table in %s" % path)
    rows = {}
    for line in body.group(1).splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 6:
            sys.exit("bad device row in %s: %s" % (path, line.strip()))
        name, generator, width, length, fingers, cover = fields
        rows[name] = {"generator": generator, "w": width, "l": length,
                      "nf": None if fingers == "-" else int(fingers), "cover": cover}
    return rows


# read and sort a device cell
CELLS = {}


def load(name):
    path = os.path.join(DEVICES, name + ".gds")
    part = db.Layout()
    part.read(path)
    source = part.top_cell()
    cell = layout.create_cell(name)
    cell.copy_tree(source)
    info = {"cell": cell, "bbox": cell.dbbox()}

    def boxes(layer):
        index = layout.find_layer(*LAYERS[layer])
        if index is None:
            return []
        return [s.dbbox() for s in cell.shapes(index).each() if not s.is_text()]

    for layer in ("m1", "m3", "m4", "nwell"):
        info[layer] = boxes(layer)
    info["pmos"] = bool(info["nwell"])
    CELLS[name] = info
    return info


def load_mos(name):
    info = load(name)
    diff = [s.dbbox() for s in info["cell"].shapes(layout.find_layer(*LAYERS["diff"])).each()][0]
    ring = [b for b in info["m1"]
            if b.width() > 1.0 and b.height() < 0.3 and b.top < diff.bottom][0]
    strips = sorted([b for b in info["m1"] if b != ring
                     and b.bottom < diff.top and b.top > diff.bottom],
                    key=lambda b: b.left)
    pads = sorted([b for b in info["m1"] if b != ring and b not in strips],
                  key=lambda b: b.left)
    info.update(diff=diff, ring=ring, yb=ring.bottom, strips=strips,
                top_pads=[b for b in pads if b.bottom > diff.top],
                bottom_pads=[b for b in pads if b.top < diff.bottom],
                height=info["bbox"].top - ring.bottom)
    return info


def width(name):
    return CELLS[name]["bbox"].width()


def height(name):
    return CELLS[name]["height"]


def kind(name):
    return "p" if CELLS[name]["pmos"] else "n"


class Mos:
    # Local x is the cell's own, and d is the distance from the ring's outer edge (the
    # rail line) into the cell. An up device has its ring at the bottom.

    def __init__(self, name, x, rail, up=True, mirror=False):
        self.name = name
        self.info = CELLS[name]
        self.x, self.rail, self.up, self.mirror = x, rail, up, mirror
        yb = self.info["yb"]
        if up:
            code = db.DTrans.M90 if mirror else db.DTrans.R0
            self.trans = db.DTrans(code, x, rail - yb)
        else:
            code = db.DTrans.R180 if mirror else db.DTrans.M0
            self.trans = db.DTrans(code, x, rail + yb)
        top.insert(db.DCellInstArray(self.info["cell"].cell_index(), self.trans))
        self.pmos = self.info["pmos"]
        self.supply = "VDD" if self.pmos else "VSS"
        tag("m1", self.supply, self.trans * self.info["ring"])
        self.bbox = self.trans * self.info["bbox"]
        if self.pmos:
            PMOS_BOXES.append(self.bbox)

    def X(self, xl):
        return self.x - xl if self.mirror else self.x + xl

    def Y(self, d):
        return self.rail + d if self.up else self.rail - d

    def local(self, b):
        return self.trans * b

    def rect(self, layer, net, xl0, d0, xl1, d1):
        draw(layer, net, box(self.X(xl0), self.Y(d0), self.X(xl1), self.Y(d1)))

    def sx(self, k):
        return self.info["strips"][k].center().x

    def gx(self, k):
        return self.X(self.sx(k))

    def d(self, y):
        return y - self.info["yb"]

    def point(self, xl, d):
        return self.X(xl), self.Y(d)

    # find the strip span
    def span(self):
        strip = self.info["strips"][0]
        return self.d(strip.bottom), self.d(strip.top)

    def gate_d(self):
        return self.d(self.info["top_pads"][0].center().y)

    def strips(self, net, ks):
        for k in ks:
            tag("m1", net, self.local(self.info["strips"][k]))

    def loc(self, x):
        return self.x - x if self.mirror else x - self.x

    # run a met2 bus over strips
    def bus(self, net, ks, d, h=0.5, reach=()):
        self.strips(net, ks)
        xs = [self.sx(k) for k in ks]
        ends = [self.loc(x) for x in reach]
        x0 = min([min(xs) - 0.16] + [x - 0.2 for x in ends])
        x1 = max([max(xs) + 0.16] + [x + 0.2 for x in ends])
        self.rect("m2", net, x0, d - h / 2, x1, d + h / 2)
        for x in xs:
            b = box(self.X(x - 0.16), self.Y(d - h / 2), self.X(x + 0.16), self.Y(d + h / 2))
            draw("m1", net, b)
            vias("via1", net, b)

    def gate(self, net, side=-1):
        # At L = 0.15 the generator alternates gate contacts between both ends of the
        # fingers, so the two bars are joined by a met1 link on one side.
        tops = self.info["top_pads"]
        bottoms = self.info["bottom_pads"]
        for b in tops + bottoms:
            tag("m1", net, self.local(b))
        t = tops[0]
        x0 = min(b.left for b in tops)
        x1 = max(b.right for b in tops)
        if bottoms:
            first = self.info["strips"][0] if side < 0 else self.info["strips"][-1]
            if side < 0:
                link0, link1 = first.left - 0.5, first.left - 0.21
            else:
                link0, link1 = first.right + 0.21, first.right + 0.5
            bb = bottoms[0]
            self.rect("m1", net, min(x0, link0), self.d(t.bottom), max(x1, link1), self.d(t.top))
            bx0 = min(b.left for b in bottoms)
            bx1 = max(b.right for b in bottoms)
            self.rect("m1", net, min(bx0, link0), self.d(bb.bottom), max(bx1, link1), self.d(bb.top))
            self.rect("m1", net, link0, self.d(bb.bottom), link1, self.d(t.top))
        else:
            self.rect("m1", net, x0, self.d(t.bottom), x1, self.d(t.top))

    # stack up from the gate bar
    def gate_stack(self, net, xl, upto="m3", out=0.2):
        d = self.d(self.info["top_pads"][0].bottom) + out
        stack(net, self.X(xl), self.Y(d), "m1", upto)
        return self.point(xl, d)


class Part:
    def __init__(self, name, x, y, mirror=False, flip=False):
        self.info = CELLS[name]
        code = db.DTrans.M90 if mirror else db.DTrans.R0
        if flip:
            code = db.DTrans.R180 if mirror else db.DTrans.M0
        self.trans = db.DTrans(code, x, y)
        self.x, self.y, self.mirror = x, y, mirror
        top.insert(db.DCellInstArray(self.info["cell"].cell_index(), self.trans))
        self.bbox = self.trans * self.info["bbox"]

    # tag the top and bottom plates
    def plates(self, top_net, bottom_net):
        plate = max(self.info["m4"], key=lambda b: b.area())
        for b in self.info["m4"]:
            tag("m4", top_net if b == plate else bottom_net, self.trans * b)
        for b in self.info["m3"]:
            tag("m3", bottom_net, self.trans * b)
        self.plate = self.trans * plate
        self.bottom = self.trans * max(self.info["m3"], key=lambda b: b.area())
        return self.plate


GAP = 0.5
WELL_GAP = 1.5


# pack cells from an edge
def pack(names, edge, direction=1):
    centres = []
    previous = None
    for name in names:
        if previous is not None:
            edge += direction * (GAP if kind(name) == kind(previous) else WELL_GAP)
        centres.append(edge + direction * width(name) / 2)
        edge += direction * width(name)
        previous = name
    return centres


def packed_width(names):
    return abs(pack(names, 0.0)[-1]) + width(names[-1]) / 2 if names else 0.0


# bring one strip out on met2
def lead(dev, k, net, d, side, out=0.85):
    dev.strips(net, [k])
    x = dev.sx(k)
    b = box(dev.X(x - 0.16), dev.Y(d - 0.16), dev.X(x + 0.16), dev.Y(d + 0.16))
    draw("m1", net, b)
    vias("via1", net, b)
    dev.rect("m2", net, x - side * 0.16, d - 0.16, side * (out + 0.25), d + 0.16)
    return dev.point(side * out, d)


# bring one finger out on met2
def single(dev, low_net, high_net, d_low, d_high, out=0.85):
    return lead(dev, 0, low_net, d_low, -1, out), lead(dev, 1, high_net, d_high, 1, out)


# tie a point to a rail
RAIL_STACKS = defaultdict(list)


def tie(net, point, y_rail, width=0.4):
    x, y = point
    stack(net, x, y, "m2", "m3")
    vwire("m3", net, x, y, y_rail, width)
    stack(net, x, y_rail, "m1", "m3", width=width if width > 0.5 else None)
    RAIL_STACKS[round(y_rail, 3)].append(x)


# find a free rail spot
def free_x(x, y_rail, step=-0.5):
    taken = RAIL_STACKS[round(y_rail, 3)]
    while any(abs(x - other) <= 0.9 for other in taken):
        x += step
    return x


# strap a bus to its rail
def straps(dev, net, ks, d_bus, y_rail, clear=(), width=0.6):
    taken = RAIL_STACKS[round(y_rail, 3)]
    placed = []
    for k in ks[1::2] + ks[0::2]:
        x = dev.gx(k)
        if len(placed) < max(1, len(ks) // 2) and all(
                abs(x - other) > 0.9 for other in list(taken) + list(clear) + placed):
            tie(net, dev.point(dev.sx(k), d_bus), y_rail, width)
            placed.append(x)
    if not placed:
        sys.exit("no room to strap %s of %s to its rail" % (net, dev.name))


# join two points on met3
def riser(net, x, y0, y1, lower0="m2", lower1="m2", width=0.4):
    stack(net, x, y0, lower0, "m3")
    stack(net, x, y1, lower1, "m3")
    if abs(y1 - y0) < 1.2:
        width = max(width, PAD["m3"])
    vwire("m3", net, x, min(y0, y1), max(y0, y1), width)


def mos_gate(dev, net, xl, side=-1, upto="m3"):
    dev.gate(net, side)
    return dev.gate_stack(net, xl, upto)


# collect and draw the tracks
TRACKS = {}
ATTACH = defaultdict(list)


def to_track(net, point, level=None, lower="m2", width=0.4):
    level = level or net
    x, y = point
    y1 = TRACKS[level]
    stack(net, x, y, lower, "m3")
    if abs(y1 - y) < 1.2:
        width = max(width, PAD["m3"])
    vwire("m3", net, x, min(y, y1), max(y, y1), width)
    stack(net, x, y1, "m3", "m4")
    ATTACH[(net, level)].append(x)


LINE_LAYER = {}


def draw_tracks():
    for (net, level), xs in sorted(ATTACH.items()):
        layer = LINE_LAYER.get(level, "m4")
        width = 0.3 if layer == "m2" else 0.4
        hwire(layer, net, min(xs) - 0.25, max(xs) + 0.25, TRACKS[level], width)


def odd(dev):
    return list(range(1, len(dev.info["strips"]), 2))


def even(dev):
    return list(range(0, len(dev.info["strips"]), 2))


# read the device cells
print("reading device cells from %s" % DEVICES)
TABLE_ROWS = read_table(TABLE)
for name, row in TABLE_ROWS.items():
    if row["generator"].startswith(("nfet", "pfet")):
        load_mos(name)
    else:
        load(name)

# number the rows from the top
RAIL = 2.0
INNER_RAIL = 1.5
RING = 0.23
CHANNEL_LOW = 3.2
CHANNEL_HIGH = 2.6
INVERTERS = 6

R1_SIDE = ["s1_load", "wk_hold_p"]
R3_SIDE = ["wk_hold_p", "wk_hold_n"]
R3_OUTER = ["s2_drive", "s2_head", "wk_clamp_p"]
R4_OUTER = ["s2_switch", "s2_sink", "s2_bypass", "wk_clamp_n"]
R1_CENTRE = ["cm_diode", "cm_head", "s1_head", "cm_diode"]
LOW_ROW = ["cm_pair", "cm_tail", "cm_pair", "cm_switch", "s1_switch", "s1_tail"]


def tallest(names):
    return max(height(name) for name in names)


# set the rail lines and rails
# An inverter tile has its NMOS up on VSS and its PMOS hanging from its own rail, gates facing.
INV_GATE_GAP = 0.6
inv_n_top = height("inv_n")
inv_pitch = max(width("inv_n"), width("inv_p")) + 0.6
VSS_RAIL = (-RAIL / 2, RAIL / 2)
up_rail = VSS_RAIL[1] - RING
down_rail = VSS_RAIL[0] + RING
inv_rail = up_rail + inv_n_top + INV_GATE_GAP + height("inv_p")
INV_RAIL = (inv_rail - RING, inv_rail - RING + INNER_RAIL)

r4_top = up_rail + max(tallest(R4_OUTER), INV_RAIL[1] - up_rail)
mid_rail = r4_top + CHANNEL_LOW + max(tallest(R3_OUTER + R3_SIDE), height("s1_eqp"))
MID_RAIL = (mid_rail - RING, mid_rail - RING + INNER_RAIL)
r2_rail = MID_RAIL[1] - RING
r2_top = r2_rail + max(height("s1_casc"), height("cm_casc"))
top_rail = r2_top + CHANNEL_HIGH + max(tallest(R1_SIDE), tallest(R1_CENTRE))
TOP_RAIL = (top_rail - RING, top_rail - RING + RAIL)

# set the columns
centre_width = packed_width(R1_CENTRE)
centre_x = pack(R1_CENTRE, -centre_width / 2)
XC = max(centre_width / 2, width("pair") / 2 + WELL_GAP + width("s1_eqp"))
XI0 = XC + WELL_GAP
XI1 = XI0 + max(width("s1_casc"), packed_width(R1_SIDE), INVERTERS * inv_pitch)
XO0 = XI1 + WELL_GAP
XO1 = XO0 + max(width("cc"), packed_width(R3_OUTER), packed_width(R4_OUTER))
print("columns: centre %.2f, inner %.2f to %.2f, outer %.2f to %.2f" % (XC, XI0, XI1, XO0, XO1))
print("rows: VSS %.2f, inverters %.2f, mid %.2f, cascodes %.2f to %.2f, top %.2f" % (
    VSS_RAIL[1], INV_RAIL[0], MID_RAIL[0], r2_rail, r2_top, TOP_RAIL[1]))
SIDES = ((-1, "p"), (1, "n"))
BOTTOM_RINGS = []

# place the centre
diode = {}
replica = {}
for x, name, side in zip(centre_x, R1_CENTRE, ("p", None, None, "n")):
    if name == "cm_diode":
        diode[side] = Mos(name, x, top_rail, up=False, mirror=x < 0)
        edge = (centre_width / 2 - width("cm_casc") / 2) * (1 if x > 0 else -1)
        replica[side] = Mos("cm_casc", edge, r2_rail, mirror=x < 0)
cm_head = Mos("cm_head", centre_x[1], top_rail, up=False)
s1_head = Mos("s1_head", centre_x[2], top_rail, up=False)
park = Mos("cm_park_p", 0.0, r2_rail)
# The park NMOS stands just above the VDD rail, so that its ring clears the rail in met1.
park_n = Mos("cm_park_n", -(width("cm_park_p") / 2 + WELL_GAP + width("cm_park_n") / 2),
             MID_RAIL[1] + 0.25)
pair = Mos("pair", 0.0, up_rail)
eqp = Mos("s1_eqp", -(width("pair") / 2 + WELL_GAP + width("s1_eqp") / 2), mid_rail, up=False)
eqn = Mos("s1_eqn", width("pair") / 2 + GAP + width("s1_eqn") / 2, up_rail)

# place the mirrored columns
# The o1 hold NMOS hangs just under the VDD rail, so that its ring clears the rail in met1.
HOLD_RAIL = MID_RAIL[0] - 0.25
load_dev, casc, hold_x, hold_o1, hold_n, drive, head2, clamp_p, switch2, sink, bypass, clamp_n, cc = (
    {} for _ in range(13))
for sign, side in SIDES:
    mirror = sign < 0
    xs = pack(R1_SIDE, XI0)
    load_dev[side] = Mos("s1_load", sign * xs[0], top_rail, up=False, mirror=mirror)
    hold_x[side] = Mos("wk_hold_p", sign * xs[1], top_rail, up=False, mirror=mirror)
    casc[side] = Mos("s1_casc", sign * (XI0 + width("s1_casc") / 2), r2_rail, mirror=mirror)
    xs = pack(R3_SIDE, XI0)
    hold_o1[side] = Mos("wk_hold_p", sign * xs[0], mid_rail, up=False, mirror=mirror)
    hold_n[side] = Mos("wk_hold_n", sign * xs[1], HOLD_RAIL, up=False, mirror=mirror)
    xs = pack(R3_OUTER, XO0)
    drive[side] = Mos("s2_drive", sign * xs[0], mid_rail, up=False, mirror=mirror)
    head2[side] = Mos("s2_head", sign * xs[1], mid_rail, up=False, mirror=mirror)
    clamp_p[side] = Mos("wk_clamp_p", sign * xs[2], mid_rail, up=False, mirror=mirror)
    xs = pack(R4_OUTER, XO0)
    switch2[side] = Mos("s2_switch", sign * xs[0], up_rail, mirror=mirror)
    sink[side] = Mos("s2_sink", sign * xs[1], up_rail, mirror=mirror)
    bypass[side] = Mos("s2_bypass", sign * xs[2], up_rail, mirror=mirror)
    clamp_n[side] = Mos("wk_clamp_n", sign * xs[3], up_rail, mirror=mirror)
    cc_y = MID_RAIL[1] + 0.8 + CELLS["cc"]["bbox"].height() / 2
    cc[side] = Part("cc", sign * (XO0 + width("cc") / 2), cc_y, mirror=mirror)

# place the inverter tiles
tiles = {}
for sign, side in SIDES:
    tiles[side] = []
    for i in range(INVERTERS):
        x = sign * (XI0 + inv_pitch / 2 + i * inv_pitch)
        n = Mos("inv_n", x, up_rail, mirror=sign < 0)
        p = Mos("inv_p", x, inv_rail, up=False, mirror=sign < 0)
        tiles[side].append((n, p))

# place C_b and R_b under each sink, mirrored
# Each C_b keeps a lane on its inner side, where vbs comes down to its R_b.
LANE = 1.2
low_width = packed_width(LOW_ROW) + 1.0 + width("csg")
X_EDGE = max(XO1 + 2.3, low_width / 2 + width("cb") + LANE)
cb, rb = {}, {}
for sign, side in SIDES:
    cb_top = VSS_RAIL[0] - 0.6
    cb[side] = Part("cb", sign * (X_EDGE - width("cb") / 2),
                    cb_top - CELLS["cb"]["bbox"].height() / 2, mirror=sign > 0)
    rb_top = cb[side].bbox.bottom - 0.3
    rb[side] = Part("rb", sign * (X_EDGE - width("rb") / 2),
                    rb_top - CELLS["rb"]["bbox"].height() / 2, mirror=sign > 0)
X_LANE = {side: sign * (X_EDGE - width("cb") - LANE / 2) for sign, side in SIDES}
CB_STRIP = {}
for sign, side in SIDES:
    plate = cb[side].plates("gs" + side, "o1" + side)
    CB_STRIP[side] = [cb[side].trans * b for b in cb[side].info["m4"]
                      if cb[side].trans * b != plate][0]

# place the lower row and the lag capacitor between them
low_x = pack(LOW_ROW, X_LANE["p"] + LANE / 2)
low = [Mos(name, x, down_rail, up=False) for x, name in zip(low_x, LOW_ROW)]
cm_pair1, cm_tail, cm_pair2, cm_switch, s1_switch, s1_tail = low
csg_x = s1_tail.bbox.right + 1.0 + width("csg") / 2
csg = Part("csg", csg_x, VSS_RAIL[0] - 1.0 - CELLS["csg"]["bbox"].height() / 2)
low_bottom = down_rail - tallest(LOW_ROW)

# put the sense resistors and capacitors under the row
rs_top = low_bottom - 3.0
rs = Part("rs", cm_pair1.bbox.left + 1.5 + width("rs") / 2,
          rs_top - CELLS["rs"]["bbox"].height() / 2)
cs = {}
x = rs.bbox.right + 1.5
for side in ("p", "n"):
    cs[side] = Part("cs", x + width("cs") / 2, rs_top - 1.0 - CELLS["cs"]["bbox"].height() / 2)
    x += width("cs") + 1.5

# Hang the sense hold switch under the stage-1 tail, beside the lag capacitor, because
# at the end of the row it set the core's width.
cm_hold = Mos("cm_hold", csg.bbox.left - 5.0, rs_top, up=False)
print("lower row from %.2f to %.2f, csg to %.2f, C_b from %.2f" % (
    low[0].bbox.left, s1_tail.bbox.right, csg.bbox.right, cb["n"].bbox.left))


VSS_Y = sum(VSS_RAIL) / 2
MID_Y = sum(MID_RAIL) / 2
TOP_Y = sum(TOP_RAIL) / 2
INV_Y = sum(INV_RAIL) / 2
RISER = XC + WELL_GAP / 2
GAP_LANE = (XI1 + XO0) / 2

# set the centre lanes
LANE_EN3 = park.x
LANE_EN_B3 = cm_head.bbox.right - 1.0
LANE_EN_B1 = LANE_EN_B3 + 6.6
LANE_VBN = LANE_EN_B1 + 2.0
LANE_EN1 = eqp.x + 0.3
LANE_VCMFB = -(XC - 0.97)
CENTRE_LANES = [LANE_EN3, LANE_EN_B3, LANE_EN_B1, LANE_VBN, LANE_EN1, LANE_VCMFB]

# draw the supply rails across the core
for net, (y0, y1) in (("VSS", VSS_RAIL), ("VDD", MID_RAIL), ("VDD", TOP_RAIL)):
    rect("m1", net, -X_EDGE, y0, X_EDGE, y1)
pin("m1", "VSS", -X_EDGE, VSS_RAIL[0], -X_EDGE + 3.0, VSS_RAIL[1])
pin("m1", "VDD", -X_EDGE, TOP_RAIL[0], -X_EDGE + 3.0, TOP_RAIL[1])

# Join the VDD rails outside each Cc, because other met3 must keep 1.2 um from its
# bottom plate.
for sign in (-1, 1):
    x = sign * (XO1 + 1.6)
    vwire("m3", "VDD", x, MID_Y, TOP_Y, 0.8)
    stack("VDD", x, MID_Y, "m1", "m3", width=0.8)
    stack("VDD", x, TOP_Y, "m1", "m3", width=0.8)

# Feed each inverter rail up the outer tile's VDD tie, which clears every tile output.
for sign, side in SIDES:
    rect("m1", "VDD", sign * (XI0 - 0.3), INV_RAIL[0], sign * (XI1 + 0.2), INV_RAIL[1])
    x = tiles[side][-1][1].X(-0.85)
    vwire("m3", "VDD", x, INV_Y, MID_Y, 0.6)
    stack("VDD", x, INV_Y, "m1", "m3", width=0.6)
    stack("VDD", x, MID_Y, "m1", "m3", width=0.6)

# set the met4 tracks
for i, level in enumerate(("en1", "en_b1", "en_b3", "en3", "rst_b", "amp_en", "en2", "vbn",
                           "en_b4", "en_b2", "VCMO", "en4", "rst2", "vbs")):
    TRACKS[level] = INV_RAIL[1] + 0.6 + 0.9 * i

# share levels with tracks that stay on the other side of the axis
TRACKS["rst"] = TRACKS["en1"]
TRACKS["rst_b2"] = TRACKS["en_b3"]
TRACKS["rst_int"] = TRACKS["en3"]

# draw the pair's buses
half = TABLE_ROWS["pair"]["nf"]
units = ("ABBA" * half)[:half]
if len(pair.info["strips"]) != 2 * half + 3:
    sys.exit("pair cell has %d strips, expected %d" % (len(pair.info["strips"]), 2 * half + 3))
lo, hi = pair.span()
d_pair = {"o1n": lo + 0.5 * (hi - lo), "o1p": lo + 0.62 * (hi - lo)}
last = 2 * half + 2
tail_strips = [0] + list(range(1, last, 2)) + [last]
pair.bus("tail", tail_strips, lo + 0.7, reach=[s1_switch.x])
label("m2", "tail", pair.X(pair.sx(1)), pair.Y(lo + 0.7))
drains = {"o1p": [], "o1n": []}
for j, unit in enumerate(units):
    drains["o1p" if unit == "A" else "o1n"].append(2 * j + 2)
eq_o1n_x = eqp.x + 1.85
pair.bus("o1p", drains["o1p"], d_pair["o1p"], reach=[-RISER, eqn.x - 0.85])
pair.bus("o1n", drains["o1n"], d_pair["o1n"], reach=[eq_o1n_x, RISER])

# tie each dummy gate to its outer strip, so that LVS drops the dummy
pads = pair.info["top_pads"]
finger_net = ["tail"] + [("gp" if u == "A" else "gn") for u in units for _ in (0, 1)] + ["tail"]
bars = {"gp": pair.d(pads[0].top) + 1.0, "gn": pair.d(pads[0].top) + 1.8}
for pad, net in zip(pads, finger_net):
    tag("m1", net, pair.local(pad))
    xc = pad.center().x
    if net == "tail":
        strip = pair.info["strips"][0 if xc < 0 else -1]
        pair.rect("m1", net, strip.left, pair.d(strip.top) - 0.3, strip.right, pair.d(pad.top))
        pair.rect("m1", net, min(strip.left, pad.left), pair.d(pad.bottom),
                  max(strip.right, pad.right), pair.d(pad.top))
        continue
    d = bars[net]
    pair.rect("m1", net, xc - 0.16, pair.d(pad.bottom), xc + 0.16, d + 0.16)
    vias("via1", net, box(pair.X(xc - 0.16), pair.Y(d - 0.16), pair.X(xc + 0.16), pair.Y(d + 0.16)))
for net in ("gp", "gn"):
    xs = [pad.center().x for pad, name in zip(pads, finger_net) if name == net]
    pair.rect("m2", net, min(xs) - 0.16, bars[net] - 0.16, max(xs) + 0.16, bars[net] + 0.16)
    x, y = pair.X(min(xs)), pair.Y(bars[net])
    stack(net, x, y, "m2", "m3")
    pin("m3", net, x - 0.2, y, x + 0.2, y + 1.2)

o1_y = {"o1p": pair.Y(d_pair["o1p"]), "o1n": pair.Y(d_pair["o1n"])}

# equalise the stage-1 outputs
low, high = single(eqn, "o1p", "o1n", 0.9, 2.2)
riser("o1p", low[0], low[1], o1_y["o1p"])
riser("o1n", high[0], high[1], o1_y["o1n"])
to_track("rst", mos_gate(eqn, "rst", 0.0), lower="m3")
eqp.bus("o1p", [1], 2.0, reach=[-RISER])
eqp.bus("o1n", [0, 2], 4.5, reach=[eq_o1n_x])
riser("o1n", eq_o1n_x, eqp.Y(4.5), o1_y["o1n"])
to_track("rst_b", mos_gate(eqp, "rst_b", 0.3), lower="m3")

# Hold o1 on vbo through the PMOS and its NMOS twin. The vbo line crosses on met4 over the
# VDD rail, which keeps it off the o1 runs and the pair's gate bars.
TRACKS["vbo"] = MID_Y
for sign, side in SIDES:
    o1, hp, hn = "o1" + side, hold_o1[side], hold_n[side]
    y_o1, y_vbo = hp.Y(2.4), hn.Y(0.75)

    # o1 on the inner strips, vbo on the outer ones
    for dev in (hp, hn):
        for k, net, y in ((0, o1, y_o1), (1, "vbo", y_vbo)):
            dev.strips(net, [k])
            x = dev.gx(k)
            b = box(x - 0.16, y - 0.16, x + 0.16, y + 0.16)
            draw("m1", net, b)
            vias("via1", net, b)
    hwire("m2", o1, sign * RISER, hn.gx(0) + sign * 0.16, y_o1, 0.32)
    stack(o1, sign * RISER, y_o1, "m2", "m3")
    hwire("m2", "vbo", hp.gx(1) - sign * 0.16, hn.gx(1) + sign * 0.16, y_vbo, 0.32)
    to_track("vbo", (hn.x, y_vbo))
    to_track("en4", mos_gate(hp, "en4", 0.0), lower="m3")
    to_track("en_b4", mos_gate(hn, "en_b4", 0.0), lower="m3")

    # tie the NMOS ring to VSS up the lane over the second inverter tile
    x = tiles[side][1][0].X(-0.85)
    ring = hn.local(hn.info["ring"])
    y = ring.center().y
    stack("VSS", x, y, "m1", "m3")
    rect("m1", "VSS", x, ring.bottom, ring.left if sign > 0 else ring.right, ring.top)
    vwire("m3", "VSS", x, VSS_Y, y, 0.4)

# wire the cascodes and loads
CH_VBPC = r2_top + 0.6
CH_VCMFB = r2_top + 1.9
X_STUB = XI1 - 0.5
for sign, side in SIDES:
    o1, xs = "o1" + side, "x" + side
    c, l, h, cap = casc[side], load_dev[side], hold_x[side], cc[side]
    lo, hi = c.span()
    d_o1, d_x = lo + 0.9, (lo + hi) / 2
    c.bus(o1, odd(c), d_o1, reach=[sign * RISER])
    c.bus(xs, even(c), d_x, reach=[sign * X_STUB])
    top_net, d_top = xs, d_x
    riser(o1, sign * RISER, o1_y[o1], c.Y(d_o1))
    label("m3", o1, sign * RISER, c.Y(d_o1) - 2.0)
    point = c.gate_stack("vbpc", c.loc(sign * (XI0 + 1.0)), upto="m2")
    c.gate("vbpc", side=-1)
    vwire("m2", "vbpc", point[0], point[1], CH_VBPC, 0.3)
    stack("vbpc", point[0], CH_VBPC, "m2", "m2")
    ATTACH[("vbpc", "vbpc")].append(point[0])

    lo, hi = l.span()
    hold_out = h.X(-0.85)
    d_lx = (lo + hi) / 2 + 1.0
    l.bus(xs, odd(l), d_lx, reach=[hold_out])
    l.bus("vdd1", even(l), lo + 1.0)
    riser(xs, l.gx(3), l.Y(d_lx), c.Y(d_x))
    label("m3", xs, l.gx(3), (l.Y(d_lx) + c.Y(d_x)) / 2)
    l.gate("vcmfb")
    point = l.gate_stack("vcmfb", l.loc(sign * (XI0 + 1.0)), upto="m2")
    vwire("m2", "vcmfb", point[0], point[1], CH_VCMFB, 0.3)
    ATTACH[("vcmfb", "vcmfb")].append(point[0])
    stack("vdd1", l.gx(2), TRACKS.setdefault("vdd1", l.Y(lo + 1.0) - 0.15), "m2", "m4")
    ATTACH[("vdd1", "vdd1")].append(l.gx(2))

    # hold x on vbpc, taken from the cascode's gate bar below
    low, high = single(h, xs, "vbpc", 2.2, 0.9)
    riser(xs, low[0], low[1], l.Y(d_lx))
    point = c.gate_stack("vbpc", c.loc(high[0]), upto="m3")
    riser("vbpc", high[0], high[1], point[1], lower1="m3")
    to_track("en4", mos_gate(h, "en4", 0.0), lower="m3")

    # reach the Cc top plate
    plate = cap.plates(top_net, "dr" + side)
    stack(top_net, sign * X_STUB, c.Y(d_top), "m2", "m4")
    edge = plate.left if sign > 0 else plate.right
    hwire("m4", top_net, min(sign * X_STUB, edge), max(sign * X_STUB, edge), c.Y(d_top), 0.6)
TRACKS["vbpc"] = CH_VBPC
TRACKS["vcmfb"] = CH_VCMFB
LINE_LAYER.update(vbpc="m2", vcmfb="m2")

SN_LANE = {}

# wire stage 2
for sign, side in SIDES:
    o1, dr = "o1" + side, "dr" + side
    vdd, ds, sn = "vdd" + side, "ds" + side, "sn" + side
    dv, hd, sw, sk = drive[side], head2[side], switch2[side], sink[side]
    x_dr = sign * (XO0 + 2.0)

    lo, hi = dv.span()
    dv.bus(dr, odd(dv), lo + 0.9, reach=[x_dr])
    d_vdd = (lo + hi) / 2 + 1.0
    dv.bus(vdd, even(dv), d_vdd)
    lo2, hi2 = hd.span()
    hd.bus(vdd, odd(hd), d_vdd, reach=[dv.gx(len(dv.info["strips"]) - 1)])
    hd.bus("VDD", even(hd), lo2 + 0.9, h=0.8)
    straps(hd, "VDD", even(hd), lo2 + 0.9, MID_Y)
    to_track("en_b2", mos_gate(hd, "en_b2", -1.5, side=1), lower="m3")

    # run o1 to the drive's gate
    dv.gate(o1)
    point = dv.gate_stack(o1, dv.loc(sign * (XO0 + 1.3)), upto="m2")
    hwire("m2", o1, min(sign * RISER, point[0]) - 0.2, max(sign * RISER, point[0]) + 0.2,
          point[1], 0.4)
    stack(o1, sign * RISER, point[1], "m2", "m3")

    lo, hi = sw.span()
    d_sw = hi - 1.5
    sw.bus(dr, odd(sw), d_sw)
    # The sink's drain strips carry met1 over their middle quarter only, so the drains
    # are joined there.
    d_ds = (lo + hi) / 2
    sw.bus(ds, even(sw), d_ds, h=1.0, reach=[sk.gx(len(sk.info["strips"]) - 2)])
    to_track("en2", mos_gate(sw, "en2", -1.3), lower="m3")
    lo, hi = sk.span()
    sk.bus(ds, odd(sk), d_ds, h=1.0)
    sk.bus("VSS", even(sk), hi - 1.5, h=0.8)
    straps(sk, "VSS", even(sk), hi - 1.5, VSS_Y,
           clear=[CB_STRIP[side].center().x, X_LANE[side]])

    # one dr riser joins the switch and the drive, then met4 reaches the Cc bottom plate
    # at its contact strip, because other met3 must keep 1.2 um from the plate.
    y_drive = dv.Y(dv.span()[0] + 0.9)
    riser(dr, x_dr, sw.Y(d_sw), y_drive)
    vwire("m3", dr, x_dr, y_drive, MID_Y, 0.4)
    stack(dr, x_dr, MID_Y, "m3", "m4")
    strip = [cc[side].trans * b for b in cc[side].info["m4"]
             if cc[side].trans * b != cc[side].plate][0]
    x_strip = strip.center().x
    hwire("m4", dr, min(x_dr, x_strip) - 0.25, max(x_dr, x_strip) + 0.25, MID_Y, 0.5)
    vwire("m4", dr, x_strip, MID_Y, strip.bottom + 1.0, strip.width())
    pin("m3", dr, x_dr - 0.3, sw.Y(d_sw) + 1.0, x_dr + 0.3, sw.Y(d_sw) + 2.0)

    # clamp the output to VCMO
    cp, cn = clamp_p[side], clamp_n[side]
    low, high = single(cp, "VCMO", sn, 2.0, 6.0)
    to_track("VCMO", low)
    to_track("en4", mos_gate(cp, "en4", 0.0), lower="m3")
    sn_x = high[0]
    sn_top = high[1]
    stack(sn, sn_x, high[1], "m2", "m3")
    low, high = single(cn, "VCMO", sn, 0.9, 3.0)
    to_track("VCMO", low)
    to_track("en_b4", mos_gate(cn, "en_b4", 0.0), lower="m3")
    hwire("m2", sn, min(high[0], sn_x) - 0.16, max(high[0], sn_x) + 0.16, high[1], 0.32)
    stack(sn, sn_x, high[1], "m2", "m3")
    pin("m3", sn, sn_x - 0.2, TRACKS["en1"] - 0.5, sn_x + 0.2, TRACKS["en1"] + 0.5)
    SN_LANE[side] = (sn_x, sn_top)

# couple each sink gate to its half's o1 through C_b
for sign, side in SIDES:
    o1, gs = "o1" + side, "gs" + side
    dv, sk, bp, cap, res = drive[side], sink[side], bypass[side], cb[side], rb[side]
    y_turn = cap.bbox.top + 1.6

    # drop o1 from the drive's gate onto the bottom-plate strip
    x = CB_STRIP[side].center().x
    point = dv.gate_stack(o1, dv.loc(x), upto="m3")
    vwire("m3", o1, x, y_turn, point[1], 0.4)
    stack(o1, x, y_turn, "m3", "m4")
    vwire("m4", o1, x, CB_STRIP[side].top - 0.5, y_turn, 0.4)

    # join the sink gate, the bypass drain and the top plate
    sk.gate(gs)
    x_gate, y_gate = sk.gate_stack(gs, sk.info["top_pads"][-1].center().x, upto="m4")
    x_gs = bp.X(-1.5)
    bp.bus(gs, [1], 4.0, reach=[x_gs])
    stack(gs, x_gs, bp.Y(4.0), "m2", "m4")
    hwire("m4", gs, min(x_gate, x_gs) - 0.25, max(x_gate, x_gs) + 0.25, y_gate, 0.5)
    vwire("m4", gs, x_gs, cap.plate.top - 0.5, y_gate, 0.5)

    # bypass sources on vbs, gate on rst2
    bp.bus("vbs", [0, 2], 1.5)
    to_track("vbs", bp.point(bp.sx(2), 1.5))
    to_track("rst2", mos_gate(bp, "rst2", -0.8), lower="m3")

    # chain the R_b segments, gs at the outer end and vbs at the inner end
    ring = min(res.info["m1"], key=lambda b: b.bottom)
    pads = [b for b in res.info["m1"] if b != ring]
    tops = sorted([b for b in pads if b.center().y > 0], key=lambda b: b.left)
    bottoms = sorted([b for b in pads if b.center().y < 0], key=lambda b: b.left)
    BOTTOM_RINGS.append(res.trans * ring)
    for k in range(len(tops) - 1):
        row = bottoms if k % 2 == 0 else tops
        name = "rb%s%d" % (side, k + 1)
        a, b = res.trans * row[k], res.trans * row[k + 1]
        tag("m1", name, a)
        tag("m1", name, b)
        y = a.bottom + 0.25 if row is bottoms else a.top - 0.25
        rect("m1", name, min(a.left, b.left), y - 0.25, max(a.right, b.right), y + 0.25)

    # reach the gs end from the top plate
    end = res.trans * tops[0]
    tag("m1", gs, end)
    y = end.top - 0.4
    stack(gs, end.center().x, y, "m1", "m4")
    vwire("m4", gs, end.center().x, y, cap.plate.bottom + 0.5, 0.5)

    # bring vbs down the lane to the vbs end
    end = res.trans * tops[-1]
    tag("m1", "vbs", end)
    y = end.top - 0.4
    x = X_LANE[side]
    stack("vbs", end.center().x, y, "m1", "m4")
    hwire("m4", "vbs", min(x, end.center().x) - 0.25, max(x, end.center().x) + 0.25, y, 0.5)
    vwire("m4", "vbs", x, y, y_turn, 0.4)
    stack("vbs", x, y_turn, "m3", "m4")
    to_track("vbs", (x, y_turn), lower="m3")
    if side == "p":
        pin("m3", "vbs", x - 0.2, TRACKS["vbs"] - 1.5, x + 0.2, TRACKS["vbs"] - 0.5)

# wire the inverter tiles
INVERTERS_USED = {
    "p": [("amp_en", "en_b1"), ("en_b1", "en1"), ("amp_en", "en_b2"), ("rst_int", "rst_b"),
          ("rst_int", "rst_b2"), ("rst_b2", "rst2")],
    "n": [("rst_b", "rst"), ("amp_en", "en_b3"), ("en_b3", "en3"), ("en_b2", "en2"),
          ("amp_en", "en_b4"), ("en_b4", "en4")],
}
for sign, side in SIDES:
    for (n, p), (net_in, net_out) in zip(tiles[side], INVERTERS_USED[side]):
        low, (nx, ny) = single(n, "VSS", net_out, 0.75, 1.27)
        tie("VSS", low, VSS_Y)
        # Tie the PMOS source to its ring in met1, which leaves the lane over the NMOS tie
        # free for the o1 hold's VSS.
        p.strips("VDD", [0])
        strip = p.info["strips"][0]
        p.rect("m1", "VDD", strip.left, 0.1, strip.right, p.d(strip.bottom) + 0.3)
        px, py = lead(p, 1, net_out, 1.9, 1)
        stack(net_out, nx, ny, "m2", "m3")
        stack(net_out, px, py, "m2", "m3")
        vwire("m3", net_out, nx, ny, py, 0.4)
        ga = mos_gate(n, net_in, 0.0)
        gb = mos_gate(p, net_in, 0.0)
        vwire("m3", net_in, ga[0], ga[1], gb[1], 0.4)
        for net, (x, y) in ((net_in, gb), (net_out, (px, py))):
            if net in TRACKS:
                to_track(net, (x, y), lower="m3")
        if net_in == "rst_int" and net_out == "rst_b":
            pin("m3", net_in, gb[0] - 0.2, TRACKS["en1"] - 0.5, gb[0] + 0.2, TRACKS["en1"] + 0.5)

# wire the CMFB loads
for side, net in (("p", "vcmfb"), ("n", "dump")):
    dd, rp = diode[side], replica[side]
    xd = "xd1" if side == "p" else "xd2"
    lo, hi = dd.span()
    dd.bus(xd, [1], hi - 0.8)
    dd.bus("vddc", [0, 2], lo + 2.5)
    stack("vddc", dd.x, TRACKS.setdefault("vddc", dd.Y(lo + 2.5) + 0.03), "m2", "m4")
    ATTACH[("vddc", "vddc")].append(dd.x)
    lo, hi = rp.span()
    rp.bus(xd, even(rp), hi - 1.0)
    riser(xd, dd.x, dd.Y(dd.span()[1] - 0.8), rp.Y(hi - 1.0))
    point = rp.gate_stack("vbpc", 0.0, upto="m2")
    rp.gate("vbpc")
    vwire("m2", "vbpc", point[0], point[1], CH_VBPC, 0.3)
    ATTACH[("vbpc", "vbpc")].append(point[0])
    dd.gate(net)
    if side == "p":
        rp.bus(net, odd(rp), lo + 0.9, reach=[LANE_VCMFB, -0.85])
        point = dd.gate_stack(net, dd.loc(LANE_VCMFB), upto="m2")
        vwire("m2", net, point[0], point[1], CH_VCMFB, 0.3)
        ATTACH[("vcmfb", "vcmfb")].append(point[0])
    else:
        point = dd.gate_stack(net, 0.9, upto="m3")
        LANE_DUMP = point[0]
        rp.bus(net, odd(rp), lo + 0.9, reach=[LANE_DUMP])
        riser(net, LANE_DUMP, rp.Y(lo + 0.9), point[1], lower1="m3")
    R2_BUS_Y = rp.Y(lo + 0.9)

# park vcmfb on vbo through the PMOS and its NMOS twin
low, high = single(park, "vcmfb", "vbo", 1.35, 0.75)
vwire("m2", "vcmfb", low[0], low[1] - 0.16, R2_BUS_Y, 0.32)
to_track("vbo", high)
point = mos_gate(park, "en3", 0.0)
to_track("en3", point, lower="m3")

# The NMOS drain meets the PMOS drain's lead at its own height, so that vcmfb gains only one
# short met2 run.
d_drain = low[1] - park_n.rail
lead(park_n, 1, "vcmfb", d_drain, 1)
hwire("m2", "vcmfb", park_n.gx(1), low[0], low[1], 0.32)
to_track("vbo", lead(park_n, 0, "vbo", d_drain + 0.48, -1, out=1.15))

# take the NMOS gate from the en_b3 lane above it
park_n.gate("en_b3")
park_n.gate_stack("en_b3", park_n.loc(LANE_EN_B3))

# tie the NMOS ring to VSS between the en_b3 and en3 lanes
ring = park_n.local(park_n.info["ring"])
x = ring.right + 0.03
y = ring.center().y
stack("VSS", x, y, "m1", "m3")
stack("VSS", x, VSS_Y, "m1", "m3")
vwire("m3", "VSS", x, VSS_Y, y, 0.4)
RAIL_STACKS[round(VSS_Y, 3)].append(x)

# feed vdd1 and vddc
lo, hi = s1_head.span()
s1_head.bus("VDD", even(s1_head), hi - 1.0, h=0.8)
straps(s1_head, "VDD", even(s1_head), hi - 1.0, TOP_Y, clear=[s1_head.x])
s1_head.bus("vdd1", odd(s1_head), lo + 1.0)
label("m2", "vdd1", s1_head.gx(1), s1_head.Y(lo + 1.0))
stack("vdd1", s1_head.x, TRACKS["vdd1"], "m2", "m4")
ATTACH[("vdd1", "vdd1")].append(s1_head.x)
s1_head.gate("en_b1", side=1)
to_track("en_b1", s1_head.gate_stack("en_b1", s1_head.loc(LANE_EN_B1)), lower="m3")

lo, hi = cm_head.span()
cm_head.bus("VDD", even(cm_head), hi - 1.0, h=0.8)
straps(cm_head, "VDD", even(cm_head), hi - 1.0, TOP_Y, clear=[cm_head.x])
cm_head.bus("vddc", odd(cm_head), lo + 2.2)
stack("vddc", cm_head.x, TRACKS["vddc"], "m2", "m4")
ATTACH[("vddc", "vddc")].append(cm_head.x)
cm_head.gate("en_b3", side=1)
point = cm_head.gate_stack("en_b3", cm_head.loc(LANE_EN_B3))
to_track("en_b3", point, lower="m3")

# wire the stage-1 tail
lo, hi = s1_switch.span()
d_ts = lo + 5.0
s1_switch.bus("tail", odd(s1_switch), lo + 0.9)
vwire("m2", "tail", s1_switch.x, s1_switch.Y(lo + 0.9), pair.Y(pair.span()[0] + 0.7), 0.4)
s1_switch.bus("ts1", even(s1_switch), d_ts, reach=[s1_tail.gx(len(s1_tail.info["strips"]) - 2)])
label("m2", "xs1/ts", s1_switch.gx(2), s1_switch.Y(d_ts))
s1_switch.gate("en1")
to_track("en1", s1_switch.gate_stack("en1", s1_switch.loc(LANE_EN1)), lower="m3")

lo, hi = s1_tail.span()
s1_tail.bus("ts1", odd(s1_tail), d_ts)
s1_tail.bus("VSS", even(s1_tail), hi - 1.5, h=0.8)
straps(s1_tail, "VSS", even(s1_tail), hi - 1.5, VSS_Y, clear=CENTRE_LANES + [LANE_DUMP])
s1_tail.gate("vbn")
point = s1_tail.gate_stack("vbn", s1_tail.loc(LANE_VBN))
to_track("vbn", point, lower="m3")
pin("m3", "vbn", LANE_VBN - 0.2, TRACKS["vbn"], LANE_VBN + 0.2, TRACKS["vbn"] + 1.2)
vwire("m3", "vbn", LANE_VBN, TRACKS["vbn"], TRACKS["vbn"] + 1.2, 0.4)

# wire the CMFB pair and tail
LOW_LINES = {net: low_bottom - 0.45 - 0.6 * i for i, net in enumerate(("vbn", "VCMO", "en3", "en_b3"))}
SENSE_Y = LOW_LINES["VCMO"] - 0.2
d_tail3, d_ts3, d_out = 2.0, 4.5, 7.0
for dev in (cm_pair1, cm_pair2):
    dev.bus("tail3", even(dev), d_tail3)
cm_tail.bus("tail3", odd(cm_tail), d_tail3, reach=[cm_pair1.gx(4), cm_pair2.gx(0)])
cm_tail.bus("ts3", even(cm_tail), d_ts3, reach=[cm_switch.gx(len(cm_switch.info["strips"]) - 2)])
cm_switch.bus("ts3", odd(cm_switch), d_ts3)
lo, hi = cm_switch.span()
cm_switch.bus("VSS", even(cm_switch), hi - 1.5, h=0.8)
straps(cm_switch, "VSS", even(cm_switch), hi - 1.5, VSS_Y, clear=CENTRE_LANES)
cm_pair1.bus("vcmfb", odd(cm_pair1), d_out)
cm_pair2.bus("dump", odd(cm_pair2), d_out)


# join a lower-row gate to its line
def low_gate(dev, net, x, line=None):
    dev.gate(net)
    point = dev.gate_stack(net, dev.loc(x))
    y = LOW_LINES[line or net]
    riser(net, x, point[1], y, lower0="m3", lower1="m2")
    ATTACH[(net, "low_" + net)].append(x)
    TRACKS["low_" + net] = y
    LINE_LAYER["low_" + net] = "m2"


low_gate(cm_tail, "vbn", cm_tail.x)
low_gate(cm_pair2, "VCMO", cm_pair2.x)
low_gate(cm_switch, "en3", cm_switch.x)
ATTACH[("vbn", "low_vbn")].append(LANE_VBN)
riser("vbn", LANE_VBN, s1_tail.Y(s1_tail.gate_d()), LOW_LINES["vbn"], lower0="m3", lower1="m2")

# carry vcmfb and dump up
for dev, net, lane, y in ((cm_pair1, "vcmfb", LANE_VCMFB, d_out - 0.9),
                          (cm_pair2, "dump", LANE_DUMP, d_out + 0.9)):
    yb = dev.Y(d_out)
    stack(net, dev.x, yb, "m2", "m4")
    y_line = dev.Y(y)
    vwire("m4", net, dev.x, yb, y_line, 0.5)
    hwire("m4", net, min(dev.x, lane) - 0.25, max(dev.x, lane) + 0.25, y_line, 0.5)
    stack(net, lane, y_line, "m3", "m4")
    vwire("m3", net, lane, y_line, R2_BUS_Y, 0.4)
    stack(net, lane, R2_BUS_Y, "m2", "m3")
vwire("m3", "vcmfb", LANE_VCMFB, R2_BUS_Y, CH_VCMFB, 0.4)
stack("vcmfb", LANE_VCMFB, CH_VCMFB, "m2", "m3")
ATTACH[("vcmfb", "vcmfb")].append(LANE_VCMFB)
label("m3", "vcmfb", LANE_VCMFB, VSS_RAIL[1] + 3.0)

# drop en3 and en_b3
riser("en3", LANE_EN3, TRACKS["en3"], LOW_LINES["en3"], lower0="m3", lower1="m2")
ATTACH[("en3", "low_en3")].append(LANE_EN3)
riser("en_b3", LANE_EN_B3, TRACKS["en_b3"], LOW_LINES["en_b3"], lower0="m3", lower1="m2")
ATTACH[("en_b3", "low_en_b3")].append(LANE_EN_B3)
TRACKS["low_en_b3"] = LOW_LINES["en_b3"]
LINE_LAYER["low_en_b3"] = "m2"

# drop VCMO beside the left column
riser("VCMO", -GAP_LANE, TRACKS["VCMO"], LOW_LINES["VCMO"], lower0="m3", lower1="m2")
stack("VCMO", -GAP_LANE, TRACKS["VCMO"], "m3", "m4")
ATTACH[("VCMO", "VCMO")].append(-GAP_LANE)
ATTACH[("VCMO", "low_VCMO")].append(-GAP_LANE)
vwire("m3", "VCMO", -GAP_LANE, TRACKS["VCMO"], TRACKS["VCMO"] + 3.0, 0.4)
pin("m3", "VCMO", -GAP_LANE - 0.2, TRACKS["VCMO"] + 2.0, -GAP_LANE + 0.2, TRACKS["VCMO"] + 3.0)

# hold the sense node
low, high = single(cm_hold, "VCMO", "sense", 0.8, 1.4)
riser("VCMO", low[0], low[1], LOW_LINES["VCMO"])
ATTACH[("VCMO", "low_VCMO")].append(low[0])
stack("sense", high[0], high[1], "m2", "m3")
vwire("m3", "sense", high[0], high[1], SENSE_Y, 0.4)
stack("sense", high[0], SENSE_Y, "m3", "m4")
SENSE_XS = [high[0]]
cm_hold.gate("en_b3")
point = cm_hold.gate_stack("en_b3", 0.0)
riser("en_b3", point[0], point[1], LOW_LINES["en_b3"], lower0="m3", lower1="m2")
ATTACH[("en_b3", "low_en_b3")].append(point[0])

# tie its ring to the stage-1 tail's VSS bus
ring = cm_hold.local(cm_hold.info["ring"])
x = min((s1_tail.gx(k) for k in even(s1_tail)), key=lambda v: abs(v - cm_hold.x - 2.2))
rect("m1", "VSS", min(ring.left, x - 0.16), ring.bottom, max(ring.right, x + 0.16), ring.top)
riser("VSS", x, ring.center().y, s1_tail.Y(s1_tail.span()[1] - 1.5), lower0="m1")

# sense on the error pair's gate
cm_pair1.gate("sense")
point = cm_pair1.gate_stack("sense", 0.0)
vwire("m3", "sense", point[0], point[1], SENSE_Y, 0.4)
stack("sense", point[0], SENSE_Y, "m3", "m4")
label("m3", "xcm/sense", point[0], SENSE_Y + 0.6)
SENSE_XS.append(point[0])

# interleave the sense resistors
ring = min(rs.info["m1"], key=lambda b: b.bottom)
rs_pads = [b for b in rs.info["m1"] if b != ring]
tops = sorted([b for b in rs_pads if b.center().y > 0], key=lambda b: b.left)
bottoms = sorted([b for b in rs_pads if b.center().y < 0], key=lambda b: b.left)
BOTTOM_RINGS.append(rs.trans * ring)
segments = len(tops)


def jumper(net, pads, i, j, outer):
    a, b = rs.trans * pads[i], rs.trans * pads[j]
    inward = a.center().y < rs.y
    y = (a.bottom + 0.3) if outer == inward else (a.top - 0.3)
    for p in (a, b):
        patch = box(p.center().x - 0.16, y - 0.16, p.center().x + 0.16, y + 0.16)
        draw("m1", net, patch)
        vias("via1", net, patch)
    hwire("m2", net, a.center().x - 0.16, b.center().x + 0.16, y, 0.32)


# turn each chain at the far end, then the near end, so both ends finish together
for start, net, prefix in ((0, "snp", "rsa"), (1, "snn", "rsb")):
    tag("m1", net, rs.trans * tops[start])
    k = start
    at_far = True
    node = 0
    while k + 2 < segments:
        node += 1
        pads = bottoms if at_far else tops
        name = prefix + str(node)
        tag("m1", name, rs.trans * pads[k])
        tag("m1", name, rs.trans * pads[k + 2])
        jumper(name, pads, k, k + 2, start == 0)
        k += 2
        at_far = not at_far
    tag("m1", "sense", rs.trans * tops[k])
ends = {net: rs.trans * tops[k] for k, net in ((0, "snp"), (1, "snn"))}
sense_pads = [rs.trans * tops[k] for k in (segments - 2, segments - 1)]

# join the sense ends
y = sense_pads[0].center().y
hwire("m1", "sense", sense_pads[0].left, sense_pads[1].right, y, 0.6)
x = (sense_pads[0].center().x + sense_pads[1].center().x) / 2
stack("sense", x, y, "m1", "m3")
vwire("m3", "sense", x, y, SENSE_Y, 0.4)
stack("sense", x, SENSE_Y, "m3", "m4")
SENSE_XS.append(x)

# wire the sense capacitors
for sign, side in SIDES:
    plate = cs[side].plates("sn" + side, "sense")
    strip = [cs[side].trans * b for b in cs[side].info["m4"] if cs[side].trans * b != plate][0]
    vwire("m4", "sense", strip.center().x, strip.top - 0.5, SENSE_Y, strip.width())
    SENSE_XS.append(strip.center().x)
plate = csg.plates("sense", "VSS")
SENSE_XS.append(plate.left + 1.0)
hwire("m4", "sense", min(SENSE_XS) - 0.25, max(SENSE_XS) + 0.25, SENSE_Y, 0.5)

# tie the lag capacitor to VSS
strip = [csg.trans * b for b in csg.info["m4"] if csg.trans * b != plate][0]
x_tie = free_x(strip.center().x, VSS_Y)
vwire("m4", "VSS", strip.center().x, strip.top - 1.0, VSS_Y, strip.width())
hwire("m4", "VSS", min(x_tie, strip.left), max(x_tie, strip.right), VSS_Y, 0.6)
stack("VSS", x_tie, VSS_Y, "m1", "m4", width=0.6)

# Run snp and snn in along the VSS rail on met5, because over the lag capacitor a run
# gave the sense node more coupling to one output than to the other.
x_snp = ends["snp"].center().x - 1.6
y_cs = cs["p"].bbox.bottom
for side, net, x, depth, y_line in (("p", "snp", x_snp, 0.4, y_cs - 1.2),
                                    ("n", "snn", x_snp + 3.3, 1.2, y_cs - 3.0)):
    sn_x, sn_top = SN_LANE[side]
    end = ends[net]
    y_end = end.top - depth
    vwire("m3", net, sn_x, sn_top, VSS_Y, 0.4)
    stack(net, sn_x, VSS_Y, "m3", "m5")
    hwire("m5", net, min(sn_x, x) - 0.8, max(sn_x, x) + 0.8, VSS_Y, 1.6)
    vwire("m5", net, x, y_line, VSS_Y, 1.6)

    # reach the chain's start
    stack(net, end.center().x, y_end, "m1", "m3")
    hwire("m3", net, min(x, end.center().x) - 0.25, max(x, end.center().x) + 0.25, y_end, 0.5)
    stack(net, x, y_end, "m3", "m5")

    # reach the capacitor's top plate from below
    plate = cs[side].plate
    stack(net, x, y_line, "m4", "m5")
    hwire("m4", net, x - 0.25, plate.center().x + 0.25, y_line, 0.5)
    vwire("m4", net, plate.center().x, y_line, plate.center().y, 0.5)

# run a VSS rail under the resistors for their rings, fed from the lag capacitor's strip
y_rail = min(b.bottom for b in BOTTOM_RINGS)
rect("m1", "VSS", -X_EDGE, y_rail, X_EDGE, y_rail + 0.5)
for ring in BOTTOM_RINGS:
    tag("m1", "VSS", ring)
    rect("m1", "VSS", ring.left, y_rail, ring.right, ring.top)
vwire("m4", "VSS", strip.center().x, y_rail + 0.25, strip.bottom + 1.0, strip.width())
stack("VSS", strip.center().x, y_rail + 0.25, "m1", "m4")

# pin amp_en
n, p = tiles["p"][0]
x = p.X(0.0)
vwire("m3", "amp_en", x, TRACKS["amp_en"], TRACKS["amp_en"] + 1.8, 0.4)
pin("m3", "amp_en", x - 0.2, TRACKS["amp_en"] + 0.8, x + 0.2, TRACKS["amp_en"] + 1.8)

# pin vbpc
stack("vbpc", 0.0, CH_VBPC, "m2", "m3")
ATTACH[("vbpc", "vbpc")].append(0.0)
pin("m3", "vbpc", -0.2, CH_VBPC - 0.5, 0.2, CH_VBPC + 0.5)

# pin vbo between the centre lanes
x = (LANE_EN_B3 + LANE_EN3) / 2
to_track("vbo", (x, MID_Y - 1.2), lower="m3")
pin("m3", "vbo", x - 0.2, MID_Y - 1.2, x + 0.2, MID_Y - 0.2)

# Merge the PMOS wells, closing gaps narrower than the well spacing.
wells = db.Region()
for b in PMOS_BOXES:
    wells.insert(b.to_itype(layout.dbu))
NWELL = wells.sized(700).sized(-700)

draw_tracks()


# write the merged shapes and labels
for (layer, net), boxes in sorted(shapes.items()):
    index = layout.layer(*LAYERS[layer])
    region = db.Region()
    for b in boxes:
        region.insert(b.to_itype(layout.dbu))
    region.merge()
    top.shapes(index).insert(region)
top.shapes(layout.layer(*LAYERS["nwell"])).insert(NWELL)
for pin_layer, pin_type, text_layer, text_type, net, b in labels:
    if pin_layer is not None:
        top.shapes(layout.layer(pin_layer, pin_type)).insert(b)
    top.shapes(layout.layer(text_layer, text_type)).insert(db.DText(net, db.DTrans(b.center())))


# check that no two nets touch or sit too close on one layer
def check():
    problems = 0
    for layer, space in SPACE.items():
        nets = {}
        for source in (shapes, drawn_in_cells):
            for (name, net), boxes in source.items():
                if name != layer:
                    continue
                region = nets.setdefault(net, db.Region())
                for b in boxes:
                    region.insert(b.to_itype(layout.dbu))
        names = sorted(nets)
        for n in names:
            nets[n].merge()
        grown = {n: nets[n].sized(int(space * 500) - 1) for n in names}
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                if not grown[a].bbox().overlaps(grown[b].bbox()):
                    continue
                clash = grown[a] & grown[b]
                if not clash.is_empty():
                    problems += 1
                    print("  %s: %s and %s near %s" % (layer, a, b, clash.bbox().to_dtype(layout.dbu)))
    return problems


print("checking net spacing")
count = check()
print("  %d conflicts" % count)

out = os.path.join(BUILD, "gs_core.gds")
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(out, options)
print("wrote %s, %.1f x %.1f um" % (out, top.dbbox().width(), top.dbbox().height()))
if count and "--force" not in sys.argv:
    sys.exit(1)
