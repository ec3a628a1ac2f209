import os
import sys

# device sizes in um, as in spice/navband_if_buffer.spice
NPN_NX = 2
PULL_DOWN = (1.0, 8.3)
FILTER_CAP = (10.0, 10.0)
HOLD = (1.0, 0.7, 1)

# largest dc current of one follower in mA: operating point of the mixer at fast_hot, 3.6 V,
# -40 C, low range (xq_p emitter 1.182 mA, 1.118 mA at 105 C). the follower, its cascode,
# its pull-down and if_p carry it, vcc and gnd carry both halves, and the holds, the filter
# caps and the bases carry no dc current beyond leakage and base current
FOLLOWER_CURRENT = 1.183
SUPPLY_CURRENT = 2 * FOLLOWER_CURRENT

# the inputs meet the quad's if bars, 17 um apart
INPUT_X = 8.5

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing, db, grid, strap_width, um, width_for  # noqa: E402

drawing = Drawing("navband_if_buffer")
layout = drawing.layout
pcell, place, boxes, rect, cover = drawing.pcell, drawing.place, drawing.boxes, drawing.rect, drawing.cover
label, ptap, via, via_box = drawing.label, drawing.ptap, drawing.via, drawing.via_box

# npn13G2 cell features, local to its origin
npn = pcell("npn13G2", Nx=NPN_NX)
npn_box = layout.cell(npn).dbbox()
emitter = boxes(npn, "Metal2")[0]
strips = [box for box in boxes(npn, "Metal1") if box.height() < 0.5]
base, collector = strips[0], strips[-1]
column_x = INPUT_X + 2.5


def device(x_centre, y):
    shift = db.DVector(grid(x_centre - npn_box.center().x), grid(y))
    place(npn, shift.x, shift.y)
    return {name: feature.moved(shift) for name, feature in
            (("emitter", emitter), ("base", base), ("collector", collector))}


# ground rail along the bottom edge, ties in it
rail_top = max(2.8, width_for(SUPPLY_CURRENT, "Metal1"))
half_width = column_x + npn_box.width() / 2 + 1.4
rect("Metal1", -half_width, 0.0, half_width, rail_top)
for x in (-half_width + 0.6, -INPUT_X + 2.0, 0.0, INPUT_X - 2.0, half_width - 0.6):
    ptap(x, rail_top / 2)
label("Metal1", "gnd", 0.0, rail_top / 2)

# pull-downs under the followers, bottom heads straight into the rail
width, length = PULL_DOWN
rppd = pcell("rppd", w=um(width), l=um(length))
bottom_head, top_head = boxes(rppd, "Metal1")
resistor_y = rail_top + 0.9
head_half = 1.0
strap_width(2 * head_half, FOLLOWER_CURRENT, "Metal1")
pads = {}
for side in (-1, 1):
    x = side * column_x
    place(rppd, x - width / 2, resistor_y)
    rect("Metal1", x - head_half, rail_top - 0.1, x + head_half, resistor_y + bottom_head.top)
    head_top = resistor_y + top_head.top
    pads[side] = db.DBox(x - head_half, resistor_y + top_head.bottom, x + head_half, head_top + 1.0)
    cover("Metal1", pads[side])
    via_box(pads[side], "Metal1", "Metal2", FOLLOWER_CURRENT)

# followers, then their cascodes, both facing the same way
follower_y = pads[1].top + 0.3 - npn_box.bottom
cascode_y = follower_y + npn_box.height()
followers = {side: device(side * column_x, follower_y) for side in (-1, 1)}
cascodes = {side: device(side * column_x, cascode_y) for side in (-1, 1)}

# filter caps stacked on the axis, each node on its own side
# xc_filter_p below, top plate on if_q_p; xc_filter_n above, top plate on if_q_n
cap = pcell("cmim", w=um(FILTER_CAP[0]), l=um(FILTER_CAP[1]))
cap_box = layout.cell(cap).dbbox()
cap_rows = []
y = rail_top + 0.3
for top_side in (-1, 1):
    place(cap, -FILTER_CAP[0] / 2, y - cap_box.bottom)
    cap_rows.append((top_side, y + cap_box.height() / 2))
    y += cap_box.height() + 0.6
caps_top = y - 0.6

# vcc rail over the cascodes
rail_half = max(0.3, width_for(SUPPLY_CURRENT, "Metal3") / 2)
vcc_y = max(cascodes[1]["collector"].top + 0.5, caps_top + 0.2) + rail_half
rect("Metal3", -half_width, vcc_y - rail_half, half_width, vcc_y + rail_half)
label("Metal3", "vcc", 0.0, vcc_y)
top_edge = vcc_y + rail_half + 0.5

