import math
import sys
from pathlib import Path

import klayout.db as db
import pytest

import command
from command import failed, figures

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "kit_rules.py"
TOP = "cotar_test"
STEP_UM = 0.01

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)


def box(left, bottom, right, top):
    return db.DBox(left, bottom, right, top)


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(TOP)
    for number, boxes in shapes.items():
        layer = layout.layer(*number)
        for each in boxes:
            cell.shapes(layer).insert(each)
    layout.write(str(path))
    return path


def run(*arguments):
    return command.run([sys.executable, str(SCRIPT)], *arguments)


# A substrate tie at the origin, 1 um square
TIE = {ACTIV: [box(0, 0, 1, 1)], PSD: [box(-0.1, -0.1, 1.1, 1.1)]}


def near(distance, expected):
    # The script gives an upper bound at most one step above the true distance
    return expected - 0.001 <= distance <= expected + STEP_UM + 0.001


def merged(*parts):
    shapes = {}
    for part in parts:
        for number, boxes in part.items():
            shapes.setdefault(number, []).extend(boxes)
    return shapes


# LATCH-UP
def test_lub_distance_to_far_corner(tmp_path):
    # An nmos whose far corner is 11 um right of and 5 um above the tie's corner
    nmos = {ACTIV: [box(10, 5, 12, 6)], GATPOLY: [box(10.9, 4.8, 11.1, 6.2)]}
    # Neither P+ in an n-well nor N+ in an n-well may count, however far
    well = {
        NWELL: [box(40, 40, 50, 50)],
        ACTIV: [box(42, 42, 43, 43), box(45, 45, 46, 46)],
        PSD: [box(41.9, 41.9, 43.1, 43.1)],
    }
    gds = write(tmp_path / "lub.gds", merged(TIE, nmos, well))
    assert near(figures(run(gds, TOP))["lub_distance_um"], math.hypot(11, 5))


def test_lub_nearest_of_two_ties(tmp_path):
    other = {ACTIV: [box(30, 0, 31, 1)], PSD: [box(29.9, -0.1, 31.1, 1.1)]}
    nplus = {ACTIV: [box(1, 0, 30, 1)]}
    gds = write(tmp_path / "lub.gds", merged(TIE, other, nplus))
    # pSD runs 0.1 um past each tie, so the N+ area ends 1.1 um from either side
    assert near(figures(run(gds, TOP))["lub_distance_um"], 14.4)


def test_lub_without_tie_fails(tmp_path):
    gds = write(tmp_path / "untied.gds", {ACTIV: [box(0, 0, 2, 1)]})
    assert "no substrate tie" in failed(run(gds, TOP))


# WIDE-LINE SPACING
def test_spacing_violations(tmp_path):
    shapes = {
        # A 1 um Metal1 line with a neighbour 0.2 um away over 5 um, and a closer stub
        # whose 0.9 um run is too short to count
        METAL1: [box(0, 0, 1, 20), box(1.2, 0, 1.4, 5), box(-0.3, 10, -0.1, 10.9)],
        # A 12 um Metal2 plate with a 0.5 um space over a 20 um run, which needs 0.6 um
        METAL2: [box(0, 0, 12, 20), box(12.5, 0, 13, 20)],
    }
    values = figures(run(write(tmp_path / "spacing.gds", merged(TIE, shapes)), TOP))
    assert values["spacing_margin_metal1_um"] == pytest.approx(-0.02, abs=1e-6)
    assert values["spacing_margin_metal2_um"] == pytest.approx(-0.1, abs=1e-6)
    assert values["wide_spacing_margin_um"] == pytest.approx(-0.1, abs=1e-6)


def test_clean_layout(tmp_path):
    shapes = {
        METAL1: [box(0, 0, 1, 20), box(1.25, 0, 1.45, 5)],
        METAL2: [box(0, 0, 0.5, 20), box(0.8, 0, 1.0, 20)],
        ACTIV: [box(3, 0, 5, 1)],
    }
    result = run(write(tmp_path / "clean.gds", merged(TIE, shapes)), TOP)
    values = figures(result)
    assert list(values) == [
        "lub_distance_um",
        "spacing_margin_metal1_um",
        "spacing_margin_metal2_um",
        "wide_spacing_margin_um",
    ]
    assert near(values["lub_distance_um"], 4.0)
    assert values["spacing_margin_metal1_um"] == pytest.approx(0.03, abs=1e-6)
    assert values["spacing_margin_metal2_um"] == pytest.approx(0.06, abs=1e-6)
    assert values["wide_spacing_margin_um"] == pytest.approx(0.03, abs=1e-6)
    assert "no wide line on metal3" in result.stderr


def test_narrow_lines_are_not_wide(tmp_path):
    # 0.3 um of Metal1 and 0.39 um of Metal2 are not wider than the rules' widths
    shapes = {METAL1: [box(0, 0, 0.3, 20), box(0.5, 0, 0.8, 20)], METAL2: [box(0, 0, 0.39, 20), box(0.6, 0, 0.99, 20)]}
    result = run(write(tmp_path / "narrow.gds", merged(TIE, shapes)), TOP)
    assert "spacing_margin_metal1_um" not in figures(result)
    assert "wide_spacing_margin_um" not in figures(result)
    assert "no wide line on any layer" in result.stderr


def test_lone_wide_line_gives_lower_bound(tmp_path):
    result = run(write(tmp_path / "lone.gds", merged(TIE, {METAL1: [box(0, 0, 1, 20)]})), TOP)
    assert figures(result)["spacing_margin_metal1_um"] == 2.0
    assert "lower bound" in result.stderr


# NETLIST
def test_netlist_of_same_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* extracted\n.SUBCKT {TOP} vdd vss\n.ends\n")
    result = run(write(tmp_path / "tie.gds", TIE), TOP, "--netlist", netlist)
    assert result.returncode == 0, result.stderr


def test_netlist_of_other_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt {TOP}_2 vdd vss\n.ends\n")
    assert "no .subckt cotar_test" in failed(run(write(tmp_path / "tie.gds", TIE), TOP, "--netlist", netlist))


# BROKEN INPUT
def test_missing_file(tmp_path):
    assert "cannot read" in failed(run(tmp_path / "absent.gds", TOP))


def test_unreadable_file(tmp_path):
    gds = tmp_path / "garbage.gds"
    gds.write_bytes(b"not a stream file\n" * 10)
    assert "cannot read" in failed(run(gds, TOP))


def test_missing_top_cell(tmp_path):
    gds = write(tmp_path / "other.gds", TIE)
    assert "no cell nocell" in failed(run(gds, "nocell"))


def test_empty_layout(tmp_path):
    gds = write(tmp_path / "empty.gds", {})
    assert "is empty" in failed(run(gds, TOP))
