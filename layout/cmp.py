# Draws the cmp comparator on sky130 layers: $PYTHON_EXE layout/cmp.py OUT.gds
import sys

import klayout.db as db

import kit
from kit import (BAR, DIFF, HEAD, LI, LICON, LVTN, MET1, MET2, MET3, MET3_LABEL, MET4, NPC,
                 NSDM, POLY, PSDM, ROW_TO_BAR, TRACK_PITCH, UNIT_GAP, box, draw_unit, dummy,
                 label, lvt, mcon_stack, mim, ring, single, square, start, unit_width, via1, via2,
                 via3, write)

# unit sizes (um), following cells/cmp.spice
PAIR_W, PAIR_L = 10.0, 0.5            # input pair halves, lvt
DIODE_W, CROSS_W, LOAD_L = 0.7, 0.475, 3.0   # preamp load halves, lvt
TAIL_W, TAIL_L = 1.0, 4.0             # ibias mirror units
STAGE_W, STAGE_L = 2.0, 0.5           # second stage pair, lvt
STAGE_LOAD_W, STAGE_CROSS_W, STAGE_LOAD_L = 0.84, 0.42, 1.0
GAIN_W, GAIN_L = 0.5, 0.5             # gain stage pair, lvt
MIRROR_W, MIRROR_L = 1.0, 0.15
SINK_W, SINK_L = 1.0, 0.5
INV_L = 0.15
CAP = 1.5                             # XCN1a and XCN1b

COLUMN_PITCH = 0.9
MAIN_PITCH = 0.6      # tracks between the facing rows: short stubs matter more than spacing

# The inputs' stubs reach one height, so every stub that crosses one input track crosses
# the other too.
PARTNER = {"inp": "inn", "inn": "inp"}

# The second stage's outputs have NMOS and PMOS stubs side by side, so each gets one track
# for each row (the PMOS one named NET:p), joined by a short met3 jumper.
SPLIT = ["mid_p", "mid_n"]


def side(net, flipped):
    return f"{net}:p" if flipped and net in SPLIT else net


layout, top = start("cmp")
scratch = layout.create_cell("scratch")


# Tight units: sources and drains 0.29 um wide, as the schematic's junction areas assume,
# where the kit's units leave 0.62 um. The nodes here are small enough that the kit's
# junctions alone slowed the delay by 4 ns at ss_cold. A stub steps outward off its contact
# to clear the gate contact. A net in the unit's "down" set leaves from the far end of the
# diffusion instead of the channel side.
EDGE = 0.29
TIGHT_GAP = 0.7
TIGHT_HEAD = 0.35     # gate contact center from the diffusion, clear of the contacts' li
CLEAR = 0.45          # gate contact center to the first track


def tight(units):
    for u in units:
        u["tight"] = True
    return units


def width_of(u):
    if u.get("rotated"):
        return u["w"] + 0.645
    return 2 * EDGE + u["l"] if u.get("tight") else unit_width(u)


def height_of(u):
    return u["l"] + 2 * EDGE if u.get("rotated") else u["w"]


def gap_after(u):
    if u.get("rotated"):
        return 0.4
    return TIGHT_GAP if u.get("tight") else UNIT_GAP


def stub_step(u):
    return max(0.0, 0.305 - u["l"] / 2)


def draw_tight(u, x, top_y):
    """A single-gate unit like draw_unit, with tight contacts; returns its terminals."""
    w, l = u["w"], u["l"]
    right = x + width_of(u)
    box(DIFF, x, top_y - w, right, top_y)
    licon_y = []
    y = top_y - 0.185
    while y - 0.085 >= top_y - w + 0.06 - 1e-9:
        licon_y.append(y)
        y -= 0.34
    terminals = []
    step = stub_step(u)
    down = u.get("down", ())
    for net, cx, out in [(u["nets"][0], x + 0.145, -step), (u["nets"][-1], right - 0.145, step)]:
        for ly in licon_y:
            square(LICON, cx, ly, 0.17)
        box(LI, cx - 0.085, licon_y[-1] - 0.165, cx + 0.085, licon_y[0] + 0.165)
        contact_y = licon_y[-1] if net in down else licon_y[0]
        mcon_stack(cx + out, contact_y)
        terminals.append((net, cx + out, contact_y))
    head_x = x + EDGE + l / 2
    if u["gate"] in down:
        head_y = top_y - w - TIGHT_HEAD
        box(POLY, x + EDGE, head_y, x + EDGE + l, top_y + 0.15)
    else:
        head_y = top_y + TIGHT_HEAD
        box(POLY, x + EDGE, top_y - w - 0.15, x + EDGE + l, head_y)
    box(POLY, min(x + EDGE, head_x - 0.165), head_y - 0.165, max(x + EDGE + l, head_x + 0.165),
        head_y + 0.165)
    square(LICON, head_x, head_y, 0.17)
    square(NPC, head_x, head_y, 0.37)
    mcon_stack(head_x, head_y)
    return terminals + [(u["gate"], head_x, head_y)]


