import math
import os
import sys

# device sizes in um, as in spice/navband_quad.spice
QUAD_NX = 2
# the long resistors are folded into series segments, as in the schematic
LOAD = (2.0, 27.58)
COMMON = (2.0, 29.0)
SHUNT = (1.0, 23.16)
ACROSS = (2.0, 19.07)
CAP = (11.5, 11.5)
SHUNT_SWITCH = (10.0, 0.45, 2)
ACROSS_SWITCH = (40.0, 0.45, 8)
INVERTER_P = (2.0, 0.45, 1)
INVERTER_N = (1.0, 0.45, 1)
LOAD_SWITCH = (160.0, 0.45, 8)

# largest dc current of one branch in mA: conv at fast_hot, lowgain=1, f_lo 5 GHz,
# extracted core (branch_b_ma 0.934 at 105 C, 0.891 at -40 C). a device carries up to one branch while the lo
# is held, an if node collects one branch, the loads, shunts and shunt switches carry
# part of that, and xr_common, the load switch and vcc carry both branches at most
BRANCH_CURRENT = 0.934
SUPPLY_CURRENT = 2 * BRANCH_CURRENT
# the across path sees only the difference of the two branches (0.0014 mA in that run)
ACROSS_CURRENT = 0.01

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import CUT_PITCH, LAYERS, MARGIN, METAL1_LIMIT, Drawing, db, cuts_for, grid, um, width_for  # noqa: E402

drawing = Drawing("navband_quad")
layout = drawing.layout
pcell, place, rect, label, via, via_array = (drawing.pcell, drawing.place, drawing.rect, drawing.label,
                                             drawing.via, drawing.via_array)
ptap = drawing.ptap


# one via column along a whole source or drain finger; the finger's own 0.16 um of
# Metal1 then carries only what one cut pitch of channel delivers
def finger_column(x, y_bottom, length, bottom, upper, current):
    rows = int((length - 0.2 + 0.22) / CUT_PITCH)
    assert rows >= cuts_for(current), f"{rows} cuts for {current:.3f} mA"
    assert current * MARGIN * (CUT_PITCH + 0.1) / length <= 0.16 * METAL1_LIMIT, "finger metal over its limit"
    via(x, y_bottom + length / 2, bottom, upper, 1, rows)


def resistor(size, x_centre, y_bottom):
    width, length = size
    place(pcell("rsil", w=um(width), l=um(length)), x_centre - width / 2, y_bottom)


def mos(size, x_centre, y_bottom, kind="pmosHV"):
    width, length, fingers = size
    cell = pcell(kind, w=um(width), l=um(length), ng=str(fingers))
    active = db.Region(layout.cell(cell).begin_shapes_rec(layout.layer(LAYERS["Activ"], 0))).bbox()
    x_left = grid(x_centre - active.width() * layout.dbu / 2)
    place(cell, x_left, y_bottom)
    pitch = (active.width() * layout.dbu - 0.3) / fingers
    columns = [x_left + 0.15 + pitch * i for i in range(fingers + 1)]
    gates = [column + 0.19 + length / 2 for column in columns[:-1]]
    return columns, gates, width / fingers


def gate_strap(gates, y_top):
    rect("GatPoly", gates[0] - 0.225, y_top + 0.18, gates[-1] + 0.225, y_top + 0.78)
    for gate in gates:
        via(gate, y_top + 0.48, "GatPoly", "Metal1")
    rect("Metal1", gates[0] - 0.13, y_top + 0.33, gates[-1] + 0.13, y_top + 0.63)
    return y_top + 0.48


def finger_vias(columns, y, strap=False):
    for column in columns:
        via(column, y, "Metal1", "Metal2", 1, 3)
    if strap:
        rect("Metal2", columns[0] - 0.105, y - 0.5, columns[-1] + 0.105, y + 0.5)


