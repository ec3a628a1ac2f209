import math
import os
import sys

# largest dc currents in mA, from the runs named in the current density section: the header
# carries the whole core supply (conv at fast_hot, -40 c, low range, idd_ma 12.338), xr_lo_top
# and xr_lo_bottom the lo divider, the pmos mirror the replica feed, and each replica leg up to
# 1.5 times its share in the low range
HEADER_CURRENT = 12.4
LO_CURRENT = 1.3
FEED_CURRENT = 0.5
LEG_CURRENT = 0.25
GROUND_CURRENT = 2.5
NET_CURRENT = {"vcc_on": LO_CURRENT + 0.3, "gnd": LO_CURRENT + 0.5, "vb_lo": LO_CURRENT,
               "vb_cb": FEED_CURRENT, "pgate": 0.05, "vcc": 0.1}

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import CUT_PITCH, METAL1_LIMIT, MARGIN, Drawing, cuts_for, db, grid, strap_width, um, width_for  # noqa: E402

drawing = Drawing("navband_bias")
layout = drawing.layout
pcell, place, rect, label, via, via_box = (drawing.pcell, drawing.place, drawing.rect, drawing.label,
                                           drawing.via, drawing.via_box)
ptap = drawing.ptap


def current(net):
    return NET_CURRENT.get(net, 0.02)


# channels of horizontal Metal3 tracks, reached by Metal2 risers from the rows beside them; a net
# reached from both sides gets a lower and an upper track, so that no two risers meet, and a
# Metal4 trunk joins every track of a net
class Channel:
    def __init__(self, bottom, top):
        self.bottom, self.top = bottom, top
        self.keys, self.drops = [], []

    def add(self, net, side):
        if (net, side) not in self.keys:
            self.keys.append((net, side))

    def place_tracks(self):
        self.y, self.half, y = {}, {}, self.bottom + 0.8
        for key in sorted(self.keys, key=lambda key: key[1] == "upper"):
            half = max(0.2, width_for(current(key[0]), "Metal3") / 2)
            self.y[key] = y + half
            self.half[key] = half
            y += 2 * half + 0.6
        assert y < self.top, f"{len(self.keys)} tracks overflow the channel"
        self.span = {key: [math.inf, -math.inf] for key in self.keys}

    def widen(self, key, left, right):
        self.span[key][0] = min(self.span[key][0], left)
        self.span[key][1] = max(self.span[key][1], right)


def drop(channel, net, x, y, kind="column", load=None, box=None):
    """A Metal2 riser from a terminal at (x, y) to the net's track; box is a head or strip to fill with cuts."""
    side = "lower" if y < channel.bottom else "upper"
    channel.add(net, side)
    channel.drops.append(((net, side), x, y, kind, 0.02 if load is None else load, box))


def draw_drops(channel):
    risers = []
    for key, x, y, kind, load, box in channel.drops:
        track = channel.y[key]
        half = max(0.15, width_for(load, "Metal2") / 2)
        count = cuts_for(load)
        if box is not None:
            via_box(box, "Metal1", "Metal2", load)
            half = min(max(half, 0.15), box.width() / 2)
        elif kind == "column":
            via(x, y, "Metal1", "Metal2", 1, count)
        elif kind == "row":
            via(x, y, "Metal1", "Metal2", count, 1)
        rect("Metal2", x - half, y, x + half, track)
        via(x, track, "Metal2", "Metal3", count, 1)
        for other in risers:
            near = abs(other[0] - x) < other[1] + half + 0.25
            overlap = min(max(y, track), other[3]) > max(min(y, track), other[2]) - 0.3
            assert not (near and overlap), f"risers of {key} and {other[4]} collide at x={x:.2f}"
        risers.append((x, half, min(y, track), max(y, track), key))
        channel.widen(key, x - max(half, count * 0.2), x + max(half, count * 0.2))


def draw_tracks(channel):
    for key in channel.keys:
        left, right = channel.span[key]
        rect("Metal3", left - 0.2, channel.y[key] - channel.half[key], right + 0.2,
             channel.y[key] + channel.half[key])


# device helpers
def mos(kind, width, length, fingers, x_left, y_bottom):
    cell = pcell(kind, w=um(width), l=um(length), ng=str(fingers))
    place(cell, x_left, y_bottom)
    active = drawing.bbox(cell, "Activ")
    pitch = (active.width() - 0.3) / fingers
    columns = [x_left + 0.15 + pitch * i for i in range(fingers + 1)]
    gates = [column + 0.19 + length / 2 for column in columns[:-1]]
    return columns, gates, width / fingers