# Rotated units: the gate runs across the diffusion, the drain faces the channel and the
# source the far side, and the gate contact sits beside the diffusion. A long-L unit then
# takes about w + 1 um of the row instead of l + 1.3 um, which shortened the preamp's
# tracks from 39 to 20 um and the delay at ss_cold by 1 ns.
def draw_rotated(u, x, top_y):
    w, l = u["w"], u["l"]
    left = x + 0.13
    bottom = top_y - l - 2 * EDGE
    box(DIFF, left, bottom, left + w, top_y)
    center = round((left + w / 2) / 0.005) * 0.005
    count = max(1, int((w - 0.29) / 0.34) + 1)
    first = center - (count - 1) * 0.17
    strips = []
    for net, cy in [(u["nets"][0], top_y - 0.145), (u["nets"][-1], bottom + 0.145)]:
        for k in range(count):
            square(LICON, first + k * 0.34, cy, 0.17)
        box(LI, first - 0.165, cy - 0.085, first + (count - 1) * 0.34 + 0.165, cy + 0.085)
        mcon_stack(center, cy)
        strips.append((net, center, cy))
    gate_top = top_y - EDGE
    box(POLY, x, gate_top - l, left + w + 0.13, gate_top)
    pad_x, pad_y = left + w + 0.33, gate_top - 0.4
    box(POLY, left + w, pad_y - 0.165, pad_x + 0.165, pad_y + 0.165)
    square(LICON, pad_x, pad_y, 0.17)
    square(NPC, pad_x, pad_y, 0.37)
    mcon_stack(pad_x, pad_y)
    near, far = strips
    if u["gate"] == near[0] or u["gate"] == far[0]:
        # a diode's gate joins its drain, and a dummy's gate and drain join its source
        box(MET1, near[1] - 0.145, near[2] - 0.145, pad_x + 0.145, near[2] + 0.145)
        box(MET1, pad_x - 0.145, pad_y, pad_x + 0.145, near[2])
        if u["gate"] == far[0]:
            box(MET1, pad_x - 0.145, far[2], pad_x + 0.145, pad_y)
            box(MET1, far[1] - 0.145, far[2] - 0.145, pad_x + 0.145, far[2] + 0.145)
            return [far]
        return [near, far]
    return [near, far, (u["gate"], pad_x, pad_y)]


# rows
def gap(width):
    """Empty room in a row, so that a unit lines up with its partner across the channel."""
    return {"gap": width}


def place(units, x):
    """x of every unit, gaps skipped; returns (unit, x) pairs and the end."""
    placed = []
    for u in units:
        if "gap" in u:
            x += u["gap"]
            continue
        placed.append((u, x))
        x += width_of(u) + gap_after(u)
    return placed, x - (gap_after(placed[-1][0]) if placed else 0.0)


def draw_flipped(u, x, bottom_y):
    """A unit mirrored about its diffusion's bottom edge, so that its gate and contacts face
    down into the channel below."""
    kit.top = scratch
    found = draw_any(u, x, 0.0)
    kit.top = top
    flip = db.DTrans(db.DTrans.M0, db.DVector(0.0, bottom_y))
    for index in layout.layer_indexes():
        for shape in scratch.shapes(index).each():
            top.shapes(index).insert(shape.dbox.transformed(flip))
    scratch.clear()
    return [(net, tx, bottom_y - ty) for net, tx, ty in found]