# quad, cross-coupled 2 x 2: q1 q2 on top (branch_a), q4 q3 below (branch_b)
# the top row is mirrored so that all four collectors face the middle channel
npn = pcell("npn13G2", Nx=QUAD_NX)
npn_box = layout.cell(npn).dbbox()
pitch_x = npn_box.width()
row_top = 2 * npn_box.top
for x_device, y_device, mirror in [(-pitch_x / 2, row_top, True), (pitch_x / 2, row_top, True),
                                   (-pitch_x / 2, 0.0, False), (pitch_x / 2, 0.0, False)]:
    place(npn, x_device - npn_box.center().x, y_device, mirror)
strip_half = pitch_x / 2 - 2.425
inner_edge = pitch_x / 2 - strip_half
outer_edge = pitch_x / 2 + strip_half
collector_width = max(0.44, width_for(BRANCH_CURRENT, "Metal1"))
collector_low = (1.02, 1.02 + collector_width)
collector_high = (row_top - 1.02 - collector_width, row_top - 1.02)
base_low = (-1.26, -1.02)
base_high = (row_top + 1.02, row_top + 1.26)
channel = (collector_low[1] + collector_high[0]) / 2

# emitters
rect("Metal2", -outer_edge, -0.6, outer_edge, 0.6)
rect("Metal2", -outer_edge, row_top - 0.6, outer_edge, row_top + 0.6)
label("Metal2", "branch_b", 0, 0)
label("Metal2", "branch_a", 0, row_top)

# collectors, crossed in the channel
# each strip is widened over its whole length, because the cell's own 0.44 um of
# Metal1 is too narrow for a whole branch
rect("Metal1", -outer_edge, collector_high[0], -0.65, collector_high[1])
rect("Metal1", 0.65, collector_high[0], outer_edge, collector_high[1])
via_array(-1.0, sum(collector_high) / 2, "Metal1", "Metal3", BRANCH_CURRENT, 2)
via_array(1.0, sum(collector_high) / 2, "Metal1", "Metal3", BRANCH_CURRENT, 2)
rect("Metal1", -outer_edge, collector_low[0], 1.35, collector_low[1])
via_array(1.0, sum(collector_low) / 2, "Metal1", "Metal3", BRANCH_CURRENT, 2)
rect("Metal1", inner_edge, collector_low[0], outer_edge, collector_low[1])
riser = (inner_edge + 0.025, inner_edge + 0.025 + collector_width)
rect("Metal1", riser[0], collector_low[0], riser[1], channel + 0.4)
via_array(sum(riser) / 2, channel, "Metal1", "Metal2", BRANCH_CURRENT, 2)
crossing_half = max(0.25, width_for(BRANCH_CURRENT, "Metal2") / 2)
rect("Metal2", -1.35, channel - crossing_half, riser[1], channel + crossing_half)
via_array(-1.0, channel, "Metal2", "Metal3", BRANCH_CURRENT, 2)

# lo bases, joined outside the quad
lo_x = pitch_x + 1.15
for side in (-1, 1):
    rect("Metal1", side * outer_edge, base_low[0], side * lo_x, base_low[1])
    rect("Metal1", side * outer_edge, base_high[0], side * lo_x, base_high[1])
    rect("Metal1", side * lo_x, base_low[0], side * (lo_x + 0.6), base_high[1])
label("Metal1", "lo_q_p", -lo_x - 0.3, channel)
label("Metal1", "lo_q_n", lo_x + 0.3, channel)

# if filter capacitor, top plate on if_q_p
cap_bottom = row_top + npn_box.top + 1.6
cap_top = cap_bottom + CAP[1]
place(pcell("cmim", w=um(CAP[0]), l=um(CAP[1])), -CAP[0] / 2, cap_bottom)

# every series link carries at most one branch
link_half = max(0.3, width_for(BRANCH_CURRENT, "Metal2") / 2)
link_cuts = cuts_for(BRANCH_CURRENT)


# two heads joined on one metal over a track clear of the heads' own vias
# links that interleave take different metals, which lets two resistors alternate
def link(x_from, x_to, head_y, track_y, layer):
    for x in (x_from, x_to):
        via(x, head_y, "Metal1", layer, link_cuts, 1)
        rect(layer, x - link_half, head_y, x + link_half, track_y)
    rect(layer, x_from - link_half, track_y - link_half, x_to + link_half, track_y + link_half)


