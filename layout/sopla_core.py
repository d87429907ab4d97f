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
target = [top]
top_cell = top


def into(cell):
    """Draw the following shapes into cell until the next call."""
    target[0] = cell


def snap(value):
    return round(value * 200) / 200


def rect(layer, x1, y1, x2, y2):
    box = db.Box(int(round(min(x1, x2) * 200)) * 5, int(round(min(y1, y2) * 200)) * 5,
                 int(round(max(x1, x2) * 200)) * 5, int(round(max(y1, y2) * 200)) * 5)
    target[0].shapes(layout.layer(*LAYERS[layer])).insert(box)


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


def cuts(layer, x1, y1, x2, y2, ex, ey=None, current=None, what=None):
    """A cut array; with current, it must carry that DC current (A)."""
    cut, space = CUT[layer]
    ey = ex if ey is None else ey
    xs, ys = spread(x1, x2, cut, space, ex), spread(y1, y2, cut, space, ey)
    for x in xs:
        for y in ys:
            rect(layer, x, y, x + cut, y + cut)
    number = len(xs) * len(ys)
    if current is not None:
        carried(what or layer, number * CUT_LIMIT[layer], current, f"{number} cuts")
    return number


def stack(x1, y1, x2, y2, low, high, current=None, what=None):
    """Metal from low to high with full via arrays; returns the least cut count."""
    first, last = METALS.index(low), METALS.index(high)
    for level in METALS[first:last + 1]:
        rect(level, x1, y1, x2, y2)
    least = None
    for level in METALS[first:last]:
        via = VIA[level]
        number = cuts(via, x1, y1, x2, y2, ENCLOSE[via], current=current, what=f"{what} {via}")
        least = number if least is None else min(least, number)
    return least


# ----------------------------------------------------------------------------
# DC current limits at 90 C, from the technology LEF of sky130_fd_sc_hd
# ----------------------------------------------------------------------------
WIDTH_LIMIT = {"m1": 2.8e-3, "m2": 2.8e-3, "m3": 6.8e-3, "m4": 6.8e-3}    # A/um
CUT_LIMIT = {"mcon": 0.36e-3, "via1": 0.29e-3, "via2": 0.48e-3, "via3": 0.48e-3}  # A a cut

# Design currents of the straps: the stage's 5.5 mA and the buffer's 4.6 mA
# at ff_cold, raised for the crossings, where M1 runs up to 9.5 mA and M3
# 7.15 mA (ss transistors with low passives: make char, and the buf bench of
# the crossing runs).
I_STAGE = 10e-3
I_BUFFER = 8.5e-3


CHECKED = []


def carried(what, capacity, current, drawn=""):
    """Stop the drawing where a strap or cut array carries less than its DC current."""
    if capacity < current:
        raise SystemExit(f"layout: {what} carries {capacity * 1e3:.2f} mA, under its {current * 1e3:.2f} mA")
    CHECKED.append((what, current, drawn, capacity))


def strap(layer, x1, y1, x2, y2, current, what, across="x"):
    """A metal strap whose width (its extent across the current) carries current."""
    rect(layer, x1, y1, x2, y2)
    width = abs(x2 - x1) if across == "x" else abs(y2 - y1)
    carried(what, width * WIDTH_LIMIT[layer], current, f"{width:.2f} um of {layer}")


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
PITCH = 0.46    # gate pitch, 0.15 gate and 0.31 contacted diffusion
SD = 0.31
GATE = 0.15
BAR_GAP = 0.36
# A staple row stands closer to the diffusion than a bar, since its pads clear
# the other net's gates sideways.
STAPLE_REACH = 0.15
BAR = 0.37


def fet(x0, y0, width, nets, sides, ptype=False, short=None, reach=None, poly_top=None, bar_depth=0.0,
        poly_bottom=None, length=GATE):
    """Fingers left to right; nets per diffusion, sides 'b', 't' or '' per gate.

    short maps a net to the band (from y0) where its diffusions are
    contacted, for a net that carries no current through its contacts.
    reach keeps a net's metal 1 to a band while its local interconnect
    runs the full width, to hold that metal clear of the other strips.
    poly_top and poly_bottom map a gate with no bar at that end to the
    height its poly runs to, where a staple row contacts it. bar_depth
    widens the metal 1 of the bottom bar away from the diffusion. length is
    the gate length, which sets the pitch.
    """
    gates = len(sides)
    pitch = length + SD
    x1 = x0 + gates * pitch + SD
    rect("diff", x0, y0, x1, y0 + width)
    rect("psdm" if ptype else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + width + 0.125)
    strips = {}
    for j, net in enumerate(nets):
        xc = x0 + j * pitch + SD / 2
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
    bottom, over = y0 - BAR_GAP - BAR, y0 + width + BAR_GAP + BAR
    for i, side in enumerate(sides):
        gx = x0 + SD + i * pitch
        low = bottom if "b" in side else (poly_bottom or {}).get(i, y0 - 0.13)
        high = over if "t" in side else (poly_top or {}).get(i, y0 + width + 0.13)
        rect("poly", gx, low, gx + length, high)
    for side in "bt":
        picked = [x0 + SD + i * pitch for i in range(gates) if side in sides[i]]
        if not picked:
            continue
        yb = bottom if side == "b" else y0 + width + BAR_GAP
        bx1, bx2 = picked[0] - 0.2, picked[-1] + length + 0.2
        rect("poly", bx1, yb, bx2, yb + BAR)
        rect("npc", bx1, yb, bx2, yb + BAR)
        cuts("licon", bx1, yb, bx2, yb + BAR, 0.1)
        rect("li", bx1 + 0.02, yb + 0.1, bx2 - 0.02, yb + BAR - 0.1)
        cuts("mcon", bx1 + 0.02, yb + 0.1, bx2 - 0.02, yb + BAR - 0.1, 0.0)
        depth = bar_depth if side == "b" else 0.0
        rect("m1", bx1 - 0.04, yb + 0.04 - depth, bx2 + 0.04, yb + BAR - 0.04)
        bars[side] = (bx1 - 0.04, yb + 0.04 - depth, bx2 + 0.04, yb + BAR - 0.04)
    return {"x": (x0, x1), "y": (y0, y0 + width), "strips": strips, "bars": bars, "gates": gates}


def staples(device, pairs, y, extend=0.3):
    """Poly staples at height y over gate pairs, contacted to one metal 1 line.

    A pair is a tuple of gate indices; a lone gate's staple widens away
    from its neighbour by extend. Returns the line's metal 1 box.
    """
    x0 = device["x"][0]
    pads = []
    for pair in pairs:
        a = x0 + SD + pair[0] * PITCH
        b = x0 + SD + pair[-1] * PITCH + GATE
        if len(pair) == 1:
            a, b = (a - extend, b) if pair[0] == 0 else (a, b + extend)
        rect("poly", a, y, b, y + BAR)
        cuts("licon", a, y, b, y + BAR, 0.1)
        rect("li", a + 0.02, y + 0.1, b - 0.02, y + BAR - 0.1)
        cuts("mcon", a + 0.02, y + 0.1, b - 0.02, y + BAR - 0.1, 0.0)
        pads.append((a, b))
    x1, x2 = pads[0][0] - 0.04, pads[-1][1] + 0.04
    rect("m1", x1, y + 0.04, x2, y + BAR - 0.04)
    return (x1, y + 0.04, x2, y + BAR - 0.04)


