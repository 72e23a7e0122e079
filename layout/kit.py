# sky130 layers, drawing rules, contact stacks and devices shared by every block's layout script
import os

import klayout.db as db

# layers
DIFF, TAP, NWELL = (65, 20), (65, 44), (64, 20)
POLY, LICON, NPC = (66, 20), (66, 44), (95, 20)
LI, MCON, MET1, VIA1 = (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3, VIA3, MET4 = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NSDM, PSDM, LVTN, CAPM = (93, 44), (94, 20), (125, 44), (89, 44)
POLY_RES, RPM = (66, 13), (86, 20)
MET1_LABEL, MET2_LABEL, MET3_LABEL, MET4_LABEL = (68, 5), (69, 5), (70, 5), (71, 5)

# drawing rules (um)
SD_GAP = 0.35       # gate to source/drain contact, wide enough for two met1 stubs
MID_GAP = 0.3       # uncontacted diffusion between series gates
UNIT_GAP = 0.6
HEAD = 0.5          # gate contact above the diffusion
TRACK_PITCH = 1.0
BUS_PITCH = 1.0
BAR = 0.41          # guard ring and tap bar width
ROW_TO_BAR = 0.45

layout = None
top = None
layers = {}


def start(name):
    """Opens a new layout whose top cell every helper below draws into."""
    global layout, top
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    layers.clear()
    return layout, top


def write(path):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)


def box(layer, x1, y1, x2, y2):
    if layer not in layers:
        layers[layer] = layout.layer(*layer)
    top.shapes(layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    top.shapes(layout.layer(*layer)).insert(db.DText(text, db.DTrans(x, y)))


# contact and via stacks
def mcon_stack(x, y):
    square(MCON, x, y, 0.17)
    square(LI, x, y, 0.33)
    square(MET1, x, y, 0.29)


def via1(x, y):
    square(VIA1, x, y, 0.15)
    square(MET1, x, y, 0.32)
    square(MET2, x, y, 0.32)


def via2(x, y):
    square(VIA2, x, y, 0.2)
    square(MET2, x, y, 0.37)
    square(MET3, x, y, 0.4)


def via3(x, y):
    square(VIA3, x, y, 0.2)
    square(MET3, x, y, 0.4)
    square(MET4, x, y, 0.4)


# transistors
def unit(name, nets, gate, w, l):
    """One diffusion with len(nets) - 1 gates in series; inner nets stay uncontacted."""
    return {"name": name, "nets": nets, "gate": gate, "w": w, "l": l}


def single(name, d, g, s, w, l):
    return unit(name, [d, s], g, w, l)


def stack(name, d, g, s, count, w, l):
    inner = [f"{name.lower()}_{k}" for k in range(1, count)]
    return unit(name, [d] + inner + [s], g, w, l)


def dummy(rail, w, l):
    return unit("dummy", [rail, rail], rail, w, l)


def lvt(units):
    for u in units:
        u["lvt"] = True
    return units


def unit_width(u):
    gates = len(u["nets"]) - 1
    return 2 * (0.27 + SD_GAP) + gates * u["l"] + (gates - 1) * MID_GAP


def draw_unit(u, x, top_y):
    """Draws one unit with its diffusion top at top_y; returns its terminals (net, x, y).
    Implants, wells and the lvt marker are left to the caller."""
    w, l = u["w"], u["l"]
    right = x + unit_width(u)
    box(DIFF, x, top_y - w, right, top_y)
    terminals = []

    contacts = [x + 0.185, right - 0.185]
    licon_y = []
    y = top_y - 0.185
    while y - 0.085 >= top_y - w + 0.06 - 1e-9:
        licon_y.append(y)
        y -= 0.34
    for cx in contacts:
        for ly in licon_y:
            square(LICON, cx, ly, 0.17)
        box(LI, cx - 0.165, licon_y[-1] - 0.165, cx + 0.165, licon_y[0] + 0.165)
        mcon_stack(cx, licon_y[0])
    terminals.append((u["nets"][0], contacts[0], licon_y[0]))
    terminals.append((u["nets"][-1], contacts[1], licon_y[0]))

    gate_x = x + 0.27 + SD_GAP
    legs = []
    for _ in range(len(u["nets"]) - 1):
        legs.append((gate_x, gate_x + l))
        gate_x += l + MID_GAP
    head_y = top_y + HEAD
    for left, right_edge in legs:
        box(POLY, left, top_y - w - 0.15, right_edge, head_y)
    head_x = (legs[0][0] + legs[0][1]) / 2
    box(POLY, min(legs[0][0], head_x - 0.165), head_y - 0.165,
        max(legs[-1][1], head_x + 0.165), head_y + 0.165)
    square(LICON, head_x, head_y, 0.17)
    square(NPC, head_x, head_y, 0.37)
    mcon_stack(head_x, head_y)
    terminals.append((u["gate"], head_x, head_y))
    return terminals


def ring(kind, x0, y0, x1, bars):
    """A guard ring from x0 to x1 with a tap bar at each height in bars (the lowest at y0, the
    highest the ring's top), licon on li along every bar and side; an n ring also gets its
    well. Returns the top of the ring."""
    tap_implant = PSDM if kind == "n" else NSDM
    top_bar = bars[-1]
    for bar_y in bars:
        box(TAP, x0, bar_y, x1, bar_y + BAR)
        box(tap_implant, x0 - 0.125, bar_y - 0.125, x1 + 0.125, bar_y + BAR + 0.125)
        box(LI, x0, bar_y + 0.04, x1, bar_y + BAR - 0.04)
        cx = x0 + 0.8
        while cx < x1 - 0.7:
            square(LICON, cx, bar_y + BAR / 2, 0.17)
            cx += 1.0
    for side in (x0, x1 - BAR):
        box(TAP, side, y0, side + BAR, top_bar + BAR)
        box(tap_implant, side - 0.125, y0 - 0.125, side + BAR + 0.125, top_bar + BAR + 0.125)
        box(LI, side + 0.04, y0, side + BAR - 0.04, top_bar + BAR)
        cy = y0 + 1.0
        while cy < top_bar - 0.5:
            if all(abs(cy - bar_y - BAR / 2) > 0.5 for bar_y in bars):
                square(LICON, side + BAR / 2, cy, 0.17)
            cy += 1.0
    if kind == "p":
        box(NWELL, x0 - 0.3, y0 - 0.3, x1 + 0.3, top_bar + BAR + 0.3)
    return top_bar + BAR


# capacitors: met3 bottom plate, met4 top plate on a via3 array
def mim(x, y, size, height=None):
    height = size if height is None else height
    box(MET3, x, y, x + size + 0.28, y + height + 0.28)
    box(CAPM, x + 0.14, y + 0.14, x + 0.14 + size, y + 0.14 + height)
    box(MET4, x + 0.14, y + 0.14, x + 0.14 + size, y + 0.14 + height)
    vx = x + 1.0
    placed = False
    while vx < x + size - 0.8:
        vy = y + 1.0
        while vy < y + height - 0.8:
            square(VIA3, vx, vy, 0.2)
            placed = True
            vy += 2.0
        vx += 2.0

    # a plate too small for the array gets one via at its centre
    if not placed:
        square(VIA3, x + 0.14 + size / 2, y + 0.14 + height / 2, 0.2)
