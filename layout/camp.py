# Draws the camp current amplifier on sky130 layers: $PYTHON_EXE layout/camp.py OUT.gds
import os
import sys

import klayout.db as db

# unit sizes (um), following cells/camp.spice
MIRROR_W, MIRROR_L = 2.0, 20.0        # gx/gr mirror units (series pairs, as the two below)
SINK_W, SINK_L = 2.0, 20.0            # output sinks
TAIL_W, TAIL_L = 2.0, 20.0            # CMFB tails
BIAS_W, BIAS_L = 1.0, 20.0            # ibias mirror and vc series chain
SOURCE_W, SOURCE_L = 2.0, 16.0        # pbias sources
LOAD_W, LOAD_L = 2.0, 16.0            # cmgate loads and diode (series pairs)
INPUT_W, INPUT_L = 10.0, 1.0          # common-gate inputs
REPLICA_W, REPLICA_L = 2.5, 1.0       # common-gate replica
LEVEL_W, LEVEL_L = 1.0, 1.0           # input level diode, lvt
CASREP_W, CASREP_L = 2.0, 4.0         # cascode replica, lvt
CASCODE_W, CASCODE_L = 4.0, 4.0       # nmos cascodes, lvt
PAIR_W, PAIR_L = 1.0, 4.0             # CMFB pairs, lvt
PCASCODE_W, PCASCODE_L = 4.0, 2.0     # pmos output cascodes, lvt
PCASBIAS_W, PCASBIAS_L = 0.42, 20.0   # pmos cascode bias diode, lvt
VREF_W, VREF_L = 0.42, 20.0           # vdd/2 divider, lvt
INV_N_W, INV_P_W, INV_L = 0.42, 0.84, 0.15
SWITCH_W, SWITCH_L = 0.5, 0.15
CAP_W, CAP_L = 25.0, 30.0             # XCX and XCR

