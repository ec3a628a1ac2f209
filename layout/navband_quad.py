import math
import os
import sys

# device sizes in um, as in spice/navband_quad.spice
QUAD_NX = 2
LOAD = (2.0, 172.0)
COMMON = (2.0, 29.0)
SHUNT = (1.0, 170.0)
ACROSS = (2.0, 59.8)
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

# resistor bank, mirrored about x = 0
resistor_bottom = cap_top + 3.0
across_x = COMMON[0] / 2 + 2.0 + ACROSS[0] / 2
load_x = across_x + ACROSS[0] / 2 + 1.0 + LOAD[0] / 2
shunt_x = load_x + LOAD[0] / 2 + 1.0 + SHUNT[0] / 2
load_top = resistor_bottom + LOAD[1]
for side in (-1, 1):
    resistor(LOAD, side * load_x, resistor_bottom)
    resistor(SHUNT, side * shunt_x, resistor_bottom)
    resistor(ACROSS, side * across_x, resistor_bottom)
resistor(COMMON, 0.0, load_top - COMMON[1])

# if bars and capacitor plates
bar_y = resistor_bottom - 0.2
bar_half = max(0.25, width_for(BRANCH_CURRENT, "Metal2") / 2)
riser_half = max(0.3, width_for(BRANCH_CURRENT, "Metal3") / 2)
for side, name in ((-1, "if_q_p"), (1, "if_q_n")):
    rect("Metal2", side * (shunt_x + SHUNT[0] / 2), bar_y - bar_half, side * 0.7, bar_y + bar_half)
    for x_end, width, current in ((load_x, LOAD[0], BRANCH_CURRENT), (shunt_x, SHUNT[0], BRANCH_CURRENT),
                                  (across_x, ACROSS[0], ACROSS_CURRENT)):
        via(side * x_end, bar_y, "Metal1", "Metal2", max(2 if width < 2 else 3, cuts_for(current)), 1)
    rect("Metal3", side * (1.0 + riser_half), collector_low[0] if side > 0 else channel - 0.3,
         side * (1.0 - riser_half), bar_y + 0.15)
    via_array(side * 1.0, bar_y, "Metal2", "Metal3", BRANCH_CURRENT, 2)
    label("Metal2", name, side * (load_x + 1.5), bar_y)
plate_x = shunt_x - 1.0
via(-plate_x, bar_y, "Metal2", "TopMetal1", 2, 2)
rect("TopMetal1", -plate_x - 0.82, cap_top - 2.0, -CAP[0] / 2 + 1.2, bar_y + 0.82)
via(plate_x, bar_y, "Metal2", "Metal5", 2, 2)
rect("Metal5", plate_x + 0.35, cap_top - 2.0, CAP[0] / 2 - 1.2, bar_y + 0.31)

# load common node and shared resistor
common_strap = max(0.26, width_for(BRANCH_CURRENT, "Metal1"))
rect("Metal1", -load_x - LOAD[0] / 2 + 0.02, load_top + 0.07, load_x + LOAD[0] / 2 - 0.02,
     load_top + 0.07 + common_strap)
common_foot = load_top - COMMON[1] - 0.2
# the feed's further rows of cuts sit below the resistor head, away from its body
common_columns = 3
common_rows = math.ceil(cuts_for(SUPPLY_CURRENT) / common_columns)
via(0.0, common_foot - (common_rows - 1) * CUT_PITCH / 2, "Metal1", "Metal2", common_columns, common_rows)

# load switch below xr_common
# drains rise to the resistor on Metal2, sources drop to a Metal3 strap that the vcc riser reaches
switch_top = common_foot - 6.0
switch_columns, switch_gates, switch_finger = mos(LOAD_SWITCH, 0.0, switch_top - LOAD_SWITCH[0] / LOAD_SWITCH[2])
switch_y = switch_top - switch_finger
assert across_x - 0.2 > switch_columns[-1] + 0.4, "the across risers run into the load switch"
finger_current = SUPPLY_CURRENT * 2 / LOAD_SWITCH[2]
finger_half = max(0.105, width_for(finger_current, "Metal2") / 2)
feed_half = max(0.3, width_for(SUPPLY_CURRENT, "Metal2") / 2)
feed_y = switch_top + 2.7 + feed_half
for drain in switch_columns[1::2]:
    finger_column(drain, switch_y, switch_finger, "Metal1", "Metal2", finger_current)
    rect("Metal2", drain - finger_half, switch_y + 0.1, drain + finger_half, feed_y)
rect("Metal2", switch_columns[1] - finger_half, feed_y - feed_half, switch_columns[-2] + finger_half,
     feed_y + feed_half)
rect("Metal2", -feed_half, feed_y, feed_half, common_foot)
source_y = switch_y - 1.0
source_half = max(0.3, width_for(SUPPLY_CURRENT, "Metal3") / 2)
for source in switch_columns[0::2]:
    finger_column(source, switch_y, switch_finger, "Metal1", "Metal3", finger_current)
    rect("Metal3", source - finger_half, source_y, source + finger_half, switch_top - 0.1)