def draw_row(units, x, edge_y, kind, flipped=False):
    """Draws a row with its diffusions' tops (or bottoms, flipped) at edge_y; returns the
    terminals on the channel side, those on the far side and the units' x."""
    placed, _ = place(units, x)
    found, below = [], []
    implant, marker = db.Region(), db.Region()
    for u, ux in placed:
        if flipped:
            unit_found = draw_flipped(u, ux, edge_y)
            low, high = edge_y, edge_y + height_of(u)
        else:
            unit_found = draw_any(u, ux, edge_y)
            low, high = edge_y - height_of(u), edge_y

        # A diode's or dummy's gate joins its drain at the gate contact, so one stub serves
        # both.
        if diode(u) and not u.get("rotated"):
            drain_x, gate_x, head_y = unit_found[0][1], unit_found[2][1], unit_found[2][2]
            box(MET1, drain_x - 0.145, head_y - 0.145, gate_x + 0.145, head_y + 0.145)
            unit_found = unit_found[:2]
        for terminal in unit_found:
            (below if terminal[0] in u.get("down", ()) else found).append(terminal)
        implant.insert(um_box(ux - 0.125, low - 0.125, ux + width_of(u) + 0.125, high + 0.125))
        if u.get("lvt"):
            marker.insert(um_box(ux - 0.3, low - 0.3, ux + width_of(u) + 0.3, high + 0.3))

    # Implants and lvt markers closer than their spacing rule are joined.
    for region, layer in [(implant, NSDM if kind == "n" else PSDM), (marker, LVTN)]:
        joined = region.merged().sized(200).sized(-200)
        top.shapes(layout.layer(*layer)).insert(joined)
    return found, below, {u["name"]: ux for u, ux in placed if u["name"] != "dummy"}


def draw_any(u, x, top_y):
    if u.get("rotated"):
        return draw_rotated(u, x, top_y)
    return draw_tight(u, x, top_y) if u.get("tight") else draw_unit(u, x, top_y)


def diode(u):
    return u["gate"] == u["nets"][0]


def um_box(x1, y1, x2, y2):
    return db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))


# channels
terminals = []      # (net, x, track y, channel)
levels = {}         # (channel, net) -> track y


def channel(name, found, plan, base_y, upward, pitch=TRACK_PITCH, pmos=False):
    """Gives each net in plan (one list of nets a height, from base_y away from the row)
    its track height, and draws the stubs and via1 from found to them."""
    step = pitch if upward else -pitch
    heights = {}
    for k, nets in enumerate(plan):
        for net in nets:
            heights[net] = base_y + k * step
            levels[(name, net)] = base_y + k * step
    found = [(side(net, pmos), tx, ty) for net, tx, ty in found]
    missing = {net for net, _, _ in found} - set(heights)
    assert not missing, f"{name}: no track for {missing}"

    for net, tx, ty in found:
        end = heights[net]
        if PARTNER.get(net) in heights:
            other = heights[PARTNER[net]]
            end = max(end, other) if upward else min(end, other)
        box(MET1, tx - 0.145, min(ty, end), tx + 0.145, max(ty, end))
        via1(tx, heights[net])
        terminals.append((net, tx, heights[net], name))


# ibias mirror: the diode at the center, the tails' units around it
TAILS = [
    "t1 t1 t3 t1 t1 t1 t1 t3 t1 t1",
    "t1 t2 t1 t1 b t1 t1 t1 t2 t1",
]
TAIL_UNITS = {
    "b": ("ibias", ["XMB"]),
    "t1": ("tail1", [f"XMT1{letter}" for letter in "abcdefghijklmno"]),
    "t2": ("tail2", ["XMT2a", "XMT2b"]),
    "t3": ("tail3", ["XMT3a", "XMT3b"]),
}
taken = {key: 0 for key in TAIL_UNITS}
tail_rows = []
for line in TAILS:
    units = [dummy("vss", TAIL_W, TAIL_L)]
    for key in line.split():
        drain, names = TAIL_UNITS[key]
        units.append(single(names[taken[key]], drain, "ibias", "vss", TAIL_W, TAIL_L))
        taken[key] += 1
    units.append(dummy("vss", TAIL_W, TAIL_L))
    drains = [TAIL_UNITS[key][0] for key in ("t1", "t2", "t3") if key in line.split()]
    tail_rows.append((units, [["vss"], ["ibias"]] + [[net] for net in drains]))

