# gs_core layout

import os
import sys
from collections import defaultdict

import klayout.db as db

BUILD = os.environ.get("LAYOUT_DIR", "build/layout")
DEVICES = os.path.join(BUILD, "devices")

LAYERS = {
    "nwell": (64, 20), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44),
    "m5": (72, 20),
}
PIN = {"m1": (68, 16, 68, 5), "m2": (69, 16, 69, 5), "m3": (70, 16, 70, 5)}
SPACE = {"li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3, "m5": 1.6}

# via size, spacing and the larger enclosure of the two metals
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
PMOS_ROW = []


def box(x0, y0, x1, y1):
    return db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def draw(layer, net, b):
    shapes[(layer, net)].append(b)


def tag(layer, net, b):
    drawn_in_cells[(layer, net)].append(b)


def rect(layer, net, x0, y0, x1, y1):
    draw(layer, net, box(x0, y0, x1, y1))


def hwire(layer, net, x0, x1, y, width):
    rect(layer, net, x0, y - width / 2, x1, y + width / 2)


def vwire(layer, net, x, y0, y1, width):
    rect(layer, net, x - width / 2, y0, x + width / 2, y1)


# fill a rectangle with as many cuts as its enclosure allows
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


# stack vias from one metal to another, each metal with its own pad
def stack(net, x, y, lower, upper, width=None, height=None):
    i, j = STACK.index(lower), STACK.index(upper)
    pads = {}
    for k in range(i, j + 1, 2):
        metal = STACK[k]
        w = max(PAD[metal], width or 0)
        h = max(PAD[metal], height or width or 0)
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


# read a device cell and sort its metal into strips, gate pads and the ring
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
        index = layout.find_layer(*LAYERS[layer]) if layer in LAYERS else None
        if index is None:
            return []
        return [s.dbbox() for s in cell.shapes(index).each() if not s.is_text()]

    info["m1"] = boxes("m1")
    info["m3"] = boxes("m3")
    info["m4"] = boxes("m4")
    CELLS[name] = info
    return info


def load_mos(name):
    info = load(name)
    index = layout.find_layer(65, 20)
    diff = [s.dbbox() for s in info["cell"].shapes(index).each()][0]
    ring = [b for b in info["m1"]
            if b.width() > 1.0 and b.height() < 0.3 and b.top < diff.bottom]
    ring = ring[0]
    strips = sorted([b for b in info["m1"] if b != ring
                     and b.bottom < diff.top and b.top > diff.bottom],
                    key=lambda b: b.left)
    pads = sorted([b for b in info["m1"] if b != ring and b not in strips],
                  key=lambda b: b.left)
    info.update(diff=diff, ring=ring, yb=ring.bottom, strips=strips,
                top_pads=[b for b in pads if b.bottom > diff.top],
                bottom_pads=[b for b in pads if b.top < diff.bottom])
    return info


class Mos:
    # Local x is the cell's own, and d is the height above the row's rail, measured
    # towards the routing channel in both rows.

    def __init__(self, name, x, rail, pmos=False, mirror=False):
        self.info = CELLS[name]
        self.x, self.rail, self.pmos, self.mirror = x, rail, pmos, mirror
        yb = self.info["yb"]
        if pmos:
            code = db.DTrans.R180 if mirror else db.DTrans.M0
            self.trans = db.DTrans(code, x, rail + yb)
        else:
            code = db.DTrans.M90 if mirror else db.DTrans.R0
            self.trans = db.DTrans(code, x, rail - yb)
        top.insert(db.DCellInstArray(self.info["cell"].cell_index(), self.trans))
        tag("m1", "VDD" if pmos else "VSS", self.trans * self.info["ring"])
        if pmos:
            PMOS_ROW.append(self.trans * self.info["bbox"])

    def X(self, xl):
        return self.x - xl if self.mirror else self.x + xl

    def Y(self, d):
        return self.rail - d if self.pmos else self.rail + d

    def local(self, b):
        return self.trans * b

    def rect(self, layer, net, xl0, d0, xl1, d1):
        draw(layer, net, box(self.X(xl0), self.Y(d0), self.X(xl1), self.Y(d1)))

    def sx(self, k):
        return self.info["strips"][k].center().x

    def d(self, y):
        return y - self.info["yb"]

    def strips(self, net, ks):
        for k in ks:
            tag("m1", net, self.local(self.info["strips"][k]))

    def bus(self, net, ks, d, h=0.5, left=None, right=None):
        # run met2 over the strips at height d, with via1 on each
        self.strips(net, ks)
        xs = [self.sx(k) for k in ks]
        x0 = min(xs) - 0.16 if left is None else left
        x1 = max(xs) + 0.16 if right is None else right
        self.rect("m2", net, x0, d - h / 2, x1, d + h / 2)
        for x in xs:
            b = box(self.X(x - 0.16), self.Y(d - h / 2), self.X(x + 0.16), self.Y(d + h / 2))
            draw("m1", net, b)
            vias("via1", net, b)

    def gate(self, net, side=-1):
        # At L = 0.15 the generator alternates gate contacts top and bottom, so both
        # bars are joined by a met1 link on one side.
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

    def gate_stack(self, net, xl, upto="m3"):
        d = self.d(self.info["top_pads"][0].bottom) + 0.2
        stack(net, self.X(xl), self.Y(d), "m1", upto)
        return d

    def point(self, xl, d):
        return self.X(xl), self.Y(d)


def track(net, y, x0, x1, width=0.4):
    hwire("m4", net, min(x0, x1) - 0.25, max(x0, x1) + 0.25, y, width)


def strap(dev, net, xl, d_bus, width=0.4, rail_d=-0.8):
    # run met3 from a supply bus to the row's met1 rail
    x = dev.X(xl)
    stack(net, x, dev.Y(d_bus), "m2", "m3", width=width)
    vwire("m3", net, x, dev.Y(d_bus), dev.Y(rail_d), width)
    stack(net, x, dev.Y(rail_d), "m1", "m3", width=width)


def tie(net, point, y_rail):
    x, y = point
    stack(net, x, y, "m2", "m3")
    vwire("m3", net, x, y, y_rail, 0.4)
    stack(net, x, y_rail, "m1", "m3")


def single(dev, low_net, high_net, d_low, d_high, out=0.85):
    # bring both strips of a one-finger device out sideways on met2
    for k, net, d, side in ((0, low_net, d_low, -1), (1, high_net, d_high, 1)):
        dev.strips(net, [k])
        x = dev.sx(k)
        b = box(dev.X(x - 0.16), dev.Y(d - 0.16), dev.X(x + 0.16), dev.Y(d + 0.16))
        draw("m1", net, b)
        vias("via1", net, b)
        dev.rect("m2", net, x - side * 0.16, d - 0.16, side * (out + 0.25), d + 0.16)
    return dev.point(-out, d_low), dev.point(out, d_high)


def mos_gate(dev, net, xl, side=-1):
    dev.gate(net, side)
    d = dev.gate_stack(net, xl)
    return dev.point(xl, d)


def switch_to_tracks(dev, low_net, high_net, d_low, d_high, gate_net):
    # take both strips and the gate of a one-finger switch to their own tracks
    low, high = single(dev, low_net, high_net, d_low, d_high)
    to_track(low_net, low, low_net)
    to_track(high_net, high, high_net)
    to_track(gate_net, mos_gate(dev, gate_net, 0.0), gate_net, lower="m3")


TRACKS = {}
ATTACH = defaultdict(list)


def to_track(net, point, level, width=0.4, lower="m2"):
    # run met3 from a device to the net's track
    x, y = point
    y1 = TRACKS[level]
    stack(net, x, y, lower, "m3", width=width if width > 0.5 else None)
    vwire("m3", net, x, y, y1, width)
    stack(net, x, y1, "m3", "m4", width=width if width > 0.5 else None)
    ATTACH[(net, level)].append(x)


def land(net, x, level):
    ATTACH[(net, level)].append(x)
    stack(net, x, TRACKS[level], "m4", "m5", width=1.2)


# read the device cells
print("reading device cells from %s" % DEVICES)
for name in ("pair", "s1_tail", "s1_eqn", "s1_eqp", "s1_head", "s1_load", "s1_casc",
             "s2_head", "s2_drive", "s2_sink", "s2_switch", "cm_tail", "cm_switch",
             "cm_pair", "cm_head", "cm_diode", "cm_casc", "cm_park", "cm_hold", "wk_hold",
             "wk_clamp_n", "wk_clamp_p", "inv_n", "inv_p"):
    load_mos(name)
for name in ("cc", "cs", "csg", "rs"):
    load(name)

# set the channel tracks, bottom to top
for level, y in (("sense", 13.6), ("vbn", 15.2), ("VCMO", 16.1), ("dump", 17.0),
                 ("en3", 17.9), ("en2", 18.8), ("rst", 19.7), ("en_b4", 20.6),
                 ("sn", 22.0), ("dr", 23.9), ("o1p", 25.4), ("o1n", 26.3),
                 ("vcmfb", 27.2), ("amp_en", 28.1), ("en_b2", 29.0), ("en4", 29.9),
                 ("en_b1", 30.8), ("rst_b", 31.7), ("en_b3", 32.6), ("vdd1", 33.5),
                 ("vbpc", 34.4), ("x", 35.8)):
    TRACKS[level] = y
WIDE = {"sense": 1.2, "sn": 1.2, "dr": 1.6, "x": 1.2}

NRAIL = 0.0
PRAIL = 68.7
SIDES = ((-1, "p"), (1, "n"))

# draw the stage-1 input pair, fingers D AA BB BB AA D between tail strips
pair = Mos("pair", 0.0, NRAIL)
pair.bus("tail1", [0, 1, 3, 5, 7, 9, 10], 1.3, left=-6.45 - 0.16 - 2.0)
pair.bus("o1p", [2, 8], 3.4)
pair.bus("o1n", [4, 6], 5.5, right=2.58 + 0.25)
to_track("o1p", pair.point(-2.58, 3.4), "o1p")
to_track("o1n", pair.point(2.58, 5.5), "o1n")
label("m3", "o1p", pair.X(-2.58), 20.0)
label("m3", "o1n", pair.X(2.58), 20.0)
pads = pair.info["top_pads"]
finger_net = ["tail1", "gp", "gp", "gn", "gn", "gn", "gn", "gp", "gp", "tail1"]
bars = {"gp": pair.d(pads[0].top) + 1.0, "gn": pair.d(pads[0].top) + 1.8}
for pad, net in zip(pads, finger_net):
    tag("m1", net, pair.local(pad))
    xc = pad.center().x
    if net == "tail1":
        # Tie each dummy gate to its outer strip, because LVS drops a dummy only when
        # its gate, drain and source share one net.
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
for net, xl in (("gp", -3.87), ("gn", 0.0)):
    y = pair.Y(bars[net])
    stack(net, pair.X(xl), y, "m2", "m3")
    vwire("m3", net, pair.X(xl), y, 12.6, 0.4)
    pin("m3", net, pair.X(xl) - 0.2, 11.6, pair.X(xl) + 0.2, 12.6)

# join the stage-1 tail's drain bus to the pair's tail strips
tail = Mos("s1_tail", -14.67, NRAIL)
tail.bus("tail1", [1, 3, 5, 7], 1.3, right=8.22)
tail.bus("VSS", [0, 2, 4, 6, 8], 3.0, h=0.8)
for xl in (-2.0, 2.0):
    strap(tail, "VSS", xl, 3.0, width=0.6)
point = mos_gate(tail, "vbn", 0.0)
to_track("vbn", point, "vbn", lower="m3")
pin("m3", "vbn", point[0] - 0.2, point[1] + 1.0, point[0] + 0.2, point[1] + 2.0)

# wire the equaliser
eqn = Mos("s1_eqn", -23.11, NRAIL)
switch_to_tracks(eqn, "o1p", "o1n", 0.9, 2.2, "rst")

# place the CMFB error pair around its tail
mc1 = Mos("cm_pair", 10.3, NRAIL)
cmtail = Mos("cm_tail", 16.73, NRAIL)
mc2 = Mos("cm_pair", 23.16, NRAIL)
switch = Mos("cm_switch", 27.97, NRAIL)
cmtail.bus("tail3", [1, 3], 2.0, left=mc1.X(mc1.sx(0)) - 16.73 - 0.16,
           right=mc2.X(mc2.sx(2)) - 16.73 + 0.16)
for dev in (mc1, mc2):
    dev.bus("tail3", [0, 2], 2.0)
cmtail.bus("ts", [0, 2, 4], 7.0, right=switch.X(switch.sx(3)) - 16.73 + 0.16)
switch.bus("ts", [1, 3], 7.0)
switch.bus("VSS", [0, 2, 4], 3.0, h=0.8)
strap(switch, "VSS", 0.0, 3.0, width=0.6)
to_track("en3", mos_gate(switch, "en3", 0.0), "en3", lower="m3")
to_track("vbn", mos_gate(cmtail, "vbn", 0.0), "vbn", lower="m3")
mc1.bus("vcmfb", [1], 5.0, right=0.7)
mc2.bus("dump", [1], 5.0, right=0.7)
to_track("vcmfb", mc1.point(0.4, 5.0), "vcmfb")
label("m3", "vcmfb", mc1.X(0.4), 20.0)
to_track("dump", mc2.point(0.4, 5.0), "dump")
point = mos_gate(mc1, "sense", -0.4)
to_track("sense", point, "sense", lower="m3")
label("m3", "xcm/sense", point[0], 12.5)
point = mos_gate(mc2, "VCMO", -0.4)
to_track("VCMO", point, "VCMO", lower="m3")
pin("m3", "VCMO", point[0] - 0.2, point[1] + 1.0, point[0] + 0.2, point[1] + 2.0)

# hold the sense node at VCMO beside the equaliser
hold = Mos("cm_hold", -27.6, NRAIL)
switch_to_tracks(hold, "VCMO", "sense", 0.85, 1.35, "en_b3")

# mirror the stage-2 sinks and switches and the wake clamps
for sign, side in SIDES:
    mirror = sign < 0
    clamp = Mos("wk_clamp_n", sign * 32.2, NRAIL, mirror=mirror)
    low, high = single(clamp, "VCMO", "sn" + side, 0.9, 3.0)
    to_track("VCMO", low, "VCMO")
    to_track("sn" + side, high, "sn", width=0.4)
    pin("m3", "sn" + side, high[0] - 0.2, high[1] + 2.0, high[0] + 0.2, high[1] + 3.0)
    to_track("en_b4", mos_gate(clamp, "en_b4", 0.0), "en_b4", lower="m3")

    sw = Mos("s2_switch", sign * 36.44, NRAIL, mirror=mirror)
    sink = Mos("s2_sink", sign * 50.78, NRAIL, mirror=mirror)
    sw.bus("ds" + side, [0, 2, 4], 6.5, h=1.5, right=50.78 - 36.44 + sink.sx(1))
    sw.bus("dr" + side, [1, 3], 9.0, h=1.2)
    to_track("dr" + side, sw.point(0.0, 9.0), "dr", width=1.0)
    x, y = sw.point(0.0, 9.0)
    pin("m3", "dr" + side, x - 0.5, 12.0, x + 0.5, 12.8)
    to_track("en2", mos_gate(sw, "en2", -1.2), "en2", lower="m3")
    sink.bus("ds" + side, list(range(1, 17, 2)), 6.5, h=1.5)
    sink.bus("VSS", list(range(0, 17, 2)), 2.5, h=1.5)
    for xl in (-8.0, -3.0, 3.0, 8.0):
        strap(sink, "VSS", xl, 2.5, width=1.0)
    to_track("vbn", mos_gate(sink, "vbn", 0.0), "vbn", lower="m3")

# place the CMFB loads in the middle of the PMOS row
head = Mos("cm_head", 0.0, PRAIL, pmos=True)
head.bus("VDD", [0, 2, 4], 1.5, h=0.8)
strap(head, "VDD", 0.0, 1.5, width=0.6)
for sign, net, gate_net in ((-1, "vcmfb", "vcmfb"), (1, "dump", "dump")):
    mirror = sign < 0
    diode = Mos("cm_diode", sign * 4.92, PRAIL, pmos=True, mirror=mirror)
    casc = Mos("cm_casc", sign * 10.46, PRAIL, pmos=True, mirror=mirror)
    xd = "xd1" if sign < 0 else "xd2"
    diode.bus("vddc", [0, 2], 3.0)
    diode.bus(xd, [1], 6.0, right=10.46 - 4.92 + casc.sx(0))
    casc.bus(xd, [0, 2, 4], 6.0)
    casc.bus(net, [1, 3], 25.0)
    to_track(net, casc.point(-0.79, 25.0), net)
    to_track(gate_net, mos_gate(diode, gate_net, 0.0), gate_net, lower="m3")
    to_track("vbpc", mos_gate(casc, "vbpc", 0.79), "vbpc", lower="m3")
head.bus("vddc", [1, 3], 3.0, left=-4.92 + 0.79 - 0.16, right=4.92 - 0.79 + 0.16)
to_track("en_b3", mos_gate(head, "en_b3", 0.0), "en_b3", lower="m3")

# place the stage-1 header on the p side, the equaliser and park device on the n side
header = Mos("s1_head", -17.13, PRAIL, pmos=True)
header.bus("VDD", [0, 2, 4, 6, 8], 1.6, h=0.8)
for xl in (-1.2, 1.2):
    strap(header, "VDD", xl, 1.6, width=0.6)
header.bus("vdd1", [1, 3, 5, 7], 4.0, h=0.8, left=-24.215 + 1.58 + 17.13 - 0.16)
to_track("vdd1", header.point(1.44, 4.0), "vdd1")
to_track("en_b1", mos_gate(header, "en_b1", 0.0, side=1), "en_b1", lower="m3")

eqp = Mos("s1_eqp", 15.53, PRAIL, pmos=True)
switch_to_tracks(eqp, "o1p", "o1n", 1.0, 3.0, "rst_b")

park = Mos("cm_park", 19.24, PRAIL, pmos=True)
low, high = single(park, "VDD", "vcmfb", 0.75, 1.43)
tie("VDD", low, PRAIL + 0.8)
to_track("vcmfb", high, "vcmfb")
to_track("en3", mos_gate(park, "en3", 0.0), "en3", lower="m3")

# mirror the stage-1 loads and cascodes, stage-2 headers and drivers, and wake holds
for sign, side in SIDES:
    mirror = sign < 0
    o1 = "o1" + side
    xs = "x" + side
    load_dev = Mos("s1_load", sign * 24.215, PRAIL, pmos=True, mirror=mirror)
    casc = Mos("s1_casc", sign * 32.125, PRAIL, pmos=True, mirror=mirror)
    load_dev.bus("vdd1", [0, 2, 4], 4.0, h=0.8)
    load_dev.bus(xs, [1, 3], 10.0, h=0.6, right=32.125 - 24.215 + casc.sx(0))
    if side == "n":
        to_track("vdd1", load_dev.point(0.79, 4.0), "vdd1")
    to_track("vcmfb", mos_gate(load_dev, "vcmfb", -0.79), "vcmfb", lower="m3")
    casc.bus(xs, [0, 2, 4, 6, 8], 10.0, h=0.6)
    casc.bus(o1, [1, 3, 5, 7], 27.0)
    to_track(o1, casc.point(1.58, 27.0), o1)
    to_track(xs, casc.point(3.16, 10.0), "x")
    point = mos_gate(casc, "vbpc", -1.58)
    to_track("vbpc", point, "vbpc", lower="m3")
    if side == "p":
        pin("m3", "vbpc", point[0] - 0.2, point[1] - 2.0, point[0] + 0.2, point[1] - 1.0)

    clamp = Mos("wk_clamp_p", sign * 38.775, PRAIL, pmos=True, mirror=mirror)
    low, high = single(clamp, "VCMO", "sn" + side, 2.0, 6.0)
    to_track("VCMO", low, "VCMO")
    to_track("sn" + side, high, "sn")
    to_track("en4", mos_gate(clamp, "en4", 0.0), "en4", lower="m3")

    for x0, net, level in ((42.485, o1, o1), (46.095, xs, "x")):
        hold = Mos("wk_hold", sign * x0, PRAIL, pmos=True, mirror=mirror)
        low, high = single(hold, "VDD", net, 0.9, 2.2)
        tie("VDD", low, PRAIL + 0.8)
        to_track(net, high, level)
        label("m3", net, high[0], TRACKS[level] + 3.0)
        to_track("en4", mos_gate(hold, "en4", 0.0), "en4", lower="m3")

    hs = Mos("s2_head", sign * 51.885, PRAIL, pmos=True, mirror=mirror)
    drive = Mos("s2_drive", sign * 67.775, PRAIL, pmos=True, mirror=mirror)
    vdd = "vdd" + side
    hs.bus("VDD", list(range(0, 11, 2)), 2.0, h=1.2)
    for xl in (-1.5, 1.5):
        strap(hs, "VDD", xl, 2.0, width=1.0)
    hs.bus(vdd, list(range(1, 11, 2)), 6.0, h=1.5, right=67.775 - 51.885 + drive.sx(0))
    to_track("en_b2", mos_gate(hs, "en_b2", 0.0), "en_b2", lower="m3")
    drive.bus(vdd, list(range(0, 17, 2)), 6.0, h=1.5)
    drive.bus("dr" + side, list(range(1, 17, 2)), 9.0, h=1.2)
    for xl in (-4.0, 4.0):
        to_track("dr" + side, drive.point(xl, 9.0), "dr", width=1.0)
    to_track(o1, mos_gate(drive, o1, 0.0), o1, lower="m3")

# carry each inverter's input and output straight across the channel
INVERTERS = {
    "p": [("amp_en", "en_b2"), ("en_b2", "en2"), ("amp_en", "en_b4"), ("en_b4", "en4"),
          ("amp_en", "en_b3")],
    "n": [("amp_en", "en_b1"), ("rst_int", "rst_b"), ("rst_b", "rst"),
          ("en_b3", "en3")],
}
for sign, side in SIDES:
    mirror = sign < 0
    for i, (net_in, net_out) in enumerate(INVERTERS[side]):
        x0 = sign * (81.5 + 3.5 * i)
        n = Mos("inv_n", x0, NRAIL, mirror=mirror)
        p = Mos("inv_p", x0, PRAIL, pmos=True, mirror=mirror)
        low, (nx, ny) = single(n, "VSS", net_out, 0.75, 1.27)
        tie("VSS", low, NRAIL - 0.8)
        low, (px, py) = single(p, "VDD", net_out, 0.9, 1.9)
        tie("VDD", low, PRAIL + 0.8)
        stack(net_out, nx, ny, "m2", "m3")
        stack(net_out, px, py, "m2", "m3")
        vwire("m3", net_out, nx, ny, py, 0.4)
        ga = mos_gate(n, net_in, 0.0)
        gb = mos_gate(p, net_in, 0.0)
        vwire("m3", net_in, ga[0], ga[1], gb[1], 0.4)
        for net, x in ((net_in, ga[0]), (net_out, nx)):
            if net in TRACKS:
                stack(net, x, TRACKS[net], "m3", "m4")
                ATTACH[(net, net)].append(x)
        if (side, i) in (("p", 0), ("n", 1)):
            pin("m3", net_in, ga[0] - 0.2, 8.0, ga[0] + 0.2, 9.0)


# place the capacitor row below the NMOS rail


class Part:
    def __init__(self, name, x, y, mirror=False):
        self.info = CELLS[name]
        self.trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, x, y)
        self.x, self.y, self.mirror = x, y, mirror
        top.insert(db.DCellInstArray(self.info["cell"].cell_index(), self.trans))

    def X(self, xl):
        return self.x - xl if self.mirror else self.x + xl

    def plates(self, top_net, bottom_net):
        plate = max(self.info["m4"], key=lambda b: b.area())
        for b in self.info["m4"]:
            tag("m4", top_net if b == plate else bottom_net, self.trans * b)
        for b in self.info["m3"]:
            tag("m3", bottom_net, self.trans * b)
        return self.trans * plate