def bridge(x_from, x_to, head_y, width):
    left, right = sorted((x_from, x_to))
    rect("Metal1", left - width / 2 + 0.02, head_y - 0.13, right + width / 2 - 0.02, head_y + 0.13)


# load bank: six segments a side, alternating and mirrored about x = 0, with xr_common on the axis
# load_chain holds the segments of xr_load_p in series order, in pitches from the axis
row1 = cap_top + 5.5
bar_y = row1 - 2.7
load_pitch = LOAD[0] + 1.0
load_chain = [-6, -4, -2, 5, 3, 1]
for k in range(1, 7):
    for side in (-1, 1):
        resistor(LOAD, side * k * load_pitch, row1)
resistor(COMMON, 0.0, row1)
load_bottom_head = row1 - 0.2
load_top_head = row1 + LOAD[1] + 0.2
common_top_head = row1 + COMMON[1] + 0.2
track_a = load_top_head + 1.2
track_b = load_top_head + 2.8
# xr_load_p and xr_load_n cross at every top fold, so their top links take Metal2 and Metal3.
# Each mirror pair of bottom links shares one metal, which gives either load two of each.
load_links = [("top", "Metal2", track_a), ("bottom", "Metal3", row1 - 1.4), ("top", "Metal2", track_b),
              ("bottom", "Metal2", row1 - 1.4), ("top", "Metal2", track_a)]
for step, (end, layer, track) in enumerate(load_links):
    x_from, x_to = (index * load_pitch for index in load_chain[step:step + 2])
    head = load_top_head if end == "top" else load_bottom_head
    other = {"Metal2": "Metal3", "Metal3": "Metal2"}[layer] if end == "top" else layer
    link(x_from, x_to, head, track, layer)
    link(-x_from, -x_to, head, track, other)

# load_cm joins both last segments to the foot of xr_common
common_strap = max(0.26, width_for(BRANCH_CURRENT, "Metal1"))
rect("Metal1", -load_pitch - LOAD[0] / 2 + 0.02, row1 - 0.07 - common_strap, load_pitch + LOAD[0] / 2 - 0.02,
     row1 - 0.07)

# if bars from the quad's risers to the first load segments and the edge risers
if_x = 6 * load_pitch + 6.0
bar_half = max(0.25, width_for(BRANCH_CURRENT, "Metal2") / 2)
riser_half = max(0.3, width_for(BRANCH_CURRENT, "Metal3") / 2)
start_x = -load_chain[0] * load_pitch
for side, name in ((-1, "if_q_p"), (1, "if_q_n")):
    rect("Metal2", side * (if_x + link_half), bar_y - bar_half, side * 0.7, bar_y + bar_half)
    via(side * start_x, load_bottom_head, "Metal1", "Metal2", link_cuts, 1)
    rect("Metal2", side * start_x - link_half, bar_y, side * start_x + link_half, load_bottom_head)
    rect("Metal3", side * (1.0 + riser_half), collector_low[0] if side > 0 else channel - 0.3,
         side * (1.0 - riser_half), bar_y + 0.15)
    via_array(side * 1.0, bar_y, "Metal2", "Metal3", BRANCH_CURRENT, 2)
    label("Metal2", name, side * 8.5, bar_y)
plate_x = 6.5
via(-plate_x, bar_y, "Metal2", "TopMetal1", 2, 2)
rect("TopMetal1", -plate_x - 0.82, cap_top - 2.0, -CAP[0] / 2 + 1.2, bar_y + 0.82)
via(plate_x, bar_y, "Metal2", "Metal5", 2, 2)
rect("Metal5", plate_x + 0.35, cap_top - 2.0, CAP[0] / 2 - 1.2, bar_y + 0.31)