# Preamp loads in one row of rotated units, each side's diode and cross halves mirrored
# about its center.
LOADS = "la xb lb xa xa lb xb la"
LOAD_UNITS = {
    "la": ("XML1a", "pre_n", "pre_n", DIODE_W),
    "lb": ("XML1b", "pre_p", "pre_p", DIODE_W),
    "xa": ("XMX1a", "pre_n", "pre_p", CROSS_W),
    "xb": ("XMX1b", "pre_p", "pre_n", CROSS_W),
}
count = {key: 0 for key in LOAD_UNITS}
loads = [dummy("vdd", DIODE_W, LOAD_L)]
for key in LOADS.split():
    name, drain, gate, w = LOAD_UNITS[key]
    count[key] += 1
    loads.append(single(f"{name}{count[key]}", drain, gate, "vdd", w, LOAD_L))
loads.append(dummy("vdd", DIODE_W, LOAD_L))
loads = lvt(loads)
for u in loads:
    u["rotated"] = True

pmos_stage = lvt([
    single("XML2a", "mid_p", "mid_p", "vdd", STAGE_LOAD_W, STAGE_LOAD_L),
    single("XMX2a", "mid_p", "mid_n", "vdd", STAGE_CROSS_W, STAGE_LOAD_L),
    single("XMX2b", "mid_n", "mid_p", "vdd", STAGE_CROSS_W, STAGE_LOAD_L),
    single("XML2b", "mid_n", "mid_n", "vdd", STAGE_LOAD_W, STAGE_LOAD_L),
])
# The gain stage's PMOS leaves room between its groups for the NMOS units below, whose
# stubs could not pass the PMOS stubs. The gain node's units have their drains on the
# right, toward the inverters, so no other track passes under a gain stub.
pmos_back = [
    single("XMF3a", "sink", "mirror_p", "vdd", MIRROR_W, MIRROR_L),
    single("XMM3b", "mirror_p", "mirror_p", "vdd", MIRROR_W, MIRROR_L),
    single("XMF3b", "sink", "mirror_p", "vdd", MIRROR_W, MIRROR_L),
    gap(2.8),
    single("XMM3a", "mirror_n", "mirror_n", "vdd", MIRROR_W, MIRROR_L),
    single("XMU3a", "vdd", "mirror_n", "gain", MIRROR_W, MIRROR_L),
    single("XMU3b", "vdd", "mirror_n", "gain", MIRROR_W, MIRROR_L),
    gap(5.6),
    single("XMI1p", "vdd", "gain", "invert", 0.42, INV_L),
    single("XMI2p", "out", "invert", "vdd", 2.0, INV_L),
]
pmos_units = tight(loads + [gap(4.0)] + pmos_stage + [gap(0.5)] + pmos_back)
for u in pmos_units:
    u["down"] = {"vdd"}

pair = lvt([
    dummy("vss", PAIR_W, PAIR_L),
    single("XM1a1", "pre_n", "inp", "tail1", PAIR_W, PAIR_L),
    single("XM1b1", "pre_p", "inn", "tail1", PAIR_W, PAIR_L),
    single("XM1b2", "pre_p", "inn", "tail1", PAIR_W, PAIR_L),
    single("XM1a2", "pre_n", "inp", "tail1", PAIR_W, PAIR_L),
    dummy("vss", PAIR_W, PAIR_L),
])
nmos_second = lvt([
    single("XM2a", "mid_p", "pre_n", "tail2", STAGE_W, STAGE_L),
    single("XM2b", "mid_n", "pre_p", "tail2", STAGE_W, STAGE_L),
])
nmos_gain = lvt([
    single("XM3a", "mirror_n", "mid_p", "tail3", GAIN_W, GAIN_L),
    single("XM3b", "mirror_p", "mid_n", "tail3", GAIN_W, GAIN_L),
])
nmos_sink = [single("XMS3", "sink", "sink", "vss", SINK_W, SINK_L)]
nmos_back = [
    single("XMD3", "vss", "sink", "gain", SINK_W, SINK_L),
    single("XMI1n", "vss", "gain", "invert", 0.84, INV_L),
    single("XMI2n", "vss", "invert", "out", 1.0, INV_L),
]

