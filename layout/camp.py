# Draws the camp current amplifier on sky130 layers: $PYTHON_EXE layout/camp.py OUT.gds
import sys

from kit import (BAR, BUS_PITCH, HEAD, LVTN, MET1, MET2, MET3, MET3_LABEL, MET4, NSDM,
                 PSDM, ROW_TO_BAR, TRACK_PITCH, UNIT_GAP, box, draw_unit, dummy, label, lvt,
                 mcon_stack, mim, ring, single, stack, start, unit, unit_width, via1, via2, via3,
                 write)

# unit sizes (um), following cells/camp.spice
MIRROR_W, MIRROR_L = 1.35, 18.0       # gx/gr mirror units and output sinks, three in series
TAIL_W, TAIL_L = 1.0, 10.0            # CMFB tails, two in series
BLEED_W, BLEED_L = 2.0, 20.0          # bleeders, four in series
BIAS_W, BIAS_L = 1.0, 20.0            # ibias mirror, starve source and vc series chain
SOURCE_W, SOURCE_L = 3.0, 16.0        # pbias sources, six in series
LOAD_W, LOAD_L = 3.0, 16.0            # cmgate loads, six in series
DIODE_W, DIODE_L = 2.0, 16.0          # cmgate diode, two in series
INPUT_W, INPUT_L = 10.0, 1.0          # common-gate inputs
REPLICA_W, REPLICA_L = 2.5, 1.0       # common-gate replica
LEVEL_W, LEVEL_L = 1.0, 1.0           # input level diode, lvt
CASREP_W, CASREP_L = 4.0, 4.0         # cascode replica, lvt
CASCODE_W, CASCODE_L = 4.0, 4.0       # nmos cascodes, lvt
PAIR_W, PAIR_L = 1.0, 4.0             # CMFB pairs, lvt
PCASCODE_W, PCASCODE_L = 4.0, 2.0     # pmos output cascodes, lvt
PCASBIAS_W, PCASBIAS_L = 0.42, 20.0   # pmos cascode bias diode, lvt
VREF_W, VREF_L = 0.42, 20.0           # vdd/2 divider, lvt
INV_N_W, INV_P_W, INV_L = 0.42, 0.84, 0.15
SWITCH_W, SWITCH_L = 0.5, 0.15
SLOW_L = 2.0                          # delay line's second inverter
DRIVER_N_W, DRIVER_P_W = 1.0, 2.0     # cancel line driver
CANCEL_CAP = 15.0                     # XCKX and XCKR
DELAY_CAP = 6.0                       # XCK1

PORTS = ["vdd", "vss", "inx", "inr", "ibias", "chop", "outp", "outn"]

start("camp")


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


bus = {}
tracks = []


def draw_group(group, x0, y0, width):
    """Draws a group from (x0, y0); returns the top of its ring."""
    well_implant = NSDM if group.kind == "n" else PSDM
    x1 = x0 + width
    ring_x = x1 - BAR / 2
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

        # channel: the rail first, and the chop and delay lines last above a second rail
        # track, so no node ahead of SA1 lies beside them
        present = {net for net, _, _ in terminals}
        upper = [net for net in r["top"] if net in present]
        nets = [group.rail] + list(r["bottom"])
        for net, _, _ in terminals:
            if net not in nets and net not in upper:
                nets.append(net)
        if upper:
            nets += ["shield"] + upper
        track_y = {net: top_y + HEAD + 0.8 + k * TRACK_PITCH for k, net in enumerate(nets)}

        # The two nets of a pair get stubs of one height and tracks of one length, so the
        # chop gate stubs beside and across them couple to both alike.
        def partner(net):
            return PARTNER[net] if PARTNER.get(net) in track_y else net

        # Rail stubs rise to the upper rail track where there is one, so that they stand
        # between the chop stubs and the stubs of the nodes ahead of SA1.
        def target(net):
            return "shield" if net == group.rail and "shield" in track_y else net

        for net, tx, ty in terminals:
            stub_top = max(track_y[target(net)], track_y[partner(net)])
            box(MET1, tx - 0.145, ty, tx + 0.145, stub_top)
            via1(tx, track_y[target(net)])

        # rail tracks run the full row and tie to the ring's right side
        for net in nets:
            places = [tx for n, tx, _ in terminals if n in (net, partner(net))]
            if net in (group.rail, "shield"):
                tracks.append((group.rail, track_y[net], min(places + [ring_x]), ring_x))
                mcon_stack(ring_x, track_y[net])
                via1(ring_x, track_y[net])
            else:
                tracks.append((net, track_y[net], min(places), max(places)))
        y = track_y[nets[-1]] + 0.16 + 0.5
        bars.append(y)
        y += BAR + ROW_TO_BAR

    return ring(group.kind, x0, y0, x1, bars)


