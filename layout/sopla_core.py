#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sopla_core.py  Layout of the SOPLA core drawn from its netlists
# ----------------------------------------------------------------------------
import math
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# ----------------------------------------------------------------------------
# Sizes from the netlists
# ----------------------------------------------------------------------------
def read_params():
    values = {}
    with open(os.path.join(ROOT, "cir", "sopla_values.spice")) as f:
        for line in f:
            found = re.match(r"\s*\.param\s+(\w+)\s*=\s*([^\s$]+)", line)
            if found:
                values[found.group(1)] = evaluate(found.group(2), values)
    return values


def evaluate(text, values):
    text = text.strip("{}'")
    return float(eval(text, {"__builtins__": {}}, dict(values, **vars(math))))


def read_devices(values):
    cells = {}
    for block in ("sopla_lna", "sopla_trim", "sopla_buf", "sopla_core"):
        subckt = None
        with open(os.path.join(ROOT, "cir", block + ".spice")) as f:
            for line in f:
                words = line.split("$")[0].split()
                if not words or words[0].startswith("*"):
                    continue
                if words[0].lower() == ".subckt":
                    subckt = cells.setdefault(words[1], {})
                elif words[0].lower() == ".ends":
                    subckt = None
                elif subckt is not None and words[0][0] in "xX":
                    nodes = [w for w in words[1:] if "=" not in w]
                    sizes = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                    sizes = {k: evaluate(v, values) for k, v in sizes.items()}
                    subckt[words[0].upper()] = (nodes[:-1], nodes[-1], sizes)
    return cells


PARAMS = read_params()
CELLS = read_devices(PARAMS)
LNA, TRIM, UNIT = CELLS["sopla_lna"], CELLS["sopla_trim"], CELLS["sopla_trim_unit"]
BUF, CORE = CELLS["sopla_buf"], CELLS["sopla_core"]


def size(cell, name, key):
    return cell[name][2][key]


def count(cell, prefix):
    return len([n for n in cell if n.startswith(prefix)])


# ----------------------------------------------------------------------------
# Layers and primitives
# ----------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "rpm": (86, 20), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("sopla_core")


def snap(value):
    return round(value * 200) / 200


def rect(layer, x1, y1, x2, y2):
    box = db.Box(int(round(min(x1, x2) * 200)) * 5, int(round(min(y1, y2) * 200)) * 5,
                 int(round(max(x1, x2) * 200)) * 5, int(round(max(y1, y2) * 200)) * 5)
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)


def label(layer, text, x, y):
    trans = db.Trans(int(round(x * 1000)), int(round(y * 1000)))
    top.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, trans))


# cut size and spacing
CUT = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17),
       "via2": (0.2, 0.2), "via3": (0.2, 0.2)}
ENCLOSE = {"mcon": 0.06, "via1": 0.085, "via2": 0.085, "via3": 0.09}
METALS = ["li", "m1", "m2", "m3", "m4"]
VIA = {"li": "mcon", "m1": "via1", "m2": "via2", "m3": "via3"}


