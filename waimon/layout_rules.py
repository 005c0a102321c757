"""Latch-up tie distance and wide-line spacing of a drawn GDS"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# SG13G2 GDS layers
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

# Latch-up rule LU.b
TIE_DISTANCE_UM = 20.0

# Wide-line spacing: (figure, layers, wider than, run above, least space, search window), in um
SPACING_RULES = (
    ("space_metal1_um", ("metal1",), 0.3, 1.0, 0.22, 2.0),
    ("space_metal2to5_um", ("metal2", "metal3", "metal4", "metal5"), 0.39, 1.0, 0.24, 2.0),
    ("space_wide10_um", ("metal1", "metal2", "metal3", "metal4", "metal5"), 10.0, 10.0, 0.6, 5.0),
    ("space_topmetal2_um", ("topmetal2",), 5.0, 50.0, 5.0, 20.0),
)

# Circle for Euclidean growth, inscribed so that a distance is never read short
CIRCLE_POINTS = 128
RESOLUTION_UM = 0.005


class LayoutError(Exception):
    """A layout that cannot be read or measured"""


def load_top(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise LayoutError(f"{path}: expected one top cell, found {names}")
    return layout, tops[0]


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def circle(radius):
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ]
    return db.Polygon(points)


def worst_tie_distance(layout, top):
    """Largest distance from any part of an N+ area in p-well to its nearest substrate tie, in um"""
    layers = {name: flat_region(layout, top, layer) for name, layer in
              (("activ", ACTIV), ("nsd_block", NSD_BLOCK), ("psd", PSD),
               ("nwell", NWELL), ("pwell_block", PWELL_BLOCK))}

    # Derive the kit's layers
    chip = db.Region(top.bbox())
    pwell = chip - layers["nwell"] - layers["pwell_block"]
    nactiv = layers["activ"] - (layers["psd"] + layers["nsd_block"])
    ptap = (layers["activ"] & layers["psd"]) & pwell
    nplus = nactiv & pwell
    if nplus.is_empty():
        return 0.0
    if ptap.is_empty():
        raise LayoutError("N+ area in p-well but no substrate tie at all")

    # Bisect on the growth of the ties until they cover every N+ area
    dbu = layout.dbu
    low = 0.0
    high = math.hypot(top.bbox().width(), top.bbox().height()) * dbu
    if not (nplus - ptap.minkowski_sum(circle(high / dbu))).is_empty():
        raise LayoutError("tie growth over the whole cell leaves N+ area uncovered")
    while high - low > RESOLUTION_UM:
        middle = 0.5 * (low + high)
        uncovered = nplus - ptap.minkowski_sum(circle(middle / dbu))
        if uncovered.is_empty():
            high = middle
        else:
            low = middle
    return high


def least_wide_space(layout, top, layers, width_um, run_um, window_um):
    """Least space beside a line wider than width_um over a run above run_um; window_um when none is closer"""
    dbu = layout.dbu
    least = window_um
    for name in layers:
        metal = flat_region(layout, top, METALS[name])
        if metal.is_empty():
            continue

        # Keep the parts wider than the threshold, as the kit's deck does
        half = round(0.5 * width_um / dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue

        # Measure against every other metal shape of the layer
        pairs = wide.separation_check(
            metal, round(window_um / dbu), False, db.Region.Euclidian, None,
            round(run_um / dbu) + 1, None, False)
        for pair in pairs.each():
            least = min(least, pair.distance() * dbu)
    return least


def measure(path):
    layout, top = load_top(path)
    figures = {"lu_b_distance_um": worst_tie_distance(layout, top)}
    for figure, layers, width_um, run_um, _space_um, window_um in SPACING_RULES:
        figures[figure] = least_wide_space(layout, top, layers, width_um, run_um, window_um)
    return top.name, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    args = parser.parse_args(argv)

    print(f"layout_rules: reading {args.gds}", file=sys.stderr)
    try:
        name, figures = measure(args.gds)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1

    # Report each figure, with the limit it meets or misses
    print(f"layout_rules: top cell {name}", file=sys.stderr)
    print(f"layout_rules: LU.b limit {TIE_DISTANCE_UM} um", file=sys.stderr)
    for figure, _layers, width_um, run_um, space_um, window_um in SPACING_RULES:
        note = " (no neighbour inside the window)" if figures[figure] >= window_um else ""
        print(f"layout_rules: {figure} needs {space_um} um beside lines wider than {width_um} um "
              f"over a run above {run_um} um{note}", file=sys.stderr)
    for figure, value in figures.items():
        print(f"{figure} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