for side, name in ((-1, "if_p"), (1, "if_n")):
    follower, cascode = followers[side], cascodes[side]

    # if_p: emitter down to the pull-down head and out along the outer side to the top edge
    pad = pads[side]
    strap_width(pad.width(), FOLLOWER_CURRENT, "Metal2")
    rect("Metal2", pad.left, pad.bottom, pad.right, follower["emitter"].top)
    output_half = max(0.35, width_for(FOLLOWER_CURRENT, "Metal2") / 2)
    output_x = side * (column_x + 2.95)
    rect("Metal2", side * column_x, follower["emitter"].bottom, output_x + side * output_half,
         follower["emitter"].top)
    rect("Metal2", output_x - output_half, follower["emitter"].bottom, output_x + output_half, top_edge)
    label("Metal2", name, output_x, top_edge - 0.4)

    # follow_p: follower collector up to the cascode emitter
    via_box(follower["collector"], "Metal1", "Metal2", FOLLOWER_CURRENT)
    strap_width(follower["collector"].width(), FOLLOWER_CURRENT, "Metal2")
    rect("Metal2", follower["collector"].left, follower["collector"].center().y - 0.1,
         follower["collector"].right, cascode["emitter"].bottom + 0.3)

    # cascode collector up to the vcc rail, its base tied to the collector on the outer side
    via_box(cascode["collector"], "Metal1", "Metal3", FOLLOWER_CURRENT)
    strap_width(cascode["collector"].width(), FOLLOWER_CURRENT, "Metal3")
    rect("Metal3", cascode["collector"].left, cascode["collector"].center().y, cascode["collector"].right,
         vcc_y)
    outer = cascode["base"].right if side > 0 else cascode["base"].left
    rect("Metal1", outer, cascode["base"].bottom, outer + side * 0.5, cascode["collector"].top)
    rect("Metal1", cascode["collector"].center().x, cascode["collector"].bottom, outer, cascode["collector"].top)

    # ground ties beside each row, since the rail alone leaves the cascodes over 20 um from a tie (LU.b)
    tie_x = side * (half_width - 0.6)
    rect("Metal1", tie_x - 0.3, rail_top - 0.1, tie_x + 0.3, cascode_y + 0.5)
    for y in (follower_y, cascode_y):
        ptap(tie_x, y)

# if_q_p and if_q_n rise from the bottom edge past the filter caps to the follower bases
riser_half = 0.3
riser_top = follower_y + npn_box.height()
for side, name in ((-1, "if_q_p"), (1, "if_q_n")):
    x = side * INPUT_X
    rect("Metal3", x - riser_half, 0.0, x + riser_half, riser_top)
    label("Metal3", name, x, 0.3)
    base_strip = followers[side]["base"]
    inner = base_strip.left if side > 0 else base_strip.right
    rect("Metal1", x, base_strip.bottom, inner + side * 0.1, base_strip.top)
    rect("Metal1", x - 0.25, base_strip.bottom - 0.5, x + 0.25, base_strip.top)
    via(x, base_strip.bottom - 0.25, "Metal1", "Metal3")

    # filter cap plates: the top plate on TopMetal1, the bottom plate on Metal5
    for top_side, plate_y in cap_rows:
        if top_side == side:
            via(x, plate_y, "Metal3", "TopMetal1", 2, 2)
            rect("TopMetal1", x + side * 0.82, plate_y - 1.0, 0.0, plate_y + 1.0)
        else:
            via(x, plate_y, "Metal3", "Metal5", 2, 2)
            rect("Metal5", x + side * 0.35, plate_y - 0.5, 0.0, plate_y + 0.5)

# if node holds beside the risers, drain on the riser, source down to the rail
# both gates on one absent line just over the rail, which leaves by the left edge
absent_y = rail_top + 0.45
rect("Metal2", -half_width, absent_y - 0.15, half_width - 2.0, absent_y + 0.15)
label("Metal2", "absent", -half_width + 0.3, absent_y)
width, length, fingers = HOLD
hold = pcell("nmosHV", w=um(width), l=um(length), ng=str(fingers))
active = boxes(hold, "Activ")[0]
hold_y = rail_top + 1.7
# source and drain columns sit 0.15 um inside the active's ends
span = active.width() - 0.3
for side in (-1, 1):
    drain_x = side * INPUT_X
    left = drain_x - 0.15 - span if side > 0 else drain_x - 0.15
    place(hold, left, hold_y)
    source_x = left + 0.15 if side > 0 else left + 0.15 + span
    gate_x = left + active.width() / 2
    rect("Metal1", source_x - 0.08, rail_top - 0.1, source_x + 0.08, hold_y + 0.5)
    via(drain_x, hold_y + 0.5, "Metal1", "Metal3")
    contact_x = side * (INPUT_X + 0.5)
    rect("GatPoly", min(gate_x, contact_x) - 0.225, hold_y - 0.78, max(gate_x, contact_x) + 0.225, hold_y - 0.18)
    via(contact_x, hold_y - 0.48, "GatPoly", "Metal1")
    rect("Metal1", contact_x - 0.13, absent_y, contact_x + 0.13, hold_y - 0.48)
    via(contact_x, absent_y, "Metal1", "Metal2")

if __name__ == "__main__":
    drawing.write("build/gds/navband_if_buffer.gds")
