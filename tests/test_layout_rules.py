"""Tests of the latch-up and wide-line spacing measurements"""

import pytest

import klayout.db as db

from waimon import layout_rules
from waimon.layout_rules import LayoutError, measure

DBU = 0.001


def write_gds(path, shapes, cells=("test",)):
    """Write rectangles given as (layer, x1, y1, x2, y2) in um into one top cell"""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cells[0])
    for name in cells[1:]:
        layout.create_cell(name)
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def nplus(x1, y1, x2, y2):
    return (layout_rules.ACTIV, x1, y1, x2, y2)


def ptap(x1, y1, x2, y2):
    return [(layout_rules.ACTIV, x1, y1, x2, y2), (layout_rules.PSD, x1, y1, x2, y2)]


M1 = layout_rules.METALS["metal1"]
M3 = layout_rules.METALS["metal3"]
TM2 = layout_rules.METALS["topmetal2"]


# LU.b
def test_tie_distance_of_a_strip_between_two_ties(tmp_path):
    print("checking the farthest point of an N+ strip midway between two ties")
    shapes = [nplus(0, 0, 40, 1)] + ptap(-2, 0, -1, 1) + ptap(41, 0, 42, 1)
    _, figures = measure(write_gds(tmp_path / "strip.gds", shapes))
    assert figures["lu_b_distance_um"] == pytest.approx(21.0, abs=0.02)


@pytest.mark.parametrize("gap, inside", [(19.0, True), (21.0, False)])
def test_tie_distance_either_side_of_the_limit(tmp_path, gap, inside):
    print(f"checking an N+ area {gap} um from its only tie")
    shapes = [nplus(0, 0, 1, 1)] + ptap(1 + gap, 0, 2 + gap, 1)
    _, figures = measure(write_gds(tmp_path / "tie.gds", shapes))
    distance = figures["lu_b_distance_um"]
    assert distance == pytest.approx(gap + 1.0, abs=0.02)
    assert (distance <= layout_rules.TIE_DISTANCE_UM) == inside


def test_tie_distance_ignores_nplus_in_an_nwell(tmp_path):
    print("checking that an N+ tap in an n-well needs no substrate tie")
    shapes = ([nplus(0, 0, 1, 1), nplus(100, 0, 101, 1), (layout_rules.NWELL, 99, -1, 102, 2)]
              + ptap(3, 0, 4, 1))
    _, figures = measure(write_gds(tmp_path / "nwell.gds", shapes))
    assert figures["lu_b_distance_um"] == pytest.approx(3.0, abs=0.02)


def test_tie_distance_picks_the_worst_area_in_either_order(tmp_path):
    print("checking the worst of two N+ areas, placed in both orders")
    near = nplus(0, 0, 1, 1)
    far = nplus(0, 30, 1, 31)
    tie = ptap(0, 5, 1, 6)
    for order in ([near, far], [far, near]):
        _, figures = measure(write_gds(tmp_path / "order.gds", order + tie))
        assert figures["lu_b_distance_um"] == pytest.approx(25.0, abs=0.02)


def test_nplus_without_any_tie_fails(tmp_path):
    print("checking that an N+ area with no tie anywhere is an error")
    with pytest.raises(LayoutError, match="no substrate tie"):
        measure(write_gds(tmp_path / "untied.gds", [nplus(0, 0, 1, 1)]))


# Wide-line spacing
@pytest.mark.parametrize("space", [0.21, 0.23])
def test_metal1_space_beside_a_wide_line(tmp_path, space):
    print(f"checking {space} um beside a 0.5 um Metal1 line over a 5 um run")
    shapes = [(M1, 0, 0, 5, 0.5), (M1, 0, 0.5 + space, 5, 0.7 + space)]
    _, figures = measure(write_gds(tmp_path / "m1.gds", shapes))
    assert figures["space_metal1_um"] == pytest.approx(space, abs=0.001)
    assert (figures["space_metal1_um"] >= 0.22) == (space > 0.22)


def test_metal1_space_needs_a_wide_line(tmp_path):
    print("checking that two 0.25 um Metal1 lines are not held to the wide-line space")
    shapes = [(M1, 0, 0, 5, 0.25), (M1, 0, 0.45, 5, 0.7)]
    _, figures = measure(write_gds(tmp_path / "narrow.gds", shapes))
    assert figures["space_metal1_um"] == 2.0


def test_metal1_space_needs_a_long_run(tmp_path):
    print("checking that a 0.8 um run is not held to the wide-line space")
    shapes = [(M1, 0, 0, 5, 0.5), (M1, 4.2, 0.7, 9, 0.9)]
    _, figures = measure(write_gds(tmp_path / "short.gds", shapes))
    assert figures["space_metal1_um"] == 2.0


def test_wide_line_alone_has_no_space(tmp_path):
    print("checking that a lone wide line reads the search window")
    _, figures = measure(write_gds(tmp_path / "alone.gds", [(M3, 0, 0, 20, 20)]))
    assert figures["space_metal2to5_um"] == 2.0
    assert figures["space_wide10_um"] == 5.0


@pytest.mark.parametrize("space", [0.5, 0.7])
def test_metal3_space_beside_a_very_wide_line(tmp_path, space):
    print(f"checking {space} um beside a 12 um Metal3 plate over a 12 um run")
    shapes = [(M3, 0, 0, 12, 12), (M3, 0, 12 + space, 12, 12.5 + space)]
    _, figures = measure(write_gds(tmp_path / "m3.gds", shapes))
    assert figures["space_wide10_um"] == pytest.approx(space, abs=0.001)
    assert figures["space_metal2to5_um"] == pytest.approx(space, abs=0.001)


def test_metal3_least_space_in_either_order(tmp_path):
    print("checking the least of two spaces, drawn in both orders")
    wide = (M3, 0, 0, 5, 1)
    close = (M3, 0, 1.3, 5, 1.5)
    far = (M3, 0, -1.5, 5, -0.5)
    for shapes in ([wide, close, far], [wide, far, close]):
        _, figures = measure(write_gds(tmp_path / "least.gds", shapes))
        assert figures["space_metal2to5_um"] == pytest.approx(0.3, abs=0.001)


@pytest.mark.parametrize("space", [4.0, 6.0])
def test_topmetal2_space(tmp_path, space):
    print(f"checking {space} um beside a 10 um TopMetal2 line over a 60 um run")
    shapes = [(TM2, 0, 0, 60, 10), (TM2, 0, 10 + space, 60, 12 + space)]
    _, figures = measure(write_gds(tmp_path / "tm2.gds", shapes))
    assert figures["space_topmetal2_um"] == pytest.approx(space, abs=0.001)


# Inputs that must fail
def test_missing_gds_fails(tmp_path):
    print("checking that a missing GDS is an error")
    with pytest.raises(LayoutError, match="no such GDS"):
        measure(tmp_path / "missing.gds")
    assert layout_rules.main([str(tmp_path / "missing.gds")]) == 1


def test_garbled_gds_fails(tmp_path):
    print("checking that an unreadable GDS is an error")
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a GDS stream\n" * 8)
    with pytest.raises(LayoutError, match="unreadable"):
        measure(path)
    assert layout_rules.main([str(path)]) == 1


def test_two_top_cells_fail(tmp_path):
    print("checking that a GDS with two top cells is an error")
    path = write_gds(tmp_path / "two.gds", [nplus(0, 0, 1, 1)], cells=("one", "two"))
    with pytest.raises(LayoutError, match="one top cell"):
        measure(path)
