import os
import sys

# device sizes in um, as in spice/navband_input_stage.spice
NPN_NX = 4
EMITTER_RESISTOR = (10.0, 1.6)
BLOCK_CAP = (73.0, 73.0)

# largest dc current of one branch in mA: conv at fast_hot, lowgain=1, f_lo 5 GHz,
# extracted core (branch_b_ma 0.934). each device, emitter resistor, rf_in and c_m
# carry one branch, gnd carries both, and vb_cb only base current (beta above 20)
BRANCH_CURRENT = 0.934
GROUND_CURRENT = 2 * BRANCH_CURRENT
BASE_CURRENT = 2 * BRANCH_CURRENT / 20

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing, db, grid, strap_width, um, width_for  # noqa: E402

drawing = Drawing("navband_input_stage")
layout = drawing.layout
pcell, place, boxes, rect, cover = drawing.pcell, drawing.place, drawing.boxes, drawing.rect, drawing.cover
label, ptap = drawing.label, drawing.ptap
# the array fills its box; the script stops where that is fewer cuts than the current needs
via = drawing.via_box


def overlap(first, second):
    left, right = max(first.left, second.left), min(first.right, second.right)
    assert right - left > 1.0, "a strap has less than 1 um to land on"
    return left, right


# npn13G2 cell features, local to its origin
npn = pcell("npn13G2", Nx=NPN_NX)
npn_box = layout.cell(npn).dbbox()
emitter = boxes(npn, "Metal2")[0]
strips = [box for box in boxes(npn, "Metal1") if box.height() < 0.5]
base, collector = strips[0], strips[-1]
pitch_x = npn_box.width()
pitch_y = npn_box.height()


def device(column, row):
    shift = db.DVector(column - npn_box.center().x, row)
    place(npn, shift.x, shift.y)
    return {name: feature.moved(shift) for name, feature in
            (("emitter", emitter), ("base", base), ("collector", collector))}


# mirror pair below, common-base pair above, both rows facing the same way
mirror_diode = device(-pitch_x / 2, 0.0)
mirror_out = device(pitch_x / 2, 0.0)
common_base = device(-pitch_x / 2, pitch_y)
cascode = device(pitch_x / 2, pitch_y)

# emitter resistors in one row with a dummy at each end
width, length = EMITTER_RESISTOR
rppd = pcell("rppd", w=um(width), l=um(length))
rppd_box = layout.cell(rppd).dbbox()
bottom_head, top_head = boxes(rppd, "Metal1")
resistor_pitch = rppd_box.width() + 0.6
resistor_y = npn_box.bottom - 1.0 - rppd_box.top
resistors = []
for index in range(-2, 3):
    shift = db.DVector(grid(index * resistor_pitch - width / 2), grid(resistor_y))
    place(rppd, shift.x, shift.y)
    resistors.append({"bottom": bottom_head.moved(shift), "top": top_head.moved(shift)})
dummy_left, diode_resistor, input_resistor, output_resistor, dummy_right = resistors
strap_y = resistor_y + rppd_box.bottom - 1.0
strap_bottom = strap_y - max(0.5, width_for(GROUND_CURRENT, "Metal1"))
plate_top = strap_bottom - 1.0

# rf_in: mirror bases, diode collector and a riser to the cap plate
# the diode's collector strip is widened upwards, because the cell's 0.44 um carries the whole branch
collector_width = max(mirror_diode["collector"].height(), width_for(BRANCH_CURRENT, "Metal1"))
collector_top = mirror_diode["collector"].bottom + collector_width
loop_width = max(0.9, width_for(BRANCH_CURRENT, "Metal1"))
loop = db.DBox(mirror_diode["base"].left - 0.45 - loop_width, mirror_diode["base"].bottom,
               mirror_diode["base"].left - 0.45, collector_top)
rect("Metal1", loop.left, mirror_diode["base"].bottom, mirror_out["base"].right, mirror_diode["base"].top)
rect("Metal1", loop.left, mirror_diode["collector"].bottom, mirror_diode["collector"].right,
     collector_top)
cover("Metal1", loop)
via(loop, "Metal1", "Metal5", BRANCH_CURRENT)

# c_m: mirror output collector straight up to the cascode emitter
via(mirror_out["collector"], "Metal1", "Metal2", BRANCH_CURRENT)
strap_width(mirror_out["collector"].width(), BRANCH_CURRENT, "Metal2")
rect("Metal2", mirror_out["collector"].left, mirror_out["collector"].center().y - 0.1,
     mirror_out["collector"].right, cascode["emitter"].bottom + 0.3)