def gate_strap(gates, y, side, x_out):
    """Poly strap across the gates beyond one end of the fingers, taken out on Metal1 to x_out."""
    sign = 1 if side == "top" else -1
    middle = y + sign * 0.48
    rect("GatPoly", gates[0] - 0.225, middle - 0.3, gates[-1] + 0.225, middle + 0.3)
    for gate in gates:
        via(gate, middle, "GatPoly", "Metal1")
    rect("Metal1", min(gates[0] - 0.13, x_out - 0.15), middle - 0.15, max(gates[-1] + 0.13, x_out + 0.15),
         middle + 0.15)
    return middle


def small_mos(kind, size, x_left, y_bottom, nets, channel, facing):
    """A small device whose terminals all go to one channel; nets are drain, gate, source."""
    width, length, fingers = size
    columns, gates, finger = mos(kind, width, length, fingers, x_left, y_bottom)
    drain, gate, source = nets
    end = y_bottom + finger - 0.2 if facing == "up" else y_bottom + 0.2
    for index, column in enumerate(columns):
        drop(channel, source if index % 2 == 0 else drain, column, end)
    x_out = columns[0] - 0.7
    middle = gate_strap(gates, y_bottom if facing == "up" else y_bottom + finger,
                        "bottom" if facing == "up" else "top", x_out)
    rect("Metal1", x_out - 0.15, min(middle, end), x_out + 0.15, max(middle, end))
    drop(channel, gate, x_out, end)
    return columns[-1] + 1.8


def npn(x, y, channel, collector, base, emitter):
    """An npn13G2 Nx=1 centred on (x, y) with its terminals taken up; base == collector draws a diode."""
    place(pcell("npn13G2", Nx=1), x, y)
    rect("Metal1", x - 0.9, y + 1.01, x + 0.9, y + 1.36)
    if base == collector:
        rect("Metal1", x - 1.6, y - 1.26, x - 0.9, y - 1.02)
        rect("Metal1", x - 1.6, y + 1.01, x - 0.9, y + 1.36)
        rect("Metal1", x - 1.6, y - 1.26, x - 1.25, y + 1.36)
    else:
        rect("Metal1", x - 1.75, y - 1.26, x - 0.9, y - 1.02)
        rect("Metal1", x - 1.75, y - 1.26, x - 1.4, y + 2.2)
        drop(channel, base, x - 1.575, y + 2.0)
    drop(channel, collector, x + 0.6, y + 1.185, kind="row")
    if emitter == "gnd":
        rect("Metal2", x - 0.4, y - 0.7, x + 0.4, 1.6)
        via(x, 1.6, "Metal1", "Metal2", 2, 2)
    else:
        drop(channel, emitter, x, y + 0.77, kind="metal2")


def head_boxes(kind, width, length, x, y):
    inset = 0.15 if kind == "rhigh" else 0.13
    bottom = db.DBox(x + 0.02, y - 0.43 + (0.02 if kind == "rhigh" else 0), x + width - 0.02, y - inset)
    top = db.DBox(x + 0.02, y + length + inset, x + width - 0.02, y + length + 0.43 - (0.02 if kind == "rhigh" else 0))
    return bottom, top


def chain(kind, width, length, count, x, y, first, last, load=None):
    """count series segments of one resistor, side by side and joined head to head; returns the next free x."""
    # the split, reference and sense resistors carry up to 0.25 mA, the thin ones a few uA
    load = load or (0.25 if width >= 1.0 else 0.05)
    pitch = max(width + 0.9, 1.4)
    cell = pcell(kind, w=um(width), l=um(length))
    heads = []
    for index in range(count):
        place(cell, x + index * pitch, y)
        heads.append(head_boxes(kind, width, length, x + index * pitch, y))
    for index in range(count - 1):
        side = 1 if index % 2 == 0 else 0
        left, right = heads[index][side], heads[index + 1][side]
        rect("Metal1", left.left, left.bottom, right.right, left.top)
    drop(channel_low, first, heads[0][0].center().x, heads[0][0].center().y, box=heads[0][0], load=load)
    end = heads[-1][1] if count % 2 == 1 else heads[-1][0]
    channel = channel_high if count % 2 == 1 else channel_low
    drop(channel, last, end.center().x, end.center().y, box=end, load=load)
    return x + count * pitch + 0.6