# The NMOS row faces the PMOS row across one channel. Every NMOS part stands under or by
# its PMOS partners: the pair under the loads, the second stage between the two stages'
# loads, the gain stage under its loads, and the sink and inverters in the gaps left for
# them.
GROUP_X = 0.0
x_start = GROUP_X + BAR + 0.5
pmos_at = {u["name"]: ux for u, ux in place(pmos_units, x_start)[0]}


# Channel tracks, from the NMOS side; the sources of both rows leave on the far sides.
# Every track here lengthens every stub that crosses it. The gain node lies nearest the
# PMOS and the first inverter's output nearest the NMOS, so the inverter's gate and drain
# stubs run side by side only briefly: 0.4 fF between them cost 3 ns at ss_cold. pre_n
# and pre_p lie four tracks apart along the loads.
PLAN = [
    ["mid_p", "invert"],
    ["pre_n", "mirror_p"],
    ["mid_n", "sink"],
    ["mirror_n"],
    ["mid_p:p", "out"],
    ["pre_p", "mid_n:p", "gain"],
]

# Below the NMOS row, from the row down: the inputs between two vss tracks, then the tails.
BOTTOM = {"vss", "tail1", "tail2", "tail3", "inp", "inn"}
BOTTOM_PLAN = [
    ["shield_inputs"],
    ["inp"],
    ["inn"],
    ["vss"],
    ["tail1", "tail2"],
    ["tail3"],
]

LEVEL = {}
for k, nets in enumerate(PLAN):
    for net in nets:
        LEVEL[net] = k


def stub_ends(u, x, flipped):
    """(net, x, track index reached) for each channel-side stub of a unit."""
    step = stub_step(u)
    right = x + width_of(u)
    ends = []
    if u.get("rotated"):
        stubs = [(u["nets"][0], round((x + 0.13 + u["w"] / 2) / 0.005) * 0.005),
                 (u["gate"], x + 0.13 + u["w"] + 0.33)]
    else:
        stubs = [(u["nets"][0], x + 0.145 - step), (u["nets"][-1], right - 0.145 + step),
                 (u["gate"], x + EDGE + u["l"] / 2)]
    for net, tx in stubs[:-1] if diode(u) else stubs:
        if net in u.get("down", ()):
            continue
        net = side(net, flipped)
        level = LEVEL[net]
        if PARTNER.get(net) in LEVEL:
            pick = min if flipped else max
            level = pick(level, LEVEL[PARTNER[net]])
        ends.append((net, tx, level))
    return ends


pmos_ends = [end for u, ux in place(pmos_units, x_start)[0] for end in stub_ends(u, ux, True)]


def clashes(part, x):
    """A stub of part, placed at x, that would meet a PMOS stub from above."""
    for u, ux in place(part, x)[0]:
        for net, tx, level in stub_ends(u, ux, False):
            for other, px, other_level in pmos_ends:
                if abs(tx - px) < 0.5 and (level >= other_level or net == other):
                    return True
    return False


def aligned(parts):
    """Places each part at its PMOS partner's x, moved right in small steps until none of
    its stubs meets a PMOS stub coming down to the same or a lower track."""
    units, x = [], x_start
    for target, part in parts:
        want = max(target, x)
        while clashes(part, want):
            want += 0.05
        units.append(gap(want - x))
        units += part
        x = place(part, want)[1] + gap_after(part[-1])
    return units


for part in [pair, nmos_second, nmos_gain, nmos_sink, nmos_back]:
    tight(part)
    for u in part:
        u["down"] = BOTTOM

# The inputs leave the pair to the left, onto columns between two vss shields under the
# loads' left end. The cancel capacitors sit above them, mirrored, just under the channel,
# each bottom plate on a short column up to its preamp track.
IN_X = x_start + 0.5
inputs = {"pre_p": IN_X, "inp": IN_X + 2.0, "inn": IN_X + 3.0, "pre_n": IN_X + 5.0}
shields = [IN_X + 1.0, IN_X + 4.0]

nmos_units = aligned([
    (IN_X + 6.5, pair),
    (pmos_at["XML2a"] - place(nmos_second, 0.0)[1] - 0.6, nmos_second),
    (pmos_at["XMX2b"], nmos_gain),
    (pmos_at["XMF3b"] + 1.5, nmos_sink),
    (pmos_at["XMU3b"] + 1.2, nmos_back),
])

