#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

TECH = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech")
LAYER_FILE = os.path.join(TECH, "sg13g2.lyp")
RULE_FILE = os.path.join(TECH, "drc", "rule_decks", "sg13g2_tech_default.json")

LAYERS = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "cont": "Cont.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "metal1": "Metal1.drawing",
    "metal2": "Metal2.drawing",
    "metal3": "Metal3.drawing",
    "metal4": "Metal4.drawing",
    "metal5": "Metal5.drawing",
    "topmetal1": "TopMetal1.drawing",
    "topmetal2": "TopMetal2.drawing",
    "via1": "Via1.drawing",
    "via2": "Via2.drawing",
    "via3": "Via3.drawing",
    "via4": "Via4.drawing",
    "topvia1": "TopVia1.drawing",
    "topvia2": "TopVia2.drawing",
}

# conductors from Metal1 up, each joined to the next by the cut between them
CONDUCTORS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
CUTS = ["via1", "via2", "via3", "via4", "topvia1", "topvia2"]

# purposes on which a port label is read, as LVS reads them from the top cell
LABEL_PURPOSES = ["drawing", "text", "pin", "label"]
GROUND = "gnd"

# rule keys: (space, width, run) per tier, the first tier giving the reported figure
WIDE_RULES = {
    "metal1": [("M1_e", "M1_e_w", "M1_e_cr"), ("M1_f", "M1_f_w", "M1_f_cr")],
    "metal2": [("Mn_e", "Mn_e_w", "Mn_e_cr"), ("Mn_f", "Mn_f_w", "Mn_f_cr")],
    "metal3": [("Mn_e", "Mn_e_w", "Mn_e_cr"), ("Mn_f", "Mn_f_w", "Mn_f_cr")],
    "metal4": [("Mn_e", "Mn_e_w", "Mn_e_cr"), ("Mn_f", "Mn_f_w", "Mn_f_cr")],
    "metal5": [("Mn_e", "Mn_e_w", "Mn_e_cr"), ("Mn_f", "Mn_f_w", "Mn_f_cr")],
    "topmetal2": [("TM2_bR", "TM2_bR_w", "TM2_bR_cr")],
}

# the smallest space is searched up to this many times the first tier's rule
SEARCH_FACTOR = 4
CIRCLE_POINTS = 256


class RuleError(Exception):
    pass


# kit files

def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    return root


def read_layer_map(path):
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the layer map {path}: {error}") from None
    sources = {}
    for entry in tree.getroot().iter("properties"):
        name = entry.findtext("name")
        match = re.match(r"\s*(\d+)/(\d+)", entry.findtext("source") or "")
        if name and match:
            sources[name.strip()] = (int(match.group(1)), int(match.group(2)))
    labels = {metal: [f"{LAYERS[metal].split('.')[0]}.{purpose}" for purpose in LABEL_PURPOSES]
              for metal in CONDUCTORS}
    wanted = list(LAYERS.values()) + [name for names in labels.values() for name in names]
    missing = [name for name in wanted if name not in sources]
    if missing:
        raise RuleError(f"{path} does not define {', '.join(missing)}")
    layer_map = {key: sources[name] for key, name in LAYERS.items()}
    layer_map["labels"] = {metal: [sources[name] for name in names] for metal, names in labels.items()}
    return layer_map