def strip_bus(device, net, y1, y2, x1=None, x2=None, layer="m2", current=None, fingers=None):
    """An m2 bus across the device with via1 on every strip of net.

    With current, the device's current through net, each strip's via1 must
    carry its share: an inner strip feeds two of the fingers that carry it
    (every gate unless fingers says fewer), an end strip one.
    """
    spans = device["strips"][net]
    x1 = spans[0][0] if x1 is None else x1
    x2 = spans[-1][1] if x2 is None else x2
    rect(layer, x1, y1, x2, y2)
    low, high = max(y1, device["y"][0]), min(y2, device["y"][1])
    fingers = fingers or device["gates"]
    for a, b in spans:
        share = None if current is None else 2 * current / fingers
        cuts("via1", a, low, b, high, 0.07, 0.085, current=share, what=f"via1 on a {net} strip")
    if current is not None:
        # the strip's mcon column, as fet draws it over the strip's metal 1
        top, foot = device["y"]
        mcons = len(spread(top, foot, CUT["mcon"][0], CUT["mcon"][1], 0.06))
        carried(f"mcon on a {net} strip", mcons * CUT_LIMIT["mcon"], 2 * current / fingers, f"{mcons} cuts")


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
nfp, wfp = fingers(BUF, "XMP")
assert wf4 == wfp and size(BUF, "XM4", "l") == size(BUF, "XMP", "l"), "M4 and MP share one diffusion"
unit_w, unit_l = size(UNIT, "XC", "w"), size(UNIT, "XC", "l")
cl_w, cl_l = size(LNA, "XCL", "w"), size(LNA, "XCL", "l")
units = sorted(n for n in TRIM)                                 # XU0 .. XU6
gate_of = {n: TRIM[n][0][1] for n in units}

# common-centroid order of the bits, filled from the netlist's units
ORDER = ("t2", "t1", "t2", "t0", "t2", "t1", "t2")
assert sorted(ORDER) == sorted(gate_of.values()), "the order holds every unit of the netlist"
pool = {bit: [n for n in units if gate_of[n] == bit] for bit in set(ORDER)}
placed = [pool[bit].pop(0) for bit in ORDER]

# ---- offsets ----------------------------------------------------------------
X_LEFT      = 4.0     # left edge to the input column, for the pin metal of tn, gi and g
RAIL        = (0.5, 4.5)   # vssa rail along the bottom edge, metal 1 to 3
CT_Y        = 5.0     # CT's capm above the rail, whose metal 3 stops short of it
CAPM_GAP    = 3.5     # between capm edges of separate MIMs, capm.11 and the m3 plates apart
RG_GAP      = 4.0     # Cdc's edge to Rg's body
STAGE_GAP   = 17.0    # Cdc's edge to the stage's first finger: Rg, the vssa spine, the vcas via stack and the ring
SPINE       = 4.0     # width of the stage's vssa spine between Rg and the ring
S_STRAP     = 12.0    # the s strap to its pin: 10 mA in 12 um of metal 3, 0.1 ohm over its length
RING_IN     = 3.2     # first finger to the ring's inner edge: the side strap and the vcas stack
RING_OUT    = 1.2     # last finger to the ring's inner edge: the side strap in metal 1
STAPLE_GAP  = 0.3     # between the g and the vcas staple rows, for metal 1 and li spacing
GATE_DEPTH  = 1.0     # the bottom gate bar's metal 1 below its poly
RL_GAP      = 3.5     # ring to the first load strip
STRIP_GAP   = 1.5     # between load strips and between damping strips
TRIM_GAP    = 4.5     # last load strip to the first trim plate, capm.11 from the strips' heads
CC_GAP      = 2.2     # hold-pfet supply strap to the first Cc plate
RBB_GAP     = 2.5     # Cc's edge to Rbb
DRIVER_GAP  = 6.0     # Rbb to M3's first finger, room for the gate drop
RT_EDGE     = 1.5     # MP's well tap to the first termination strip
RT_GAP      = 0.6     # between termination strips
DECAP_GAP   = 6.0     # the tallest block below to the decoupling row
TIE         = 2.5     # bottom-plate tie strip of a decoupling MIM, along its lower edge
LOAD_STRAP  = 1.6     # width of a vssl strap between trim columns, from the switches' bar to the foot
LOAD_FOOT   = 2.0     # height of vssl's metal 3 foot along the bottom edge under the trim row

# vertical plan, from the trim column and the coupling caps
trim_height = max(unit_l, cl_l) + 1.5 + 0.6 + BAR + BAR_GAP + wfs + 6.25 + 1.2
yt = max(trim_height + 4.5, size(BUF, "XCC1", "l") + 7.0, 16.0)

# stage bands from the diffusion's lower edge: s, n1 and d, d on the bus level
S_BAND  = (0.1, snap(0.4 * wf))
N1_BAND = (S_BAND[1] + 0.14, S_BAND[1] + 0.46)
D_BAND  = (N1_BAND[1] + 0.14, wf - 0.1)
bus_y1 = snap(yt + 0.5)
y0s = snap(bus_y1 - D_BAND[0])
bus_y2 = y0s + D_BAND[1]

# ---- input column: CT and Cdc ----------------------------------------------
ct_w, ct_l = size(LNA, "XCT", "w"), size(LNA, "XCT", "l")
ct = mim(X_LEFT, CT_Y, ct_w, ct_l)
rect("m4", 0, CT_Y + ct_l / 2 - 1, X_LEFT + 1.0, CT_Y + ct_l / 2 + 1)
label("m4", "tn", 0.3, CT_Y + ct_l / 2)
# CT's plate returns by its own pin below tn, the shunt arm's AC current only
rect("m3", 0, CT_Y + 1, X_LEFT, CT_Y + 4)
label("m3", "vssi", 0.3, CT_Y + 2.5)

cdc_w, cdc_l = size(LNA, "XCDC", "w"), size(LNA, "XCDC", "l")
yc = CT_Y + ct_l + CAPM_GAP
cdc = mim(X_LEFT, yc, cdc_w, cdc_l)
rect("m3", 0, yc + 1, X_LEFT, yc + 4)
label("m3", "gi", 0.3, yc + 2.5)
rect("m4", 0, yc + cdc_l - 4, X_LEFT + 1.0, yc + cdc_l - 1)
label("m4", "g", 0.3, yc + cdc_l - 2.5)