# resistor top heads on Metal2 bars
for resistor in (diode_resistor, input_resistor, output_resistor):
    via(resistor["top"], "Metal1", "Metal2", BRANCH_CURRENT)
    cover("Metal2", resistor["top"])

# e_d and e_m
for resistor, pair in ((diode_resistor, mirror_diode), (output_resistor, mirror_out)):
    left, right = overlap(resistor["top"], pair["emitter"])
    strap_width(right - left, BRANCH_CURRENT, "Metal2")
    rect("Metal2", left, resistor["top"].bottom, right, pair["emitter"].bottom + 0.3)

# e_cb on Metal3 over the mirror pair
head, emitter_cb = input_resistor["top"], common_base["emitter"]
left, right = overlap(head, emitter_cb)
strap_width(right - left, BRANCH_CURRENT, "Metal3")
via(db.DBox(left, head.bottom, right, head.top), "Metal2", "Metal3", BRANCH_CURRENT)
via(db.DBox(left, emitter_cb.bottom, right, emitter_cb.top), "Metal2", "Metal3", BRANCH_CURRENT)
rect("Metal3", left, head.bottom, right, emitter_cb.top)

# dc block, top plate on the pin and bottom plate on rf_in
cap = pcell("cmim", w=um(BLOCK_CAP[0]), l=um(BLOCK_CAP[1]))
cap_box = layout.cell(cap).dbbox()
place(cap, -BLOCK_CAP[0] / 2, plate_top - cap_box.top)
label("TopMetal1", "rf", 0.0, plate_top - cap_box.top + 1.0)
head = input_resistor["bottom"]
via(head, "Metal1", "Metal5", BRANCH_CURRENT)
rect("Metal5", head.left, plate_top - 0.5, head.right, head.top)
riser_half = max(1.0, width_for(BRANCH_CURRENT, "Metal5") / 2)
rect("Metal5", loop.center().x - riser_half, plate_top - 0.5, loop.center().x + riser_half, loop.top)

# vb_cb across both common-base bases
reach = pitch_x + 0.15
rect("Metal1", -reach, common_base["base"].bottom, reach, common_base["base"].top)
pad = db.DBox(reach, common_base["base"].center().y - 0.35, reach + 1.2, common_base["base"].center().y + 0.35)
cover("Metal1", pad)
via(pad, "Metal1", "Metal3", BASE_CURRENT)
cover("Metal3", pad)
label("Metal3", "vb_cb", pad.center().x, pad.center().y)

# branch outputs, leaving upwards side by side
output_top = pitch_y + npn_box.top + 1.0
strap_width(3.8, BRANCH_CURRENT, "Metal2")
for pair, name in ((common_base, "branch_a"), (cascode, "branch_b")):
    via(pair["collector"], "Metal1", "Metal2", BRANCH_CURRENT)
    middle = pair["collector"].center().x
    rect("Metal2", middle - 1.9, pair["collector"].center().y - 0.1, middle + 1.9, output_top)
    label("Metal2", name, middle, output_top - 0.5)

# ground strap under the resistor row, wide enough for both branches to leave at either end
strap_half = -dummy_left["bottom"].left + 1.2
rect("Metal1", -strap_half, strap_bottom, strap_half, strap_y)
for resistor in (dummy_left, diode_resistor, output_resistor, dummy_right):
    head = resistor["bottom"]
    rect("Metal1", head.left, strap_y - 0.1, head.right, head.top)
for resistor, side in ((dummy_left, -1), (dummy_right, 1)):
    outer = resistor["bottom"].left if side < 0 else resistor["bottom"].right
    rect("Metal1", outer, strap_y - 0.1, outer + side * 0.5, resistor["top"].top)

# substrate ties and rails, the rails passing between the resistors
rail_x = 1.5 * resistor_pitch
for side in (-1, 1):
    rect("Metal1", side * (rail_x - 0.3), strap_bottom, side * (rail_x + 0.3), pitch_y + 0.5)
    for y in (0.2, pitch_y + 0.2):
        ptap(side * rail_x, y)
    ptap(side * rail_x, strap_y - 0.4)
label("Metal1", "gnd", -rail_x, strap_y - 0.4)

if __name__ == "__main__":
    drawing.write("build/gds/navband_input_stage.gds")