# shunt bank: seven segments a side, alternating and mirrored, the across pair outside it
feed_y = load_top_head + 3.8
row2 = feed_y + 2.4
shunt_pitch = SHUNT[0] + 1.0
shunt_chain = [shunt_pitch * (index - 7.5) for index in range(1, 14, 2)]
for x in shunt_chain:
    for side in (-1, 1):
        resistor(SHUNT, side * x, row2)
shunt_bottom_head = row2 - 0.2
shunt_top_head = row2 + SHUNT[1] + 0.2
# only the two bottom links across the axis differ in metal between the sides
shunt_links = [("top", "Metal2", "Metal2"), ("bottom", "Metal2", "Metal2"), ("top", "Metal2", "Metal2"),
               ("bottom", "Metal2", "Metal3"), ("top", "Metal3", "Metal3"), ("bottom", "Metal3", "Metal3")]
for step, (end, layer, mirror_layer) in enumerate(shunt_links):
    x_from, x_to = shunt_chain[step:step + 2]
    head = shunt_top_head if end == "top" else shunt_bottom_head
    track = head + 1.2 if end == "top" else head - 1.2
    link(x_from, x_to, head, track, layer)
    link(-x_from, -x_to, head, track, mirror_layer)
across_x = [-(abs(shunt_chain[0]) + SHUNT[0] / 2 + 1.0 + ACROSS[0] / 2 + pitch * (ACROSS[0] + 1.0))
            for pitch in (2, 1, 0)]
across_bottom_head = row2 - 0.2
across_top_head = row2 + ACROSS[1] + 0.2
for side in (-1, 1):
    for x in across_x:
        resistor(ACROSS, side * x, row2)
    bridge(side * across_x[0], side * across_x[1], across_top_head, ACROSS[0])
    bridge(side * across_x[1], side * across_x[2], across_bottom_head, ACROSS[0])

# if feed to the first shunt and across segments
for side in (-1, 1):
    rect("Metal2", side * (if_x - link_half), bar_y, side * (if_x + link_half), feed_y + link_half)
    rect("Metal2", side * (if_x + link_half), feed_y - link_half, side * (abs(shunt_chain[0]) - link_half),
         feed_y + link_half)
    for x in (abs(shunt_chain[0]), abs(across_x[0])):
        via(side * x, shunt_bottom_head, "Metal1", "Metal2", link_cuts, 1)
        rect("Metal2", side * x - link_half, feed_y, side * x + link_half, shunt_bottom_head)

# load switch above the shunt bank, fed from the head of xr_common on Metal4
# drains drop to a Metal2 strap, sources rise to a Metal3 strap under the vcc riser
shunt_x = shunt_chain[-1]
strap_y = shunt_top_head + 2.6
feed_half = max(0.3, width_for(SUPPLY_CURRENT, "Metal2") / 2)
switch_y = strap_y + feed_half + 1.0
switch_columns, switch_gates, switch_finger = mos(LOAD_SWITCH, 0.0, switch_y)
switch_top = switch_y + switch_finger
finger_current = SUPPLY_CURRENT * 2 / LOAD_SWITCH[2]
finger_half = max(0.105, width_for(finger_current, "Metal2") / 2)
for drain in switch_columns[1::2]:
    finger_column(drain, switch_y, switch_finger, "Metal1", "Metal2", finger_current)
    rect("Metal2", drain - finger_half, strap_y, drain + finger_half, switch_top - 0.1)
rect("Metal2", switch_columns[1] - finger_half, strap_y - feed_half, switch_columns[-2] + finger_half,
     strap_y + feed_half)
source_y = switch_top + 1.5
source_half = max(0.3, width_for(SUPPLY_CURRENT, "Metal3") / 2)
for source in switch_columns[0::2]:
    finger_column(source, switch_y, switch_finger, "Metal1", "Metal3", finger_current)
    rect("Metal3", source - finger_half, switch_y + 0.1, source + finger_half, source_y)
rect("Metal3", switch_columns[0] - finger_half, source_y - source_half, switch_columns[-1] + finger_half,
     source_y + source_half)