# ---- M1 and M2: one diffusion, S n1 D n1 under gates g vcas vcas g ----------
# g gates are contacted by the bottom bar and by their own staple row at the
# top; the vcas staple row lies between that row and d, which it shields.
x0s = X_LEFT + cdc_w + STAGE_GAP
gate_net = ["g" if i % 4 in (0, 3) else "vcas" for i in range(2 * nf1)]
nets = [("s", "n1", "d", "n1")[j % 4] for j in range(2 * nf1 + 1)]
y_vcas = y0s + wf + STAPLE_REACH
y_g = y_vcas + BAR + STAPLE_GAP
y_gb = y0s - STAPLE_REACH - BAR
poly_top = {i: (y_g if net == "g" else y_vcas) + BAR for i, net in enumerate(gate_net)}
poly_bottom = {i: y_gb for i, net in enumerate(gate_net) if net == "g"}
stage = fet(x0s, y0s, wf, nets, [""] * len(gate_net), short={"n1": N1_BAND}, poly_top=poly_top,
            poly_bottom=poly_bottom)
x1s = stage["x"][1]
rect("npc", x0s, y_vcas, x1s, y_g + BAR)
rect("npc", x0s, y_gb, x1s, y_gb + BAR)

g_pairs, vcas_pairs = [], []
for i, net in enumerate(gate_net):
    group = g_pairs if net == "g" else vcas_pairs
    if group and group[-1][-1] == i - 1 and len(group[-1]) == 1:
        group[-1] = (group[-1][0], i)
    else:
        group.append((i,))
vcas_line = staples(stage, vcas_pairs, y_vcas)
g_line = staples(stage, g_pairs, y_g)
g_low = staples(stage, g_pairs, y_gb)
# the lower line's metal 1 widens away from the diffusion
rect("m1", g_low[0], g_low[1] - GATE_DEPTH, g_low[2], g_low[3])
g_low = (g_low[0], g_low[1] - GATE_DEPTH, g_low[2], g_low[3])

# s, n1 and d buses on metal 2 over their bands. An inner s or d strip feeds
# two fingers, 0.5 mA of the 10 mA: 14 mcon (5.0 mA) and 5 via1 on s (1.45 mA)
# or 7 on d (2.0 mA). via2 up to metal 3 over each band: 368 on s and 440 on
# d (177 and 211 mA).
strip_bus(stage, "s", y0s + S_BAND[0], y0s + S_BAND[1], current=I_STAGE, fingers=nf1)
n1_x = (stage["strips"]["n1"][0][0] - 0.05, stage["strips"]["n1"][-1][1] + 0.05)
strip_bus(stage, "n1", y0s + N1_BAND[0], y0s + N1_BAND[1], *n1_x)
strip_bus(stage, "d", y0s + D_BAND[0], y0s + D_BAND[1], current=I_STAGE, fingers=nf2)
sx1, sx2 = stage["strips"]["s"][0][0], stage["strips"]["s"][-1][1]
dx1, dx2 = stage["strips"]["d"][0][0], stage["strips"]["d"][-1][1]
cuts("via2", sx1, y0s + S_BAND[0], sx2, y0s + S_BAND[1], 0.1, current=I_STAGE, what="s via2")
cuts("via2", dx1, y0s + D_BAND[0], dx2, y0s + D_BAND[1], 0.1, current=I_STAGE, what="d via2")
# d's band on metal 2 and 3 over the stage: 10 mA at its right end in
# 2.3 um of each (22 mA)
rect("m3", dx1, y0s + D_BAND[0], dx2, y0s + D_BAND[1])
carried("d band", (D_BAND[1] - D_BAND[0]) * (WIDTH_LIMIT["m2"] + WIDTH_LIMIT["m3"]), I_STAGE,
        f"{D_BAND[1] - D_BAND[0]:.2f} um of m2 and m3")

# s leaves straight down to its pin on a 12 um metal 3 strap (10 mA against
# 82 mA), about 0.1 ohm of sheet, with the band's full width above it
s_mid = snap((sx1 + sx2) / 2)
s_strap = (s_mid - S_STRAP / 2, s_mid + S_STRAP / 2)
rect("m3", sx1, y0s + S_BAND[0], sx2, y0s + S_BAND[1])
strap("m3", s_strap[0], 0, s_strap[1], y0s + S_BAND[1], I_STAGE, "s strap")
label("m3", "s", s_mid, 0.3)

# gate network: the bottom bar and the top line joined at both ends, fed at
# the top line's middle; AC only
gb = g_low
side_l = (x0s - 1.0, x0s - 0.5)
side_r = (x1s + 0.2, x1s + 0.7)
rect("m1", side_l[0], gb[1], gb[0], gb[3])
rect("m1", side_l[0], g_line[1], g_line[0], g_line[3])
rect("m1", gb[2], gb[1], side_r[1], gb[3])
rect("m1", g_line[2], g_line[1], side_r[1], g_line[3])
rect("m1", side_r[0], gb[1], side_r[1], g_line[3])
rect("m2", side_l[0], gb[1], side_l[1], g_line[3])
cuts("via1", side_l[0], gb[1], side_l[1], gb[3], 0.085)
cuts("via1", side_l[0], g_line[1], side_l[1], g_line[3], 0.085, 0.07)
g_top = (y_g - 0.1, y_g + BAR + 0.6)
rect("m2", side_l[0], g_top[0], side_r[1], g_top[1])
cuts("via1", g_line[0], g_line[1], g_line[2], g_line[3], 0.085, 0.07)
x_mid = snap((x0s + x1s) / 2)
stack(x_mid - 1.0, g_top[0], x_mid + 1.0, g_top[1], "m2", "m4")
g_feed = (g_top[0] + 0.3, g_top[1])
rect("m4", X_LEFT + cdc_w - 1.0, g_feed[0], x_mid + 1.0, g_feed[1])

# vcas line out at the left end and up past its bypass on metal 2
vcas_x = (x0s - 2.6, x0s - 1.6)
rect("m1", vcas_x[0], vcas_line[1], vcas_line[0], vcas_line[3])
stack(vcas_x[0], vcas_line[1], vcas_x[1], vcas_line[3] + 0.3, "m1", "m2")

# the ring holds M1's body, AC only: 1 um wide, its left side on the spine,
# its lower side tied to the rail either side of the s strap and its upper
# side to the bypass plates
ring_s = (x0s - RING_IN, gb[1] - 0.6, x1s + RING_OUT, g_feed[1] + 0.6)
RING_W = 1.0
ring(*ring_s, width=RING_W)
# the stage's vssa spine on metal 2 and 3, from the rail to the decoupling
# row, between Rg and the ring; AC only. The ring's left side is its own
# strap onto it.
spine = (x0s - RING_IN - 0.5 - SPINE + 0.5, x0s - RING_IN)
stack(spine[0], RAIL[1] + 0.3, spine[1], ring_s[3] + 0.5, "m1", "m3")
rect("m3", spine[0], RAIL[0], spine[1], RAIL[1] + 0.3)