# floor plan
RAIL_TOP = 3.2
ROW_TOP = 59.0
channel_low = Channel(ROW_TOP + 0.5, ROW_TOP + 46.0)
BAND = channel_low.top + 1.5
BAND_TOP = BAND + 55.0
channel_high = Channel(BAND_TOP, BAND_TOP + 46.0)
TOP_ROW = channel_high.top + 1.0

# replica legs, each a column drawn as the input stage draws its branch:
# npn above its four rppd copies, the switch at the foot
LEG_PITCH = 12.0
RESISTOR_PITCH = 3.6
leg_x0 = 79.0
for leg in (1, 2, 3):
    xc = leg_x0 + (leg - 1) * LEG_PITCH
    switch_y = 5.0
    columns, gates, finger = mos("nmosHV", 100.0, 0.45, 10, xc - 4.3, switch_y)
    for source in columns[0::2]:
        rect("Metal1", source - 0.15, 1.0, source + 0.15, switch_y + 0.5)
    r_c = [17.0 + RESISTOR_PITCH * i for i in range(4)]
    r_a = [38.4 + RESISTOR_PITCH * i for i in range(4)]
    for drain in columns[1::2]:
        via(drain, switch_y + finger / 2, "Metal1", "Metal2", 1, int((finger - 0.4) / CUT_PITCH))
        rect("Metal2", drain - 0.15, switch_y + 0.2, drain + 0.15, r_c[0] - 0.13)
        via(drain, r_c[0] - 0.28, "Metal1", "Metal2")
    gate_x = xc + 5.85
    middle = gate_strap(gates, switch_y + finger, "top", gate_x)
    drop(channel_low, "high_range" if leg == 3 else "vcc_on", gate_x, middle, load=0.01)
    rppd = pcell("rppd", w=um(10.0), l=um(1.6))
    for stack in (r_c, r_a):
        for index, y in enumerate(stack):
            place(rppd, xc - 5.0, y)
            if index:
                rect("Metal1", xc - 4.98, stack[index - 1] + 1.73, xc + 4.98, y - 0.13)
    bottom_y, top_y = 33.7, 55.1
    for y in (bottom_y, top_y):
        place(pcell("npn13G2", Nx=1), xc, y)
        rect("Metal1", xc - 0.9, y + 1.01, xc + 0.9, y + 1.36)
        rect("Metal1", xc - 1.6, y - 1.26, xc - 0.9, y - 1.02)
        rect("Metal1", xc - 1.6, y + 1.01, xc - 0.9, y + 1.36)
        rect("Metal1", xc - 1.6, y - 1.26, xc - 1.25, y + 1.36)
    # emitters down to the top head of the chain below, on Metal2 over the base strip
    for y, chain_top in ((bottom_y, r_c[-1]), (top_y, r_a[-1])):
        head = db.DBox(xc - 0.9, chain_top + 1.73, xc + 0.9, chain_top + 2.03)
        via_box(head, "Metal1", "Metal2", LEG_CURRENT)
        strap_width(1.8, LEG_CURRENT, "Metal2")
        rect("Metal2", xc - 0.9, head.bottom, xc + 0.9, y - 0.6)
    # leg_b: diode collector up to the bottom head of the r_a chain
    rect("Metal1", xc - 0.9, bottom_y + 1.01, xc + 0.9, r_a[0] - 0.13)
    drop(channel_low, "vb_cb", xc + 0.6, top_y + 1.185, kind="row", load=LEG_CURRENT)
    # substrate ties between the legs, on a Metal1 strip down to the rail beside the gate riser
    for y in (25.0, 45.0):
        ptap(xc + 6.0, y)
    rect("Metal1", xc + 6.2, 1.0, xc + 6.6, 45.3)

# reference, sense and stack devices, all taken up to the low channel
NPN_PITCH = 7.2
npn_y = 55.1
x = 6.0
for collector, base, emitter in (("stack", "stack", "stack_1"), ("stack_1", "stack_1", "stack_2"),
                                 ("stack_2", "stack_b", "gnd"), ("ref_b", "ref_b", "ref_e"),
                                 ("ref_b", "ref_b", "ref_e"), ("sense_c", "sense_b", "sense_e"),
                                 ("pref_c", "pref_b", "pref_e")):
    npn(x, npn_y, channel_low, collector, base, emitter)
    ptap(x + NPN_PITCH / 2, 49.0)
    rect("Metal1", x + NPN_PITCH / 2 - 0.3, 1.0, x + NPN_PITCH / 2 + 0.3, 49.0)
    x += NPN_PITCH
