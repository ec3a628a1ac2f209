import os
import sys

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))

import render


def draw(path, layer=(8, 0)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    top.shapes(layout.layer(*layer)).insert(db.DBox(0, 0, 10.0, 5.0))
    layout.write(str(path))
    return str(path)


def test_render_of_a_metal_box(tmp_path):
    png = tmp_path / "doc" / "probe.png"
    assert render.main([draw(tmp_path / "probe.gds"), str(png), "--width", "400"]) == 0
    image = lay.PixelBuffer.read_png(str(png))
    assert image.width() == 400
    assert 180 <= image.height() <= 220
    inside = {image.pixel(x, y) for x in range(150, 250, 3) for y in range(80, 120, 3)}
    corner = image.pixel(2, image.height() // 2)
    assert inside - {corner}


def test_missing_gds_fails(tmp_path):
    png = tmp_path / "absent.png"
    assert render.main([str(tmp_path / "absent.gds"), str(png)]) == 2
    assert not png.exists()


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\n" * 20)
    assert render.main([str(path), str(tmp_path / "garbled.png")]) == 2


def test_empty_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    path = str(tmp_path / "empty.gds")
    layout.write(path)
    assert render.main([path, str(tmp_path / "empty.png")]) == 2
