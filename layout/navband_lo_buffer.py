import os
import sys

# device sizes in um, as in spice/navband_lo_buffer.spice
INPUT_CAP = 50.0
COUPLING_CAP = 18.3
TERMINATION = (20.0, 3.5)
REFERENCE = (6.0, 2.455)
REFERENCE_TOP = (1.0, 27.0)
QUAD_BIAS = (1.0, 19.0)
PRE_LOAD = (2.0, 41.85)
PRE_COMMON = (2.0, 42.5)
PRE_TAIL = (2.0, 45.67, 13)
LOAD = (4.0, 49.0)
DROP = (6.0, 47.775, 3)
REFERENCE_SIL = (6.0, 29.145, 4)
TAIL_SWITCH = (80.0, 0.45, 8)

# largest dc currents in mA: block_lo_buffer at fast_hot, 3.6 V, -40 C, schematic
# (op of the bench: pair tail 4.274, preamplifier tail 1.568, reference 0.268 to 0.300 at 105 C).
# the input caps keep the pair balanced at dc, so each load and collector carries half the tail
TAIL_CURRENT = 4.274
PRE_CURRENT = 1.568
REFERENCE_CURRENT = 0.300
LOAD_CURRENT = TAIL_CURRENT / 2
SUPPLY_CURRENT = 6.14
GROUND_CURRENT = SUPPLY_CURRENT
SWITCH_FINGER_CURRENT = 2 * GROUND_CURRENT / TAIL_SWITCH[2]

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (CUT_PITCH, MARGIN, METAL1_LIMIT, Drawing, cuts_for, db, grid, strap_width,  # noqa: E402
                 um, width_for)

drawing = Drawing("navband_lo_buffer")
layout = drawing.layout
pcell, rect, cover, label, ptap = drawing.pcell, drawing.rect, drawing.cover, drawing.label, drawing.ptap
via, via_box = drawing.via, drawing.via_box


def place(cell, x, y, rotation=db.DTrans.R0):
    """A kit cell with its origin at (x, y), turned or mirrored, and its Metal1 and Metal2 shapes there."""
    trans = db.DTrans(rotation, grid(x), grid(y))
    drawing.top.insert(db.DCellInstArray(cell, trans))
    return {name: [box.transformed(trans) for box in drawing.boxes(cell, name)] for name in ("Metal1", "Metal2")}


def npn(nx, x, y, rotation=db.DTrans.R0):
    shapes = place(pcell("npn13G2", Nx=nx), x, y, rotation)
    strips = sorted((box for box in shapes["Metal1"] if box.height() < 0.5), key=lambda box: box.bottom)
    emitter = shapes["Metal2"][0]
    low, high = strips[0], strips[-1]
    flipped = rotation in (db.DTrans.M0, db.DTrans.R180)
    return {"emitter": emitter, "base": high if flipped else low, "collector": low if flipped else high}


def resistor(kind, size, x_left, y_bottom, rotation=db.DTrans.R0):
    width, length = size[:2]
    heads = sorted(place(pcell(kind, w=um(width), l=um(length)), x_left, y_bottom, rotation)["Metal1"],
                   key=lambda box: (box.bottom, box.left))
    return {"bottom": heads[0], "top": heads[-1]}