CAP_TOP = -9.0
CORRIDOR = {"sense": -7.0, "snp": -5.2, "snn": -3.6}

for sign, side in SIDES:
    mirror = sign < 0
    cc = Part("cc", sign * 52.38, CAP_TOP - 10.15, mirror=mirror)
    plate = cc.plates("x" + side, "dr" + side)
    x = plate.center().x
    stack("x" + side, x, plate.center().y, "m4", "m5", width=1.2)
    vwire("m5", "x" + side, x, plate.center().y, TRACKS["x"], 1.6)
    land("x" + side, x, "x")

    # reach the bottom plate on met3 above the capacitor
    x = cc.X(9.6)
    vwire("m3", "dr" + side, x, CAP_TOP - 0.5, -4.0, 1.2)
    stack("dr" + side, x, -4.0, "m3", "m5", width=1.2)
    vwire("m5", "dr" + side, x, -4.0, TRACKS["dr"], 1.6)
    land("dr" + side, x, "dr")

    cs = Part("cs", sign * 33.43, CAP_TOP - 5.7, mirror=mirror)
    plate = cs.plates("sn" + side, "sense")
    x = plate.center().x
    stack("sn" + side, x, plate.center().y, "m4", "m5", width=1.2)
    vwire("m5", "sn" + side, x, plate.center().y, TRACKS["sn"], 1.6)
    land("sn" + side, x, "sn")
    stack("sn" + side, x, CORRIDOR["sn" + side], "m4", "m5", width=1.2)
    ATTACH[("sn" + side, "corridor")].append(x)
    bottom = cs.X(-5.5)
    vwire("m3", "sense", bottom, CAP_TOP - 0.5, CORRIDOR["sense"], 0.6)
    stack("sense", bottom, CORRIDOR["sense"], "m3", "m4")
    ATTACH[("sense", "corridor")].append(bottom)