width = max(place(units, x_start)[1] for units in [pmos_units, nmos_units] +
            [units for units, _ in tail_rows]) - GROUP_X + 0.5 + BAR
x1 = GROUP_X + width
ring_x = x1 - BAR / 2

# tail rows, each with its own channel above it
bars = [0.0]
y = BAR + ROW_TO_BAR
for index, (units, plan) in enumerate(tail_rows):
    top_y = y + max(u["w"] for u in units)
    found, _, _ = draw_row(units, GROUP_X + BAR + 0.5, top_y, "n")
    channel(f"tail{index}", found, plan, top_y + HEAD + 0.8, True)
    y = top_y + HEAD + 0.8 + (len(plan) - 1) * TRACK_PITCH + 0.66
    bars.append(y)
    y += BAR + ROW_TO_BAR

# NMOS sources and the pair's gates, below the NMOS row
bottom_base = y + 0.5 + (len(BOTTOM_PLAN) - 1) * MAIN_PITCH
nmos_top = bottom_base + TIGHT_HEAD + CLEAR + PAIR_W

# facing rows
found_n, found_below, nmos_x = draw_row(nmos_units, x_start, nmos_top, "n")
base = nmos_top + TIGHT_HEAD + CLEAR
top_track = base + (len(PLAN) - 1) * MAIN_PITCH
pmos_bottom = top_track + TIGHT_HEAD + CLEAR
found_p, found_above, _ = draw_row(pmos_units, x_start, pmos_bottom, "p", flipped=True)
channel("main", found_n, PLAN, base, True, MAIN_PITCH)
channel("main", found_p, PLAN[::-1], top_track, False, MAIN_PITCH, pmos=True)
channel("bottom", found_below, BOTTOM_PLAN, bottom_base, False, MAIN_PITCH)

# PMOS sources on a vdd track above the row, out of the channel
supply_y = pmos_bottom + max(height_of(u) for u in pmos_units if "w" in u) + TIGHT_HEAD + CLEAR
channel("supply", found_above, [["vdd"]], supply_y, True)

# The NMOS ring closes below the inputs and the PMOS ring is open toward the channel, so
# no stub crosses a tap bar.
bars.append(bottom_base - 2.5 * MAIN_PITCH - BAR / 2)
ring("n", GROUP_X, 0.0, x1, bars)
ring("p", GROUP_X, pmos_bottom - 0.2, x1, [supply_y + 0.16 + 0.5])


# columns from the tail rows up to the channel below the NMOS row
places = {}
for net, tx, ty, name in terminals:
    places.setdefault((name, net), []).append(tx)

columns = {}
for net, near in [("tail1", "XM1b1"), ("tail2", "XM2a"), ("tail3", "XM3a"), ("ibias", None)]:
    if near is None:
        x = min(places[("tail1", "ibias")]) + 1.0
    else:
        x = nmos_x[near] + 1.0
    while any(abs(x - other) < COLUMN_PITCH for other in columns.values()):
        x += COLUMN_PITCH
    columns[net] = x

# jumpers between the two tracks of each split net, clear of the tail columns
jumpers = {"mid_p": pmos_at["XMX2a"] + 0.3, "mid_n": pmos_at["XMX2a"] + 0.3 + COLUMN_PITCH}

# tracks
span = {}
runs = {}
rails = {"vss", "vdd"}
for (name, net), ty in levels.items():
    if net in rails:
        box(MET2, GROUP_X + BAR, ty - 0.16, ring_x + 0.16, ty + 0.16)
        mcon_stack(ring_x, ty)
        via1(ring_x, ty)
        continue
    if net.startswith("shield"):
        continue
    xs = list(places[(name, net)])
    if PARTNER.get(net) and (name, PARTNER[net]) in places:
        xs += places[(name, PARTNER[net])]
    if net in columns:
        xs.append(columns[net])
        via2(columns[net], ty)
        low, high = span.get(net, (ty, ty))
        span[net] = (min(low, ty), max(high, ty))
    if name == "main" and net.split(":")[0] in jumpers:
        xs.append(jumpers[net.split(":")[0]])
        via2(jumpers[net.split(":")[0]], ty)
    if name in ("main", "bottom") and net in inputs:
        # both input tracks run on to the farther input column, so they have one length
        xs.append(inputs["inp"] if net in ("inp", "inn") else inputs[net])
        via2(inputs[net], ty)
        low, high = span.get(("inputs", net), (ty, ty))
        span[("inputs", net)] = (min(low, ty), max(high, ty))
    box(MET2, min(xs) - 0.185, ty - 0.16, max(xs) + 0.185, ty + 0.16)
    runs.setdefault(ty, []).append((min(xs) - 0.185, max(xs) + 0.185, net))

