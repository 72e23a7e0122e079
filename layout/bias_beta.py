# Draws the bias_beta beta-multiplier bias on sky130 layers: $PYTHON_EXE layout/bias_beta.py OUT.gds
import sys

from kit import (BAR, BUS_PITCH, HEAD, LI, LICON, LVTN, MCON, MET1, MET2, MET3, MET3_LABEL, NPC,
                 NSDM, POLY, POLY_RES, PSDM, ROW_TO_BAR, RPM, TRACK_PITCH, UNIT_GAP, box,
                 draw_unit, dummy, label, lvt, mcon_stack, ring, single, square, start, unit,
                 unit_width, via1, via2, write)

# unit sizes (um), following cells/bias_beta.spice
CORE_W, CORE_L = 4.0, 1.0             # XMN1 and the eight XMN2 units
MIRROR_W, MIRROR_L = 1.0, 4.0         # XMP1, XMP2 and the outputs
KICK_W, KICK_L = 0.42, 1.0            # XMS1
RELEASE_W, RELEASE_L = 4.0, 0.5       # XMS2, lvt
PULLUP_W, PULLUP_L = 0.42, 20.0       # XMS3A to XMS3C, one diffusion
RES_W, RES_L = 0.35, 70.0             # XR1 to XR4 and the two dummies

PORTS = ["vdd", "vss", "ib_ca", "ib_cmp"]

start("bias_beta")


# floorplan
class Group:
    """Rows of units inside one guard ring, each row with its routing channel above it."""

    def __init__(self, kind, rail, rows):
        self.kind, self.rail, self.rows = kind, rail, rows


tracks = []


def draw_group(group, x0, y0, width):
    """Draws a group from (x0, y0); returns the top of its ring."""
    well_implant = NSDM if group.kind == "n" else PSDM
    x1 = x0 + width
    ring_x = x1 - BAR / 2
    bars = [y0]
    y = y0 + BAR + ROW_TO_BAR
    for units in group.rows:
        height = max(u["w"] for u in units)
        top_y = y + height
        terminals = []
        x = x0 + BAR + 0.5
        runs = []
        for k, u in enumerate(units):
            terminals += draw_unit(u, x, top_y)
            if u.get("lvt"):
                if k == 0 or not units[k - 1].get("lvt"):
                    runs.append([x, x, top_y])
                runs[-1][1] = x + unit_width(u)
                runs[-1][2] = min(runs[-1][2], top_y - u["w"])
            x += unit_width(u) + UNIT_GAP
        box(well_implant, x0 + BAR + 0.375, y - 0.125, x - UNIT_GAP + 0.125, top_y + 0.125)
        for left, right, bottom in runs:
            box(LVTN, left - 0.3, bottom - 0.3, right + 0.3, top_y + 0.3)

        # channel, the rail track lowest
        nets = [group.rail]
        for net, _, _ in terminals:
            if net not in nets:
                nets.append(net)
        track_y = {net: top_y + HEAD + 0.8 + k * TRACK_PITCH for k, net in enumerate(nets)}
        for net, tx, ty in terminals:
            box(MET1, tx - 0.145, ty, tx + 0.145, track_y[net])
            via1(tx, track_y[net])

        # the rail track ties to the ring's right side
        for net in nets:
            places = [tx for n, tx, _ in terminals if n == net]
            if net == group.rail:
                tracks.append((net, track_y[net], min(places + [ring_x]), ring_x))
                mcon_stack(ring_x, track_y[net])
                via1(ring_x, track_y[net])
            else:
                tracks.append((net, track_y[net], min(places), max(places)))
        y = track_y[nets[-1]] + 0.16 + 0.5
        bars.append(y)
        y += BAR + ROW_TO_BAR

    return ring(group.kind, x0, y0, x1, bars)


# res_high_po pieces, horizontal, one RPM over all of them
HEAD_LENGTH = 2.08      # contact head beyond the body, as the kit's PCell draws it
RES_PITCH = 0.83        # the PCell's 0.48 um poly spacing
RPM_END, RPM_SIDE = 0.2, 0.46
RING_CLEARANCE = 0.6


def draw_resistor(x, y):
    """One piece with its body from x to x + RES_L, centred on y; returns the two head
    centres (left, right)."""
    half = RES_W / 2
    box(POLY, x - HEAD_LENGTH, y - half, x + RES_L + HEAD_LENGTH, y + half)
    box(POLY_RES, x, y - half, x + RES_L, y + half)
    heads = []
    for inner, outer in ((x, x - HEAD_LENGTH), (x + RES_L, x + RES_L + HEAD_LENGTH)):
        sign = 1 if outer > inner else -1

        # A precision resistor takes only the slotted 0.19 x 2.0 um licon, with li over the
        # whole head, as the kit's PCell draws it.
        box(LICON, inner, y - 0.095, inner + sign * 2.0, y + 0.095)
        box(LI, inner - sign * 0.08, y - half, outer, y + half)
        box(MET1, inner - sign * 0.055, y - 0.125, outer - sign * 0.03, y + 0.125)
        cx = inner + sign * 0.095
        for _ in range(6):
            square(MCON, cx, y, 0.17)
            cx += sign * 0.36
        heads.append(((inner + outer) / 2, y))
    return heads