# camp devices
PAIRS = [("inx", "inr"), ("gx", "gr"), ("nx", "nr"), ("dx", "dr"), ("tailp", "tailn"),
         ("casp", "casn"), ("outp", "outn"), ("pcasp", "pcasn"), ("loada", "loadb")]
PARTNER = {}
for first, second in PAIRS:
    PARTNER[first], PARTNER[second] = second, first

# lines that swing with chop, kept at the channel tops and in the shielded columns; the delay
# node lies between the starve node, which follows it, and the shield, away from the delayed
# line that its inverter drives, whose coupling once slowed the cancel fourfold
CHOP_LINES = ["chop", "chopb", "chopt", "delayed", "cancel", "starve", "delay"]

# In the switch rows the switched nets take the bottom in mirrored order (casp dx dr casn),
# which keeps their stubs beside the chop gate stubs short. The delay line and cancel
# driver sit at the right end, past every terminal of a node ahead of SA1.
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
]), [
    single("XMK1", "delay", "chop", "starve", INV_N_W, INV_L),
    single("XMK4", "delayed", "delay", "vss", INV_N_W, SLOW_L),
    single("XMK6", "cancel", "delayed", "vss", DRIVER_N_W, INV_L),
], bottom=["casp", "dx", "dr", "casn"], top=CHOP_LINES)

nmos_bias = row([
    dummy("vss", BIAS_W, BIAS_L),
    single("XMB1", "ibias", "ibias", "vss", BIAS_W, BIAS_L),
    single("XMB3", "pbias", "ibias", "vss", BIAS_W, BIAS_L),
    single("XMB13", "vcasp", "ibias", "vss", BIAS_W, BIAS_L),
    single("XMK2a", "starve", "ibias", "vss", BIAS_W, BIAS_L),
    single("XMK2b", "starve", "ibias", "vss", BIAS_W, BIAS_L),
    single("XMK2c", "starve", "ibias", "vss", BIAS_W, BIAS_L),
    single("XMB2", "ibias", "ibias", "vss", BIAS_W, BIAS_L),
    unit("XMB10", ["vcbot", "vcmid", "vcend", "vss"], "vc", BIAS_W, BIAS_L),
    dummy("vss", BIAS_W, BIAS_L),
], top=CHOP_LINES)

# bleeders: each side's two units mirrored about the vbleed diode
bleeders = row([dummy("vss", BLEED_W, BLEED_L)] + [
    stack(name, drain, "vbleed", "vss", 4, BLEED_W, BLEED_L)
    for name, drain in [("XMX12", "inx"), ("XMR12", "inr"), ("XMB16", "vbleed"),
                        ("XMR13", "inr"), ("XMX13", "inx")]
] + [dummy("vss", BLEED_W, BLEED_L)])

# Mirror array: every group below is point-symmetric about the array center.
CENTROID = [
    "nx nr dx",
    "dr nx nr",
    "nr nx dr",
    "dx nr nx",
]
MIRROR_UNITS = {
    "nx": ("nx", "gx", ["XMX8", "XMX9", "XMX10", "XMX11"]),
    "nr": ("nr", "gr", ["XMR8", "XMR9", "XMR10", "XMR11"]),
    "dx": ("dx", "gx", ["XMX14", "XMX15"]),
    "dr": ("dr", "gr", ["XMR14", "XMR15"]),
}