rect("Metal3", switch_columns[0] - finger_half, source_y - source_half, switch_columns[-1] + finger_half,
     source_y + source_half)

# standby gate, taken up to Metal4
standby_y = gate_strap(switch_gates, switch_top)
standby_x = switch_columns[0] + 0.07
rect("Metal1", standby_x, standby_y - 0.15, switch_gates[0], standby_y + 0.15)
via(standby_x, standby_y, "Metal1", "Metal4")

# well ties at both ends, since one leaves the far end of the fingers over 20 um away (LU.a)
tap_y = source_y - source_half - 1.5
for y in (tap_y, switch_top + 1.8):
    place(pcell("ntap1", w=um(1.0), l=um(1.0)), -0.5, y - 0.5)
    via(0.0, y, "Metal1", "Metal3", 2, 2)
rect("NWell", switch_columns[0] - 0.9, tap_y - 1.0, switch_columns[-1] + 0.9, switch_top + 2.8)

# across switch, fed from the across resistors by two risers
row_y = max(load_top, resistor_bottom + SHUNT[1]) + 2.5
across_columns, across_gates, across_finger = mos(ACROSS_SWITCH, 0.0, row_y)
assert across_x - 0.2 > across_columns[-1] + 0.4, "the across risers run into the switch"
lower_y = row_y + 1.2
upper_y = row_y + across_finger - 1.2
finger_vias(across_columns[1::2], lower_y)
finger_vias(across_columns[0::2], upper_y)
rect("Metal2", -across_x - 0.2, lower_y - 0.5, across_columns[-2] + 0.105, lower_y + 0.5)
rect("Metal2", across_columns[0] - 0.105, upper_y - 0.5, across_x + 0.2, upper_y + 0.5)
across_top = resistor_bottom + ACROSS[1] + 0.2
for side, end_y in ((-1, lower_y), (1, upper_y)):
    via(side * across_x, across_top, "Metal1", "Metal2", 3, 1)
    rect("Metal2", side * (across_x - 0.2), across_top, side * (across_x + 0.2), end_y + 0.5)
gate_y = gate_strap(across_gates, row_y + across_finger)
vcc_y = row_y + across_finger + 2.0

# shunt switches and well ties
# drain down to the shunt resistor on Metal2, each source straight up to the vcc rail on Metal3
shunt_top = resistor_bottom + SHUNT[1] + 0.2
drain_half = max(0.2, width_for(BRANCH_CURRENT, "Metal2") / 2)
source_half = max(0.1, width_for(BRANCH_CURRENT / 2, "Metal3") / 2)
for side in (-1, 1):
    columns, gates, finger = mos(SHUNT_SWITCH, side * shunt_x, row_y)
    drain = columns[1]
    finger_column(drain, row_y, finger, "Metal1", "Metal2", BRANCH_CURRENT)
    via(drain, shunt_top, "Metal1", "Metal2", cuts_for(BRANCH_CURRENT), 1)
    rect("Metal2", drain - drain_half, shunt_top, drain + drain_half, row_y + finger - 0.1)
    for source in columns[0::2]:
        finger_column(source, row_y, finger, "Metal1", "Metal3", BRANCH_CURRENT / 2)
        rect("Metal3", source - source_half, row_y + 0.1, source + source_half, vcc_y)
    gate_strap(gates, row_y + finger)
    via(side * shunt_x, gate_y, "Metal1", "Metal4")
    via(side * 1.5, gate_y, "Metal1", "Metal4")
    tap_x = side * (load_x - 1.0)
    place(pcell("ntap1", w=um(1.0), l=um(1.0)), tap_x - 0.5, row_y + 2.0)
    via(tap_x, row_y + 2.5, "Metal1", "Metal3", 2, 2)
    rect("Metal3", tap_x - 0.3, row_y + 2.5, tap_x + 0.3, vcc_y)
rect("Metal4", -shunt_x, gate_y - 0.25, shunt_x, gate_y + 0.25)
rail_half = max(0.3, width_for(SUPPLY_CURRENT, "Metal3") / 2)
rect("Metal3", -shunt_x - 1.0, vcc_y - rail_half, shunt_x + 1.0, vcc_y + rail_half)
rect("Metal3", -rail_half, tap_y, rail_half, vcc_y)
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
rail_x = shunt_x + 3.0
rect("Metal1", -rail_x - 0.5, tie_y - 0.25, rail_x + 0.5, tie_y + 0.25)
tie_rows = [-2.5, channel]
while tie_rows[-1] + 25.0 < row_y - 3.0:
    tie_rows.append(tie_rows[-1] + 25.0)
for side in (-1, 1):
    rect("Metal1", side * (rail_x - 0.5), -3.0, side * (rail_x + 0.5), tie_y + 0.25)
    for y in tie_rows:
        ptap(side * rail_x, y)
label("Metal1", "gnd", -rail_x, channel)

# standby line from edge to edge, so that both if sides see it alike
rect("Metal4", -rail_x - 0.5, standby_y - 0.2, rail_x + 0.5, standby_y + 0.2)
label("Metal4", "standby", -rail_x, standby_y)

if __name__ == "__main__":
    drawing.write("build/gds/navband_quad.gds")