# Rg from vb1 (low end) to g, beside Cdc, its high head on the gate feed
rg_l = size(LNA, "XRG", "l")
x_rg = X_LEFT + cdc_w + RG_GAP
assert x_rg + 0.55 + 0.3 < spine[0], "Rg's metal clear of the spine"
rg_y = snap(RAIL[1] + 0.5 + 2.12)
rg = poly_res(x_rg, rg_y, 0.35, rg_l)
assert rg[0][1] > RAIL[1] + 0.3, "Rg's low head clear of the rail"
stack(x_rg - 0.2, rg[1][1], x_rg + 0.55, rg[1][3], "m1", "m4")
rect("m4", x_rg - 0.2, min(g_feed[0], rg[1][1]), x_rg + 0.55, max(g_feed[1], rg[1][3]))
stack(x_rg - 0.2, rg[0][1], x_rg + 0.55, rg[0][3], "m1", "m3")
rect("m3", x_rg - 0.2, 0, x_rg + 0.55, rg[0][3])
label("m3", "vb1", x_rg + 0.17, 0.3)

# vcas bypass, 2 x 2 on shared plates above the stage
cb_w = size(LNA, "XCB1", "w")
cb_n = count(LNA, "XCB")
cb_y = ring_s[3] + CAPM_GAP
cb_cols = 2
cb_rows = (cb_n + 1) // 2
for k in range(cb_n):
    mim(x0s + (k % 2) * (cb_w + 1.0), cb_y + (k // 2) * (cb_w + 1.0), cb_w, cb_w)
cb_x2 = x0s + cb_cols * cb_w + (cb_cols - 1) * 1.0
cb_y2 = cb_y + cb_rows * cb_w + (cb_rows - 1) * 1.0
rect("m3", x0s - 0.2, cb_y - 0.2, cb_x2 + 0.2, cb_y2 + 0.2)
rect("m4", x0s - 0.1, cb_y - 0.1, cb_x2 + 0.1, cb_y2 + 0.1)
# the bypass plates' tie to the spine along their whole height, AC only
rect("m3", spine[0], cb_y - 0.2, x0s, cb_y2 + 0.2)
rect("m2", spine[0], ring_s[3] + 0.5, spine[1], cb_y2 + 0.2)
rect("m3", spine[0], ring_s[3] + 0.5, spine[1], cb_y2 + 0.2)
stack(x0s - 0.2, ring_s[3], cb_x2 + 0.2, ring_s[3] + RING_W, "m1", "m3")
rect("m3", x0s - 0.2, ring_s[3], cb_x2 + 0.2, cb_y)
rect("m2", vcas_x[0], vcas_line[3], vcas_x[1], cb_y2 + 2.5)
stack(vcas_x[0], cb_y2 + 1.5, vcas_x[1], cb_y2 + 2.5, "m2", "m4")
rect("m4", vcas_x[0], cb_y2 - 1.0, x0s + 1.0, cb_y2 + 2.5)
label("m4", "vcas", x0s + 1, cb_y2 - 0.5)

# ---- RL: vertical strips, d at the bottom heads on the bus, ld at the top ----
rl_l = size(LNA, "XRL1", "l")
rl_n = count(LNA, "XRL")
xr = x1s + RL_GAP
rl_y = snap((bus_y1 + bus_y2) / 2 + 1.04)
rl_heads = [poly_res(xr + k * (5.73 + STRIP_GAP), rl_y, 5.73, rl_l) for k in range(rl_n)]
rl_x2 = rl_heads[-1][0][2]

# substrate taps between the strips hold the strips' body, joined on a
# metal 1 bar below the heads that drops to the rail; AC only
rl_low = rl_y - HEAD - 0.2
rl_high = rl_y + rl_l + HEAD + 0.2
tap_bar = (rl_low - 1.5, rl_low - 0.8)
for k in range(1, rl_n + 1):
    xg = xr + k * (5.73 + STRIP_GAP) - STRIP_GAP / 2
    tap_strip(xg - 0.21, rl_low, xg + 0.21, rl_high)
    rect("m1", xg - 0.21, tap_bar[0], xg + 0.21, rl_low)
rect("m1", xr, tap_bar[0], rl_x2 + STRIP_GAP / 2 + 0.21, tap_bar[1])
rect("psdm", xr - 0.11, rl_low - 0.125, rl_x2 + STRIP_GAP / 2 + 0.335, rl_high + 0.125)
for k in (0, rl_n // 2 - 1):
    xk = xr + k * (5.73 + STRIP_GAP) + 1.0
    rect("m1", xk, RAIL[1] - 0.5, xk + 2.0, tap_bar[1])
# each strip carries an eighth of the stage's current, 1.25 mA, through its
# heads: 102 via1 and 70 via2 on the d head (30 and 34 mA), 102 via1 on the
# ld head
for low, high in rl_heads:
    rect("m2", *low)
    cuts("via1", low[0], max(low[1], bus_y1), low[2], min(low[3], bus_y2), 0.085, current=I_STAGE / rl_n,
         what="RL d head via1")
    stack(*high, "m1", "m2", current=I_STAGE / rl_n, what="RL ld head")

# d on metal 3 from the stage along the heads, 10 mA in 3.3 um (22 mA), and
# up to metal 4 past the last strip, where no DC flows; metal 2 only on the
# heads, to keep d's coupling to the ld bar down
rect("m2", dx2, bus_y1, x1s + 1.0, bus_y2)
rect("m3", dx2, bus_y1, x1s + 1.0, bus_y2)
cuts("via2", x1s + 0.3, bus_y1, x1s + 1.0, bus_y2, 0.1)
d_strap = (bus_y1 - 0.5, bus_y2 + 0.5)
strap("m3", x1s + 0.9, d_strap[0], rl_x2, d_strap[1], I_STAGE, "d bus", across="y")
for low, _ in rl_heads:
    cuts("via2", low[0], max(low[1], bus_y1), low[2], min(low[3], bus_y2), 0.1, current=I_STAGE / rl_n,
         what="RL d head via2")
d_via = (rl_x2 - 2.0, rl_x2)
stack(d_via[0], bus_y1, d_via[1], bus_y2, "m3", "m4")

# ld: the top heads joined on metal 2, 5 mA each way in 2.08 um (5.8 mA),
# to 50 via2 (24 mA) under a 4 um metal 3 strap at the middle that rises to
# the decoupling row
ld_head = rl_heads[0][1]
ld_bar = (ld_head[1], ld_head[3])
strap("m2", xr, ld_bar[0], rl_x2, ld_bar[1], I_STAGE / 2, "ld bar", across="y")
ld_x = snap((xr + rl_x2) / 2)
ld_strap = (ld_x - 2.0, ld_x + 2.0)
cuts("via2", ld_strap[0], ld_bar[0], ld_strap[1], ld_bar[1], 0.1, current=I_STAGE, what="ld via2")

# ---- trim row: dummy, seven units in common-centroid order, dummy, then CL ----
xn_w = nfs * PITCH + SD
# plates keep capm.11 from their neighbours, switches their m2 apart
pitch = snap(max(unit_w + 1.6, xn_w + 2.0))
# the first plate keeps capm.11's 1.34 um from the strips' metal 3 heads
xt0 = rl_x2 + snap(max(TRIM_GAP, unit_w / 2 + 0.2 + 1.34 + 0.3))
cap_bot = yt - unit_l
y0n = snap(cap_bot - 1.5 - 0.6 - BAR - BAR_GAP - wfs)
LOAD_BAR = (y0n - 1.6, y0n - 0.5)              # the switches' sources on vssl, metal 3 bus above it
TAP_N = (LOAD_BAR[0] - 0.9, LOAD_BAR[0] - 0.3)  # the switches' body tap on vssa
t_lines = {}
for k, net in enumerate(("t0", "t1", "t2")):
    t_lines[net] = (TAP_N[0] - 0.6 - k * 0.8 - 0.4, TAP_N[0] - 0.6 - k * 0.8)
y0p = snap(t_lines["t2"][0] - 0.6 - BAR - BAR_GAP - wh)
tab = min(TAB, unit_w - 2 * INSET) / 2
TAB_TOP = bus_y1 - 0.3   # a unit's tab stops short of the d bus, which a bridge reaches

# unit capacitor cell, also the dummies': MIM, plate stub and its tab toward d
trim_cap = layout.create_cell("sopla_trim_cap")
into(trim_cap)
mim(-unit_w / 2, cap_bot, unit_w, unit_l)
rect("m3", -0.4, cap_bot - 1.5, 0.4, cap_bot)
stack(-0.4, cap_bot - 1.5, 0.4, cap_bot - 0.7, "m2", "m3")
rect("m4", -tab, yt - 0.5, tab, TAB_TOP)

# unit cell: the capacitor, its switch and the plate's hold pfet; AC only
trim_unit = layout.create_cell("sopla_trim_unit")
into(trim_unit)
trim_unit.insert(db.CellInstArray(trim_cap.cell_index(), db.Trans(0, 0)))
xn0 = snap(-xn_w / 2)
switch = fet(xn0, y0n, wfs, ["vss" if j % 2 == 0 else "p" for j in range(nfs + 1)], ["t"] * nfs)
strip_bus(switch, "p", y0n + snap(0.45 * wfs), y0n + wfs - 0.05)
for a, b in switch["strips"]["vss"]:
    rect("m1", a, LOAD_BAR[1], b, y0n)
sb = switch["bars"]["t"]
rect("m1", xn0 - 1.1, sb[1], sb[0], sb[3])
cuts("via1", xn0 - 1.1, sb[1], xn0 - 0.6, sb[3], 0.085, 0.07)
hold = fet(-SD / 2, y0p, wh, ["p", "vdd"], ["t"], ptype=True)
hb = hold["bars"]["t"]
rect("m1", xn0 - 1.1, hb[1], hb[0], hb[3])
cuts("via1", xn0 - 1.1, hb[1], xn0 - 0.6, hb[3], 0.085, 0.07)
a, b = hold["strips"]["p"][0]
cuts("via1", a, y0p, b, y0p + wh, 0.07, 0.085)
a, b = hold["strips"]["vdd"][0]
rect("m1", a, y0p - 0.5, b, y0p)
rect("m2", -0.3, y0p, 0.3, cap_bot - 1.5)
rect("m2", xn0 - 1.1, hb[1], xn0 - 0.6, sb[3])
into(top_cell)

columns = ["dummy"] + placed + ["dummy", "cl"]
xc = xt0
row_x1 = xt0 - pitch / 2
for column in columns:
    if column == "cl":
        xc += snap(max(0, (cl_w - unit_w) / 2))
        bottom = yt - cl_l
        right = xc + cl_w / 2
        mim(xc - cl_w / 2, bottom, cl_w, cl_l)
        rect("m4", xc - min(TAB, cl_w - 2 * INSET) / 2, yt - 0.5, xc + min(TAB, cl_w - 2 * INSET) / 2, bus_y2)
        # the plate drops to vssl's foot on metal 3 as wide as itself; no DC
        rect("m3", xc - cl_w / 2 - 0.2, 0, xc + cl_w / 2 + 0.2, bottom)
        xc += pitch
        continue
    right = xc + unit_w / 2
    offset = db.Trans(int(round(xc * 1000)), 0)
    if column == "dummy":
        # plates shorted together and held on the vssa tap, across the vssl bar
        top_cell.insert(db.CellInstArray(trim_cap.cell_index(), offset))
        stack(xc - 0.4, cap_bot - 1.5, xc + 0.4, cap_bot - 0.7, "m3", "m4")
        rect("m4", xc - 0.4, cap_bot - 1.5, xc + 0.4, cap_bot + 0.5)
        rect("m2", xc - 0.3, TAP_N[0], xc + 0.3, cap_bot - 1.5)
        cuts("via1", xc - 0.3, TAP_N[0], xc + 0.3, TAP_N[1], 0.085, 0.07)
    else:
        top_cell.insert(db.CellInstArray(trim_unit.cell_index(), offset))
        rect("m4", xc - tab, TAB_TOP - 0.5, xc + tab, bus_y2)
        line = t_lines[gate_of[column]]
        cuts("via1", xc + xn0 - 1.1, line[0], xc + xn0 - 0.6, line[1], 0.085, 0.085)
    xc += pitch
row_x2 = max(xc - pitch / 2, right + 0.2) + 0.5
for net, (a, b) in t_lines.items():
    rect("m1", row_x1 - 4.5 + 1.2 * int(net[1]), a, row_x2, b)

# The switches' sources land on a metal 1 bar under a metal 3 bus with no
# tap beneath, since a second net on the substrate would merge with vssa in
# the extraction. Their bodies take a vssa tap below the bar.
rect("m1", row_x1 - 1.0, LOAD_BAR[0], row_x2, LOAD_BAR[1])
rect("m3", row_x1 - 1.0, LOAD_BAR[0], row_x2, LOAD_BAR[1])
tap_strip(row_x1 - 1.0, TAP_N[0], row_x2, TAP_N[1])

# vssl down to its foot on a metal 3 strap between every pair of columns;
# no DC, the switches and CL carry AC alone
rect("m3", row_x1 - 1.0, 0, row_x2, LOAD_FOOT)
for k in range(len(columns)):
    x = row_x1 + k * pitch
    stack(x - LOAD_STRAP / 2, LOAD_BAR[0], x + LOAD_STRAP / 2, LOAD_BAR[1], "m1", "m3")
    rect("m3", x - LOAD_STRAP / 2, 0, x + LOAD_STRAP / 2, LOAD_BAR[1])
    # the body tap down to the rail on metal 2 beside each strap; the first
    # has the t2 pin beside it instead
    if k:
        rect("m2", x - 2.4, RAIL[1] - 0.5, x - 1.6, TAP_N[1])
        cuts("via1", x - 2.4, TAP_N[0], x - 1.6, TAP_N[1], 0.085)
label("m3", "vssl", (row_x1 - 1.0 + row_x2) / 2, 1.0)

# hold pfets' well
tap_strip(row_x1 - 1.0, y0p - 1.0, row_x2, y0p - 0.5, ptype=False)
rect("nwell", row_x1 - 1.2, y0p - 1.2, row_x2 + 0.2, y0p + wh + 0.2)
# switch gate pins leave on metal 4 over the rail
t_x = {}
for k, net in enumerate(("t0", "t1", "t2")):
    x = row_x1 - 4.5 + k * 1.2
    t_x[net] = x
    rect("m2", x, RAIL[1] + 0.5, x + 0.8, t_lines[net][1])
    cuts("via1", x, t_lines[net][0], x + 0.8, t_lines[net][1], 0.085)
    stack(x, RAIL[1] + 0.5, x + 0.8, RAIL[1] + 1.3, "m2", "m4")
    rect("m4", x, 0, x + 0.8, RAIL[1] + 1.3)
    label("m4", net, x + 0.4, 0.3)

# supply of the hold pfets, on metal 3 between the row and Cc; leakage only
x_vt = row_x2 + 1.5
stack(x_vt, y0p - 1.0, x_vt + 0.6, y0p - 0.4, "m1", "m3")
rect("m1", row_x2 - 0.5, y0p - 1.0, x_vt + 0.6, y0p - 0.5)

# ---- buffer: Cc pair, Rbb, M3, MP and M4, RF and CG -------------------------
cc_w, cc_l = size(BUF, "XCC1", "w"), size(BUF, "XCC1", "l")
cc_n = count(BUF, "XCC")
xcc = x_vt + 0.6 + CC_GAP
for k in range(cc_n):
    mim(xcc + k * (cc_w + 1.0), yt - cc_l, cc_w, cc_l)
xcc2 = xcc + cc_n * cc_w + (cc_n - 1) * 1.0
rect("m3", xcc - 0.2, yt - cc_l - 0.2, xcc2 + 0.2, yt + 0.2)
rect("m4", xcc + INSET, yt - cc_l + INSET, xcc2 - INSET, yt - INSET)
rect("m4", xcc + INSET, yt - 0.5, xcc + INSET + TAB, bus_y2)
rect("m4", d_via[0], bus_y1, xcc + INSET + TAB, bus_y2)
label("m3", "d", xr + 2.9, (bus_y1 + bus_y2) / 2)

# Rbb: vbb low, bg high into a tab of the Cc plate
rbb_l = size(BUF, "XRBB", "l")
x_rb = xcc2 + RBB_GAP
rb = poly_res(x_rb, snap(RAIL[1] + 2.8), 0.35, rbb_l)
stack(x_rb - 0.2, rb[1][1], x_rb + 0.55, rb[1][3], "m1", "m3")
rect("m3", xcc2, min(rb[1][1], yt - cc_l), xcc2 + 1.0, max(rb[1][3], yt - cc_l))
rect("m3", xcc2, rb[1][1], x_rb + 2.0, rb[1][3])
stack(x_rb - 0.2, rb[0][1], x_rb + 0.55, rb[0][3], "m1", "m3")
stack(x_rb - 0.2, RAIL[1] + 0.5, x_rb + 0.55, rb[0][3], "m3", "m4")
rect("m4", x_rb - 0.2, 0, x_rb + 0.55, rb[0][3])
label("m4", "vbb", x_rb + 0.17, 0.3)

# M3 driver: rfout and vssb, its gates contacted by a bar at each end and the
# bars joined at the left
xb = x_rb + DRIVER_GAP
y03 = 7.5
m3 = fet(xb, y03, wf3, ["vssb" if j % 2 == 0 else "rfout" for j in range(nf3 + 1)], ["bt"] * nf3,
         length=size(BUF, "XM3", "l"))
m3x2 = m3["x"][1]
m3_vss = (y03 + 0.1, y03 + snap(0.45 * wf3))
m3_out = (y03 + snap(0.55 * wf3), y03 + wf3 - 0.1)
strip_bus(m3, "vssb", *m3_vss, current=I_BUFFER)
strip_bus(m3, "rfout", *m3_out, current=I_BUFFER)
vx1, vx2 = m3["strips"]["vssb"][0][0], m3["strips"]["vssb"][-1][1]
cuts("via2", vx1, m3_vss[0], vx2, m3_vss[1], 0.1, current=I_BUFFER, what="M3 vssb via2")
# The buffer's ground: an inner strip feeds two of M3's 24 fingers, 0.58 mA
# of 7 mA, through 16 mcon and 8 via1 (2.32 mA); 180 via2 (86 mA) up to a
# metal 3 strap as wide as M3, 12.1 um (82 mA), straight down to the vssb
# label.
strap("m3", vx1, 0, vx2, m3_vss[1], I_BUFFER, "M3 vssb strap")
label("m3", "vssb", (vx1 + vx2) / 2, 1.0)
ring_3 = (xb - 3.2, y03 - BAR_GAP - BAR - 0.8, m3x2 + 1.0, y03 + wf3 + BAR_GAP + BAR + 0.6)
ring(*ring_3)
rect("m1", ring_3[0] - 0.5, RAIL[1] - 0.5, ring_3[2] + 0.5, ring_3[1])
b3 = m3["bars"]["b"]
rect("m1", xb - 2.6, b3[1], b3[0], b3[3])
stack(xb - 2.6, b3[1] - 0.3, xb - 1.6, b3[3] + 0.3, "m1", "m2")
t3 = m3["bars"]["t"]
rect("m1", xb - 2.6, t3[1], t3[0], t3[3])
stack(xb - 2.6, t3[1] - 0.2, xb - 1.6, t3[3], "m1", "m2")
rect("m2", xb - 2.6, b3[1] - 0.3, xb - 1.6, t3[3])
rect("m2", x_rb + 1.2, b3[1] - 0.3, xb - 1.6, b3[3] + 0.3)
rect("m2", x_rb + 1.2, b3[1] - 0.3, x_rb + 2.0, rb[1][3])
stack(x_rb + 1.2, rb[1][1], x_rb + 2.0, rb[1][3], "m2", "m3")

# MP and M4 on one diffusion of rfout and vddb strips, so that they share
# their length and Vsg: MP's gates on the top bar (vg), M4's two at the right
# end on the bottom bar (rfout)
y04 = snap(ring_3[3] + 0.5 + 1.5 + 0.2 + 0.5 + 0.8 + BAR + BAR_GAP)
load = fet(xb, y04, wfp, ["vddb" if j % 2 == 0 else "rfout" for j in range(nfp + nf4 + 1)],
           ["t"] * nfp + ["b"] * nf4, ptype=True, length=size(BUF, "XMP", "l"))
lx2 = load["x"][1]
tb, bb = load["bars"]["t"], load["bars"]["b"]
load_out = (bb[1], y04 + snap(0.45 * wfp))
load_vdd = (y04 + snap(0.55 * wfp), y04 + wfp - 0.1)
strip_bus(load, "rfout", *load_out, x2=bb[2], current=I_BUFFER)
cuts("via1", bb[0], bb[1], bb[2], bb[3], 0.085, 0.07)
strip_bus(load, "vddb", *load_vdd, current=I_BUFFER)
ring_4 = (xb - 1.0, y04 - BAR_GAP - BAR - 0.8, lx2 + 1.0, y04 + wfp + BAR_GAP + BAR + 0.6)
ring(*ring_4, ptype=False)
ux1, ux2 = load["strips"]["vddb"][0][0], load["strips"]["vddb"][-1][1]
rect("m2", ux2 - 0.7, load_vdd[0], lx2, ring_4[3] + 0.5)
cuts("via1", ux2 - 0.7, ring_4[3], lx2, ring_4[3] + 0.5, 0.085)
# The buffer's supply: 0.47 mA a strip of the pair's 30 fingers through 13
# via1 (3.77 mA); 506 via2 and 506 via3 (243 mA each) up to a metal 4 strap
# as wide as the pair, 18.6 um (126 mA), to the decoupling plate above.
stack(ux1, load_vdd[0], ux2, load_vdd[1], "m2", "m4", current=I_BUFFER, what="MP vddb")

# rfout joins both buses on 10.3 um of metal 2 (7 mA against 29 mA)
rx1 = max(xb, load["strips"]["rfout"][0][0])
rx2 = min(m3x2, lx2) - 1.2
strap("m2", rx1, m3_out[0], rx2, load_out[1], I_BUFFER, "rfout join")

# RF above Rbb: rfout at its low head on a metal 2 stub into the join, vg at
# its high head, over to MP's top bar on metal 2 and up to CG on metal 4
rf_l = size(BUF, "XRF", "l")
rf = poly_res(x_rb, snap(rb[1][3] + 3.6), 0.35, rf_l)
stack(x_rb - 0.2, rf[0][1], x_rb + 0.55, rf[0][3], "m1", "m2")
rect("m2", x_rb - 0.2, rf[0][1], rx1 + 1.0, rf[0][3])
stack(x_rb - 0.2, rf[1][1], x_rb + 0.55, rf[1][3], "m1", "m4")
vg_x = (x_rb + 1.0, x_rb + 1.5)
rect("m2", x_rb - 0.2, rf[1][1], vg_x[1], rf[1][3])
rect("m2", vg_x[0], tb[1] - 0.1, vg_x[1], rf[1][3])
rect("m2", vg_x[0], tb[1] - 0.1, tb[2], tb[3] + 0.1)
cuts("via1", tb[0], tb[1], tb[2], tb[3], 0.085, 0.07)

# CG over Cc, 1.34 um from RF's metal 3; its bottom plate reaches under the
# vddb strap for a via3 array
cg_w = size(BUF, "XCG", "w")
cg_x = snap(x_rb - 0.2 - 1.34 - 0.3 - cg_w)
cg_y = snap(yt + 4.0)
assert cg_x > xcc and rf[1][3] < cg_y + cg_w, "CG over Cc, beside RF's high head"
mim(cg_x, cg_y, cg_w, cg_w)
rect("m4", cg_x + cg_w - 1.0, rf[1][1], x_rb + 0.55, rf[1][3])
cg_tie = (cg_y + cg_w / 2 + 1.0, cg_y + cg_w - 2.0)
rect("m3", cg_x + cg_w, cg_tie[0], ux2, cg_tie[1])
cuts("via3", ux1, cg_tie[0], ux2, cg_tie[1], 0.09)

# ---- termination: RT strips and CT1 beside the buffer, CT2 in the row -------
# The strips stand in one row, rfout heads level with the top of M3's ring
# and rt heads under CT1. poly.9 wants 0.48 um between strips, rpm.2 more
# between their rpm, so one rpm and one implant cover the row.
rt_n = count(BUF, "XRT")
rt_l = size(BUF, "XRT1", "l")
xt = snap(ring_4[2] + 0.5 + RT_EDGE)
rt_y = snap(ring_3[3] + 0.5 + 0.04)
rt_heads = [poly_res(xt + k * (5.73 + RT_GAP), rt_y, 5.73, rt_l) for k in range(rt_n)]
rt_x2 = rt_heads[-1][0][2]
rt_low, rt_high = rt_heads[0]
for layer, grow in (("rpm", 0.2), ("psdm", 0.11), ("npc", 0.095)):
    rect(layer, xt - grow, rt_y - HEAD - grow, rt_x2 + grow, rt_y + rt_l + HEAD + grow)
rect("m1", xt, rt_low[1], rt_x2, rt_low[3])
for low, _ in rt_heads:
    cuts("via1", *low, 0.085)
stack(xt, rt_high[1], rt_x2, rt_high[3], "m1", "m4")

# CT1 1.34 um above the rt heads' metal 3, its top plate on a metal 4 tab
# down to them
term_w = size(BUF, "XCT1", "w")
xct = snap((xt + rt_x2 - term_w) / 2)
y_ct = snap(rt_high[3] + 1.4)
mim(xct, y_ct, term_w, term_w)
rect("m4", xct + INSET, rt_high[1], xct + term_w - INSET, y_ct + 1.0)
x_side = (rt_x2 + 1.0, rt_x2 + 6.0)
x_end = x_side[1] + 1.5

# ---- decoupling row ---------------------------------------------------------
# The stage's direct MIM sits at Ld's supply end, where ld leaves, with its
# damped one beside it; the buffer's damped and direct MIMs follow, the direct
# one over the buffer, then CT2 over CT1. Each damped MIM has its strips
# beneath. All AC.
cd_w = size(CORE, "XCD1", "w")
rd_l = size(CORE, "XRD1", "l")
rd_n = len([n for n in CORE if n.startswith("XRD") and CORE[n][0][0] == "dmpa"])
assert 2 * rd_n == count(CORE, "XRD"), "as many strips under each damped plate"
strip_h = 2.16 + rd_l + 2.16
ycd = snap(max(cb_y2 + DECAP_GAP, yc + cdc_l + DECAP_GAP, cg_y + cg_w + DECAP_GAP,
               bus_y2 + DECAP_GAP + TIE + strip_h + 2.0, y_ct + term_w + TIE + 0.3))
# capm.2b keeps 1.2 um between a bottom plate and the ld strap, and between
# the two damped plates' bottoms
cd_ld = ld_strap[0] - 1.3 - 0.2 - cd_w
cd_damped = [ld_strap[1] + 1.3 + 0.2, ld_strap[1] + 1.3 + 0.2 + cd_w + 2.0]
cd_buffer = snap(ux2 + 0.5 - cd_w)
stage_x2 = cd_damped[0] + cd_w + 0.1
assert cd_damped[1] + cd_w + CAPM_GAP < cd_buffer < ux1 and cd_buffer + cd_w + 1.6 < xct, "the row's plates apart"
for x in [cd_ld, *cd_damped, cd_buffer]:
    mim(x, ycd, cd_w, cd_w)
mim(xct, ycd, term_w, term_w)
# supply plates: the stage's two joined across the ld strap, the buffer's two
# across the gap between them
rect("m4", cd_ld - 0.1, ycd - 0.1, stage_x2, ycd + cd_w + 0.1)
rect("m4", cd_damped[1] - 0.1, ycd - 0.1, cd_buffer + cd_w + 0.1, ycd + cd_w + 0.1)
label("m4", "vdda", ld_x, ycd + 2.0)
# CT2's top plate on CT1's across the gap
rect("m4", xct + INSET, y_ct + term_w - INSET, xct + term_w - INSET, ycd + INSET)

# Rails on metal 2 along the row's lower edge, apart: vssa along the stage's
# plates from the spine, vssb along the buffer's plates and CT2 to the column
# at the right edge. AC only.
rail_y = (ycd - TIE - 0.2, ycd - 0.8)
rect("m2", spine[0], rail_y[0], stage_x2, rail_y[1])
rect("m2", cd_damped[1] - 0.2, rail_y[0], x_side[1], rail_y[1])
rect("m2", spine[0], cb_y2 + 0.2, spine[1], rail_y[1])
rect("m3", spine[0], cb_y2 + 0.2, spine[1], rail_y[0])
cuts("via2", spine[0], rail_y[0] - 1.0, spine[1], rail_y[0] - 0.2, 0.1)
for x in (cd_ld, cd_buffer):
    # direct MIMs' bottom plates tied to the rail along their whole lower edge
    rect("m3", x - 0.2, rail_y[0], x + cd_w + 0.2, ycd)
    cuts("via2", x - 0.2, rail_y[0], x + cd_w + 0.2, rail_y[1], 0.1)
# CT1's and CT2's bottom plates on one metal 3 with CD3's and the column,
# tied to the rail between the capms
rect("m3", xct - 0.2, y_ct - 0.2, x_side[1], ycd)
rect("m3", cd_buffer + cd_w, ycd - 0.2, xct, ycd + term_w + 0.2)
rect("m3", x_side[0], 0, x_side[1], rail_y[1])
cuts("via2", xct - 0.2, rail_y[0], x_side[1], rail_y[1], 0.1)

# ld up between the plates to the row's lower edge, its label beside the
# vdda label of Ld's supply end; 10 mA in 4 um of metal 3
strap("m3", ld_strap[0], ld_bar[0], ld_strap[1], ycd, I_STAGE, "ld strap")
label("m3", "ld", ld_x, ycd - 0.4)

# damping strips under each damped plate, high heads up into its bottom
# plate, low heads on a metal 2 bar joined to its rail between the strips
strip_y = snap(rail_y[0] - 0.5 - 2.12 - rd_l)
rd_pitch = snap((cd_w - 4.0 - 5.73) / (rd_n - 1))
for x in cd_damped:
    rd_heads = [poly_res(x + 2.0 + k * rd_pitch, strip_y, 5.73, rd_l) for k in range(rd_n)]
    for low, high in rd_heads:
        stack(*high, "m1", "m3")
        rect("m3", high[0], high[1], high[2], ycd)
        stack(*low, "m1", "m2")
    low = rd_heads[0][0]
    rect("m2", low[0], low[1], rd_heads[-1][0][2], low[3])
    for k in range(rd_n - 1):
        gap = rd_heads[k][0][2] + 1.0
        rect("m2", gap, low[1], gap + 1.0, rail_y[1])

# The hold pfets' supply climbs beside the trim row and turns left under the
# damping strips to the stage's damped plate, since the plate above it is the
# buffer's; leakage only.
stack(x_vt, bus_y2 + 2.0, x_vt + 0.6, bus_y2 + 2.6, "m3", "m4")
rect("m3", x_vt, y0p - 1.0, x_vt + 0.6, bus_y2 + 2.6)
y_jog = snap(strip_y - 2.12 - 1.6)
x_hold = stage_x2 - 1.7
rect("m4", x_vt, bus_y2 + 2.0, x_vt + 0.6, y_jog + 0.6)
rect("m4", x_hold, y_jog, x_vt + 0.6, y_jog + 0.6)
rect("m4", x_hold, y_jog, x_hold + 0.6, ycd)

strap("m4", ux1, load_vdd[0], ux2, ycd, I_BUFFER, "MP vddb strap")
label("m4", "vddb", (ux1 + ux2) / 2, load_vdd[1] + 1.0)

# rfout: the strips' low heads on metal 2, from the join to the right edge
rect("m2", rx2 - 1.0, rt_low[1], x_end, rt_low[3])
label("m2", "rfout", x_end - 0.3, (rt_low[1] + rt_low[3]) / 2)

# The stage's vssa rail along the bottom edge on metals 1 to 3, its metal 3
# short of CT, of the pins that cross it and of vssl's foot under the trim
# row; it carries no DC, since the stage's current leaves through s. Only
# this ground taps the substrate, so it runs on under the buffer in metal 1
# to hold M3's ring.
cut = (x_vt + 0.9, xcc - 0.3)
crossing = sorted([(0.0, X_LEFT + ct_w + 1.6), (s_strap[0] - 0.5, s_strap[1] + 0.5), (x_rg - 0.7, x_rg + 1.05),
                   (row_x1 - 1.5, cut[0])])
start = 0.0
for a, b in crossing + [(cut[0], cut[0])]:
    if a > start + 1.0:
        rect("m3", start, RAIL[0], a, RAIL[1])
        cuts("via2", start, RAIL[0], a, RAIL[1], 0.1)
    start = max(start, b)
# under the s strap the rail keeps metal 1 alone, to hold s's load down
for a, b in ((0.0, s_strap[0] - 0.5), (s_strap[1] + 0.5, cut[0])):
    rect("m2", a, RAIL[0], b, RAIL[1])
    cuts("via1", a, RAIL[0], b, RAIL[1], 0.085)
rect("m1", 0.0, RAIL[0], ring_3[2] + 0.5, RAIL[1])

# The buffer's ground: a plate under the termination strips from M3's strap
# to the column at the right edge, and a second column between MP and the
# strips up to CT1. They carry AC alone, but part of the load's return comes
# in by the buffer's supply bond and through CD3, so they are kept wide. The
# plate's foot runs under the whole strap.
rect("m3", vx1, 0, x_side[1], 2.0)
rect("m3", vx2, 0, x_side[1], rt_low[1] - 0.6)
x_left = (ux2 + 0.5, xt - 0.5)
rect("m3", x_left[0], 0, x_left[1], y_ct + 10.0)
rect("m3", x_left[0], y_ct - 0.2, xct, y_ct + 10.0)

for a, b in ((ring_s[0], s_strap[0] - 1.0), (s_strap[1] + 1.0, ring_s[2] + RING_W)):
    rect("m1", a, RAIL[1] - 0.5, b, ring_s[1])
    rect("m2", a, RAIL[1] - 0.5, b, ring_s[1] - RING_W)
    cuts("via1", a, ring_s[1] - RING_W, b, ring_s[1], 0.085)
    rect("m2", a, ring_s[1] - RING_W, b, ring_s[1])

# the stage's vssa label at the spine's foot
label("m3", "vssa", (spine[0] + spine[1]) / 2, 1.0)

for what, current, drawn, capacity in CHECKED:
    print(f"{what:<28} {current * 1e3:6.2f} mA  {drawn:<22} carries {capacity * 1e3:7.2f} mA")

# Written without timestamps, so that the same netlists always give the same
# file and a run that compares its inputs' digests sees no change.
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "sopla_core.gds"), options)