common_rows = math.ceil(cuts_for(SUPPLY_CURRENT) / 3)
# the head's further rows of cuts sit above it, away from the resistor body
common_via_y = common_top_head + (common_rows - 1) * CUT_PITCH / 2
via(0.0, common_via_y, "Metal1", "Metal4", 3, common_rows)
via(0.0, strap_y, "Metal2", "Metal4", 3, common_rows)
feed_riser = max(0.3, width_for(SUPPLY_CURRENT, "Metal4") / 2)
rect("Metal4", -feed_riser, common_via_y, feed_riser, strap_y)

# standby gate, taken up to Metal5 beyond the last source finger
standby_y = gate_strap(switch_gates, switch_top)
standby_x = switch_columns[-1] + 1.0
rect("Metal1", switch_gates[-1], standby_y - 0.15, standby_x + 0.15, standby_y + 0.15)
via(standby_x, standby_y, "Metal1", "Metal5")

# shunt switches beside the load switch, on the last shunt segments
# each drain drops to its shunt on Metal3, each source rises to the vcc rail on Metal3
row_y = switch_y
drain_half = max(0.2, width_for(BRANCH_CURRENT, "Metal3") / 2)
source_half = max(0.1, width_for(BRANCH_CURRENT / 2, "Metal3") / 2)
shunt_gates_y = []
shunt_sources = []
for side in (-1, 1):
    columns, gates, finger = mos(SHUNT_SWITCH, side * shunt_x, row_y)
    clearance = min(abs(columns[0]), abs(columns[-1])) - switch_columns[-1]
    assert clearance > 4.0, "the shunt switch runs into the load switch"
    shunt_sources += columns[0::2]
    drain = columns[1]
    finger_column(drain, row_y, finger, "Metal1", "Metal3", BRANCH_CURRENT)
    via(side * shunt_x, shunt_top_head, "Metal1", "Metal3", link_cuts, 1)
    rect("Metal3", drain - drain_half, shunt_top_head, drain + drain_half, row_y + finger - 0.1)
    shunt_gates_y.append(gate_strap(gates, row_y + finger))
    via(side * shunt_x, shunt_gates_y[-1], "Metal1", "Metal4")
    tap_x = side * (shunt_x - 3.5)
    for tap_y in (row_y + 2.5, switch_top - 2.5):
        place(pcell("ntap1", w=um(1.0), l=um(1.0)), tap_x - 0.5, tap_y - 0.5)
        via(tap_x, tap_y, "Metal1", "Metal3", 2, 2)

# across switch above the load switch, fed from the across resistors by two risers
across_y = switch_top + 3.5
across_columns, across_gates, across_finger = mos(ACROSS_SWITCH, 0.0, across_y)
lower_y = across_y + 1.2
upper_y = across_y + across_finger - 1.2
finger_vias(across_columns[1::2], lower_y)
finger_vias(across_columns[0::2], upper_y)
riser_x = abs(across_x[2])
rect("Metal2", -riser_x - 0.2, lower_y - 0.5, across_columns[-2] + 0.105, lower_y + 0.5)
rect("Metal2", across_columns[0] - 0.105, upper_y - 0.5, riser_x + 0.2, upper_y + 0.5)
for side, end_y in ((-1, lower_y), (1, upper_y)):
    via(side * riser_x, across_top_head, "Metal1", "Metal2", 3, 1)
    rect("Metal2", side * riser_x - 0.2, across_top_head, side * riser_x + 0.2, end_y + 0.5)
gate_y = gate_strap(across_gates, across_y + across_finger)
vcc_y = gate_y + 2.0

# range_b from the across gate down to both shunt gates
for side in (-1, 1):
    via(side * 1.5, gate_y, "Metal1", "Metal4")
    rect("Metal4", side * shunt_x - 0.25, shunt_gates_y[0], side * shunt_x + 0.25, gate_y + 0.25)
rect("Metal4", -shunt_x - 0.25, gate_y - 0.25, shunt_x + 0.25, gate_y + 0.25)