# layers
DIFF, TAP, NWELL = (65, 20), (65, 44), (64, 20)
POLY, LICON, NPC = (66, 20), (66, 44), (95, 20)
LI, MCON, MET1, VIA1 = (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3, VIA3, MET4 = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NSDM, PSDM, LVTN, CAPM = (93, 44), (94, 20), (125, 44), (89, 44)
MET3_LABEL = (70, 5)

# drawing rules used below (um)
SD_GAP = 0.35       # gate to source/drain contact, wide enough for two met1 stubs
MID_GAP = 0.3       # uncontacted diffusion between series gates
UNIT_GAP = 0.6
HEAD = 0.5          # gate contact above the diffusion
TRACK_PITCH = 1.0
BUS_PITCH = 1.0
BAR = 0.41          # guard ring and tap bar width
ROW_TO_BAR = 0.45

PORTS = ["vdd", "vss", "inx", "inr", "ibias", "chop", "outp", "outn"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("camp")
layers = {}


def box(layer, x1, y1, x2, y2):
    if layer not in layers:
        layers[layer] = layout.layer(*layer)
    top.shapes(layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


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


# devices
def unit(name, nets, gate, w, l):
    """One diffusion with len(nets) - 1 gates in series; inner nets stay uncontacted."""
    return {"name": name, "nets": nets, "gate": gate, "w": w, "l": l}


def single(name, d, g, s, w, l):
    return unit(name, [d, s], g, w, l)


def pair(name, d, g, s, w, l):
    return unit(name, [d, name.lower() + "_mid", s], g, w, l)


def dummy(rail, w, l):
    return unit("dummy", [rail, rail], rail, w, l)


def unit_width(u):
    gates = len(u["nets"]) - 1
    return 2 * (0.27 + SD_GAP) + gates * u["l"] + (gates - 1) * MID_GAP


def draw_unit(u, x, top_y):
    """Draws one unit with its diffusion top at top_y; returns its terminals (net, x, y)."""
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


# floorplan
class Group:
    """Rows of units inside one guard ring, each row with its routing channel above it."""

    def __init__(self, kind, rail, rows):
        self.kind, self.rail, self.rows = kind, rail, rows

    def row_width(self, members):
        return sum(unit_width(u) for u in members["units"]) + UNIT_GAP * (len(members["units"]) - 1)

    def width(self):
        return max(self.row_width(members) for members in self.rows) + 2 * (BAR + 0.5)


def row(*parts, bottom=(), top=()):
    units = []
    for part in parts:
        units += part
    return {"units": units, "bottom": list(bottom), "top": list(top)}


def lvt(units):
    for u in units:
        u["lvt"] = True
    return units


bus = {}
tracks = []


def draw_group(group, x0, y0, width):
    """Draws a group from (x0, y0); returns the top of its ring."""
    well_implant, tap_implant = (NSDM, PSDM) if group.kind == "n" else (PSDM, NSDM)
    bars = [y0]
    y = y0 + BAR + ROW_TO_BAR
    for r in group.rows:
        height = max(u["w"] for u in r["units"])
        top_y = y + height
        terminals = []
        x = x0 + BAR + 0.5
        runs = []
        for k, u in enumerate(r["units"]):
            terminals += draw_unit(u, x, top_y)
            if u.get("lvt"):
                if k == 0 or not r["units"][k - 1].get("lvt"):
                    runs.append([x, x, top_y])
                runs[-1][1] = x + unit_width(u)
                runs[-1][2] = min(runs[-1][2], top_y - u["w"])
            x += unit_width(u) + UNIT_GAP
        box(well_implant, x0 + BAR + 0.375, y - 0.125, x - UNIT_GAP + 0.125, top_y + 0.125)
        for left, right, bottom in runs:
            box(LVTN, left - 0.3, bottom - 0.3, right + 0.3, top_y + 0.3)

        # channel
        nets = list(r["bottom"])
        for net, _, _ in terminals:
            if net not in nets and net not in r["top"]:
                nets.append(net)
        nets += r["top"]
        track_y = {net: top_y + HEAD + 0.8 + k * TRACK_PITCH for k, net in enumerate(nets)}

        # The two nets of a pair get stubs of one height and tracks of one length, so the
        # chop gate stubs beside and across them couple to both alike.
        def partner(net):
            return PARTNER[net] if PARTNER.get(net) in track_y else net

        for net, tx, ty in terminals:
            stub_top = max(track_y[net], track_y[partner(net)])
            box(MET1, tx - 0.145, ty, tx + 0.145, stub_top)
            via1(tx, track_y[net])
        for net in nets:
            places = [tx for n, tx, _ in terminals if n in (net, partner(net))]
            tracks.append((net, track_y[net], min(places), max(places)))
        y = track_y[nets[-1]] + 0.16 + 0.5
        bars.append(y)
        y += BAR + ROW_TO_BAR

    # guard ring with a tap bar under every row
    x1 = x0 + width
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
    if group.kind == "p":
        box(NWELL, x0 - 0.3, y0 - 0.3, x1 + 0.3, top_bar + BAR + 0.3)

    # ring to its rail along the bottom bar
    ring_x = x0 + 1.0
    mcon_stack(ring_x, y0 + BAR / 2)
    via1(ring_x, y0 + BAR / 2)
    tracks.append((group.rail, y0 + BAR / 2, ring_x, ring_x))
    return top_bar + BAR


# camp devices
PAIRS = [("inx", "inr"), ("gx", "gr"), ("nx", "nr"), ("dx", "dr"), ("tailp", "tailn"),
         ("casp", "casn"), ("outp", "outn"), ("pcasp", "pcasn"), ("loada", "loadb")]
PARTNER = {}
for first, second in PAIRS:
    PARTNER[first], PARTNER[second] = second, first

# In the switch rows the chop lines take the top of the channel, above a rail track that
# runs past their ends, so no track beside them carries a node ahead of SA1. The switched
# nets take the bottom in mirrored order (casp dx dr casn), which keeps their stubs beside
# the chop gate stubs short.
CHOP_LINES = ["chop", "chopb", "chopt"]

nmos_short = row([
    dummy("vss", INPUT_W, INPUT_L),
    single("XMX5", "gx", "vb", "inx", INPUT_W, INPUT_L),
    single("XMR5", "gr", "vb", "inr", INPUT_W, INPUT_L),
    dummy("vss", INPUT_W, INPUT_L),
    single("XMB6", "vb", "vb", "vlevel", REPLICA_W, REPLICA_L),
    single("XMI1", "chopb", "chop", "vss", INV_N_W, INV_L),
    single("XMI3", "chopt", "chopb", "vss", INV_N_W, INV_L),
    single("XMS1", "dx", "chopt", "casn", SWITCH_W, SWITCH_L),
    single("XMS3", "dx", "chopb", "casp", SWITCH_W, SWITCH_L),
    single("XMS2", "dr", "chopt", "casp", SWITCH_W, SWITCH_L),
    single("XMS4", "dr", "chopb", "casn", SWITCH_W, SWITCH_L),
], lvt([
    dummy("vss", CASCODE_W, CASCODE_L),
    single("XMX6", "inx", "vc", "nx", CASCODE_W, CASCODE_L),
    single("XMR6", "inr", "vc", "nr", CASCODE_W, CASCODE_L),
    single("XMC1", "outp", "vc", "casp", CASCODE_W, CASCODE_L),
    single("XMC2", "outn", "vc", "casn", CASCODE_W, CASCODE_L),
    single("XMR7", "inr", "vc", "nr", CASCODE_W, CASCODE_L),
    single("XMX7", "inx", "vc", "nx", CASCODE_W, CASCODE_L),
    dummy("vss", CASCODE_W, CASCODE_L),
    single("XMB9", "vc", "vc", "vcbot", CASREP_W, CASREP_L),
    single("XMB7", "vlevel", "vlevel", "vss", LEVEL_W, LEVEL_L),
    dummy("vss", PAIR_W, PAIR_L),
    single("XMP1", "vdd", "outp", "tailp", PAIR_W, PAIR_L),
    single("XMP2", "cmgate", "vref", "tailp", PAIR_W, PAIR_L),
    single("XMP4", "cmgate", "vref", "tailn", PAIR_W, PAIR_L),
    single("XMP3", "vdd", "outn", "tailn", PAIR_W, PAIR_L),
    dummy("vss", PAIR_W, PAIR_L),
]), bottom=["casp", "dx", "dr", "casn"], top=["vss"] + CHOP_LINES)

nmos_bias = row([
    dummy("vss", BIAS_W, BIAS_L),
    single("XMB1", "ibias", "ibias", "vss", BIAS_W, BIAS_L),
    single("XMB3", "pbias", "ibias", "vss", BIAS_W, BIAS_L),
    single("XMB13", "vcasp", "ibias", "vss", BIAS_W, BIAS_L),
    single("XMB2", "ibias", "ibias", "vss", BIAS_W, BIAS_L),
    unit("XMB10", ["vcbot", "vcmid", "vcend", "vss"], "vc", BIAS_W, BIAS_L),
    dummy("vss", BIAS_W, BIAS_L),
])

# Mirror array: every group below is point-symmetric about the array center. The CMFB
# tails take one unit from each side, so tpx/tpr and tnx/tnr sit on mirrored places.
CENTROID = [
    "tpr dx nr nx",
    "dr tnr nx nr",
    "nr nx tnx dr",
    "nx nr dx tpx",
]
MIRROR_UNITS = {
    "nx": ("nx", "gx", ["XMX8", "XMX9", "XMX10", "XMX11"], MIRROR_W, MIRROR_L),
    "nr": ("nr", "gr", ["XMR8", "XMR9", "XMR10", "XMR11"], MIRROR_W, MIRROR_L),
    "dx": ("dx", "gx", ["XMX12", "XMX13"], SINK_W, SINK_L),
    "dr": ("dr", "gr", ["XMR12", "XMR13"], SINK_W, SINK_L),
    "tpx": ("tailp", "gx", ["XMT1"], TAIL_W, TAIL_L),
    "tpr": ("tailp", "gr", ["XMT2"], TAIL_W, TAIL_L),
    "tnx": ("tailn", "gx", ["XMT3"], TAIL_W, TAIL_L),
    "tnr": ("tailn", "gr", ["XMT4"], TAIL_W, TAIL_L),
}
taken = {key: 0 for key in MIRROR_UNITS}
mirror_rows = []
for line in CENTROID:
    units = [dummy("vss", MIRROR_W, MIRROR_L)]
    for key in line.split():
        drain, gate, names, w, l = MIRROR_UNITS[key]
        units.append(pair(names[taken[key]], drain, gate, "vss", w, l))
        taken[key] += 1
    units.append(dummy("vss", MIRROR_W, MIRROR_L))
    mirror_rows.append(row(units))

pmos_short = row([
    single("XMI2", "chopb", "chop", "vdd", INV_P_W, INV_L),
    single("XMI4", "chopt", "chopb", "vdd", INV_P_W, INV_L),
    single("XMS5", "loada", "chopb", "pcasn", SWITCH_W, SWITCH_L),
    single("XMS7", "loada", "chopt", "pcasp", SWITCH_W, SWITCH_L),
    single("XMS6", "loadb", "chopb", "pcasp", SWITCH_W, SWITCH_L),
    single("XMS8", "loadb", "chopt", "pcasn", SWITCH_W, SWITCH_L),
], lvt([
    dummy("vdd", PCASCODE_W, PCASCODE_L),
    single("XMC3", "outp", "vcasp", "pcasp", PCASCODE_W, PCASCODE_L),
    single("XMC4", "outn", "vcasp", "pcasn", PCASCODE_W, PCASCODE_L),
    dummy("vdd", PCASCODE_W, PCASCODE_L),
    single("XMB14", "vcasp", "vcasp", "vdd", PCASBIAS_W, PCASBIAS_L),
    single("XMV1", "vref", "vref", "vdd", VREF_W, VREF_L),
]), bottom=["pcasp", "loada", "loadb", "pcasn"], top=["vdd"] + CHOP_LINES)

# sources: gx and gr units interleaved about the pbias diode
pmos_sources = row([dummy("vdd", SOURCE_W, SOURCE_L)] + [
    single(name, drain, "pbias", "vdd", SOURCE_W, SOURCE_L)
    for name, drain in [
        ("XMB5", "vb"), ("XMX1", "gx"), ("XMR1", "gr"), ("XMR2", "gr"), ("XMX2", "gx"),
        ("XMB4", "pbias"),
        ("XMX3", "gx"), ("XMR3", "gr"), ("XMR4", "gr"), ("XMX4", "gx"), ("XMB8", "vc"),
    ]
] + [dummy("vdd", SOURCE_W, SOURCE_L)])

# loads interdigitated ABBA between the two diode units
pmos_loads = row([
    dummy("vdd", LOAD_W, LOAD_L),
    pair("XMD1", "cmgate", "cmgate", "vdd", LOAD_W, LOAD_L),
    pair("XML1", "loada", "cmgate", "vdd", LOAD_W, LOAD_L),
    pair("XML3", "loadb", "cmgate", "vdd", LOAD_W, LOAD_L),
    pair("XML4", "loadb", "cmgate", "vdd", LOAD_W, LOAD_L),
    pair("XML2", "loada", "cmgate", "vdd", LOAD_W, LOAD_L),
    pair("XMD2", "cmgate", "cmgate", "vdd", LOAD_W, LOAD_L),
    dummy("vdd", LOAD_W, LOAD_L),
])

# XMV2 sits in its own well on vref
vref_well = Group("p", "vref", [row(lvt([single("XMV2", "vss", "vss", "vref", VREF_W, VREF_L)]))])

nmos = Group("n", "vss", [nmos_short, nmos_bias] + mirror_rows)
pmos = Group("p", "vdd", [pmos_short, pmos_sources, pmos_loads])

# bus columns: vss next to the capacitor plates, vdd between their top plates, and the
# chop lines between two vss shields, left of every node that they could couple into
NETS = ["vss", "gx", "vdd", "gr", "shield", "chop", "chopb", "chopt", "shield",
        "ibias", "pbias", "vb", "vlevel", "vc", "vcbot", "vcasp",
        "inx", "nx", "dx", "tailp", "cmgate", "tailn", "dr", "nr", "inr", "vref",
        "outp", "loada", "pcasp", "casp", "casn", "pcasn", "loadb", "outn"]
CAP_X = 0.0
CAP_PITCH = CAP_L + 4.0
BUS_X = CAP_X + max(CAP_W + 0.28, vref_well.width() + 0.3) + 3.0
shields = []
for k, net in enumerate(NETS):
    if net == "shield":
        shields.append(BUS_X + k * BUS_PITCH)
    else:
        bus[net] = BUS_X + k * BUS_PITCH
GROUP_X = BUS_X + len(NETS) * BUS_PITCH + 1.5

width = max(nmos.width(), pmos.width())
y = draw_group(nmos, GROUP_X, 0.0, width)
draw_group(pmos, GROUP_X, y + 2.5, width)

# The vref well is placed above every other track, because its tracks cross the bus
# from the left and would meet the tracks that leave it to the right.
draw_group(vref_well, CAP_X + 0.3, max(2 * CAP_PITCH, max(t[1] for t in tracks)) + 2.0, vref_well.width())

# input loop capacitors, met3 bottom plate on vss and met4 top plate
span = {"vss": (3.0, CAP_PITCH + 3.0)}
for k, plate in enumerate(("gx", "gr")):
    cap_y = k * CAP_PITCH
    box(MET3, CAP_X, cap_y, CAP_X + CAP_W + 0.28, cap_y + CAP_L + 0.28)
    box(MET3, CAP_X + CAP_W, cap_y + 2.0, bus["vss"] + 0.2, cap_y + 4.0)
    box(CAPM, CAP_X + 0.14, cap_y + 0.14, CAP_X + 0.14 + CAP_W, cap_y + 0.14 + CAP_L)
    box(MET4, CAP_X + 0.14, cap_y + 0.14, CAP_X + 0.14 + CAP_W, cap_y + 0.14 + CAP_L)
    vx = CAP_X + 1.0
    while vx < CAP_X + CAP_W - 0.8:
        vy = cap_y + 1.0
        while vy < cap_y + CAP_L - 0.8:
            square(VIA3, vx, vy, 0.2)
            vy += 2.0
        vx += 2.0
    strap_y = cap_y + CAP_L - 2.0
    box(MET4, CAP_X + CAP_W, strap_y - 0.5, bus[plate] + 0.2, strap_y + 0.5)
    via3(bus[plate], strap_y)
    span[plate] = (strap_y, strap_y)

# tracks to the bus
for net, ty, left, right in tracks:
    box(MET2, min(left, bus[net] - 0.185), ty - 0.16, max(right, bus[net] + 0.185), ty + 0.16)
    via2(bus[net], ty)
    low, high = span.get(net, (ty, ty))
    span[net] = (min(low, ty), max(high, ty))
for net, (low, high) in span.items():
    box(MET3, bus[net] - 0.2, low - 0.3, bus[net] + 0.2, high + 0.3)

# chop shields, tied to every vss track that crosses them
low = min(span[net][0] for net in CHOP_LINES) - TRACK_PITCH
high = max(span[net][1] for net in CHOP_LINES) + TRACK_PITCH
for shield_x in shields:
    box(MET3, shield_x - 0.2, low - 0.3, shield_x + 0.2, high + 0.3)
    for net, ty, _, _ in tracks:
        if net == "vss" and low <= ty <= high:
            via2(shield_x, ty)

for net in PORTS:
    top.shapes(layout.layer(*MET3_LABEL)).insert(db.DText(net, db.DTrans(bus[net], span[net][0])))

os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
layout.write(sys.argv[1])