def box(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def head_via(head, upper, current):
    """Cuts over a whole resistor head, which is where the current leaves it."""
    via_box(head, "Metal1", upper, current)


def chain(segments, first_end, current, layer):
    """Series joins between neighbouring segments at alternating ends, wide enough for the current."""
    join = width_for(current, layer)
    end = first_end
    for one, other in zip(segments, segments[1:]):
        end = "top" if end == "bottom" else "bottom"
        a, b = one[end], other[end]
        left, right = min(a.left, b.left), max(a.right, b.right)
        if layer != "Metal1":
            head_via(a, layer, current)
            head_via(b, layer, current)
        if end == "top":
            rect(layer, left, a.bottom, right, a.bottom + join)
        else:
            rect(layer, left, a.top - join, right, a.top)


# input caps, top plates on the pins
cap_y = 0.0
for side, name in ((-1, "lo_p"), (1, "lo_n")):
    x_left = -2.5 - INPUT_CAP if side < 0 else 2.5
    place(pcell("cmim", w=um(INPUT_CAP), l=um(INPUT_CAP)), x_left, cap_y)
    label("TopMetal1", name, x_left + INPUT_CAP / 2, cap_y + 1.5)
cap_top = cap_y + INPUT_CAP + 0.6

# terminations, vb_lo below on a Metal3 strap, in_p and in_n above on Metal5
termination_y = cap_top + 2.85
for side, name in ((-1, "in_p"), (1, "in_n")):
    x_left = side * 40.0 - TERMINATION[0] / 2
    heads = resistor("rppd", TERMINATION, x_left, termination_y)
    head_via(heads["bottom"], "Metal3", 0.01)
    vb_lo_y = heads["bottom"].center().y
    via(heads["top"].center().x, heads["top"].center().y, "Metal1", "Metal5", 40, 1)
    rect("Metal5", heads["top"].left, cap_top - 1.0, heads["top"].right, heads["top"].top + 0.1)
rect("Metal3", -49.98, vb_lo_y - 0.3, 49.98, vb_lo_y + 0.3)

# ground rail over a row of substrate ties
rail_bottom, rail_top = vb_lo_y + 0.6, vb_lo_y + 0.6 + max(4.0, width_for(GROUND_CURRENT, "Metal2"))
rail_left, rail_right = -28.0, 11.0
rect("Metal2", rail_left, rail_bottom, rail_right, rail_top)
tie_y = (rail_bottom + rail_top) / 2
for x in (-26.0, -14.0, -4.0, 6.0):
    ptap(x, tie_y)
    via(x, tie_y, "Metal1", "Metal2")
label("Metal1", "gnd", -4.0, tie_y)

# tail switch: sources down to the rail and up to a top bar, drains through Metal3 to a plate
width, length, fingers = TAIL_SWITCH
switch_x = -20.0
switch_bottom = rail_top + 2.0
switch_cell = pcell("nmosHV", w=um(width), l=um(length), ng=str(fingers))
active = drawing.bbox(switch_cell, "Activ")
switch_left = grid(switch_x - active.width() / 2)
place(switch_cell, switch_left, switch_bottom)
pitch = (active.width() - 0.3) / fingers
columns = [switch_left + 0.15 + pitch * i for i in range(fingers + 1)]
gates = [column + 0.19 + length / 2 for column in columns[:-1]]
finger = width / fingers
switch_top = switch_bottom + finger
rows = int((finger - 0.2 + 0.22) / CUT_PITCH)
assert rows >= cuts_for(SWITCH_FINGER_CURRENT)
assert SWITCH_FINGER_CURRENT * MARGIN * (CUT_PITCH + 0.1) / finger <= 0.16 * METAL1_LIMIT
# each source strip leaves at both ends, so it carries half of its finger's current at most
source_half = max(0.15, width_for(SWITCH_FINGER_CURRENT / 2, "Metal2") / 2)
bar_bottom = switch_top + 1.0
bar_top = bar_bottom + max(1.0, width_for(GROUND_CURRENT / 2, "Metal2"))
side_half = width_for(GROUND_CURRENT / 4, "Metal2") / 2
for column in columns[0::2]:
    via(column, switch_bottom + finger / 2, "Metal1", "Metal2", 1, rows)
    rect("Metal2", column - source_half, rail_top - 0.1, column + source_half, bar_bottom + 0.1)
for column in columns[1::2]:
    via(column, switch_bottom + finger / 2, "Metal1", "Metal3", 1, rows)
side_left = columns[0] - 1.3
side_right = columns[-1] + 1.3
for x in (side_left, side_right):
    rect("Metal2", x - side_half, rail_top - 0.1, x + side_half, bar_top)
rect("Metal2", side_left - side_half, bar_bottom, side_right + side_half, bar_top)
plate = box(columns[1] - 0.2, switch_bottom, columns[-2] + 0.2, switch_top)
cover("Metal3", plate)

# lo_enable: gate strap, taken up to Metal4 beyond the left source strap
rect("GatPoly", gates[0] - 0.225, switch_top + 0.18, gates[-1] + 0.225, switch_top + 0.78)
for gate in gates:
    via(gate, switch_top + 0.48, "GatPoly", "Metal1")
gate_y = switch_top + 0.48
enable_x = side_left - 1.6
rect("GatPoly", enable_x - 0.3, switch_top + 0.18, gates[0], switch_top + 0.78)
via(enable_x, gate_y, "GatPoly", "Metal1")
rect("Metal1", enable_x - 0.15, gate_y - 0.15, gates[-1] + 0.13, gate_y + 0.15)
via(enable_x, gate_y, "Metal1", "Metal4")

# tail_switch: left to xrpre_tail, right along the top of the row to the reference
tail_switch_half = width_for(TAIL_CURRENT + REFERENCE_CURRENT, "Metal3") / 2
tail_switch_y = switch_top - 0.5 + tail_switch_half
rect("Metal3", plate.left, tail_switch_y - tail_switch_half, 61.48, tail_switch_y + tail_switch_half)
pre_switch_half = width_for(PRE_CURRENT, "Metal3") / 2
pre_switch_y = switch_bottom + 1.5
rect("Metal3", -51.48, pre_switch_y - pre_switch_half, plate.right, pre_switch_y + pre_switch_half)

# resistor row
row_y = 78.0
cluster = {}
for position, name in ((-2, "pre_n2"), (-1, "pre_p1"), (0, "pre_common"), (1, "pre_n1"), (2, "pre_p2")):
    size = PRE_COMMON if name == "pre_common" else PRE_LOAD
    cluster[name] = resistor("rsil", size, 3.0 * position - 1.0, row_y)
loads = {"p": resistor("rsil", LOAD, -12.0, row_y), "n": resistor("rsil", LOAD, 8.0, row_y)}
pre_tail = [resistor("rsil", PRE_TAIL, -15.5 - 3.0 * k, row_y) for k in range(PRE_TAIL[2])]
drop = [resistor("rsil", DROP, 13.5 + 7.0 * k, row_y) for k in range(DROP[2])]
reference_sil = [resistor("rsil", REFERENCE_SIL, 34.5 + 7.0 * k, row_y) for k in range(REFERENCE_SIL[2])]
chain(pre_tail, "top", PRE_CURRENT, "Metal1")
chain(drop, "top", TAIL_CURRENT, "Metal2")
chain(reference_sil, "bottom", TAIL_CURRENT, "Metal2")

# xrpre_n joins at the bottom on Metal1, xrpre_p on Metal2 under it
half_load = PRE_CURRENT / 2
join = width_for(half_load, "Metal1")
for name in ("pre_n2", "pre_n1"):
    head = cluster[name]["bottom"]
    rect("Metal1", head.left, 75.0, head.right, head.top)
rect("Metal1", cluster["pre_n2"]["bottom"].left, 75.0, cluster["pre_n1"]["bottom"].right, 75.0 + max(1.0, join))
for name in ("pre_p1", "pre_p2"):
    head = cluster[name]["bottom"]
    head_via(head, "Metal2", half_load)
    rect("Metal2", head.left, 76.2, head.right, head.top)
rect("Metal2", cluster["pre_p1"]["bottom"].left, 76.2, cluster["pre_p2"]["bottom"].right,
     76.2 + max(0.7, width_for(half_load, "Metal2")))

# pre_top across the three inner top heads
tops = [cluster[name]["top"] for name in ("pre_p1", "pre_common", "pre_n1")]
rect("Metal1", tops[0].left, tops[0].bottom, tops[-1].right, max(head.top for head in tops) + max(1.0, join))

# vcc: Metal4 strap under the cluster, riser up the axis
vcc_strap = (72.5, 74.5)
strap_width(vcc_strap[1] - vcc_strap[0], LOAD_CURRENT + REFERENCE_CURRENT, "Metal4")
rect("Metal4", -11.98, vcc_strap[0], 11.98, vcc_strap[1])
for head, current in ((loads["p"]["bottom"], LOAD_CURRENT), (loads["n"]["bottom"], LOAD_CURRENT),
                      (cluster["pre_common"]["bottom"], PRE_CURRENT)):
    head_via(head, "Metal4", current)
    rect("Metal4", head.left, vcc_strap[0], head.right, head.top)
vcc_half = width_for(SUPPLY_CURRENT, "Metal4") / 2

# reference resistor to vcc, lying along row 1
reference_y = 64.5
reference_top = resistor("rppd", REFERENCE_TOP, 18.5, reference_y, db.DTrans.R90)
vcc_end, base_end = sorted((reference_top["bottom"], reference_top["top"]), key=lambda head: head.left)
head_via(vcc_end, "Metal4", REFERENCE_CURRENT)
for name in ("Metal2", "Metal3"):
    rect(name, vcc_end.left - 0.2, vcc_end.bottom, vcc_end.right + 0.2, vcc_end.top)
rect("Metal4", vcc_end.left - 0.2, vcc_end.bottom, vcc_end.right + 0.2, vcc_strap[0] + 0.5)
head_via(base_end, "Metal3", REFERENCE_CURRENT)
rect("Metal2", base_end.left - 0.2, base_end.bottom, base_end.right + 0.2, base_end.top)

# reference devices
row1_y = 65.0
source = npn(2, 28.0, row1_y)
reference = npn(1, 45.0, row1_y)
clamp = npn(1, 51.0, row1_y)
base_y = (66.2, 66.8)
rect("Metal3", base_end.left, base_end.bottom, base_end.right, base_y[1])
rect("Metal3", base_end.left, base_y[0], 52.7, base_y[1])

# source: collector strip widened for a second row of cuts, up to xrdrop3
collector = source["collector"]
wide = box(collector.left, collector.bottom, collector.right, collector.bottom + 0.98)
cover("Metal1", wide)
via_box(wide, "Metal1", "Metal2", TAIL_CURRENT)
end = drop[-1]["bottom"]
head_via(end, "Metal2", TAIL_CURRENT)
strap_width(collector.right - end.left, TAIL_CURRENT, "Metal2")
rect("Metal2", end.left, wide.bottom + 0.15, collector.right, end.top)

# source emitter down and across to xrref, whose top head joins xrref_sil1
emitter = source["emitter"]
emitter_y = (58.6, 61.3)
strap_width(emitter_y[1] - emitter_y[0], TAIL_CURRENT, "Metal2")
rect("Metal2", emitter.left, emitter_y[0], emitter.right, emitter.top)
reference_heads = resistor("rppd", REFERENCE, 34.5, 72.5)
rect("Metal2", emitter.left, emitter_y[0], reference_heads["bottom"].right, emitter_y[1])
rect("Metal2", reference_heads["bottom"].left, emitter_y[0], reference_heads["bottom"].right,
     reference_heads["bottom"].top)
head_via(reference_heads["bottom"], "Metal2", TAIL_CURRENT)
rect("Metal1", reference_heads["top"].left, reference_heads["top"].bottom, reference_heads["top"].right,
     reference_sil[0]["bottom"].top)

# source base on ref_base
base = source["base"]
rect("Metal1", 25.5, base.bottom, base.right, base.top)
via(25.7, base.center().y, "Metal1", "Metal3")
rect("Metal3", 25.55, base.center().y, 25.85, base_y[1])

# xqref: base on ref_emitter, emitter to tail_switch, collector to the clamp
base = reference["base"]
rect("Metal1", 40.0, base.bottom, base.left, base.top)
via(40.2, base.center().y, "Metal1", "Metal2")
emitter = reference["emitter"]
rect("Metal2", emitter.center().x - 0.4, emitter.bottom, emitter.center().x + 0.4, tail_switch_y + 0.3)
via(emitter.center().x, tail_switch_y, "Metal2", "Metal3", 2, 2)
collector = reference["collector"]
rect("Metal1", collector.right, collector.bottom, 49.2, collector.top)
via(48.9, collector.center().y, "Metal1", "Metal2")
rect("Metal2", 48.6, clamp["emitter"].bottom, clamp["emitter"].left + 0.3, collector.top + 0.15)

# clamp: base and collector joined on ref_base
base, collector = clamp["base"], clamp["collector"]
rect("Metal1", base.right - 0.1, base.bottom, 52.7, base.top)
rect("Metal1", collector.right - 0.1, collector.bottom, 52.7, collector.top)
rect("Metal1", 52.3, base.bottom, 52.7, base_y[1])
via(52.5, sum(base_y) / 2, "Metal1", "Metal3")

# xrref_sil4 and xrpre_tail13 down to tail_switch
end = reference_sil[-1]["bottom"]
head_via(end, "Metal2", TAIL_CURRENT)
rect("Metal2", end.left, tail_switch_y - tail_switch_half, end.right, end.top)
via_box(box(end.left, tail_switch_y - tail_switch_half + 0.2, end.right, tail_switch_y + tail_switch_half - 0.2),
        "Metal2", "Metal3", TAIL_CURRENT)
end = pre_tail[-1]["bottom"]
head_via(end, "Metal3", PRE_CURRENT)
rect("Metal3", end.left, pre_switch_y - pre_switch_half, end.right, end.top)

# row 2: preamplifier inside, pair outside, the pair turned so that its collectors face the loads
row2_y = 132.0
pre_p = npn(1, -3.0, row2_y)
pre_n = npn(1, 3.0, row2_y, db.DTrans.M90)
pair_n = npn(2, -9.075, row2_y, db.DTrans.R180)
pair_p = npn(2, 9.075, row2_y, db.DTrans.M0)

for side, pre, pair, load, out in ((-1, pre_p, pair_n, loads["p"], cluster["pre_n2"]),
                                   (1, pre_n, pair_p, loads["n"], cluster["pre_p2"])):
    # preamplifier output to the pair base and the preamplifier load
    outer = min(pair["base"].left, pair["base"].right, key=lambda x: -side * x)
    inner = pre["collector"].right if side < 0 else pre["collector"].left
    rect("Metal1", outer, pre["collector"].bottom, inner, pair["base"].top)
    rect("Metal1", side * 6.5, pre["collector"].bottom, inner, pre["collector"].bottom + max(1.0, join))
    head_via(out["top"], "Metal2", half_load)
    rect("Metal2", side * 6.0 - 0.25, out["top"].bottom, side * 6.0 + 0.25, pre["collector"].bottom + 0.6)
    via(side * 6.0, pre["collector"].bottom + 0.6, "Metal1", "Metal2", 2, 2)

    # collector straight down onto the load's top head, and out to the coupling cap
    collector = pair["collector"]
    head = load["top"]
    strap_width(min(collector.right, head.right) - max(collector.left, head.left), LOAD_CURRENT, "Metal1")
    rect("Metal1", max(collector.left, head.left), head.bottom, min(collector.right, head.right), collector.top)
    rect("Metal1", side * 21.3, collector.bottom, collector.left if side < 0 else collector.right, collector.top)
    via(side * 21.0, collector.center().y, "Metal1", "Metal5", 2, 2)
    rect("Metal5", side * 20.5, collector.center().y - 0.75, side * 45.5, collector.center().y + 0.75)

    # lo input on Metal5 from the input cap's bottom plate to the base
    base = pre["base"]
    rect("Metal1", side * 3.0 - 0.15, 124.9, side * 3.0 + 0.15, base.top)
    via(side * 3.0, 125.0, "Metal1", "Metal5")
    rect("Metal5", side * 3.0 - 1.0, cap_top - 1.0, side * 3.0 + 1.0, 125.3)

    # tail: pair emitters on Metal3
    via_box(pair["emitter"], "Metal2", "Metal3", LOAD_CURRENT)

# pre_tail between the preamplifier emitters, down the axis and across to xrpre_tail1
rect("Metal2", pre_p["emitter"].left, pre_p["emitter"].bottom, pre_n["emitter"].right, pre_p["emitter"].top)
pre_half = width_for(PRE_CURRENT, "Metal2") / 2
rect("Metal2", -pre_half, 125.4, pre_half, pre_p["emitter"].bottom + 0.1)
via_box(box(-pre_half, 125.4, pre_half, 126.8), "Metal2", "Metal3", PRE_CURRENT)
head = pre_tail[0]["top"]
rect("Metal3", head.left, 125.4, pre_half, 126.8)
rect("Metal3", head.left, head.bottom, head.right, 126.8)
head_via(head, "Metal3", PRE_CURRENT)

# tail across both pair emitters and down to xrdrop1
tail_half = width_for(TAIL_CURRENT, "Metal3") / 2
head = drop[0]["top"]
rect("Metal3", pair_n["emitter"].left, row2_y - tail_half, head.right, row2_y + tail_half)
rect("Metal3", head.left, head.bottom, head.right, row2_y)
head_via(head, "Metal3", TAIL_CURRENT)

# coupling caps and quad bias resistors at the top corners
cap_y2 = 129.6
quad_y = 128.6
for side, name in ((-1, "lo_q_p"), (1, "lo_q_n")):
    x_left = -63.0 if side < 0 else 44.7
    place(pcell("cmim", w=um(COUPLING_CAP), l=um(COUPLING_CAP)), x_left, cap_y2)
    heads = resistor("rppd", QUAD_BIAS, side * 42.0 - 0.5, quad_y)
    low = heads["bottom"]
    via(low.center().x, low.center().y, "Metal1", "TopMetal1", 1, 1)
    rect("TopMetal1", side * 41.0, low.center().y - 1.2, side * 48.0, cap_y2 + 3.5)
    label("TopMetal1", name, x_left + COUPLING_CAP / 2, cap_y2 + COUPLING_CAP - 1.0)
    high = heads["top"]
    via(high.center().x, high.center().y, "Metal1", "Metal3")
top_y = quad_y + QUAD_BIAS[1] + 0.28
rect("Metal3", -42.3, top_y - 0.3, 42.3, top_y + 0.3)
label("Metal3", "vb_quad", 3.5, top_y)

# risers to the top edge: vcc on the axis, lo_enable and vb_lo beside it
rect("Metal4", -vcc_half, vcc_strap[0], vcc_half, top_y + 0.3)
label("Metal4", "vcc", 0.0, top_y)
jog_y = 146.0
for x_start, y_start, x_end, name in ((enable_x, gate_y, -7.0, "lo_enable"), (13.0, vb_lo_y, 7.0, "vb_lo")):
    if name == "vb_lo":
        via(x_start, y_start, "Metal3", "Metal4")
    rect("Metal4", x_start - 0.3, y_start, x_start + 0.3, jog_y + 0.3)
    rect("Metal4", min(x_start, x_end) - 0.3, jog_y - 0.3, max(x_start, x_end) + 0.3, jog_y + 0.3)
    rect("Metal4", x_end - 0.3, jog_y - 0.3, x_end + 0.3, top_y + 0.3)
    label("Metal4", name, x_end, top_y)

# substrate ties on ground lines below row 1, above row 2 and along both edges, each device
# within 20 um of one (LU.b); the lower line runs between the terminations' heads
low_tie_y, high_tie_y = tie_y, row2_y + 5.0
for y in (low_tie_y, high_tie_y):
    rect("Metal1", -65.1, y - 0.3, 65.1, y + 0.3)
for x in (-56.0, 24.0, 56.0):
    ptap(x, low_tie_y)
for x in (-24.0, -16.0, -8.0, 0.0, 8.0, 16.0, 24.0):
    ptap(x, high_tie_y)
for side in (-1, 1):
    rect("Metal1", side * 64.8 - 0.3, low_tie_y - 0.3, side * 64.8 + 0.3, high_tie_y + 0.3)
    for y in (75.0, 95.0, 115.0):
        ptap(side * 64.8, y)

if __name__ == "__main__":
    drawing.write("build/gds/navband_lo_buffer.gds")