# vcc rail, fed by the shunt switch sources, the well ties and the load switch riser
for source in shunt_sources:
    finger_column(source, row_y, SHUNT_SWITCH[0] / SHUNT_SWITCH[2], "Metal1", "Metal3", BRANCH_CURRENT / 2)
    rect("Metal3", source - source_half, row_y + 0.1, source + source_half, vcc_y)
for side in (-1, 1):
    tap_x = side * (shunt_x - 3.5)
    rect("Metal3", tap_x - 0.3, row_y + 2.5, tap_x + 0.3, vcc_y)
rail_half = max(0.3, width_for(SUPPLY_CURRENT, "Metal3") / 2)
rect("Metal3", -shunt_x - 1.5, vcc_y - rail_half, shunt_x + 1.5, vcc_y + rail_half)
rect("Metal3", -rail_half, source_y, rail_half, vcc_y)
place(pcell("ntap1", w=um(1.0), l=um(1.0)), -0.5, switch_top + 1.3)
via(0.0, switch_top + 1.8, "Metal1", "Metal3", 2, 2)
label("Metal3", "vcc", 0, vcc_y)

# range inverter, one gate line across the well edge
inverter_y = vcc_y + 1.5
inverter_x = 0.415
p_columns, p_gates, p_finger = mos(INVERTER_P, inverter_x, inverter_y)
n_y = inverter_y + p_finger + 2.0
n_columns, n_gates, n_finger = mos(INVERTER_N, inverter_x, n_y, "nmosHV")
gate_x = p_gates[0]
rect("GatPoly", gate_x - 0.225, inverter_y + p_finger, gate_x + 0.225, n_y)
input_y = inverter_y + p_finger + 1.0
via(gate_x, input_y, "GatPoly", "Metal1")
rect("Metal1", -3.0, input_y - 0.1, gate_x + 0.13, input_y + 0.1)
label("Metal1", "lowgain", -2.8, input_y)
rect("Metal1", p_columns[0] - 0.08, vcc_y, p_columns[0] + 0.08, inverter_y)
via(p_columns[0], vcc_y, "Metal1", "Metal3")
rect("Metal1", p_columns[1] - 0.08, inverter_y + p_finger, p_columns[1] + 0.08, n_y)
rect("Metal1", p_columns[1] - 0.08, input_y - 0.15, 1.8, input_y + 0.15)
via(1.5, input_y, "Metal1", "Metal4")
rect("Metal4", 1.25, gate_y - 0.25, 1.75, input_y + 0.25)
rect("NWell", -shunt_x - 1.8, row_y - 1.0, shunt_x + 1.8, inverter_y + p_finger + 0.62)

# substrate ties and ground, kept clear of the well
tie_y = n_y + n_finger + 1.3
ptap(n_columns[0] + 0.1, tie_y)
rect("Metal1", n_columns[0] - 0.08, n_y + n_finger, n_columns[0] + 0.08, tie_y)
rail_x = if_x + 1.5
rect("Metal1", -rail_x - 0.5, tie_y - 0.25, rail_x + 0.5, tie_y + 0.25)
tie_rows = [-2.5, channel]
while tie_rows[-1] + 25.0 < tie_y - 3.0:
    tie_rows.append(tie_rows[-1] + 25.0)
for side in (-1, 1):
    rect("Metal1", side * (rail_x - 0.5), -3.0, side * (rail_x + 0.5), tie_y + 0.25)
    for y in tie_rows:
        ptap(side * rail_x, y)
label("Metal1", "gnd", -rail_x, channel)

# ties beside the quad, which the rails are too far from (LU.b)
for side in (-1, 1):
    for y in (-2.5, channel, row_top + 3.0):
        ptap(side * (lo_x + 2.0), y)
        rect("Metal1", side * (lo_x + 2.0), y - 0.25, side * rail_x, y + 0.25)

# standby line from edge to edge, so that both if sides see it alike
rect("Metal5", -rail_x - 0.5, standby_y - 0.2, rail_x + 0.5, standby_y + 0.2)
label("Metal5", "standby", -rail_x, standby_y)

if __name__ == "__main__":
    drawing.write("build/gds/navband_quad.gds")