csg = Part("csg", 8.0, CAP_TOP - 16.2)
plate = csg.plates("sense", "VSS")
vwire("m4", "sense", 8.0, plate.top - 0.5, CORRIDOR["sense"], 1.0)
x = csg.X(14.0)
vwire("m3", "VSS", x, CAP_TOP - 0.5, -1.0, 1.0)
stack("VSS", x, -1.0, "m1", "m3", width=1.0)
x = 10.3
stack("sense", x, CORRIDOR["sense"], "m4", "m5", width=1.2)
vwire("m5", "sense", x, CORRIDOR["sense"], TRACKS["sense"], 1.6)
land("sense", x, "sense")

# interleave the A and B segments of the sense resistors
rs = Part("rs", -17.825, CAP_TOP - 15.105)
ring = min(rs.info["m1"], key=lambda b: b.bottom)
rs_pads = [b for b in rs.info["m1"] if b != ring]
tops = sorted([b for b in rs_pads if b.center().y > 0], key=lambda b: b.left)
bottoms = sorted([b for b in rs_pads if b.center().y < 0], key=lambda b: b.left)
tag("m1", "VSS", rs.trans * ring)
segments = len(tops)

# tie the resistors' guard ring to the grounded plate of the lag capacitor
ring = rs.trans * ring
stack("VSS", ring.right - 0.3, ring.center().y, "m1", "m3")
hwire("m3", "VSS", ring.right - 0.55, csg.X(-15.0), ring.center().y, 0.5)


