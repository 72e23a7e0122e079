# Draws the integrator on sky130 layers: $PYTHON_EXE layout/integ.py OUT.gds
import sys

from kit import (BAR, BUS_PITCH, HEAD, MET1, MET2, MET3, MET3_LABEL, MET4, NSDM, PSDM, ROW_TO_BAR,
                 TRACK_PITCH, UNIT_GAP, box, draw_unit, dummy, label, mcon_stack, mim, ring,
                 single, start, unit_width, via1, via2, via3, write)

UNIT_CAP = 31.5                       # 2 pF cap_mim_m3_1 unit, four a side
SWITCH_N_W, SWITCH_P_W, SWITCH_L = 1.0, 2.0, 0.5
DUMMY_N_W, DUMMY_P_W = 0.5, 1.0       # half the switch, on both of its ends
INV_N_W, INV_P_W, INV_L = 0.42, 0.84, 0.15

start("integ")

# Capacitor array: one row ABBA over BAAB, A on outp and B on outn, on one vss bottom plate.
# Every top plate leaves by a met4 tab across both of its row's tracks, so each tab crosses
# the other side's track once.
PATTERN = ["outp outn outn outp", "outn outp outp outn"]
CAP_GAP = 2.0
PITCH = UNIT_CAP + 0.28 + CAP_GAP
TRACK_W = 1.0
PLATE_TO_TRACK = 2.0                  # capm.2b_a asks 1.2 um from the bottom plate
TAB_W = 2.0
TRACK_GAP = 3.0                       # keeps the coupling between the sides low

array_x = 8.0
array_y = 30.0
array_right = array_x + 4 * PITCH - CAP_GAP
array_top = array_y + 2 * PITCH - CAP_GAP
box(MET3, array_x, array_y, array_right, array_top)

# tracks: the top row's near track is outp, the bottom row's near track outn
upper = {"outp": array_top + PLATE_TO_TRACK + TRACK_W / 2,
         "outn": array_top + PLATE_TO_TRACK + 1.5 * TRACK_W + TRACK_GAP}
lower = {"outn": array_y - PLATE_TO_TRACK - TRACK_W / 2,
         "outp": array_y - PLATE_TO_TRACK - 1.5 * TRACK_W - TRACK_GAP}
COLUMN = {"outp": array_x - 4.0, "outn": array_right + 4.0}

for k, line in enumerate(reversed(PATTERN)):
    y = array_y + k * PITCH
    tracks = lower if k == 0 else upper
    far = min(tracks.values()) if k == 0 else max(tracks.values())
    for j, net in enumerate(line.split()):
        x = array_x + j * PITCH
        mim(x, y, UNIT_CAP)
        cx = x + 0.14 + UNIT_CAP / 2
        edge = y + 0.14 if k == 0 else y + 0.14 + UNIT_CAP
        box(MET4, cx - TAB_W / 2, edge, cx + TAB_W / 2, far + (-0.5 if k == 0 else 0.5))
        via3(cx - 0.5, tracks[net])
        via3(cx + 0.5, tracks[net])

# outp tracks run left to the outp column and outn tracks right to the outn column, so no
# track crosses a column of the other side
for tracks in (upper, lower):
    box(MET3, COLUMN["outp"] - 0.5, tracks["outp"] - TRACK_W / 2, array_right, tracks["outp"] + TRACK_W / 2)
    box(MET3, array_x, tracks["outn"] - TRACK_W / 2, COLUMN["outn"] + 0.5, tracks["outn"] + TRACK_W / 2)
for net in ("outp", "outn"):
    low, high = min(upper[net], lower[net]), max(upper[net], lower[net])
    box(MET3, COLUMN[net] - 0.5, low - TRACK_W / 2, COLUMN[net] + 0.5, high + TRACK_W / 2)


# Switch and driver rows below the array, each in its own guard ring with a channel of met2
# tracks above it. The switch sits on the array's axis with a half-size dummy on each side.
def device_row(kind, rail, units, x0, y0, nets):
    well_implant = NSDM if kind == "n" else PSDM
    height = max(u["w"] for u in units)
    top_y = y0 + BAR + ROW_TO_BAR + height
    terminals = []
    x = x0 + BAR + 0.5
    for u in units:
        terminals += draw_unit(u, x, top_y)
        x += unit_width(u) + UNIT_GAP
    x1 = x - UNIT_GAP + 0.5 + BAR
    box(well_implant, x0 + BAR + 0.375, top_y - height - 0.125, x - UNIT_GAP + 0.125, top_y + 0.125)
    track_y = {net: top_y + HEAD + 0.8 + k * TRACK_PITCH for k, net in enumerate(nets)}
    for net, tx, ty in terminals:
        box(MET1, tx - 0.145, ty, tx + 0.145, track_y[net])
        via1(tx, track_y[net])
    spans = {}
    for net in nets:
        places = [tx for n, tx, _ in terminals if n == net]
        spans[net] = (track_y[net], min(places), max(places))
    ring_x = x1 - BAR / 2
    spans[rail] = (track_y[rail], spans[rail][1], ring_x)
    mcon_stack(ring_x, track_y[rail])
    via1(ring_x, track_y[rail])
    top = ring(kind, x0, y0, x1, [y0, track_y[nets[-1]] + 0.66])
    return top, spans, x1