nmos_y = 46.0
x_left = x - NPN_PITCH / 2 + 2.0
for size, nets in (((40.0, 0.5, 4), ("iref", "iref", "ref_b")), ((20.0, 0.5, 2), ("sense_x", "iref", "sense_c")),
                   ((4.0, 1.0, 1), ("pgate", "vb_cb", "pref_c"))):
    x_left = small_mos("nmosHV", size, x_left + 0.7, nmos_y, nets, channel_low, "up") + 0.4
ptap(x_left + 0.5, nmos_y + 1.0)
rect("Metal1", x_left + 0.2, 1.0, x_left + 0.8, nmos_y + 1.0)
assert x_left + 1.0 < leg_x0 - 6.5, "the reference devices run into the legs"

# ground rail along the foot, with its ties
cell_right = 250.0
rect("Metal1", 0.0, 0.0, leg_x0 + 2 * LEG_PITCH + 7.0, RAIL_TOP)
strap_width(RAIL_TOP, GROUND_CURRENT, "Metal1")
for tap_x in range(2, int(leg_x0 + 2 * LEG_PITCH + 6), 4):
    ptap(tap_x, 1.6)
label("Metal1", "gnd", 2.0, 1.6)

# resistor band: every resistor upright, long ones folded into segments of at most 46.5 um,
# each shortened so that the chain keeps its total with the extra heads
x = 9.0
RHIGH_CHAINS = (
        ("rhigh", 0.5, 44.905, 16, "sense_c", "gnd"),
        ("rhigh", 0.5, 44.905, 16, "pref_c", "gnd"),
        ("rhigh", 0.5, 45.925, 4, "sense_x", "hyst"),
        ("rhigh", 0.5, 42.425, 4, "vcc_on", "stack_b"),
        ("rhigh", 0.5, 3.05, 1, "sense_x", "sense_xm"))
RPPD_CHAINS = (
        ("rppd", 0.5, 46.435, 6, "vb_cb", "vcc_on"),
        ("rppd", 1.0, 42.535, 9, "gnd", "stack_b"),
        ("rppd", 1.0, 38.365, 2, "stack_2", "stack_b"),
        ("rppd", 2.0, 37.0, 1, "vcc_on", "vb_quad"),
        ("rppd", 2.0, 31.0, 1, "stack", "vb_quad"),
        ("rppd", 2.0, 7.4, 1, "ref_e", "gnd"),
        ("rppd", 2.0, 14.8, 1, "sense_e", "gnd"),
        ("rppd", 1.0, 18.5, 1, "pref_e", "gnd"),
        ("rppd", 1.0, 3.4, 1, "ref_b", "sense_b"),
        ("rppd", 1.0, 3.4, 1, "ref_b", "pref_b"),
        ("rppd", 0.5, 14.2, 1, "sense_xm", "vcc"),
        ("rppd", 0.5, 3.5, 1, "cb_vcc", "vcc_on"),
        ("rppd", 0.5, 3.5, 1, "quad_vcc", "vcc_on"))
# the two kinds are 1.5 um further apart than resistors of one kind
for group in (RHIGH_CHAINS, RPPD_CHAINS):
    for kind, width, length, count, first, last in group:
        x = chain(kind, width, length, count, x, BAND, first, last)
    x += 1.5 if group is RHIGH_CHAINS else 0.0
for first, last, length in (("vb_lo", "vcc_on", 1.81), ("gnd", "vb_lo", 21.5)):
    x = chain("rppd", 2.0, length, 1, x, BAND, first, last, load=LO_CURRENT)
band_right = x

# decoupling caps beside the band, each plate taken to its track by a tab into the nearer channel
CAP_GAP = 4.0
cap_tabs = []