def jumper(net, pads, i, j, outer):
    a, b = rs.trans * pads[i], rs.trans * pads[j]
    inward = a.center().y < rs.y
    y = (a.bottom + 0.3) if outer == inward else (a.top - 0.3)
    for p in (a, b):
        patch = box(p.center().x - 0.16, y - 0.16, p.center().x + 0.16, y + 0.16)
        draw("m1", net, patch)
        vias("via1", net, patch)
    hwire("m2", net, a.center().x - 0.16, b.center().x + 0.16, y, 0.32)


# turn each chain at the bottom, then the top, so both ends finish at the top
for start, net, prefix in ((0, "snp", "rsa"), (1, "snn", "rsb")):
    tag("m1", net, rs.trans * tops[start])
    k = start
    at_bottom = True
    node = 0
    while k + 2 < segments:
        node += 1
        pads = bottoms if at_bottom else tops
        name = prefix + str(node)
        tag("m1", name, rs.trans * pads[k])
        tag("m1", name, rs.trans * pads[k + 2])
        jumper(name, pads, k, k + 2, start == 0)
        k += 2
        at_bottom = not at_bottom
    tag("m1", "sense", rs.trans * tops[k])

for k, net in ((0, "snp"), (1, "snn")):
    p = rs.trans * tops[k]
    x = p.center().x
    vwire("m1", net, x, p.top - 0.3, CORRIDOR[net] + 0.16, 0.25)
    stack(net, x, CORRIDOR[net], "m1", "m4")
    ATTACH[(net, "corridor")].append(x)