main = {net: ty for (name, net), ty in levels.items() if name == "main"}
for net, x in jumpers.items():
    box(MET3, x - 0.2, main[net] - 0.2, x + 0.2, main[f"{net}:p"] + 0.2)

# the inputs' upper vss track ties to the input shields, as does the vss rail below them
below = {net: ty for (name, net), ty in levels.items() if name == "bottom"}
pair_end = max(x for x in places[("bottom", "inp")] + places[("bottom", "inn")]) + 1.0
box(MET2, shields[0] - 0.185, below["shield_inputs"] - 0.16, pair_end,
    below["shield_inputs"] + 0.16)
runs.setdefault(below["shield_inputs"], []).append((shields[0] - 0.185, pair_end, "shield"))
for ty in (below["vss"], below["shield_inputs"]):
    for shield_x in shields:
        via2(shield_x, ty)

# nets that share a track height must leave met2 spacing between them
for ty, pieces in runs.items():
    pieces.sort()
    for (_, end, net), (start_x, _, other) in zip(pieces, pieces[1:]):
        assert start_x - end > 0.3 - 1e-6, f"{net} and {other} meet at {ty:.2f}"

# Capacitors: the input columns end on via3 well below the plates, because a MIM needs 1.2 um
# from any other met3, and climb to the top plates on met4.
cap_half = (CAP + 0.28) / 2
cap_y = nmos_top - 0.3 - cap_half
input_top = cap_y - cap_half - 1.3 - 0.2
for plate, bottom, center in [("inp", "pre_p", IN_X + 0.5), ("inn", "pre_n", IN_X + 4.5)]:
    mim(center - cap_half, cap_y - cap_half, CAP)
    via3(inputs[plate], input_top)
    box(MET4, inputs[plate] - 0.2, input_top - 0.2, inputs[plate] + 0.2, cap_y + 0.2)
    box(MET4, min(center, inputs[plate]) - 0.2, cap_y - 0.2, max(center, inputs[plate]) + 0.2,
        cap_y + 0.2)
    span[("inputs", plate)] = (span[("inputs", plate)][0], input_top)
    span[("inputs", bottom)] = (cap_y, span[("inputs", bottom)][1])

# columns, the inputs' two over one height
low = min(span[("inputs", "inp")][0], span[("inputs", "inn")][0])
high = max(span[("inputs", "inp")][1], span[("inputs", "inn")][1])
span[("inputs", "inp")] = span[("inputs", "inn")] = (low, high)
for key, (low, high) in span.items():
    column_x = inputs[key[1]] if isinstance(key, tuple) else columns[key]
    box(MET3, column_x - 0.2, low - 0.3, column_x + 0.2, high + 0.3)
for shield_x in shields:
    box(MET3, shield_x - 0.2, below["vss"] - 0.3, shield_x + 0.2, input_top + 0.3)

# ports on met3: vss on a shield, vdd and out on pads at their tracks' ends
label(MET3_LABEL, "vss", shields[0], below["vss"])
label(MET3_LABEL, "inp", inputs["inp"], span[("inputs", "inp")][0])
label(MET3_LABEL, "inn", inputs["inn"], span[("inputs", "inn")][0])
label(MET3_LABEL, "ibias", columns["ibias"], span["ibias"][0])
out_x = max(run[1] for run in runs[main["out"]] if run[2] == "out") - 0.185
for net, x, ty in [("vdd", GROUP_X + BAR + 0.3, supply_y), ("out", out_x, main["out"])]:
    via2(x, ty)
    box(MET3, x - 0.2, ty - 0.35, x + 0.2, ty + 0.35)
    label(MET3_LABEL, net, x, ty)

layout.delete_cell(scratch.cell_index())
write(sys.argv[1])
