import importlib.util

import klayout.db as db
import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("macro_png", ROOT / "tools" / "macro_png.py")
macro_png = importlib.util.module_from_spec(spec)
spec.loader.exec_module(macro_png)


def small_macro():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("divimo")
    child = layout.create_cell("core")
    child.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 30, 20))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(10.0, 5.0)))
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 50, 30))
    top.shapes(layout.layer(30, 25)).insert(db.DText("trim0", db.DTrans(0.5, 12.0)))
    top.shapes(layout.layer(50, 25)).insert(db.DText("out", db.DTrans(40.0, 29.5)))
    return layout


def test_reads_outline_cells_and_pins():
    outline, cells, pins = macro_png.macro_of(small_macro(), "divimo")
    assert (outline.width(), outline.height()) == pytest.approx((50, 30))
    assert cells[0][0] == "core"
    assert (cells[0][1].left, cells[0][1].bottom) == pytest.approx((10, 5))
    assert [(name, metal) for name, metal, _, _ in pins] == [("out", "Metal4"), ("trim0", "Metal3")]
    assert pins[1][2:] == pytest.approx((0.5, 12))


def test_pins_find_their_edge():
    outline, _, pins = macro_png.macro_of(small_macro(), "divimo")
    assert [macro_png.edge_of(outline, x, y) for _, _, x, y in pins] == ["top", "left"]


def test_spread_moves_crowded_positions_apart_about_their_centre():
    assert macro_png.spread([0, 1, 2], 5) == pytest.approx([-4, 1, 6])
    assert macro_png.spread([2, 0, 1], 5) == pytest.approx([6, -4, 1])
    assert macro_png.spread([0, 100], 5) == pytest.approx([0, 100])


def test_spread_joins_groups_that_meet():
    placed = macro_png.spread([0, 1, 9, 10], 5)
    assert min(b - a for a, b in zip(placed, placed[1:])) == pytest.approx(5)
    assert sum(placed) / 4 == pytest.approx(5)


def test_missing_cell_and_pins_fail():
    with pytest.raises(ValueError, match="no cell"):
        macro_png.macro_of(small_macro(), "bias")
    layout = db.Layout()
    layout.create_cell("divimo")
    with pytest.raises(ValueError, match="no pin labels"):
        macro_png.macro_of(layout, "divimo")


def test_missing_and_garbled_files_fail():
    with pytest.raises(ValueError, match="no such file"):
        macro_png.read_macro(str(ROOT / "tests" / "cases" / "no_macro.gds"), "divimo")
    with pytest.raises(ValueError, match="not a GDS file"):
        macro_png.read_macro(str(ROOT / "tests" / "cases" / "macro_not_gds.txt"), "divimo")
