# Draws the idac discharge DAC on sky130 layers: $PYTHON_EXE layout/idac.py OUT.gds
import math
import sys

from kit import (BAR, BUS_PITCH, HEAD, MET1, MET2, MET3, MET3_LABEL, NSDM, PSDM, ROW_TO_BAR,
                 TRACK_PITCH, UNIT_GAP, box, draw_unit, dummy, label, mcon_stack, ring, single,
                 start, unit_width, via1, via2, write)

# unit sizes (um), following cells/idac.spice
UNIT_W = 1.0
D_L = 18.0              # reference diode and I_D units
B_L = 20.0              # dI_B units
SWITCH_W, SWITCH_L = 0.42, 0.15
SLOW_L = 0.5            # steering line input inverters

PORTS = ["vdd", "vss", "iref", "b0", "b1", "b2", "b3", "b4", "y", "db", "outp", "outn"]
BITS = range(5)

start("idac")


# floorplan
class Group:
    """Rows of units inside one guard ring, each row with its routing channel above it."""

    def __init__(self, kind, rail, rows):
        self.kind, self.rail, self.rows = kind, rail, rows

    def row_width(self, members):
        return sum(advance(u) for u in members["units"]) - UNIT_GAP

    def width(self):
        return max(self.row_width(members) for members in self.rows) + 2 * (BAR + 0.5)


def advance(u):
    return u.get("slot", unit_width(u)) + UNIT_GAP


def row(units, order=(), shield=False, height=0):
    return {"units": list(units), "order": list(order), "shield": shield, "height": height}


# Nets that stay inside one channel get no bus column.
LOCAL = {"dbus", "bbus", "yp_mid", "yn_mid", "dbp_mid", "dbn_mid"}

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
        for u in r["units"]:
            inset = (u.get("slot", unit_width(u)) - unit_width(u)) / 2
            terminals += draw_unit(u, x + inset, top_y)
            x += advance(u)
        box(well_implant, x0 + BAR + 0.375, y - 0.125, x - UNIT_GAP + 0.125, top_y + 0.125)

        # channel: the rail, the listed nets and shields, the rest by position, and a rail
        # shield on top
        present = {net for net, _, _ in terminals}
        nets = [group.rail] + [net for net in r["order"] if net in present or net.startswith("shield")]
        for net, _, _ in terminals:
            if net not in nets:
                nets.append(net)
        if r["shield"]:
            nets.append("shield")
        track_y = {net: top_y + HEAD + 0.8 + k * TRACK_PITCH for k, net in enumerate(nets)}

        for net, tx, ty in terminals:
            box(MET1, tx - 0.145, ty, tx + 0.145, track_y[net])
            via1(tx, track_y[net])

        # rail tracks run the full row and tie to the ring's right side
        for net in nets:
            places = [tx for n, tx, _ in terminals if n == net]
            if net == group.rail or net.startswith("shield"):
                tracks.append((group.rail, track_y[net], min(places + [ring_x]), ring_x))
                mcon_stack(ring_x, track_y[net])
                via1(ring_x, track_y[net])
            else:
                tracks.append((net, track_y[net], min(places), max(places)))
        y = top_y + HEAD + 0.8 + (max(len(nets), r["height"]) - 1) * TRACK_PITCH + 0.16 + 0.5
        bars.append(y)
        y += BAR + ROW_TO_BAR

    return ring(group.kind, x0, y0, x1, bars)


