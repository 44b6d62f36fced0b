import math
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from divimo import MeasurementError
from divimo.layout_rules import REACH_UM, measure

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)


def tie(x1, y1, x2, y2):
    middle_x, middle_y = (x1 + x2) / 2, (y1 + y2) / 2
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)),
            (CONT, (middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08))]


def write_gds(path, shapes, name="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def figures(tmp_path, shapes):
    return measure(write_gds(tmp_path / "case.gds", shapes), "top")


# the tie sits 0.5 um beyond each short end of a 21 x 120 um N+ area
LONG_AREA = [(ACTIV, (0, 0, 120, 21))]
LEFT_TIE = tie(-2.5, 0, -0.5, 21)
RIGHT_TIE = tie(120.5, 0, 122.5, 21)

# wide-line cases need an N+ area and a tie to measure at all
SMALL_DEVICE = [(ACTIV, (0, 0, 4, 2))] + tie(0, -3, 4, -2)


def test_tie_at_one_end(tmp_path):
    result = figures(tmp_path, LONG_AREA + LEFT_TIE)
    assert result["tie_distance_um"] == pytest.approx(120.5, abs=0.01)
    assert result["tie_worst_x_um"] == pytest.approx(120, abs=0.05)


def test_ties_at_both_ends(tmp_path):
    result = figures(tmp_path, LONG_AREA + LEFT_TIE + RIGHT_TIE)
    assert result["tie_distance_um"] == pytest.approx(60.5, abs=0.01)
    assert result["tie_worst_x_um"] == pytest.approx(60, abs=0.05)


def test_distance_is_euclidean(tmp_path):
    result = figures(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, (4, 5, 5, 6))])
    assert result["tie_distance_um"] == pytest.approx(math.hypot(4, 5), abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_worse_area_wins(tmp_path, order):
    near = (ACTIV, (4, 0, 8, 2))
    far = (ACTIV, (0, 5, 2, 15))
    result = figures(tmp_path, tie(0, 0, 2, 2) + [near, far][::order])
    assert result["tie_distance_um"] == pytest.approx(13, abs=0.01)
    assert result["tie_worst_y_um"] == pytest.approx(15, abs=0.05)
    assert result["nplus_areas"] == 2


def test_area_in_nwell_does_not_count(tmp_path):
    well = [(ACTIV, (0, 40, 2, 60)), (NWELL, (-1, 39, 3, 61))]
    result = figures(tmp_path, tie(0, 0, 2, 2) + [(ACTIV, (4, 0, 8, 2))] + well)
    assert result["tie_distance_um"] == pytest.approx(6, abs=0.01)
    assert result["nplus_areas"] == 1


def test_tie_needs_contact(tmp_path):
    bare = [(ACTIV, (60, 0, 62, 21)), (PSD, (59.9, -0.1, 62.1, 21.1))]
    result = figures(tmp_path, [(ACTIV, (0, 0, 58, 21))] + LEFT_TIE + bare)
    assert result["tie_distance_um"] == pytest.approx(58.5, abs=0.01)


def test_no_nplus_area_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no N\\+ area"):
        figures(tmp_path, tie(0, 0, 2, 2) + [(ACTIV, (0, 40, 2, 60)), (NWELL, (-1, 39, 3, 61))])


def test_no_tie_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no contacted substrate tie"):
        figures(tmp_path, LONG_AREA + [(ACTIV, (-2.5, 0, -0.5, 21)), (PSD, (-2.6, -0.1, -0.4, 21.1))])


@pytest.mark.parametrize("space, margin", [(0.20, -0.02), (0.25, 0.03)])
def test_wide_metal1(tmp_path, space, margin):
    lines = [(METAL1, (0, 10, 1, 12)), (METAL1, (1 + space, 10, 1.2 + space, 12))]
    result = figures(tmp_path, SMALL_DEVICE + lines)
    assert result["wide_space_margin_um"] == pytest.approx(margin, abs=1e-6)
    assert result["wide_space_cases"] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_worse_space_wins(tmp_path, order):
    lines = [(METAL1, (0, 10, 1, 12)), (METAL1, (1.25, 10, 1.45, 12)), (METAL1, (-0.4, 10, -0.2, 12))]
    result = figures(tmp_path, SMALL_DEVICE + lines[::order])
    assert result["wide_space_margin_um"] == pytest.approx(-0.02, abs=1e-6)
    assert result["wide_space_worst_x_um"] == pytest.approx(-0.1, abs=1e-6)


def test_two_wide_lines_facing(tmp_path):
    lines = [(METAL1, (0, 10, 1, 12)), (METAL1, (1.2, 10, 2.2, 12))]
    result = figures(tmp_path, SMALL_DEVICE + lines)
    assert result["wide_space_margin_um"] == pytest.approx(-0.02, abs=1e-6)


def test_wide_metal2_long_run(tmp_path):
    lines = [(METAL2, (0, 10, 11, 30)), (METAL2, (11.5, 10, 11.7, 30))]
    result = figures(tmp_path, SMALL_DEVICE + lines)
    assert result["wide_space_margin_um"] == pytest.approx(-0.1, abs=1e-6)


def test_short_run_is_no_case(tmp_path):
    lines = [(METAL1, (0, 10, 1, 12)), (METAL1, (1.2, 10, 1.4, 10.8))]
    result = figures(tmp_path, SMALL_DEVICE + lines)
    assert result["wide_space_cases"] == 0


def test_narrow_lines_are_no_case(tmp_path):
    lines = [(METAL1, (0, 10, 0.2, 12)), (METAL1, (0.4, 10, 0.6, 12))]
    result = figures(tmp_path, SMALL_DEVICE + lines)
    assert result["wide_space_cases"] == 0
    assert result["wide_lines"] == 0
    assert result["wide_space_margin_um"] == REACH_UM


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        measure(str(tmp_path / "absent.gds"), "top")


@pytest.mark.parametrize("content", [b"", b"not a layout\n", b"\x00\x06\x00\x02\x02\x58\x00\x1c\x01"])
def test_garbled_file_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(MeasurementError):
        measure(str(path), "top")


def test_missing_cell_fails(tmp_path):
    path = write_gds(tmp_path / "case.gds", LONG_AREA + LEFT_TIE)
    with pytest.raises(MeasurementError, match="no cell"):
        measure(path, "nokit_cell")


def test_netlist_ports_must_be_labelled(tmp_path):
    path = write_gds(tmp_path / "case.gds", SMALL_DEVICE)
    layout = db.Layout()
    layout.read(path)
    layout.top_cell().shapes(layout.layer(8, 25)).insert(db.DText("vss", db.DTrans()))
    layout.write(path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt top vss\n.ends top\n")
    assert measure(path, "top", str(netlist))["tie_distance_um"] > 0
    netlist.write_text("* extracted\n.subckt top vss\n+ out\n.ends top\n")
    with pytest.raises(MeasurementError, match="no label for out"):
        measure(path, "top", str(netlist))
    netlist.write_text("* extracted\n.subckt other vss\n.ends other\n")
    with pytest.raises(MeasurementError, match="no subcircuit top"):
        measure(path, "top", str(netlist))


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "divimo.layout_rules", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    done = run(write_gds(tmp_path / "case.gds", LONG_AREA + LEFT_TIE), "top")
    assert done.returncode == 0
    lines = done.stdout.splitlines()
    name, equals, value = lines[0].split()
    assert (name, equals) == ("tie_distance_um", "=")
    assert float(value) == pytest.approx(120.5, abs=0.01)
    assert lines[1].startswith("wide_space_margin_um = ")


def test_command_fails_on_missing_cell(tmp_path):
    done = run(write_gds(tmp_path / "case.gds", LONG_AREA + LEFT_TIE), "nokit_cell")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no cell nokit_cell" in done.stderr
