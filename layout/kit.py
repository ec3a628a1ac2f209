"""Kit set-up and the few drawing helpers that every layout script of the mixer shares.

The kit's PCells come from the SG13_dev library of ihp-sg13g2; each script places them and draws
its own routes with the helpers below: rectangles, via stacks, pin labels, substrate ties, and the
via and strap sizes that the kit's DC current limits ask for. There is no router and no generator.
"""

import math
import os
import shutil
import sys
import tempfile

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
os.environ["KLAYOUT_PATH"] = TECH
sys.path += [os.path.join(TECH, "python"),
             os.path.join(TECH, "python/pycell4klayout-api/source/python")]

# the PCell library writes each preprocessed module to one fixed name in the temporary folder and
# deletes it after import, so drawings built side by side deleted each other's files; each process
# gets a folder of its own
tempfile.tempdir = tempfile.mkdtemp(prefix="navband_pcells_")

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401 (registers SG13_dev)

shutil.rmtree(tempfile.tempdir, ignore_errors=True)
tempfile.tempdir = None

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50,
    "Metal5": 67, "TopMetal1": 126, "NWell": 31,
}
# the layers a via stack climbs, from poly to the top metal
STACK = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
# pin purpose of each metal
PIN = 25

# the kit's DC limits (sg13g2 tech LEF, DCCURRENTDENSITY AVERAGE) in mA a cut and mA/um, and the
# margin kept above the largest current for later bias changes
VIA_LIMIT = 0.4
METAL1_LIMIT = 1.0
METAL_LIMIT = 2.0
MARGIN = 1.25
# Via1 cut pitch of the kit's via_stack cell
CUT_PITCH = 0.41
GRID = 0.005


def um(value):
    return f"{value:g}u"


def grid(value):
    return round(value / GRID) * GRID


def cuts_for(current):
    """Via cuts for a DC current in mA, with the margin."""
    return max(1, math.ceil(current * MARGIN / VIA_LIMIT - 1e-9))


def width_for(current, layer):
    """Strap width in um for a DC current in mA on a layer, with the margin, on a 10 nm step."""
    limit = METAL1_LIMIT if layer == "Metal1" else METAL_LIMIT
    return math.ceil(current * MARGIN / limit / 0.01 - 1e-9) * 0.01


def cuts(length):
    """Cuts of the via_stack cell that fit along a length in um."""
    return max(1, int((length - 0.1 + 0.22) / CUT_PITCH))


class Drawing:
    """One top cell, into which a script places the kit's cells and draws its routes."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.library = db.Library.library_by_name("SG13_dev")

    def pcell(self, name, **params):
        declaration = self.library.layout().pcell_declaration(name)
        return self.layout.add_pcell_variant(self.library, declaration.id(), params)

    def place(self, cell, x, y, mirror=False):
        rotation = db.DTrans.M0 if mirror else db.DTrans.R0
        self.top.insert(db.DCellInstArray(cell, db.DTrans(rotation, grid(x), grid(y))))

    def layer(self, name, purpose=0):
        return self.layout.layer(LAYERS[name], purpose)

    def rect(self, name, x1, y1, x2, y2):
        box = db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
        self.top.shapes(self.layer(name)).insert(box)

    def cover(self, name, box):
        self.rect(name, box.left, box.bottom, box.right, box.top)

    def label(self, name, text, x, y):
        """A pin label in the top cell, on the metal's pin purpose."""
        self.top.shapes(self.layer(name, PIN)).insert(db.DText(text, grid(x), grid(y)))

    def boxes(self, cell, name):
        """Merged shapes of one layer in a placed cell, in its own coordinates, bottom-left first."""
        region = db.Region(self.layout.cell(cell).begin_shapes_rec(self.layer(name)))
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.merged().each()),
                      key=lambda box: (box.bottom, box.left))

    def bbox(self, cell, name):
        """Bounding box of one layer in a cell, in um."""
        region = db.Region(self.layout.cell(cell).begin_shapes_rec(self.layer(name)))
        return region.bbox().to_dtype(self.layout.dbu)

    def via(self, x, y, bottom, upper, columns=1, rows=1):
        """A via stack centred on (x, y); one or two cuts get pads that meet the minimum metal area."""
        self.place(self.pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows),
                   x, y)
        if columns * rows <= 2:
            for name in STACK[STACK.index(bottom) + 1:STACK.index(upper)]:
                if name != "Metal1":
                    self.rect(name, x - 0.3, y - 0.15, x + 0.3, y + 0.15)

    def via_box(self, box, bottom, upper, current):
        """A via array that fills a box; it stops the script where that is fewer cuts than the current needs."""
        columns, rows = cuts(box.width()), cuts(box.height())
        assert columns * rows >= cuts_for(current), f"{columns * rows} cuts for {current:.3f} mA at {box}"
        self.place(self.pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows),
                   box.center().x, box.center().y)

    def via_array(self, x, y, bottom, upper, current, columns):
        """Enough cuts for a current, in a given number of columns."""
        self.via(x, y, bottom, upper, columns, math.ceil(cuts_for(current) / columns))

    def ptap(self, x, y):
        """A substrate tie centred on (x, y)."""
        self.place(self.pcell("ptap1", w=um(0.78), l=um(0.78)), x - 0.39, y - 0.39)

    def write(self, default):
        output = sys.argv[1] if len(sys.argv) > 1 else default
        os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
        self.layout.write(output)


def strap_width(width, current, layer):
    """Stops the script where a strap is narrower than its current needs."""
    assert width >= width_for(current, layer) - 1e-9, f"{width:.3f} um of {layer} for {current:.3f} mA"
