import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))

import rules

# kit layer numbers, typed in here so that a wrong reading of the map shows
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
CONT = (6, 0)
VIA1 = (19, 0)
METAL1_TEXT = (8, 25)
METAL2_TEXT = (10, 25)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
          "topmetal2": (134, 0)}


def insert(layout, cell, layer, shape):
    if not isinstance(shape, (db.DPolygon, db.DText)):
        shape = db.DBox(*shape)
    cell.shapes(layout.layer(*layer)).insert(shape)


def draw(path, shapes, subcell=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    for layer, shape in shapes:
        insert(layout, top, layer, shape)
    if subcell:
        child = layout.create_cell("probe_child")
        for layer, shape in subcell:
            insert(layout, child, layer, shape)
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(100, 0))))
    layout.write(str(path))
    return str(path)


def run(capsys, *paths, options=()):
    code = rules.main([*map(str, paths), *options])
    output = capsys.readouterr().out
    figures = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        figures[name.split(".", 1)[1]] = float(value)
    return code, figures


def nplus(x, y, size=1.0):
    return ACTIV, (x, y, x + size, y + size)


def ring(x, y, size=1.0):
    return [(ACTIV, (x, y, x + size, y + size)), (PSD, (x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2))]


def contacted(x, y, size=1.0):
    middle_x, middle_y = x + size / 2, y + size / 2
    return ring(x, y, size) + [(CONT, (middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)),
                               (METALS["metal1"], (middle_x - 0.2, middle_y - 0.2, middle_x + 0.2, middle_y + 0.2))]


def tie(x, y, size=1.0, net="gnd"):
    middle_x, middle_y = x + size / 2, y + size / 2
    return contacted(x, y, size) + [(METAL1_TEXT, db.DText(net, middle_x, middle_y))]


# lu.b

@pytest.mark.parametrize("distance, code", [(19.0, 0), (21.0, 1)])
def test_tie_distance_against_the_limit(tmp_path, capsys, distance, code):
    path = draw(tmp_path / "cell.gds", [nplus(0, 0)] + tie(distance, 0))
    result, figures = run(capsys, path)
    assert result == code
    assert figures["lu_b_worst_um"] == pytest.approx(distance, abs=0.005)
    assert figures["lu_b_violations"] == code


def test_distance_is_euclidean(tmp_path, capsys):
    path = draw(tmp_path / "cell.gds", [nplus(0, 0, 0.2)] + tie(12.0, 16.0))
    result, figures = run(capsys, path)
    assert figures["lu_b_worst_um"] == pytest.approx(20.0, abs=0.005)
    assert result == 0


@pytest.mark.parametrize("order", [(5.0, 19.0), (19.0, 5.0)])
def test_worst_of_two_nplus_areas(tmp_path, capsys, order):
    areas = [nplus(20.0 - distance, 0) for distance in order]
    path = draw(tmp_path / "cell.gds", areas + tie(20.0, 0))
    result, figures = run(capsys, path)
    assert figures["lu_b_worst_um"] == pytest.approx(19.0, abs=0.005)
    assert figures["lu_b_nplus_areas"] == 2
    assert result == 0


@pytest.mark.parametrize("order", [(8.0, 19.0), (19.0, 8.0)])
def test_nearest_of_two_ties(tmp_path, capsys, order):
    ties = [shape for distance in order for shape in tie(0, distance)]
    path = draw(tmp_path / "cell.gds", [nplus(0, 0)] + ties)
    result, figures = run(capsys, path)
    assert figures["lu_b_worst_um"] == pytest.approx(8.0, abs=0.005)
    assert result == 0


def test_tie_with_slanted_edges(tmp_path, capsys):
    diamond = db.DPolygon([db.DPoint(19.0, 0.1), db.DPoint(20.0, 1.1), db.DPoint(21.0, 0.1), db.DPoint(20.0, -0.9)])
    shapes = [nplus(-0.2, 0, 0.2), (ACTIV, diamond), (PSD, (18.5, -1.5, 21.5, 1.5)),
              (CONT, (19.92, 0.02, 20.08, 0.18)), (METALS["metal1"], (19.8, -0.1, 20.2, 0.3)),
              (METAL1_TEXT, db.DText("gnd", 20.0, 0.1))]
    result, figures = run(capsys, draw(tmp_path / "cell.gds", shapes))
    assert figures["lu_b_worst_um"] == pytest.approx(19.2, abs=0.005)
    assert result == 0