def cap(size, x_left, y_bottom, top_net, bottom_net, channel, facing, height=None):
    height = height or size
    place(pcell("cmim", w=um(size), l=um(height)), x_left, y_bottom)
    edge = y_bottom - 0.6 if facing == "down" else y_bottom + height + 0.6
    sign = -1 if facing == "down" else 1
    cap_tabs.append((channel, bottom_net, x_left + 2.0, edge, "Metal5"))
    cap_tabs.append((channel, top_net, x_left + size - 2.0, edge, "TopMetal1"))
    side = "upper" if facing == "down" else "lower"
    channel.add(bottom_net, side)
    channel.add(top_net, side)
    rect("TopMetal1", x_left + size - 3.0, y_bottom + height / 2, x_left + size - 1.0, edge + sign * 2.5)
    via(x_left + size - 2.0, edge + sign * 2.5, "Metal5", "TopMetal1")


cap_x = band_right + 3.0
cap(51.6, cap_x, BAND + 1.5, "vcc_on", "vb_lo", channel_low, "down")
small_x = cap_x + 51.6 + CAP_GAP + 1.2
cap(18.9, small_x, BAND + 1.5, "vb_cb", "gnd", channel_low, "down")
cap(21.2, small_x + 21.2 + CAP_GAP, BAND + 1.5, "vb_cb", "cb_vcc", channel_low, "down")
cap(22.2, small_x, BAND_TOP - 1.5 - 22.2, "vb_quad", "gnd", channel_high, "up")
cap(20.2, small_x + 22.2 + CAP_GAP, BAND_TOP - 1.5 - 20.2, "quad_vcc", "vb_quad", channel_high, "up")
# the pmos mirror's gate cap, narrow enough for the strip beside the vb_cb caps
cap(8.0, small_x + 2 * (21.2 + CAP_GAP), BAND + 1.5, "pgate", "gnd", channel_low, "down", height=20.8)

# header: four rows of 50 fingers of 10 um, sources up on Metal2 to vcc, drains up on Metal3 to vcc_on;
# rows of 10 um keep every finger within 20 um of a well tie (LU.a)
HEADER_X = 10.0
VCC_WIDTH = width_for(HEADER_CURRENT, "Metal2") + 0.1
HEADER_ROWS = 4
row_current = HEADER_CURRENT / HEADER_ROWS
strap = max(width_for(row_current, "Metal2"), width_for(row_current, "Metal3")) + 0.1
header_y = TOP_ROW + 1.5
finger_current = row_current / 25
header_rows = []
for row in range(HEADER_ROWS):
    y0 = header_y + row * (10.0 + strap + 2.6)
    columns, gates, finger = mos("pmosHV", 500.0, 0.45, 50, HEADER_X, y0)
    rows = int((finger - 0.2 + 0.22) / CUT_PITCH)
    assert rows >= cuts_for(finger_current)
    assert finger_current * MARGIN * (CUT_PITCH + 0.1) / finger <= 0.16 * METAL1_LIMIT
    strap_y = y0 + finger + 0.3
    for index, column in enumerate(columns):
        upper = "Metal2" if index % 2 == 0 else "Metal3"
        via(column, y0 + finger / 2, "Metal1", upper, 1, rows)
        rect(upper, column - 0.15, y0 + 0.1, column + 0.15, strap_y + strap / 2)
    strap_width(0.3, finger_current * 2, "Metal2")
    rect("Metal2", 0.0, strap_y, columns[-1] + 1.5, strap_y + strap)
    rect("Metal3", columns[0] - 0.15, strap_y, HEADER_X + 49.0, strap_y + strap)
    middle = gate_strap(gates, y0, "bottom", columns[0] - 0.7)
    rect("Metal1", columns[0] - 0.85, header_y - 0.48 - 0.15, columns[0] - 0.55, middle + 0.15)
    place(pcell("ntap1", w=um(1.0), l=um(1.0)), columns[-1] + 0.5, y0 + finger - 1.5)
    place(pcell("ntap1", w=um(1.0), l=um(1.0)), 5.0, y0 + finger - 1.5)
    via(5.5, y0 + finger - 1.0, "Metal1", "Metal2", 2, 2)
    for tap_x in (columns[10], columns[20], columns[30], columns[40]):
        place(pcell("ntap1", w=um(1.0), l=um(1.0)), tap_x - 0.5, strap_y + 0.7)
        via(tap_x, strap_y + 1.2, "Metal1", "Metal2", 2, 2)
    via(columns[-1] + 1.0, y0 + finger - 1.0, "Metal1", "Metal2", 2, 2)
    rect("Metal2", columns[-1] + 0.7, y0 + finger - 1.3, columns[-1] + 1.3, strap_y + 0.5)
    header_rows.append((strap_y, columns))