def read_rules(path):
    try:
        with open(path) as handle:
            values = json.load(handle)["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RuleError(f"cannot read the rule values {path}: {error}") from None
    keys = ["LU_b"] + [key for tiers in WIDE_RULES.values() for tier in tiers for key in tier]
    try:
        rules = {key: float(values[key]) for key in keys}
    except (KeyError, TypeError, ValueError) as error:
        raise RuleError(f"{path} lacks a usable value for {error}") from None
    if any(value <= 0 for value in rules.values()):
        raise RuleError(f"{path} gives a rule value of zero or less")
    return rules


# layout

def read_top(path):
    if not os.path.isfile(path):
        raise RuleError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def flat_region(layout, top, source):
    index = layout.find_layer(*source)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def outward(value):
    return math.ceil(value) if value > 0 else math.floor(value)


# the disc's polygon encloses the circle, so a point exactly at the limit passes (error under 2 nm at 20 um)
def disc_points(radius):
    outer = radius / math.cos(math.pi / CIRCLE_POINTS)
    angles = [2 * math.pi * k / CIRCLE_POINTS for k in range(CIRCLE_POINTS + 1)]
    return [(outward(outer * math.cos(angle)), outward(outer * math.sin(angle))) for angle in angles]


# a box grown by a disc is built directly, because minkowski_sum is slow on many pieces
def grown(piece, points):
    if not piece.is_box():
        return piece.minkowski_sum(db.Polygon([db.Point(x, y) for x, y in points[:-1]]), False)
    box = piece.bbox()
    quarter = CIRCLE_POINTS // 4
    corners = [(box.right, box.top), (box.left, box.top), (box.left, box.bottom), (box.right, box.bottom)]
    outline = []
    for number, (x, y) in enumerate(corners):
        for dx, dy in points[number * quarter:(number + 1) * quarter + 1]:
            outline.append(db.Point(x + dx, y + dy))
    return db.Polygon(outline)


def reach_bound(area, ties):
    corners = [db.Point(x, y) for x in (area.left, area.right) for y in (area.bottom, area.top)]
    return min(max(corner.distance(tie.bbox().center()) + tie.bbox().width() + tie.bbox().height()
                   for corner in corners) for tie in ties.each())


def covered(area, pieces, radius):
    points = disc_points(radius)
    reach = db.Region()
    for piece in pieces:
        reach.insert(grown(piece, points))
    return (area - reach).is_empty()


def farthest_from_ties(area, ties):
    high = math.ceil(reach_bound(area.bbox(), ties))
    pieces = list(ties.interacting(area.extents(high)).decompose_convex_to_region().each())
    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if covered(area, pieces, middle):
            high = middle
        else:
            low = middle
    return high


# ground net

def label_marks(layout, top, sources, name):
    marks = db.Region()
    for source in sources:
        index = layout.find_layer(*source)
        if index is None:
            continue
        for text in db.Texts(top.shapes(index)).each():
            if text.string == name:
                marks.insert(db.Box(text.position(), text.position()).enlarged(1))
    return marks


def ground_net(layout, top, regions, label_layers, name):
    net = {metal: regions[metal].interacting(label_marks(layout, top, label_layers[metal], name))
           for metal in CONDUCTORS}
    grown = True
    while grown:
        grown = False
        for lower, cut, upper in zip(CONDUCTORS, CUTS, CONDUCTORS[1:]):
            for start, end in ((lower, upper), (upper, lower)):
                reached = regions[end].interacting(regions[cut] & net[start])
                if not (reached - net[end]).is_empty():
                    net[end] = (net[end] + reached).merged()
                    grown = True
    return net


# only a tie with a contact under Metal1 of the ground net counts; the uncontacted
# Activ ring of an npn13G2 cell is no tie
def grounded_ties(regions, ground):
    no_pwell = regions["nwell"] + regions["pwell_block"]
    ties = (regions["activ"] & regions["psd"]) - no_pwell
    return ties.interacting(regions["cont"] & ground["metal1"])


def latchup(regions, ties, limit):
    no_pwell = regions["nwell"] + regions["pwell_block"]
    nplus = (regions["activ"] - regions["psd"] - regions["nsd_block"]) - no_pwell
    if nplus.is_empty():
        return 0, 0, 0
    if ties.is_empty():
        return None, nplus.count(), nplus.count()
    distances = [farthest_from_ties(db.Region(area), ties) for area in nplus.each()]
    return max(distances), sum(distance > limit for distance in distances), nplus.count()


# wide-line spacing

def projected_run(piece, other):
    direction = other.d()
    length = other.length()
    if length == 0:
        return 0.0
    ux, uy = direction.x / length, direction.y / length
    starts = [(point.x - other.p1.x) * ux + (point.y - other.p1.y) * uy for point in (piece.p1, piece.p2)]
    return max(0.0, min(max(starts), length) - max(min(starts), 0.0))


def gap_beside_wide(pair, wide_edges, run):
    gaps = []
    for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
        for piece in (db.Edges([edge]) & wide_edges).each():
            if projected_run(piece, other) > run:
                gaps.append(db.EdgePair(piece, other).distance())
    return min(gaps) if gaps else None


def wide_spacing(metal, tiers):
    smallest, pairs, violations = None, 0, 0
    for number, (space, width, run) in enumerate(tiers):
        wide = metal.sized(-width // 2).sized(width // 2)
        if wide.is_empty():
            continue
        wide_edges = metal.edges() & wide
        search = SEARCH_FACTOR * space if number == 0 else space
        found = metal.space_check(search, False, db.Metrics.Euclidian, None, run + 1, None)
        for pair in found.each():
            gap = gap_beside_wide(pair, wide_edges, run)
            if gap is None:
                continue
            if number == 0:
                pairs += 1
                smallest = gap if smallest is None else min(smallest, gap)
            if gap < space:
                violations += 1
    return smallest, pairs, violations


# per cell

def measure(path, layer_map, rules):
    layout, top = read_top(path)
    dbu = layout.dbu
    regions = {key: flat_region(layout, top, source) for key, source in layer_map.items() if key != "labels"}
    if all(region.is_empty() for region in regions.values()):
        raise RuleError(f"{path}: cell {top.name} has no shapes on any measured layer")

    def to_dbu(value):
        return int(round(value / dbu))

    figures, failures = [], []
    name = top.name

    ground = ground_net(layout, top, regions, layer_map["labels"], GROUND)
    ties = grounded_ties(regions, ground)
    worst, beyond, areas = latchup(regions, ties, to_dbu(rules["LU_b"]))
    figures.append((f"{name}.lu_b_nplus_areas", areas))
    figures.append((f"{name}.lu_b_ties", ties.count()))
    if worst is None:
        failures.append(f"{name}: N+ outside a well and no contacted substrate tie on {GROUND} in the cell")
    else:
        figures.append((f"{name}.lu_b_worst_um", round(worst * dbu, 3)))
    figures.append((f"{name}.lu_b_violations", beyond))
    if beyond:
        failures.append(f"{name}: {beyond} N+ areas reach beyond {rules['LU_b']:g} um from a substrate tie (LU.b)")

    for metal, keys in WIDE_RULES.items():
        tiers = [tuple(to_dbu(rules[key]) for key in tier) for tier in keys]
        smallest, pairs, violations = wide_spacing(regions[metal], tiers)
        figures.append((f"{name}.{metal}_wide_pairs", pairs))
        if smallest is not None:
            figures.append((f"{name}.{metal}_wide_space_um", round(smallest * dbu, 3)))
        figures.append((f"{name}.{metal}_wide_violations", violations))
        if violations:
            failures.append(f"{name}: {violations} spaces beside a wide {metal} line below the rule")
    return figures, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules of SG13G2 on GDS cells.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--layers", help="layer properties file (default: the kit's sg13g2.lyp)")
    parser.add_argument("--rules", help="rule value file (default: the kit's sg13g2_tech_default.json)")
    arguments = parser.parse_args(argv)

    try:
        layer_map = read_layer_map(arguments.layers or os.path.join(kit_root(), LAYER_FILE))
        rules = read_rules(arguments.rules or os.path.join(kit_root(), RULE_FILE))
        failures = []
        for path in arguments.gds:
            figures, cell_failures = measure(path, layer_map, rules)
            for figure, value in figures:
                print(f"{figure} = {value}")
            failures += cell_failures
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for failure in failures:
        print(f"rules: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