def array_rows(pattern, names, unit_at, rail, w, l):
    """One row a pattern line, each key taking the next of its instance names, with a dummy
    at both ends."""
    taken = {key: 0 for key in names}
    rows = []
    for line in pattern:
        units = [dummy(rail, w, l)]
        for key in line.split():
            units.append(unit_at(key, names[key][taken[key]]))
            taken[key] += 1
        units.append(dummy(rail, w, l))
        rows.append(row(units))
    return rows


mirror_rows = array_rows(
    CENTROID, {key: names for key, (_, _, names) in MIRROR_UNITS.items()},
    lambda key, name: stack(name, MIRROR_UNITS[key][0], MIRROR_UNITS[key][1], "vss", 3,
                            MIRROR_W, MIRROR_L),
    "vss", MIRROR_W, MIRROR_L)

# CMFB tails take one unit from each input side, each tail's two units mirrored
TAILS = "tpx tnr tnx tpr"
TAIL_UNITS = {
    "tpx": ("tailp", "gx", "XMT1"),
    "tpr": ("tailp", "gr", "XMT2"),
    "tnx": ("tailn", "gx", "XMT3"),
    "tnr": ("tailn", "gr", "XMT4"),
}
tails = row([dummy("vss", TAIL_W, TAIL_L)] + [
    stack(TAIL_UNITS[key][2], TAIL_UNITS[key][0], TAIL_UNITS[key][1], "vss", 2, TAIL_W, TAIL_L)
    for key in TAILS.split()
] + [dummy("vss", TAIL_W, TAIL_L)])

pmos_short = row([
    dummy("vdd", DIODE_W, DIODE_L),
    stack("XMD1", "cmgate", "cmgate", "vdd", 2, DIODE_W, DIODE_L),
    stack("XMD2", "cmgate", "cmgate", "vdd", 2, DIODE_W, DIODE_L),
    dummy("vdd", DIODE_W, DIODE_L),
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
]), [
    single("XMK3", "delay", "chop", "vdd", INV_P_W, INV_L),
    single("XMK5", "delayed", "delay", "vdd", INV_P_W, SLOW_L),
    single("XMK7", "cancel", "delayed", "vdd", DRIVER_P_W, INV_L),
], bottom=["pcasp", "loada", "loadb", "pcasn"], top=CHOP_LINES)

# Sources: gx and gr units point-symmetric about the array center, the four bias
# sources on the remaining places.
SOURCES = [
    "gr vb pbias gx",
    "gx gr gr gx",
    "gx vc vbleed gr",
]
SOURCE_NAMES = {
    "gx": ["XMX1", "XMX2", "XMX3", "XMX4"],
    "gr": ["XMR1", "XMR2", "XMR3", "XMR4"],
    "vb": ["XMB5"], "pbias": ["XMB4"], "vc": ["XMB8"], "vbleed": ["XMB15"],
}
source_rows = array_rows(
    SOURCES, SOURCE_NAMES,
    lambda drain, name: stack(name, drain, "pbias", "vdd", 6, SOURCE_W, SOURCE_L),
    "vdd", SOURCE_W, SOURCE_L)

# loads interdigitated ABBA
pmos_loads = row([dummy("vdd", LOAD_W, LOAD_L)] + [
    stack(name, drain, "cmgate", "vdd", 6, LOAD_W, LOAD_L)
    for name, drain in [("XML1", "loada"), ("XML3", "loadb"), ("XML4", "loadb"), ("XML2", "loada")]
] + [dummy("vdd", LOAD_W, LOAD_L)])

# XMV2 sits in its own well on vref
vref_well = Group("p", "vref", [row(lvt([single("XMV2", "vss", "vss", "vref", VREF_W, VREF_L)]))])

nmos = Group("n", "vss", [nmos_short, nmos_bias, bleeders] + mirror_rows + [tails])
pmos = Group("p", "vdd", [pmos_short] + source_rows + [pmos_loads])