ends = [rs.trans * tops[k] for k in (segments - 2, segments - 1)]
for p in ends:
    vwire("m1", "sense", p.center().x, p.top - 0.3, CORRIDOR["sense"] + 0.16, 0.25)
hwire("m1", "sense", ends[0].center().x - 0.125, ends[1].center().x + 0.125, CORRIDOR["sense"], 0.32)
x = (ends[0].center().x + ends[1].center().x) / 2
stack("sense", x, CORRIDOR["sense"], "m1", "m4")
ATTACH[("sense", "corridor")].append(x)

# draw the supply rails
X_EDGE = 97.5
rect("m1", "VSS", -X_EDGE, NRAIL - 2.8, X_EDGE, NRAIL + 0.23)
rect("m1", "VDD", -X_EDGE, PRAIL - 0.23, X_EDGE, PRAIL + 2.8)
pin("m1", "VSS", -X_EDGE, NRAIL - 2.8, -X_EDGE + 4.0, NRAIL - 0.2)
pin("m1", "VDD", -X_EDGE, PRAIL + 0.2, -X_EDGE + 4.0, PRAIL + 2.8)

# cover the whole PMOS row with one n-well
wells = db.DBox()
for b in PMOS_ROW:
    wells += b
draw("nwell", "VDD", wells)

# draw the tracks
for (net, level), xs in sorted(ATTACH.items()):
    if level == "corridor":
        hwire("m4", net, min(xs) - 0.25, max(xs) + 0.25, CORRIDOR[net], 0.5)
        continue
    width = WIDE.get(level, 0.4)
    track(net, TRACKS[level], min(xs), max(xs), width)

# write the merged shapes and labels
for (layer, net), boxes in sorted(shapes.items()):
    index = layout.layer(*LAYERS[layer])
    region = db.Region()
    for b in boxes:
        region.insert(b.to_itype(layout.dbu))
    region.merge()
    top.shapes(index).insert(region)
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