def resistor_block(x0, y0):
    """XR1 to XR4 side by side between a dummy at each end, inside a tap ring; returns the
    top of the ring and its width."""
    pieces = ["dummy", "XR1", "XR2", "XR3", "XR4", "dummy"]
    body_x = x0 + BAR + RING_CLEARANCE + RPM_END + HEAD_LENGTH
    first_y = y0 + BAR + RING_CLEARANCE + RPM_SIDE + RES_W / 2
    heads = [draw_resistor(body_x, first_y + k * RES_PITCH) for k in range(len(pieces))]
    last_y = first_y + (len(pieces) - 1) * RES_PITCH

    left, right = body_x - HEAD_LENGTH, body_x + RES_L + HEAD_LENGTH
    box(RPM, left - RPM_END, first_y - RES_W / 2 - RPM_SIDE,
        right + RPM_END, last_y + RES_W / 2 + RPM_SIDE)
    box(PSDM, left - 0.11, first_y - RES_W / 2 - 0.11, right + 0.11, last_y + RES_W / 2 + 0.11)
    box(NPC, left - 0.095, first_y - RES_W / 2 - 0.095,
        right + 0.095, last_y + RES_W / 2 + 0.095)

    x1 = right + RPM_END + RING_CLEARANCE + BAR
    top_bar = last_y + RES_W / 2 + RPM_SIDE + RING_CLEARANCE
    ring_top = ring("n", x0, y0, x1, [y0, top_bar])

    # series chain: rtop, XR1, r12, XR2, r23, XR3, r34, XR4, vss
    def bridge(side, lower, upper):
        outer, sign = (left, 1) if side == 0 else (right, -1)
        box(MET1, outer + sign * 0.03, heads[lower][side][1] - 0.125,
            outer + sign * 0.38, heads[upper][side][1] + 0.125)

    bridge(1, 1, 2)
    bridge(0, 2, 3)
    bridge(1, 3, 4)
    bridge(0, 4, 5)

    # dummies to the ring bars
    for side in (0, 1):
        stub_x = left + 0.4 if side == 0 else right - 0.4
        for piece, bar_y in ((0, y0 + BAR / 2), (5, top_bar + BAR / 2)):
            piece_y = heads[piece][side][1]
            box(MET1, stub_x - 0.145, min(piece_y, bar_y), stub_x + 0.145, max(piece_y, bar_y))
            mcon_stack(stub_x, bar_y)

    # rtop leaves on met2 at XR1's left head, the ring on a vss track along its lower bar
    rtop_x, rtop_y = heads[1][0]
    via1(rtop_x, rtop_y)
    tracks.append(("rtop", rtop_y, rtop_x, rtop_x))
    mcon_stack(x0 + BAR / 2, y0 + BAR / 2)
    via1(x0 + BAR / 2, y0 + BAR / 2)
    tracks.append(("vss", y0 + BAR / 2, x0 + BAR / 2, x0 + BAR / 2))
    return ring_top, x1 - x0


# bias_beta devices
# XMN1 sits at the centre of the eight XMN2 units, with a dummy at each end.
core = [dummy("vss", CORE_W, CORE_L)]
for name in ["XMN2A", "XMN2B", "XMN2C", "XMN2D"]:
    core.append(single(name, "gp", "n1", "rtop", CORE_W, CORE_L))
core.append(single("XMN1", "n1", "n1", "vss", CORE_W, CORE_L))
for name in ["XMN2E", "XMN2F", "XMN2G", "XMN2H"]:
    core.append(single(name, "gp", "n1", "rtop", CORE_W, CORE_L))
core.append(dummy("vss", CORE_W, CORE_L))

startup = [single("XMS1", "gp", "kick", "n1", KICK_W, KICK_L)] + lvt([
    single("XMS2", "kick", "n1", "vss", RELEASE_W, RELEASE_L)])

# The mirror pair sits at the centre with an output on each side (ABBA), so both outputs
# share the pair's centroid.
mirror = [
    dummy("vdd", MIRROR_W, MIRROR_L),
    single("XMO1", "ib_ca", "gp", "vdd", MIRROR_W, MIRROR_L),
    single("XMP1", "n1", "gp", "vdd", MIRROR_W, MIRROR_L),
    single("XMP2", "gp", "gp", "vdd", MIRROR_W, MIRROR_L),
    single("XMO2", "ib_cmp", "gp", "vdd", MIRROR_W, MIRROR_L),
    dummy("vdd", MIRROR_W, MIRROR_L),
]

# XMS3A to XMS3C share one diffusion, so pu1 and pu2 need no wire
pullup = [unit("XMS3", ["kick", "pu1", "pu2", "vdd"], "vss", PULLUP_W, PULLUP_L)]

nmos = Group("n", "vss", [core + startup])
pmos = Group("p", "vdd", [mirror, pullup])

# bus columns, the ports first
NETS = ["vss", "vdd", "ib_ca", "ib_cmp", "rtop", "n1", "gp", "kick"]
bus = {net: k * BUS_PITCH for k, net in enumerate(NETS)}
GROUP_X = len(NETS) * BUS_PITCH + 1.5

nmos_y, width = resistor_block(GROUP_X, 0.0)
pmos_y = draw_group(nmos, GROUP_X, nmos_y + 1.5, width) + 2.5
draw_group(pmos, GROUP_X, pmos_y, width)


# tracks to the bus
span = {}
for net, ty, left, right in tracks:
    box(MET2, min(left, bus[net] - 0.185), ty - 0.16,
        max(right, bus[net] + 0.185), ty + 0.16)
    via2(bus[net], ty)
    low, high = span.get(net, (ty, ty))
    span[net] = (min(low, ty), max(high, ty))
for net, (low, high) in span.items():
    box(MET3, bus[net] - 0.2, low - 0.3, bus[net] + 0.2, high + 0.3)

for net in PORTS:
    label(MET3_LABEL, net, bus[net], span[net][0])

write(sys.argv[1])