drop(channel_high, "standby", header_rows[0][1][0] - 0.7, header_y - 0.48, load=0.01)
rect("NWell", 4.4, header_y - 1.2, header_rows[-1][1][-1] + 1.9, header_rows[-1][0] + 2.6)
strap_width(VCC_WIDTH, HEADER_CURRENT, "Metal2")
vcc_bottom = channel_high.bottom + 1.0
rect("Metal2", 0.0, vcc_bottom, VCC_WIDTH, header_rows[-1][0] + strap)
label("Metal2", "vcc", VCC_WIDTH / 2, header_rows[0][0])

# vcc_on: both drain straps into a Metal4 riser, and from it a bus to the right edge
riser_x = HEADER_X + 49.0
bus_width = width_for(HEADER_CURRENT, "Metal4") + 0.1
bus_y = header_rows[0][0]
rect("Metal4", riser_x - bus_width, bus_y, riser_x, header_rows[-1][0] + strap)
for strap_y, columns in header_rows:
    via_box(db.DBox(riser_x - bus_width + 0.2, strap_y, riser_x - 0.2, strap_y + strap), "Metal3", "Metal4",
            row_current)
rect("Metal4", riser_x - bus_width, bus_y, cell_right, bus_y + bus_width)
label("Metal4", "vcc_on", cell_right - 1.0, bus_y + bus_width / 2)

# standby decision, facing down onto the high channel
decision_y = TOP_ROW + 1.5
x_left = riser_x + 3.0
decision_left = x_left
place(pcell("ntap1", w=um(1.0), l=um(1.0)), x_left, decision_y)
drop(channel_high, "vcc", x_left + 0.5, decision_y + 0.5, kind="row")
x_left += 1.5
for size, nets in (((4.0, 0.45, 1), ("clamp_m", "clamp_m", "vcc")), ((4.0, 0.45, 1), ("sense_x", "sense_x", "clamp_m")),
                   ((4.0, 0.45, 1), ("sensed", "sense_x", "vcc")), ((2.0, 0.45, 1), ("absent", "sensed", "vcc")),
                   ((4.0, 0.45, 1), ("present", "absent", "vcc")), ((60.0, 0.45, 6), ("standby", "present", "vcc"))):
    x_left = small_mos("pmosHV", size, x_left + 0.7, decision_y, nets, channel_high, "down")
place(pcell("ntap1", w=um(1.0), l=um(1.0)), x_left + 0.5, decision_y)
drop(channel_high, "vcc", x_left + 1.0, decision_y + 0.5, kind="row")
rect("NWell", decision_left - 0.6, decision_y - 1.0, x_left + 2.3, decision_y + 11.5)
x_left += 5.5
ptap(x_left + 0.5, decision_y + 0.5)
drop(channel_high, "gnd", x_left + 0.5, decision_y + 0.5, kind="row")
x_left += 1.5
for size, nets in (((0.5, 8.0, 1), ("sensed", "vcc", "gnd")), ((1.0, 0.45, 1), ("absent", "sensed", "gnd")),
                   ((2.0, 0.45, 1), ("present", "absent", "gnd")), ((1.0, 0.45, 1), ("hyst", "present", "gnd")),
                   ((0.5, 3.0, 1), ("standby", "present", "gnd")), ((1.0, 0.45, 1), ("high_range", "lowgain", "gnd"))):
    x_left = small_mos("nmosHV", size, x_left + 0.7, decision_y, nets, channel_high, "down")
ptap(x_left + 1.0, decision_y + 0.5)
drop(channel_high, "gnd", x_left + 1.0, decision_y + 0.5, kind="row")
x_left += 5.0

# pmos mirror: one row, units of two 2.5 um fingers, xm_pref split in two at the centre,
# xm_offset and xm_offset_high between the halves, a dummy finger at each end
UNIT = 2.5
mirror_top = TOP_ROW + 1.5 + 3.9
mirror_left = x_left
source_strap = mirror_top + 1.3


