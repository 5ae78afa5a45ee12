import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
from extblock import EXTBLOCK, POLY, POLYRES, add_extblock, main  # noqa: E402


def resistor_layout(count, marker=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    poly = layout.layer(*POLY)
    polyres = layout.layer(*POLYRES)
    for i in range(count):
        x = i * 5000
        top.shapes(poly).insert(db.Box(x - 500, 10000, x + 500, 10430))
        top.shapes(poly).insert(db.Box(x - 500, -10430, x + 500, -10000))
        if marker:
            top.shapes(polyres).insert(db.Box(x - 500, -10000, x + 500, 10000))
    top.shapes(poly).insert(db.Box(20000, 0, 20130, 2000))
    return layout


def blocks(layout):
    top = layout.top_cell()
    region = db.Region(top.begin_shapes_rec(layout.layer(*EXTBLOCK)))
    return sorted((b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in region.each()))


def test_body_and_heads_covered_with_margin():
    layout = resistor_layout(2)
    assert add_extblock(layout) == 2
    assert blocks(layout) == [(-680, -10610, 680, 10610), (4320, -10610, 5680, 10610)]


def test_gate_poly_left_alone():
    layout = resistor_layout(1)
    add_extblock(layout)
    assert all(left < 20000 for left, _, _, _ in blocks(layout))


def test_no_resistor_fails():
    with pytest.raises(ValueError):
        add_extblock(resistor_layout(2, marker=False))


def test_wrong_count_fails(tmp_path):
    path = tmp_path / "core.gds"
    resistor_layout(3).write(str(path))
    assert main([str(path), "--expect", "2"]) == 1
    assert main([str(path), "--expect", "3"]) == 0


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuntimeError):
        main([str(tmp_path / "none.gds"), "--expect", "2"])