n_units = [
    dummy("vss", DUMMY_N_W, SWITCH_L),
    single("XDNP", "outp", "csb", "outp", DUMMY_N_W, SWITCH_L),
    single("XMSN", "outp", "on", "outn", SWITCH_N_W, SWITCH_L),
    single("XDNN", "outn", "csb", "outn", DUMMY_N_W, SWITCH_L),
    dummy("vss", DUMMY_N_W, SWITCH_L),
    single("XMD1", "csb", "cs", "vss", INV_N_W, INV_L),
    single("XMD3", "on", "csb", "vss", INV_N_W, INV_L),
]
p_units = [
    dummy("vdd", DUMMY_P_W, SWITCH_L),
    single("XDPP", "outp", "on", "outp", DUMMY_P_W, SWITCH_L),
    single("XMSP", "outp", "csb", "outn", SWITCH_P_W, SWITCH_L),
    single("XDPN", "outn", "on", "outn", DUMMY_P_W, SWITCH_L),
    dummy("vdd", DUMMY_P_W, SWITCH_L),
    single("XMD2", "csb", "cs", "vdd", INV_P_W, INV_L),
    single("XMD4", "on", "csb", "vdd", INV_P_W, INV_L),
]
NETS = ["vss", "vdd", "cs", "csb", "on", "outp", "outn"]
BUS = {net: k * BUS_PITCH for k, net in enumerate(NETS)}

# the rows start right of the bus, with the switch under the array's axis
switch_offset = sum(unit_width(u) + UNIT_GAP for u in n_units[:2]) + unit_width(n_units[2]) / 2
rows_x = (array_x + array_right) / 2 - switch_offset - BAR - 0.5
bus_x = rows_x - len(NETS) * BUS_PITCH - 1.0
for net in NETS:
    BUS[net] += bus_x

n_top, n_spans, n_right = device_row("n", "vss", n_units, rows_x, 0.0,
                                     ["vss", "outp", "outn", "csb", "on", "cs"])
p_top, p_spans, p_right = device_row("p", "vdd", p_units, rows_x, n_top + 2.5,
                                     ["vdd", "outp", "outn", "csb", "on", "cs"])

columns = {}
for spans in (n_spans, p_spans):
    for net, (ty, left, right) in spans.items():
        box(MET2, min(left, BUS[net] - 0.185), ty - 0.16, max(right, BUS[net] + 0.185), ty + 0.16)
        via2(BUS[net], ty)
        low, high = columns.get(net, (ty, ty))
        columns[net] = (min(low, ty), max(high, ty))

# outp climbs to the lower outp track, outn passes under it on met2 to the lower outn track
columns["outp"] = (columns["outp"][0], lower["outp"])
hop = lower["outp"] - 1.5
columns["outn"] = (columns["outn"][0], hop)
via2(BUS["outn"], hop)
box(MET2, BUS["outn"] - 0.185, hop, BUS["outn"] + 0.185, lower["outn"])
via2(BUS["outn"], lower["outn"])
box(MET3, BUS["outp"] - 0.2, lower["outp"], BUS["outp"] + 0.5, lower["outp"])

# vss reaches the bottom plate on met2, under both lower tracks, and a met3 tab below the
# plate, because no via may lie under a capacitor
plate_tap = array_y - 0.5
box(MET3, BUS["vss"] - 0.5, array_y - 1.0, BUS["vss"] + 0.5, array_y)
columns["vss"] = (columns["vss"][0], lower["outp"] - 1.5)
via2(BUS["vss"], lower["outp"] - 1.5)
box(MET2, BUS["vss"] - 0.185, lower["outp"] - 1.5, BUS["vss"] + 0.185, plate_tap)
via2(BUS["vss"], plate_tap)

for net, (low, high) in columns.items():
    box(MET3, BUS[net] - 0.2, low - 0.3, BUS[net] + 0.2, high + 0.3)

for net in ("vdd", "vss", "cs"):
    label(MET3_LABEL, net, BUS[net], columns[net][0])
label(MET3_LABEL, "outp", COLUMN["outp"], upper["outp"])
label(MET3_LABEL, "outn", COLUMN["outn"], upper["outn"])

write(sys.argv[1])