def mirror_half(x_left, drains, dummy_side):
    columns, gates, finger = mos("pmosHV", UNIT * 21, 2.0, 21, x_left, mirror_top - UNIT)
    dummy = 0 if dummy_side == "left" else 20
    for index, column in enumerate(columns):
        net = drains.get(index, "vcc_on")
        if net == "vcc_on":
            via(column, mirror_top - 0.2, "Metal1", "Metal3")
            rect("Metal3", column - 0.15, mirror_top - 0.3, column + 0.15, source_strap + 0.5)
        else:
            drop(channel_high, net, column, mirror_top - UNIT + 0.2)
    strap_gates = [gate for index, gate in enumerate(gates) if index != dummy]
    rect("GatPoly", strap_gates[0] - 0.225, mirror_top + 0.18, strap_gates[-1] + 0.225, mirror_top + 0.78)
    for gate in strap_gates:
        via(gate, mirror_top + 0.48, "GatPoly", "Metal1")
    rect("GatPoly", gates[dummy] - 0.225, mirror_top, gates[dummy] + 0.225, mirror_top + 0.78)
    via(gates[dummy], mirror_top + 0.48, "GatPoly", "Metal1")
    outer = columns[0] if dummy_side == "left" else columns[-1]
    rect("Metal1", min(outer, gates[dummy]) - 0.13, mirror_top + 0.33, max(outer, gates[dummy]) + 0.13,
         mirror_top + 0.63)
    rect("Metal1", outer - 0.08, mirror_top - 0.2, outer + 0.08, mirror_top + 0.63)
    return columns, strap_gates


left_drains = {2 * unit: "vb_cb" for unit in range(1, 10)}
left_drains[20] = "pgate"
left_columns, left_gates = mirror_half(mirror_left + 0.7, left_drains, "left")
offset_x = left_columns[-1] + 1.8
columns, gates, finger = mos("pmosHV", 3.9, 2.0, 1, offset_x, mirror_top - 3.9)
via(columns[0], mirror_top - 0.2, "Metal1", "Metal3")
rect("Metal3", columns[0] - 0.15, mirror_top - 0.3, columns[0] + 0.15, source_strap + 0.5)
drop(channel_high, "stack_b", columns[1], mirror_top - 3.9 + 0.2)
rect("GatPoly", gates[0] - 0.225, mirror_top + 0.18, gates[0] + 0.225, mirror_top + 0.78)
via(gates[0], mirror_top + 0.48, "GatPoly", "Metal1")
pgate_x = columns[1] + 1.2
high_x = pgate_x + 1.2
columns, gates, finger = mos("pmosHV", 0.4, 2.0, 1, high_x, mirror_top - 0.4)
via(columns[0], mirror_top - 0.2, "Metal1", "Metal3")
rect("Metal3", columns[0] - 0.15, mirror_top - 0.3, columns[0] + 0.15, source_strap + 0.5)
drop(channel_high, "offset_high", columns[1], mirror_top - 0.2)
rect("GatPoly", gates[0] - 0.225, mirror_top + 0.18, gates[0] + 0.225, mirror_top + 0.78)
via(gates[0], mirror_top + 0.48, "GatPoly", "Metal1")
right_drains = {2 * unit + 1: "vb_cb" for unit in range(1, 10)}
right_drains[1] = "pgate"
right_columns, right_gates = mirror_half(columns[1] + 1.8, right_drains, "right")
rect("Metal1", left_gates[0] - 0.13, mirror_top + 0.33, right_gates[-1] + 0.13, mirror_top + 0.63)
via(pgate_x, mirror_top + 0.48, "Metal1", "Metal2")
drop(channel_high, "pgate", pgate_x, mirror_top + 0.48, kind="metal2")
rect("Metal3", left_columns[0] - 0.15, source_strap, right_columns[-1] + 0.15, source_strap + 1.0)
mirror_right = right_columns[-1]
# one thick-oxide region over the whole mirror, since the offset devices sit closer than its space rule
THICK_OXIDE = layout.layer(44, 0)
drawing.top.shapes(THICK_OXIDE).insert(db.DBox(left_columns[0] - 0.8, mirror_top - 4.52, mirror_right + 0.8,
                                               mirror_top + 0.62))

# range inverter p side and the offset switch, in the mirror's well
x_left = mirror_right + 0.6
x_left = small_mos("pmosHV", (2.0, 0.45, 1), x_left + 0.7, decision_y, ("high_range", "lowgain", "vcc_on"),
                   channel_high, "down")
x_left = small_mos("pmosHV", (1.0, 0.45, 1), x_left + 0.7, decision_y, ("stack_b", "lowgain", "offset_high"),
                   channel_high, "down")