def spread(low, high, cut, space, enclose):
    number = max(1, int((high - low - 2 * enclose + space + 1e-6) // (cut + space)))
    start = snap((low + high) / 2 - (number * cut + (number - 1) * space) / 2)
    return [start + i * (cut + space) for i in range(number)]


def cuts(layer, x1, y1, x2, y2, ex, ey=None):
    cut, space = CUT[layer]
    ey = ex if ey is None else ey
    for x in spread(x1, x2, cut, space, ex):
        for y in spread(y1, y2, cut, space, ey):
            rect(layer, x, y, x + cut, y + cut)


def stack(x1, y1, x2, y2, low, high):
    first, last = METALS.index(low), METALS.index(high)
    for level in METALS[first:last + 1]:
        rect(level, x1, y1, x2, y2)
    for level in METALS[first:last]:
        via = VIA[level]
        cuts(via, x1, y1, x2, y2, ENCLOSE[via])


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
PITCH = 0.46    # gate pitch, 0.15 gate and 0.31 contacted diffusion
SD = 0.31
GATE = 0.15
BAR_GAP = 0.36
BAR = 0.37


def fet(x0, y0, width, nets, sides, ptype=False, short=None, reach=None):
    """Fingers left to right; nets per diffusion, sides 'b' or 't' per gate.

    short maps a net to the band (from y0) where its diffusions are
    contacted, for a net that carries no current through its contacts.
    reach keeps a net's metal 1 to a band while its local interconnect
    runs the full width, to hold that metal clear of the other strips.
    """
    gates = len(sides)
    x1 = x0 + gates * PITCH + SD
    rect("diff", x0, y0, x1, y0 + width)
    rect("psdm" if ptype else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + width + 0.125)
    strips = {}
    for j, net in enumerate(nets):
        xc = x0 + j * PITCH + SD / 2
        low, high = (short or {}).get(net, (0, width))
        low, high = y0 + low, y0 + high
        cuts("licon", xc - 0.085, low, xc + 0.085, high, 0, 0.06)
        rect("li", xc - 0.085, low - 0.02, xc + 0.085, high + 0.02)
        if net in (reach or {}):
            low, high = y0 + reach[net][0], y0 + reach[net][1]
        cuts("mcon", xc - 0.085, low, xc + 0.085, high, 0, 0.06)
        rect("m1", xc - 0.145, low, xc + 0.145, high)
        strips.setdefault(net, []).append((xc - 0.145, xc + 0.145))
    bars = {}
    for side in "bt":
        picked = [x0 + SD + i * PITCH for i in range(gates) if sides[i] == side]
        if not picked:
            continue
        yb = y0 - BAR_GAP - BAR if side == "b" else y0 + width + BAR_GAP
        for gx in picked:
            if side == "b":
                rect("poly", gx, yb, gx + GATE, y0 + width + 0.13)
            else:
                rect("poly", gx, y0 - 0.13, gx + GATE, yb + BAR)
        bx1, bx2 = picked[0] - 0.2, picked[-1] + GATE + 0.2
        rect("poly", bx1, yb, bx2, yb + BAR)
        rect("npc", bx1, yb, bx2, yb + BAR)
        cuts("licon", bx1, yb, bx2, yb + BAR, 0.1)
        rect("li", bx1 + 0.02, yb + 0.1, bx2 - 0.02, yb + BAR - 0.1)
        cuts("mcon", bx1 + 0.02, yb + 0.1, bx2 - 0.02, yb + BAR - 0.1, 0.0)
        rect("m1", bx1 - 0.04, yb + 0.04, bx2 + 0.04, yb + BAR - 0.04)
        bars[side] = (bx1 - 0.04, yb + 0.04, bx2 + 0.04, yb + BAR - 0.04)
    return {"x": (x0, x1), "y": (y0, y0 + width), "strips": strips, "bars": bars}


def strip_bus(device, net, y1, y2, x1=None, x2=None, layer="m2"):
    """An m2 bus across the device with via1 on every strip of net."""
    spans = device["strips"][net]
    x1 = spans[0][0] if x1 is None else x1
    x2 = spans[-1][1] if x2 is None else x2
    rect(layer, x1, y1, x2, y2)
    low, high = max(y1, device["y"][0]), min(y2, device["y"][1])
    for a, b in spans:
        cuts("via1", a, low, b, high, 0.07, 0.085)


def ring(x1, y1, x2, y2, ptype=True, width=0.5):
    """Substrate or well tap ring around the inner box, metal 1 on top."""
    implant = "psdm" if ptype else "nsdm"
    sides = [(x1 - width, y1 - width, x2 + width, y1), (x1 - width, y2, x2 + width, y2 + width),
             (x1 - width, y1, x1, y2), (x2, y1, x2 + width, y2)]
    for n, (a, b, c, d) in enumerate(sides):
        rect("tap", a, b, c, d)
        rect("li", a, b, c, d)
        rect("m1", a, b, c, d)
        if n < 2:
            cuts("licon", a, b, c, d, 0.12, 0.165)
            cuts("mcon", a, b, c, d, 0.12, 0.165)
        else:
            cuts("licon", a, b + 0.3, c, d - 0.3, 0.165, 0.12)
            cuts("mcon", a, b + 0.3, c, d - 0.3, 0.165, 0.12)
    rect(implant, x1 - width - 0.125, y1 - width - 0.125, x2 + width + 0.125, y1 + 0.125)
    rect(implant, x1 - width - 0.125, y2 - 0.125, x2 + width + 0.125, y2 + width + 0.125)
    rect(implant, x1 - width - 0.125, y1, x1 + 0.125, y2)
    rect(implant, x2 - 0.125, y1, x2 + width + 0.125, y2)
    if not ptype:
        rect("nwell", x1 - width - 0.2, y1 - width - 0.2, x2 + width + 0.2, y2 + width + 0.2)


def tap_strip(x1, y1, x2, y2, ptype=True):
    rect("tap", x1, y1, x2, y2)
    rect("psdm" if ptype else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    rect("li", x1, y1, x2, y2)
    rect("m1", x1, y1, x2, y2)
    cuts("licon", x1, y1, x2, y2, 0.12)
    cuts("mcon", x1, y1, x2, y2, 0.12)


INSET = 0.15    # top plate metal 4 inside the capm edge
TAB = 2.0       # metal 4 from a top plate out to its bus


def mim(x1, y1, w, l):
    """MIM with its capm from (x1, y1); m4 and via3 on the top plate.

    The metal 4 stays inside the capm, so its fringe lands on the plate
    beneath rather than on the substrate or the bottom plate's margin.
    """
    x2, y2 = x1 + w, y1 + l
    rect("capm", x1, y1, x2, y2)
    rect("m3", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    if min(w, l) < 10:
        cuts("via3", x1, y1, x2, y2, 0.25)
    else:
        for x in spread(x1, x2, 0.2, 1.8, 0.25):
            for y in spread(y1, y2, 0.2, 1.8, 0.25):
                rect("via3", x, y, x + 0.2, y + 0.2)
    rect("m4", x1 + INSET, y1 + INSET, x2 - INSET, y2 - INSET)
    return (x1, y1, x2, y2)


HEAD = 2.16     # poly head beyond the body, 0.08 + 2.0 slot + 0.08
SLOT = 2.0


def poly_res(x0, y0, w, l, vertical=True):
    """High-sheet p+ poly resistor, body from (x0, y0) along y (or x).

    Returns the metal 1 of its two heads, low end first.
    """
    def box(layer, a, b, c, d):
        if vertical:
            rect(layer, x0 + a, y0 + b, x0 + c, y0 + d)
        else:
            rect(layer, x0 + b, y0 + a, x0 + d, y0 + c)

    box("poly", 0, -HEAD, w, l + HEAD)
    box("polyres", 0, 0, w, l)
    side = max(0.2, (1.27 - w) / 2)
    box("rpm", -side, -HEAD - 0.2, w + side, l + HEAD + 0.2)
    box("psdm", -0.11, -HEAD - 0.11, w + 0.11, l + HEAD + 0.11)
    box("npc", -0.095, -HEAD - 0.095, w + 0.095, l + HEAD + 0.095)
    heads = []
    for start in (-HEAD + 0.08, l + 0.08):
        slots = spread(0, w, 0.19, 0.52, 0.08)
        for s in slots:
            box("licon", s, start, s + 0.19, start + SLOT)
        box("li", 0, start - 0.08, w, start + SLOT + 0.08)
        for s in spread(0.0, w, 0.17, 0.19, 0.06):
            for t in spread(start, start + SLOT, 0.17, 0.19, 0.06):
                box("mcon", s, t, s + 0.17, t + 0.17)
        box("m1", 0, start - 0.04, w, start + SLOT + 0.04)
        if vertical:
            heads.append((x0, y0 + start - 0.04, x0 + w, y0 + start + SLOT + 0.04))
        else:
            heads.append((x0 + start - 0.04, y0, x0 + start + SLOT + 0.04, y0 + w))
    return heads


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
def fingers(cell, name):
    w, nf = size(cell, name, "w"), int(size(cell, name, "nf") if "nf" in cell[name][2] else 1)
    return nf, snap(w / nf)


nf1, wf = fingers(LNA, "XM1")
nf2, wf2 = fingers(LNA, "XM2")
assert nf1 == nf2 and wf == wf2 and nf1 % 2 == 0, "M1 and M2 share one diffusion"
nfs, wfs = fingers(UNIT, "XMS")
_, wh = fingers(UNIT, "XMH")
nf3, wf3 = fingers(BUF, "XM3")
nf4, wf4 = fingers(BUF, "XM4")
unit_w, unit_l = size(UNIT, "XC", "w"), size(UNIT, "XC", "l")
cl_w, cl_l = size(LNA, "XCL", "w"), size(LNA, "XCL", "l")
units = sorted(n for n in TRIM)                                 # XU0 .. XU6
gate_of = {n: TRIM[n][0][1] for n in units}

# vertical plan, from the trim column and the coupling caps
trim_height = max(unit_l, cl_l) + 1.5 + 0.6 + BAR + BAR_GAP + wfs + 5.35 + 1.2
yt = max(trim_height + 4.5, size(BUF, "XCC1", "l") + 7.0, 16.0)
bus_y1 = snap(yt + 0.5)
bus_y2 = bus_y1 + snap(0.4 * wf - 0.4)
y0s = snap(bus_y1 - 0.6 * wf - 0.3)

# ---- input column: CT and Cdc ----------------------------------------------
X_LEFT = 4.0
ct_w, ct_l = size(LNA, "XCT", "w"), size(LNA, "XCT", "l")
ct = mim(X_LEFT, 4.5, ct_w, ct_l)
rect("m3", X_LEFT + ct_w / 2 - 1, 1.0, X_LEFT + ct_w / 2 + 1, 4.5)
stack(X_LEFT + ct_w / 2 - 1, 1.0, X_LEFT + ct_w / 2 + 1, 2.8, "m1", "m3")
rect("m4", 0, 4.5 + ct_l / 2 - 1, X_LEFT + 1.0, 4.5 + ct_l / 2 + 1)
label("m4", "tn", 0.3, 4.5 + ct_l / 2)

cdc_w, cdc_l = size(LNA, "XCDC", "w"), size(LNA, "XCDC", "l")
yc = 4.5 + ct_l + 3.5
cdc = mim(X_LEFT, yc, cdc_w, cdc_l)
rect("m3", 0, yc + 1, X_LEFT, yc + 4)
label("m3", "gi", 0.3, yc + 2.5)
rect("m4", 0, yc + cdc_l - 4, X_LEFT + 1.0, yc + cdc_l - 1)
label("m4", "g", 0.3, yc + cdc_l - 2.5)

# ---- M1 and M2: one diffusion, S n1 D n1 under gates g vcas vcas g ----------
x0s = X_LEFT + cdc_w + 12.0
sides = ["b" if i % 4 in (0, 3) else "t" for i in range(2 * nf1)]
nets = [("s", "n1", "d", "n1")[j % 4] for j in range(2 * nf1 + 1)]
n1_bus = (y0s, y0s + 0.7)
s_bus = (y0s + 1.2, y0s + snap(0.6 * wf) - 0.3)
d_bus = (bus_y1, bus_y2)
reach = {"s": (s_bus[0] - y0s, s_bus[1] - y0s), "d": (d_bus[0] - y0s, wf)}
stage = fet(x0s, y0s, wf, nets, sides, short={"n1": (0, 0.7)}, reach=reach)
x1s = stage["x"][1]
strip_bus(stage, "s", *s_bus)
strip_bus(stage, "n1", *n1_bus)
strip_bus(stage, "d", *d_bus)
sx1, sx2 = stage["strips"]["s"][0][0], stage["strips"]["s"][-1][1]
cuts("via2", sx1, s_bus[0], sx2, s_bus[1], 0.1)
# s leaves down a third of the stage's width, clear of most of the ground rail
s_mid, s_half = (sx1 + sx2) / 2, snap((sx2 - sx1) / 6)
rect("m3", sx1, s_bus[0], sx2, s_bus[1])
rect("m3", s_mid - s_half, 0, s_mid + s_half, s_bus[1])
label("m3", "s", s_mid, 0.3)
dx1, dx2 = stage["strips"]["d"][0][0], stage["strips"]["d"][-1][1]

# gate bars leave through pockets inside the substrate ring
gb = stage["bars"]["b"]
rect("m1", x0s - 2.6, gb[1], gb[0], gb[3])
stack(x0s - 2.6, gb[1] - 0.3, x0s - 1.6, gb[3] + 0.3, "m1", "m4")
tb = stage["bars"]["t"]
rect("m1", x0s - 2.6, tb[1], tb[0], tb[3])
stack(x0s - 2.6, tb[1] - 0.3, x0s - 1.6, tb[3] + 0.3, "m1", "m2")
ring_s = (x0s - 3.2, y0s - BAR_GAP - BAR - 0.8, x1s + 1.0, y0s + wf + BAR_GAP + BAR + 0.8)
ring(*ring_s)
rect("m2", x1s + 0.6, 1.0, x1s + 1.4, ring_s[1])
cuts("via1", x1s + 0.6, ring_s[1] - 0.5, x1s + 1.4, ring_s[1], 0.085)
cuts("via1", x1s + 0.6, 1.0, x1s + 1.4, 2.8, 0.085)

# Rg from vb1 (low end) to g, beside Cdc
rg_l = size(LNA, "XRG", "l")
x_rg = X_LEFT + cdc_w + 4.0
yg = (gb[1] + gb[3]) / 2
rg = poly_res(x_rg, 6.5, 0.35, rg_l)
stack(x_rg - 0.2, rg[1][1], x_rg + 0.55, rg[1][3], "m1", "m4")
stack(x_rg - 0.2, rg[0][1], x_rg + 0.55, rg[0][3], "m1", "m3")
rect("m3", x_rg - 0.2, 0, x_rg + 0.55, rg[0][3])
label("m3", "vb1", x_rg + 0.17, 0.3)
rect("m4", X_LEFT + cdc_w, yg - 0.8, x0s - 1.6, yg + 0.8)
rect("m4", X_LEFT + cdc_w - 1, min(yg - 0.8, yc), X_LEFT + cdc_w + 1, max(yg + 0.8, yc + 2))
rect("m4", x_rg - 0.2, min(yg - 0.8, rg[1][1]), x_rg + 0.55, max(yg + 0.8, rg[1][3]))

# vcas bypass, 2 x 2 on shared plates above the stage
cb_w = size(LNA, "XCB1", "w")
cb_n = count(LNA, "XCB")
cb_y = ring_s[3] + 3.5
cb_cols = 2
cb_rows = (cb_n + 1) // 2
for k in range(cb_n):
    mim(x0s + (k % 2) * (cb_w + 1.0), cb_y + (k // 2) * (cb_w + 1.0), cb_w, cb_w)
cb_x2 = x0s + cb_cols * cb_w + (cb_cols - 1) * 1.0
cb_y2 = cb_y + cb_rows * cb_w + (cb_rows - 1) * 1.0
rect("m3", x0s - 0.2, cb_y - 0.2, cb_x2 + 0.2, cb_y2 + 0.2)
rect("m4", x0s - 0.1, cb_y - 0.1, cb_x2 + 0.1, cb_y2 + 0.1)
rect("m3", cb_x2 - 1.5, ring_s[3], cb_x2 - 0.5, cb_y)
stack(cb_x2 - 1.5, ring_s[3], cb_x2 - 0.5, ring_s[3] + 0.5, "m1", "m3")
rect("m2", x0s - 2.6, tb[3], x0s - 1.6, cb_y + 2.0)
stack(x0s - 2.6, cb_y + 1.0, x0s - 1.6, cb_y + 2.0, "m2", "m4")
rect("m4", x0s - 2.6, cb_y + 1.0, x0s, cb_y + 2.0)
label("m4", "vcas", x0s + 1, cb_y + 1)

# ---- RL: vertical strips, d at the top, ld at the bottom --------------------
rl_l = size(LNA, "XRL1", "l")
rl_n = count(LNA, "XRL")
xr = x1s + 3.5
rl_y = bus_y2 - 2.12 - rl_l
rl_heads = []
for k in range(rl_n):
    rl_heads.append(poly_res(xr + k * (5.73 + 1.5), rl_y, 5.73, rl_l))
for low, high in rl_heads:
    stack(high[0], high[1], high[2], high[3], "m1", "m2")
    stack(low[0], low[1], low[2], low[3], "m1", "m2")
rl_x2 = rl_heads[-1][0][2]

# d runs on metal 2 from the stage along the heads, up to metal 4 past the last
rect("m2", dx2, d_bus[0], rl_x2, d_bus[1])
d_via = (rl_x2 - 2.0, rl_x2)
stack(d_via[0], d_bus[0], d_via[1], d_bus[1], "m2", "m4")
low = rl_heads[0][0]
rect("m2", xr, low[1], rl_x2, low[3])
stack(xr + 2.0, low[1], xr + 3.0, low[3], "m2", "m3")
rect("m3", xr + 2.0, 0, xr + 3.0, low[3])
label("m3", "ld", xr + 2.5, 0.3)

# ---- trim row: dummy, seven units, dummy, then CL on the same bus ----------
xn_w = nfs * PITCH + SD
# plates keep capm.11 from their neighbours, switches their m2 apart
pitch = snap(max(unit_w + 1.6, xn_w + 2.0))
# the first plate keeps capm.11's 1.34 um from the strips' metal 3 heads
xt0 = rl_x2 + snap(max(4.5, unit_w / 2 + 0.2 + 1.34 + 0.3))
columns = ["dummy"] + units + ["dummy", "cl"]
cap_bot = yt - unit_l
y0n = snap(cap_bot - 1.5 - 0.6 - BAR - BAR_GAP - wfs)
t_lines = {}
for k, net in enumerate(("t0", "t1", "t2")):
    t_lines[net] = (y0n - 1.6 - k * 0.8 - 0.4, y0n - 1.6 - k * 0.8)
y0p = snap(y0n - 1.6 - 2 * 0.8 - 0.4 - 0.6 - BAR - BAR_GAP - wh)
xc = xt0
row_x1 = xt0 - pitch / 2
for k, column in enumerate(columns):
    w, l = (cl_w, cl_l) if column == "cl" else (unit_w, unit_l)
    if column == "cl":
        xc += snap(max(0, (cl_w - unit_w) / 2))
    bottom = yt - l
    right = xc + w / 2
    mim(xc - w / 2, bottom, w, l)
    rect("m3", xc - 0.4, bottom - 1.5, xc + 0.4, bottom)
    stack(xc - 0.4, bottom - 1.5, xc + 0.4, bottom - 0.7, "m2", "m3")
    if column == "dummy":
        stack(xc - 0.4, bottom - 1.5, xc + 0.4, bottom - 0.7, "m3", "m4")
        rect("m4", xc - 0.4, bottom - 1.5, xc + 0.4, bottom + 0.5)
    else:
        tab = min(TAB, w - 2 * INSET) / 2
        rect("m4", xc - tab, yt - 0.5, xc + tab, bus_y2)
    if column in ("dummy", "cl"):
        rect("m2", xc - 0.3, y0n - 1.0, xc + 0.3, bottom - 1.5)
        cuts("via1", xc - 0.3, y0n - 1.0, xc + 0.3, y0n - 0.5, 0.085, 0.07)
        xc += pitch
        continue

    # switch, top gate bar toward its MIM
    xn0 = snap(xc - xn_w / 2)
    switch = fet(xn0, y0n, wfs, ["vss" if j % 2 == 0 else "p" for j in range(nfs + 1)], ["t"] * nfs)
    strip_bus(switch, "p", y0n + snap(0.45 * wfs), y0n + wfs - 0.05)
    for a, b in switch["strips"]["vss"]:
        rect("m1", a, y0n - 0.5, b, y0n)
    sb = switch["bars"]["t"]
    rect("m1", xn0 - 1.1, sb[1], sb[0], sb[3])
    cuts("via1", xn0 - 1.1, sb[1], xn0 - 0.6, sb[3], 0.085, 0.07)

    # plate hold pfet
    hold = fet(xc - SD / 2, y0p, wh, ["p", "vdd"], ["t"], ptype=True)
    hb = hold["bars"]["t"]
    rect("m1", xn0 - 1.1, hb[1], hb[0], hb[3])
    cuts("via1", xn0 - 1.1, hb[1], xn0 - 0.6, hb[3], 0.085, 0.07)
    a, b = hold["strips"]["p"][0]
    cuts("via1", a, y0p, b, y0p + wh, 0.07, 0.085)
    a, b = hold["strips"]["vdd"][0]
    rect("m1", a, y0p - 0.5, b, y0p)

    # plate strap and gate drop on metal 2
    rect("m2", xc - 0.3, y0p, xc + 0.3, bottom - 1.5)
    rect("m2", xn0 - 1.1, hb[1], xn0 - 0.6, sb[3])
    line = t_lines[gate_of[column]]
    cuts("via1", xn0 - 1.1, line[0], xn0 - 0.6, line[1], 0.085, 0.085)
    xc += pitch
row_x2 = max(xc - pitch / 2, right + 0.2) + 0.5
for net, (a, b) in t_lines.items():
    rect("m1", row_x1 - 2.5, a, row_x2, b)
tap_strip(row_x1 - 1.0, y0n - 1.0, row_x2, y0n - 0.5)
tap_strip(row_x1 - 1.0, y0p - 1.0, row_x2, y0p - 0.5, ptype=False)
rect("nwell", row_x1 - 1.2, y0p - 1.2, row_x2 + 0.2, y0p + wh + 0.2)
for k, net in enumerate(("t0", "t1", "t2")):
    x = row_x1 - 2.5 + k * 0.8
    rect("m2", x, 0, x + 0.4, t_lines[net][1])
    cuts("via1", x, t_lines[net][0], x + 0.4, t_lines[net][1], 0.085)
    label("m2", net, x + 0.2, 0.3)
rect("m2", row_x2 - 1.0, 1.0, row_x2, y0n - 0.5)
cuts("via1", row_x2 - 1.0, y0n - 1.0, row_x2, y0n - 0.5, 0.085, 0.07)
cuts("via1", row_x2 - 1.0, 1.0, row_x2, 2.8, 0.085)

# supply of the hold pfets, on metal 3 between the row and Cc
x_vt = row_x2 + 1.5
stack(x_vt, y0p - 1.0, x_vt + 0.6, y0p - 0.4, "m1", "m3")
rect("m1", row_x2 - 0.5, y0p - 1.0, x_vt + 0.6, y0p - 0.5)

# ---- buffer: Cc pair, Rbb, M3 and M4 ----------------------------------------
cc_w, cc_l = size(BUF, "XCC1", "w"), size(BUF, "XCC1", "l")
cc_n = count(BUF, "XCC")
xcc = x_vt + 0.6 + 2.2
for k in range(cc_n):
    mim(xcc + k * (cc_w + 1.0), yt - cc_l, cc_w, cc_l)
xcc2 = xcc + cc_n * cc_w + (cc_n - 1) * 1.0
rect("m3", xcc - 0.2, yt - cc_l - 0.2, xcc2 + 0.2, yt + 0.2)
rect("m4", xcc + INSET, yt - cc_l + INSET, xcc2 - INSET, yt - INSET)
rect("m4", xcc + INSET, yt - 0.5, xcc + INSET + TAB, bus_y2)
rect("m4", d_via[0], bus_y1, xcc + INSET + TAB, bus_y2)
label("m2", "d", xr + 2.9, (bus_y1 + bus_y2) / 2)

# Rbb: vbb low, bg high into a tab of the Cc plate
rbb_l = size(BUF, "XRBB", "l")
x_rb = xcc2 + 2.5
rb = poly_res(x_rb, 6.5, 0.35, rbb_l)
stack(x_rb - 0.2, rb[1][1], x_rb + 0.55, rb[1][3], "m1", "m3")
rect("m3", xcc2, min(rb[1][1], yt - cc_l), xcc2 + 1.0, max(rb[1][3], yt - cc_l))
rect("m3", xcc2, rb[1][1], x_rb + 2.0, rb[1][3])
stack(x_rb - 0.2, rb[0][1], x_rb + 0.55, rb[0][3], "m1", "m3")
rect("m3", x_rb - 0.2, 0, x_rb + 0.55, rb[0][3])
label("m3", "vbb", x_rb + 0.17, 0.3)

# M3 driver: rfout and vss, gate bar at the bottom
xb = x_rb + 6.0
y03 = 7.5
m3 = fet(xb, y03, wf3, ["vss" if j % 2 == 0 else "rfout" for j in range(nf3 + 1)], ["b"] * nf3)
m3x2 = m3["x"][1]
strip_bus(m3, "vss", y03 + 0.1, y03 + snap(0.45 * wf3))
strip_bus(m3, "rfout", y03 + snap(0.55 * wf3), y03 + wf3 - 0.1)
ring_3 = (xb - 3.2, y03 - BAR_GAP - BAR - 0.8, m3x2 + 1.0, y03 + wf3 + 0.8)
ring(*ring_3)
rect("m2", m3x2 - 1.0, ring_3[1] - 0.5, m3x2, y03 + snap(0.45 * wf3))
cuts("via1", m3x2 - 1.0, ring_3[1] - 0.5, m3x2, ring_3[1], 0.085)
rect("m1", m3x2 - 1.0, 1.0, m3x2, ring_3[1])
b3 = m3["bars"]["b"]
rect("m1", xb - 2.6, b3[1], b3[0], b3[3])
stack(xb - 2.6, b3[1] - 0.3, xb - 1.6, b3[3] + 0.3, "m1", "m2")
rect("m2", x_rb + 1.2, b3[1] - 0.3, xb - 1.6, b3[3] + 0.3)
rect("m2", x_rb + 1.2, b3[1] - 0.3, x_rb + 2.0, rb[1][3])
stack(x_rb + 1.2, rb[1][1], x_rb + 2.0, rb[1][3], "m2", "m3")

# M4 diode: rfout and vdd, gate bar at the bottom onto rfout
y04 = snap(ring_3[3] + 0.5 + 1.5 + 0.2 + 0.5 + 0.8 + BAR + BAR_GAP)
m4 = fet(xb, y04, wf4, ["vdd" if j % 2 == 0 else "rfout" for j in range(nf4 + 1)], ["b"] * nf4,
         ptype=True)
m4x2 = m4["x"][1]
b4 = m4["bars"]["b"]
strip_bus(m4, "rfout", b4[1], y04 + snap(0.45 * wf4), b4[0], b4[2])
cuts("via1", b4[0], b4[1], b4[2], b4[3], 0.085, 0.07)
strip_bus(m4, "vdd", y04 + snap(0.55 * wf4), y04 + wf4 - 0.1)
ring_4 = (xb - 1.0, y04 - BAR_GAP - BAR - 0.8, m4x2 + 1.0, y04 + wf4 + 0.8)
ring(*ring_4, ptype=False)
vdd_x1 = m4["strips"]["vdd"][-1][0]
rect("m2", vdd_x1 - 0.7, y04 + snap(0.55 * wf4), m4x2, ring_4[3] + 0.5)
cuts("via1", vdd_x1 - 0.7, ring_4[3], m4x2, ring_4[3] + 0.5, 0.085)

# rfout joins both buses and leaves on the right
rx1 = max(xb, m4["strips"]["rfout"][0][0])
rx2 = min(m3x2, m4x2) - 1.2
rect("m2", rx1, y03 + snap(0.55 * wf3), rx2, y04 + snap(0.45 * wf4))
x_end = max(m4x2, m3x2) + 8.0

# ---- decoupling along vdd and vss -------------------------------------------
cd_w = size(CORE, "XCD1", "w")
rd_l = size(CORE, "XRD1", "l")
ycd = snap(max(cb_y2 + 6.0, yc + cdc_l + 6.0, ring_4[3] + 12.0 + rd_l, bus_y2 + 12.0 + rd_l))
cd_x = [X_LEFT, X_LEFT + cd_w + 1.0, X_LEFT + 2 * cd_w + 5.0, X_LEFT + 3 * cd_w + 6.0]
for x in cd_x:
    mim(x, ycd, cd_w, cd_w)
rect("m3", cd_x[0] - 0.2, ycd - 0.2, cd_x[1] + cd_w + 0.2, ycd + cd_w + 0.2)
rect("m3", cd_x[2] - 0.2, ycd - 0.2, cd_x[3] + cd_w + 0.2, ycd + cd_w + 0.2)
x_end = max(x_end, cd_x[3] + cd_w + 4.0)
rect("m4", cd_x[0] - 0.1, ycd - 0.1, x_end - 3.0, ycd + cd_w + 0.1)
label("m4", "vdd", cd_x[0] + 2, ycd + 2)

# left vss column up to the first plate
rect("m3", 0.5, ycd, cd_x[0], ycd + 2.0)
stack(0.5, ycd, 1.5, ycd + 2.0, "m2", "m3")
rect("m2", 0.5, 1.0, 1.5, ycd + 2.0)
cuts("via1", 0.5, 1.0, 1.5, 2.8, 0.085)

# damping resistors under the second plate pair
rd_n = count(CORE, "XRD")
xd = cd_x[2] + 2.0
yd = ycd - 2.0 - 2.12 - rd_l - 2.16 - 0.5
rd_heads = [poly_res(xd + k * (5.73 + 1.5), yd, 5.73, rd_l) for k in range(rd_n)]
for low, high in rd_heads:
    stack(high[0], high[1], high[2], high[3], "m1", "m3")
    rect("m3", high[0], high[1], high[2], ycd)
    stack(low[0], low[1], low[2], low[3], "m1", "m2")
low = rd_heads[0][0]
rect("m2", cd_x[1] + cd_w - 4.0, low[1], rd_heads[-1][0][2], low[3])
stack(cd_x[1] + cd_w - 4.0, low[1], cd_x[1] + cd_w - 2.0, low[3], "m2", "m3")
rect("m3", cd_x[1] + cd_w - 4.0, low[1], cd_x[1] + cd_w - 2.0, ycd)

# supplies down to the hold pfets and M4
stack(x_vt, bus_y2 + 2.0, x_vt + 0.6, bus_y2 + 2.6, "m3", "m4")
rect("m3", x_vt, y0p - 1.0, x_vt + 0.6, bus_y2 + 2.6)
rect("m4", x_vt, bus_y2 + 2.0, x_vt + 0.6, ycd)
stack(m4x2 - 1.0, ring_4[3], m4x2, ring_4[3] + 0.5, "m2", "m4")
rect("m4", m4x2 - 1.0, ring_4[3], m4x2, ycd)

# rfout on the right edge, chip ground along the bottom
rect("m2", rx1, y04 - 1.6, x_end, b4[1] + 0.1)
label("m2", "rfout", x_end - 0.3, y04 - 1.25)
rect("m1", 0, 0.5, x_end, 3.0)
label("m1", "vss", 2.0, 1.75)

layout.write(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "sopla_core.gds"))