# Mirror array: 12 rows of 8 units with a dummy at both ends and a dummy row above and
# below. I_D units take the even places and dI_B units their mirror images about the
# vertical axis, so every dI_B unit sits beside its I_D twin. The reference diode takes
# the rest of both. Each group is point-symmetric about the centre, bar the single bit 0
# units, which sit at the centre with two dummies as their point images.
ROWS, COLUMNS = 12, 8
SLOT = unit_width(single("slot", "vdd", "vdd", "vdd", UNIT_W, B_L))
ROW_PITCH = 13.0        # rough row height, only to weigh distances for the spread
CENTRE_ROW, CENTRE_COLUMN = (ROWS - 1) / 2, (COLUMNS - 1) / 2
CENTRE_D, CENTRE_B = (ROWS // 2 - 1, COLUMNS // 2 - 1), (ROWS // 2 - 1, COLUMNS // 2)
EVEN_PAIRS = {"ref": 8, "d4": 8, "d3": 4, "d2": 2, "d1": 1}


def spread(places, counts):
    """Hands the places out in order of distance, each group as far as it is owed, so that
    every group has places near and far from the centre."""
    taken = {key: 0 for key in counts}
    total = sum(counts.values())
    chosen = {}
    for k, place in enumerate(places):
        key = max(counts, key=lambda g: counts[g] * (k + 1) / total - taken[g])
        chosen[place] = key
        taken[key] += 1
    return chosen


def distance(place):
    dy = (place[0] - CENTRE_ROW) * ROW_PITCH
    dx = (place[1] - CENTRE_COLUMN) * SLOT
    return (round(math.hypot(dx, dy), 3), math.atan2(dy, dx))


lower = sorted([(r, c) for r in range(ROWS // 2) for c in range(COLUMNS)
                if (r + c) % 2 == 0 and (r, c) != CENTRE_D], key=distance)
plan = {CENTRE_D: "d0", CENTRE_B: "b0"}
for (r, c), key in spread(lower, EVEN_PAIRS).items():
    for place in [(r, c), (ROWS - 1 - r, COLUMNS - 1 - c)]:
        plan[place] = key
        plan[(place[0], COLUMNS - 1 - place[1])] = key.replace("d", "b")
for r, c in [(ROWS - 1 - CENTRE_D[0], COLUMNS - 1 - CENTRE_D[1]),
             (ROWS - 1 - CENTRE_B[0], COLUMNS - 1 - CENTRE_B[1])]:
    plan[(r, c)] = "dummy"

names = {"ref": [f"XREF{n}" for n in range(1, 33)], "dummy": []}
for bit in BITS:
    names[f"d{bit}"] = [f"XD{bit}_{n}" for n in range(1, 2 ** bit + 1)]
    names[f"b{bit}"] = [f"XB{bit}_{n}" for n in range(1, 2 ** bit + 1)]
taken = {key: 0 for key in names}


def array_unit(key):
    if key == "dummy":
        u = dummy("vdd", UNIT_W, D_L)
    else:
        name = names[key][taken[key]]
        taken[key] += 1
        if key == "ref":
            u = single(name, "iref", "iref", "vdd", UNIT_W, D_L)
        elif key[0] == "d":
            u = single(name, f"dtail{key[1]}", "iref", "vdd", UNIT_W, D_L)
        else:
            u = single(name, f"btail{key[1]}", "iref", "vdd", UNIT_W, B_L)
    u["slot"] = SLOT
    return u


# Every row of the array gets the channel of the busiest one, so that the places stay
# point-symmetric in um as well as in rows and columns.
TAILS = [f"{side}tail{bit}" for side in "db" for bit in BITS]
unit_rows = [[array_unit("dummy")] + [array_unit(plan[(r, c)]) for c in range(COLUMNS)]
             + [array_unit("dummy")] for r in range(ROWS)]
height = max(len({net for u in units for net in u["nets"] + [u["gate"]]}) for units in unit_rows)
array_rows = [row([array_unit("dummy") for _ in range(COLUMNS + 2)])]
array_rows += [row(units, order=["iref"] + TAILS, height=height) for units in unit_rows]
array_rows.append(row([array_unit("dummy") for _ in range(COLUMNS + 2)]))
assert all(taken[key] == len(names[key]) for key in names)


# Bit select and steering switches, away from the array under a vdd shield track. In their
# channel the outputs lie between vss and a vdd shield, and the steering gates, the only
# lines here that switch, lie between two vdd shields at the top. Gate tracks beside the
# outputs once kicked them at every steering edge and cost the converter's runs five times
# the Newton iterations.
select = []
for bit in BITS:
    select += [
        single(f"XSD{bit}", "dbus", f"b{bit}_n", f"dtail{bit}", SWITCH_W, SWITCH_L),
        single(f"XKD{bit}", "vss", f"b{bit}_buf", f"dtail{bit}", SWITCH_W, SWITCH_L),
        single(f"XSB{bit}", "bbus", f"b{bit}_n", f"btail{bit}", SWITCH_W, SWITCH_L),
        single(f"XKB{bit}", "vss", f"b{bit}_buf", f"btail{bit}", SWITCH_W, SWITCH_L),
    ]
select += [
    single("XSYP", "outp", "yp_gate", "dbus", SWITCH_W, SWITCH_L),
    single("XSYN", "outn", "yn_gate", "dbus", SWITCH_W, SWITCH_L),
    single("XSDP", "outp", "dbp_gate", "bbus", SWITCH_W, SWITCH_L),
    single("XSDN", "outn", "dbn_gate", "bbus", SWITCH_W, SWITCH_L),
]


# code inverters and steering drivers
def driver(line, kind):
    """One steering line's input inverter, buffer and cross-coupled NOR pair, one polarity."""
    n, buf, pgate, ngate = f"{line}_n", f"{line}_buf", f"{line}p_gate", f"{line}n_gate"
    suffix = f"_{line}"
    if kind == "p":
        return [
            single("XIP" + suffix, n, line, "vdd", SWITCH_W, SLOW_L),
            single("XBP" + suffix, buf, n, "vdd", SWITCH_W, SWITCH_L),
            single("XNPA" + suffix, f"{line}p_mid", buf, "vdd", SWITCH_W, SWITCH_L),
            single("XNPB" + suffix, pgate, ngate, f"{line}p_mid", SWITCH_W, SWITCH_L),
            single("XNNA" + suffix, f"{line}n_mid", n, "vdd", SWITCH_W, SWITCH_L),
            single("XNNB" + suffix, ngate, pgate, f"{line}n_mid", SWITCH_W, SWITCH_L),
        ]
    return [
        single("XIN" + suffix, n, line, "vss", SWITCH_W, SLOW_L),
        single("XBN" + suffix, buf, n, "vss", SWITCH_W, SWITCH_L),
        single("XNPC" + suffix, pgate, buf, "vss", SWITCH_W, SWITCH_L),
        single("XNPD" + suffix, pgate, ngate, "vss", SWITCH_W, SWITCH_L),
        single("XNNC" + suffix, ngate, n, "vss", SWITCH_W, SWITCH_L),
        single("XNND" + suffix, ngate, pgate, "vss", SWITCH_W, SWITCH_L),
    ]


def inverters(kind):
    units = []
    for bit in BITS:
        if kind == "p":
            units += [single(f"XIP{bit}", f"b{bit}_n", f"b{bit}", "vdd", SWITCH_W, SWITCH_L),
                      single(f"XBP{bit}", f"b{bit}_buf", f"b{bit}_n", "vdd", SWITCH_W, SWITCH_L)]
        else:
            units += [single(f"XIN{bit}", f"b{bit}_n", f"b{bit}", "vss", SWITCH_W, SWITCH_L),
                      single(f"XBN{bit}", f"b{bit}_buf", f"b{bit}_n", "vss", SWITCH_W, SWITCH_L)]
    return units + driver("y", kind) + driver("db", kind)


STATIC = [f"b{bit}_{kind}" for bit in BITS for kind in ("n", "buf")]
STEERING = ["yp_gate", "yn_gate", "dbp_gate", "dbn_gate"]
nmos = Group("n", "vss", [row(inverters("n"), shield=True)])
pmos = Group("p", "vdd", [row(inverters("p")),
                          row(select, order=["vss", "outp", "outn", "shield_outputs", "dbus", "bbus"]
                              + TAILS + STATIC + ["shield_gates"] + STEERING, shield=True)])
array = Group("p", "vdd", array_rows)


# Bus columns: the logic lines on the left, then a vdd shield between them and the outputs,
# tails and iref. The nmos group lies left of the bus and the pmos group right of it, and
# the array is centred over the tails, so the tail tracks start in the array's middle
# rather than at its edge. The I_D tails are kept apart from the dI_B tails, because the
# two buses can swap in opposite directions at one edge and paired tracks would couple.
LOGIC = ["b0", "b1", "b2", "b3", "b4", "y", "db"]
for bit in BITS:
    LOGIC += [f"b{bit}_n", f"b{bit}_buf"]
for line in ["y", "db"]:
    LOGIC += [f"{line}_n", f"{line}_buf", f"{line}p_gate", f"{line}n_gate"]
NETS = ["vss", "vdd"] + LOGIC + ["shield", "outp", "outn"] + TAILS + ["iref"]
shields = []
for k, net in enumerate(NETS):
    if net == "shield":
        shields.append(k * BUS_PITCH)
    else:
        bus[net] = k * BUS_PITCH

# Both groups' tracks cross the bus between them, so the pmos tracks lie half a pitch above
# the nmos ones.
nmos_top = draw_group(nmos, -1.5 - nmos.width(), 0.0, nmos.width())
nmos_tracks = list(tracks)
pmos_top = draw_group(pmos, bus["iref"] + 1.5, TRACK_PITCH / 2, pmos.width())
for net, ty, _, _ in tracks[len(nmos_tracks):]:
    for other, other_y, _, _ in nmos_tracks:
        assert net == other or abs(ty - other_y) > 0.49, (net, other, ty)
tail_centre = (bus[TAILS[0]] + bus[TAILS[-1]]) / 2
draw_group(array, tail_centre - array.width() / 2, max(nmos_top, pmos_top) + 2.5, array.width())


# tracks, to the bus or between their own terminals
span = {}
for net, ty, left, right in tracks:
    if net in LOCAL:
        box(MET2, left - 0.16, ty - 0.16, right + 0.16, ty + 0.16)
        continue
    box(MET2, min(left, bus[net] - 0.185), ty - 0.16, max(right, bus[net] + 0.185), ty + 0.16)
    via2(bus[net], ty)
    low, high = span.get(net, (ty, ty))
    span[net] = (min(low, ty), max(high, ty))
for net, (low, high) in span.items():
    box(MET3, bus[net] - 0.2, low - 0.3, bus[net] + 0.2, high + 0.3)

# An nmos and a pmos track of one net half a pitch apart leave a met2 notch between their
# via2 pads, so the pads are joined.
for net in bus:
    places = sorted(ty for other, ty, _, _ in tracks if other == net)
    for low, high in zip(places, places[1:]):
        if high - low < 0.99:
            box(MET2, bus[net] - 0.185, low, bus[net] + 0.185, high)

# shield columns, tied to every vdd track
low = min(ty for _, ty, _, _ in tracks)
high = max(ty for _, ty, _, _ in tracks)
for shield_x in shields:
    box(MET3, shield_x - 0.2, low - 0.3, shield_x + 0.2, high + 0.3)
    for net, ty, _, _ in tracks:
        if net == "vdd":
            via2(shield_x, ty)

for net in PORTS:
    label(MET3_LABEL, net, bus[net], span[net][0])

write(sys.argv[1])