place(pcell("ntap1", w=um(1.0), l=um(1.0)), x_left + 0.5, decision_y)
drop(channel_high, "vcc_on", x_left + 1.0, decision_y + 0.5, kind="row")
tap_x = left_columns[0]
while tap_x < mirror_right:
    place(pcell("ntap1", w=um(1.0), l=um(1.0)), tap_x - 0.5, source_strap + 1.8)
    via(tap_x, source_strap + 2.3, "Metal1", "Metal3", 2, 2)
    rect("Metal3", tap_x - 0.4, source_strap + 0.5, tap_x + 0.4, source_strap + 2.3)
    tap_x += 15.0
rect("NWell", mirror_left - 0.5, decision_y - 1.0, x_left + 2.3, source_strap + 3.3)
via(mirror_left + 3.0, source_strap + 0.5, "Metal3", "Metal4", 2, 2)
rect("Metal4", mirror_left + 2.6, source_strap + 0.2, mirror_left + 3.4, bus_y + 1.0)
cell_right = max(cell_right, x_left + 4.0)

# tracks, trunks between the channels and the pins
for channel in (channel_low, channel_high):
    channel.place_tracks()
    draw_drops(channel)
trunk_x = 9.0
nets = sorted({key[0] for channel in (channel_low, channel_high) for key in channel.keys})
for net in nets:
    tracks = [(channel, key) for channel in (channel_low, channel_high) for key in channel.keys if key[0] == net]
    if len(tracks) < 2 and net not in ("gnd", "vcc_on"):
        continue
    x = riser_x + 1.5 if net == "vcc_on" else trunk_x
    half = max(0.25, width_for(current(net), "Metal4") / 2)
    count = cuts_for(current(net))
    ys = [channel.y[key] for channel, key in tracks]
    bottom = 1.6 if net == "gnd" else min(ys)
    top = bus_y + 1.0 if net == "vcc_on" else max(ys)
    rect("Metal4", x - half, bottom, x + half, top)
    for channel, key in tracks:
        via(x, channel.y[key], "Metal3", "Metal4", count, 1)
        channel.widen(key, x - count * 0.2, x + count * 0.2)
    if net == "gnd":
        via(x, 1.6, "Metal1", "Metal4", count, 2)
    if net != "vcc_on":
        trunk_x += 2 * half + 1.0
assert trunk_x < riser_x - 1.0, "the trunks run into the vcc_on riser"
for channel, net, x, edge, layer in cap_tabs:
    key = (net, "upper" if channel.y.get((net, "upper")) else "lower")
    key = (net, "upper") if edge > channel.top else (net, "lower")
    track = channel.y[key]
    count = cuts_for(current(net))
    if layer == "Metal5":
        rect("Metal5", x - 1.0, min(edge, track), x + 1.0, max(edge, track))
    else:
        pad = edge + (2.5 if track > edge else -2.5)
        rect("Metal5", x - 0.5, min(pad, track), x + 0.5, max(pad, track))
    via(x, track, "Metal3", "Metal5", count, 1)
    channel.widen(key, x - count * 0.2, x + count * 0.2)
vcc_key = ("vcc", "upper")
via(VCC_WIDTH / 2, channel_high.y[vcc_key], "Metal2", "Metal3", 3, 1)
channel_high.widen(vcc_key, 0.5, 0.5)
for net, channel, side in (("iref", channel_low, "left"), ("lowgain", channel_high, "left"),
                           ("vb_cb", channel_low, "right"), ("vb_lo", channel_low, "right"),
                           ("vb_quad", channel_high, "right"), ("absent", channel_high, "right")):
    key = [key for key in channel.keys if key[0] == net][0]
    if side == "left":
        channel.widen(key, 0.2, 0.2)
        label("Metal3", net, 0.5, channel.y[key])
    else:
        channel.widen(key, cell_right - 0.2, cell_right - 0.2)
        label("Metal3", net, cell_right - 0.5, channel.y[key])
key = [key for key in channel_high.keys if key[0] == "standby"][0]
label("Metal3", "standby", channel_high.span[key][0] + 0.5, channel_high.y[key])
for channel in (channel_low, channel_high):
    draw_tracks(channel)

if __name__ == "__main__":
    drawing.write("build/gds/navband_bias.gds")
