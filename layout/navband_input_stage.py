import math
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

# kit dc limits (sg13g2 tech lef), in mA a cut and mA/um, and the margin kept for later bias changes
VIA_LIMIT = 0.4
METAL1_LIMIT = 1.0
METAL_LIMIT = 2.0
MARGIN = 1.25

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
os.environ["KLAYOUT_PATH"] = TECH
sys.path += [os.path.join(TECH, "python"),
             os.path.join(TECH, "python/pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401 (registers SG13_dev)

LAYERS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}
CUT_PITCH = 0.41

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("navband_input_stage")
library = db.Library.library_by_name("SG13_dev")


def um(value):
    return f"{value:g}u"


def grid(value):
    return round(value / 0.005) * 0.005


def pcell(name, **params):
    declaration = library.layout().pcell_declaration(name)
    return layout.add_pcell_variant(library, declaration.id(), params)


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell, db.DTrans(grid(x), grid(y))))


def boxes(cell, name):
    region = db.Region(layout.cell(cell).begin_shapes_rec(layout.layer(LAYERS[name], 0)))
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()),
                  key=lambda box: (box.bottom, box.left))


def rect(name, x1, y1, x2, y2):
    box = db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
    top.shapes(layout.layer(LAYERS[name], 0)).insert(box)


def cover(name, box):
    rect(name, box.left, box.bottom, box.right, box.top)


def label(name, text, x, y):
    top.shapes(layout.layer(LAYERS[name], 25)).insert(db.DText(text, grid(x), grid(y)))


def cuts_for(current):
    return max(1, math.ceil(current * MARGIN / VIA_LIMIT - 1e-9))


def width_for(current, layer):
    limit = METAL1_LIMIT if layer == "Metal1" else METAL_LIMIT
    return math.ceil(current * MARGIN / limit / 0.01 - 1e-9) * 0.01


def cuts(length):
    return max(1, int((length - 0.1 + 0.22) / CUT_PITCH))


# the array fills its box; the script stops where that is fewer cuts than the current needs
def via(box, bottom, upper, current):
    columns, rows = cuts(box.width()), cuts(box.height())
    assert columns * rows >= cuts_for(current), f"{columns * rows} cuts for {current:.3f} mA at {box}"
    place(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows),
          box.center().x, box.center().y)


def strap_width(width, current, layer):
    assert width >= width_for(current, layer) - 1e-9, f"{width:.3f} um of {layer} for {current:.3f} mA"


def ptap(x, y):
    place(pcell("ptap1", w=um(0.78), l=um(0.78)), x - 0.39, y - 0.39)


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
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/navband_input_stage.gds"
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    layout.write(output)