def test_tie_in_a_well_does_not_count(tmp_path, capsys):
    shapes = [nplus(0, 0)] + tie(5.0, 0) + [(NWELL, (4.0, -1.0, 7.0, 2.0))] + tie(0, 25.0)
    result, figures = run(capsys, draw(tmp_path / "cell.gds", shapes))
    assert figures["lu_b_worst_um"] == pytest.approx(25.0, abs=0.005)
    assert result == 1


def test_tie_under_a_pwell_block_does_not_count(tmp_path, capsys):
    shapes = [nplus(0, 0)] + tie(5.0, 0) + [(PWELL_BLOCK, (4.0, -1.0, 7.0, 2.0))] + tie(0, 19.0)
    result, figures = run(capsys, draw(tmp_path / "cell.gds", shapes))
    assert figures["lu_b_worst_um"] == pytest.approx(19.0, abs=0.005)
    assert result == 0


@pytest.mark.parametrize("cover", [NWELL, PSD, NSD_BLOCK])
def test_covered_activ_is_not_checked(tmp_path, capsys, cover):
    shapes = [nplus(0, 0), (cover, (-1.0, -1.0, 2.0, 2.0))] + tie(0, 50.0)
    result, figures = run(capsys, draw(tmp_path / "cell.gds", shapes))
    assert figures["lu_b_nplus_areas"] == 0
    assert result == 0


def test_nplus_without_any_tie_fails(tmp_path, capsys):
    result, figures = run(capsys, draw(tmp_path / "cell.gds", [nplus(0, 0)]))
    assert "lu_b_worst_um" not in figures
    assert figures["lu_b_violations"] == 1
    assert result == 1


def test_tie_in_a_placed_subcell(tmp_path, capsys):
    label = (METAL1_TEXT, db.DText("gnd", 100.5, 0.5))
    path = draw(tmp_path / "cell.gds", [nplus(85.0, 0), label], subcell=contacted(0, 0))
    result, figures = run(capsys, path)
    assert figures["lu_b_worst_um"] == pytest.approx(15.0, abs=0.005)
    assert result == 0


# a tie counts only with a contact under Metal1 that reaches the gnd label

def test_uncontacted_ring_alone_fails(tmp_path, capsys):
    activ_ring = db.DPolygon(db.DBox(-3.0, -3.0, 4.0, 4.0))
    activ_ring.insert_hole(db.DBox(-2.0, -2.0, 3.0, 3.0))
    implant_ring = db.DPolygon(db.DBox(-3.2, -3.2, 4.2, 4.2))
    implant_ring.insert_hole(db.DBox(-1.8, -1.8, 2.8, 2.8))
    shapes = [nplus(0, 0), (ACTIV, activ_ring), (PSD, implant_ring),
              (METALS["metal1"], (-3.0, 3.2, 4.0, 3.8)), (METAL1_TEXT, db.DText("gnd", 0, 3.5))]
    result, figures = run(capsys, draw(tmp_path / "cell.gds", shapes))
    assert figures["lu_b_ties"] == 0
    assert "lu_b_worst_um" not in figures
    assert figures["lu_b_violations"] == 1
    assert result == 1