# bus columns: the rails, then the chop and delay lines between two vss shields, left of
# every node that they could couple into
NETS = ["vss", "vdd", "shield"] + CHOP_LINES + ["shield",
        "ibias", "pbias", "vb", "vlevel", "vc", "vcbot", "vcasp", "vbleed",
        "gx", "inx", "nx", "dx", "tailp", "cmgate", "tailn", "dr", "nr", "inr", "gr",
        "vref", "outp", "loada", "pcasp", "casp", "casn", "pcasn", "loadb", "outn"]
CAP_X = 0.0
CAP_SPAN = CANCEL_CAP + 0.28
BUS_X = CAP_X + max(CAP_SPAN, vref_well.width() + 0.3) + 3.0
shields = []
for k, net in enumerate(NETS):
    if net == "shield":
        shields.append(BUS_X + k * BUS_PITCH)
    else:
        bus[net] = BUS_X + k * BUS_PITCH
GROUP_X = BUS_X + len(NETS) * BUS_PITCH + 1.5

width = max(nmos.width(), pmos.width())
pmos_y = draw_group(nmos, GROUP_X, 0.0, width) + 2.5
draw_group(pmos, GROUP_X, pmos_y, width)

# The vref well is placed above every other track, because its tracks cross the bus
# from the left and would meet the tracks that leave it to the right.
vref_y = max(t[1] for t in tracks) + 2.0
draw_group(vref_well, CAP_X + 0.3, vref_y, vref_well.width())


# Both cancel capacitors lie below the bus, where no other column runs, mirrored about
# the cancel strap between them. The cancel column runs on past the inr strap, so the
# inx and inr straps cross it alike.
span = {}
CAP_GAP = 4.0
middle = -2.0 - CAP_SPAN - CAP_GAP / 2
straps = {"inx": middle + CAP_GAP / 2 + CAP_SPAN / 2, "inr": middle - CAP_GAP / 2 - CAP_SPAN / 2}
for plate, strap_y in straps.items():
    mim(CAP_X, strap_y - CAP_SPAN / 2, CANCEL_CAP)
    box(MET4, CAP_X + CANCEL_CAP, strap_y - 0.5, bus[plate] + 0.2, strap_y + 0.5)
    via3(bus[plate], strap_y)
    span[plate] = (strap_y, strap_y)
box(MET3, CAP_X, middle - CAP_GAP / 2 - 1.0, CAP_X + 2.0, middle + CAP_GAP / 2 + 1.0)
via2(CAP_X + 1.0, middle)
box(MET2, CAP_X + 1.0, middle - 0.16, bus["cancel"] + 0.185, middle + 0.16)
via2(bus["cancel"], middle)
span["cancel"] = (straps["inr"] - 3.0, middle)

# delay capacitor left of the bus, its vss plate on the first column
delay_y = pmos_y - 20.0
mim(CAP_X, delay_y, DELAY_CAP)
box(MET3, CAP_X + DELAY_CAP, delay_y + 0.5, bus["vss"] + 0.2, delay_y + 1.5)
span["vss"] = (delay_y + 1.0, delay_y + 1.0)
strap_y = delay_y + DELAY_CAP - 0.6
box(MET4, CAP_X + DELAY_CAP - 1.0, strap_y - 0.5, bus["delay"] + 0.2, strap_y + 0.5)
via3(bus["delay"], strap_y)
span["delay"] = (strap_y, strap_y)

# tracks to the bus
for net, ty, left, right in tracks:
    box(MET2, min(left, bus[net] - 0.185), ty - 0.16, max(right, bus[net] + 0.185), ty + 0.16)
    via2(bus[net], ty)
    low, high = span.get(net, (ty, ty))
    span[net] = (min(low, ty), max(high, ty))

# Each pair's columns run over the same height, so every chop or delay track that
# crosses one of them crosses the other too.
for first, second in PAIRS:
    low = min(span[first][0], span[second][0])
    high = max(span[first][1], span[second][1])
    span[first] = span[second] = (low, high)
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
    label(MET3_LABEL, net, bus[net], span[net][0])

write(sys.argv[1])