@pytest.mark.parametrize("ring_distance, tie_distance", [(2.0, 15.0), (15.0, 2.0)])
def test_uncontacted_ring_beside_a_tie(tmp_path, capsys, ring_distance, tie_distance):
    shapes = [nplus(0, 0)] + ring(ring_distance, 0) + tie(0, tie_distance)
    result, figures = run(capsys, draw(tmp_path / "cell.gds", shapes))
    assert figures["lu_b_ties"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(tie_distance, abs=0.005)
    assert result == 0


@pytest.mark.parametrize("shapes", [
    ring(5.0, 0) + [(METALS["metal1"], (5.3, 0.3, 5.7, 0.7)), (METAL1_TEXT, db.DText("gnd", 5.5, 0.5))],
    contacted(5.0, 0)[:-1] + [(METAL1_TEXT, db.DText("gnd", 5.5, 0.5))],
    tie(5.0, 0, net="vcc"),
    contacted(5.0, 0) + [(METAL1_TEXT, db.DText("gnd", 8.0, 0.5))],
], ids=["no contact", "no metal", "other net", "label off the metal"])
def test_tie_off_the_ground_net_does_not_count(tmp_path, capsys, shapes):
    result, figures = run(capsys, draw(tmp_path / "cell.gds", [nplus(0, 0)] + shapes + tie(0, 25.0)))
    assert figures["lu_b_ties"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(25.0, abs=0.005)
    assert result == 1


def test_tie_reaching_gnd_through_a_via(tmp_path, capsys):
    shapes = [nplus(0, 0)] + contacted(12.0, 0) + [
        (VIA1, (12.405, 0.405, 12.595, 0.595)), (METALS["metal2"], (12.2, 0.2, 30.0, 0.8)),
        (METAL2_TEXT, db.DText("gnd", 29.0, 0.5))]
    result, figures = run(capsys, draw(tmp_path / "cell.gds", shapes))
    assert figures["lu_b_ties"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(12.0, abs=0.005)
    assert result == 0


def test_label_inside_a_subcell_is_not_seen(tmp_path, capsys):
    path = draw(tmp_path / "cell.gds", [nplus(85.0, 0)], subcell=tie(0, 0))
    result, figures = run(capsys, path)
    assert figures["lu_b_ties"] == 0
    assert result == 1


# wide-line spacing

def pair(layer, wide, narrow, space, length=5.0, wide_first=True):
    lines = [(wide, length), (narrow, length)]
    if not wide_first:
        lines.reverse()
    (first, first_length), (second, second_length) = lines
    return [(layer, (0, 0, first_length, first)), (layer, (0, first + space, second_length, first + space + second))]


def figures_for(capsys, tmp_path, shapes):
    return run(capsys, draw(tmp_path / "cell.gds", shapes))


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("metal, space, code", [
    ("metal1", 0.21, 1), ("metal1", 0.23, 0),
    ("metal2", 0.23, 1), ("metal2", 0.25, 0),
    ("metal5", 0.23, 1), ("metal5", 0.25, 0),
])
def test_space_beside_a_wide_line(tmp_path, capsys, metal, space, code, wide_first):
    shapes = pair(METALS[metal], 1.0, 0.2, space, wide_first=wide_first)
    result, figures = figures_for(capsys, tmp_path, shapes)
    assert result == code
    assert figures[f"{metal}_wide_space_um"] == pytest.approx(space, abs=1e-6)
    assert figures[f"{metal}_wide_violations"] == code
    assert sum(figures[f"{other}_wide_violations"] for other in METALS) == code


@pytest.mark.parametrize("below, above", [(0.3, 0.5), (0.5, 0.3)])
def test_smallest_of_two_neighbours(tmp_path, capsys, below, above):
    metal = METALS["metal2"]
    shapes = [(metal, (0, 0, 5.0, 1.0)), (metal, (0, -below - 0.2, 5.0, -below)),
              (metal, (0, 1.0 + above, 5.0, 1.2 + above))]
    result, figures = figures_for(capsys, tmp_path, shapes)
    assert figures["metal2_wide_pairs"] == 2
    assert figures["metal2_wide_space_um"] == pytest.approx(0.3, abs=1e-6)
    assert result == 0


@pytest.mark.parametrize("metal, width, wide", [
    ("metal1", 0.29, False), ("metal1", 0.31, True),
    ("metal3", 0.38, False), ("metal3", 0.40, True),
])
def test_width_threshold(tmp_path, capsys, metal, width, wide):
    result, figures = figures_for(capsys, tmp_path, pair(METALS[metal], width, 0.2, 0.2))
    assert figures[f"{metal}_wide_pairs"] == (1 if wide else 0)
    assert figures[f"{metal}_wide_violations"] == (1 if wide else 0)
    assert result == (1 if wide else 0)


@pytest.mark.parametrize("length, code", [(0.9, 0), (1.1, 1)])
def test_run_threshold(tmp_path, capsys, length, code):
    shapes = [(METALS["metal1"], (0, 0, 5.0, 1.0)), (METALS["metal1"], (2.0, 1.2, 2.0 + length, 1.4))]
    result, figures = figures_for(capsys, tmp_path, shapes)
    assert figures["metal1_wide_violations"] == code
    assert result == code


def test_narrow_lines_are_left_to_the_kit(tmp_path, capsys):
    result, figures = figures_for(capsys, tmp_path, pair(METALS["metal1"], 0.2, 0.2, 0.1))
    assert figures["metal1_wide_pairs"] == 0
    assert "metal1_wide_space_um" not in figures
    assert result == 0


def test_narrow_part_of_a_wide_line(tmp_path, capsys):
    shapes = [(METALS["metal1"], (0, 0, 3.0, 1.0)), (METALS["metal1"], (3.0, 0.8, 8.0, 1.0)),
              (METALS["metal1"], (4.0, 1.2, 8.0, 1.4))]
    result, figures = figures_for(capsys, tmp_path, shapes)
    assert figures["metal1_wide_violations"] == 0
    assert result == 0


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("space, length, code", [(0.55, 12.0, 1), (0.65, 12.0, 0), (0.55, 9.0, 0)])
def test_ten_micron_tier(tmp_path, capsys, space, length, code, wide_first):
    shapes = pair(METALS["metal3"], 11.0, 11.0, space, length=length, wide_first=wide_first)
    result, figures = figures_for(capsys, tmp_path, shapes)
    assert figures["metal3_wide_space_um"] == pytest.approx(space, abs=1e-6)
    assert figures["metal3_wide_violations"] == code
    assert result == code


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("width, space, length, code", [
    (6.0, 4.9, 60.0, 1), (6.0, 5.1, 60.0, 0), (6.0, 4.9, 40.0, 0), (4.9, 4.9, 60.0, 0),
])
def test_topmetal2(tmp_path, capsys, width, space, length, code, wide_first):
    shapes = pair(METALS["topmetal2"], width, 2.0, space, length=length, wide_first=wide_first)
    result, figures = figures_for(capsys, tmp_path, shapes)
    assert figures["topmetal2_wide_violations"] == code
    assert result == code


# inputs that must fail

def test_missing_gds(tmp_path, capsys):
    assert rules.main([str(tmp_path / "absent.gds")]) == 2


@pytest.mark.parametrize("content", [b"", b"not a layout\n" * 20])
def test_garbled_gds(tmp_path, capsys, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    assert rules.main([str(path)]) == 2


def test_truncated_gds(tmp_path, capsys):
    path = draw(tmp_path / "cell.gds", [nplus(0, 0)] + tie(5.0, 0))
    with open(path, "rb") as handle:
        data = handle.read()
    with open(path, "wb") as handle:
        handle.write(data[:len(data) // 2])
    assert rules.main([path]) == 2


def test_empty_cell(tmp_path, capsys):
    assert rules.main([draw(tmp_path / "cell.gds", [((99, 0), (0, 0, 1, 1))])]) == 2


def test_two_top_cells(tmp_path, capsys):
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    path = str(tmp_path / "cells.gds")
    layout.write(path)
    assert rules.main([path]) == 2


def test_garbled_layer_map(tmp_path, capsys):
    path = draw(tmp_path / "cell.gds", [nplus(0, 0)] + tie(5.0, 0))
    garbled = tmp_path / "layers.lyp"
    garbled.write_text("<layer-properties><properties><name>Activ.drawing")
    assert rules.main([path, "--layers", str(garbled)]) == 2


def test_layer_map_without_a_layer(tmp_path, capsys):
    path = draw(tmp_path / "cell.gds", [nplus(0, 0)] + tie(5.0, 0))
    short = tmp_path / "layers.lyp"
    short.write_text("<layer-properties><properties><name>Activ.drawing</name><source>1/0</source>"
                     "</properties></layer-properties>")
    assert rules.main([path, "--layers", str(short)]) == 2


def test_garbled_rule_values(tmp_path, capsys):
    path = draw(tmp_path / "cell.gds", [nplus(0, 0)] + tie(5.0, 0))
    values = tmp_path / "rules.json"
    values.write_text('{"drc_rules": {"LU_b": "twenty"}}')
    assert rules.main([path, "--rules", str(values)]) == 2


def test_no_kit(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert rules.main([draw(tmp_path / "cell.gds", [nplus(0, 0)] + tie(5.0, 0))]) == 2
