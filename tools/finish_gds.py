"""Layers that Magic leaves out of the tia_core GDS."""
import sys

import klayout.db as db

GATPOLY = (5, 0)
PSD = (14, 0)
NBULAY = (32, 0)
THICKGATEOX = (44, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: finish_gds.py CELL.gds")
    path = sys.argv[1]
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    dbu = layout.dbu

    # Find the resistor bodies and their poly heads
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if bodies.is_empty():
        sys.exit(f"finish_gds: no rppd body in {path}")
    heads = poly.interacting(bodies)
    if heads.count() != 2 * bodies.count():
        sys.exit(f"finish_gds: {bodies.count()} bodies but {heads.count()} heads in {path}")

    # Grow them by 0.18 um and close narrow gaps
    # Magic's output rules for both layers write nothing on this kit, so
    # without them the extraction finds no rppd at all.
    block = (bodies + heads).merged().sized(round(0.18 / dbu))
    gap = round(0.16 / dbu)
    block = block.sized(gap).sized(-gap).merged()
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)

    # Merge the new pSD with the guard ring's where they come closer than pSD.b
    psd = db.Region(top.begin_shapes_rec(layout.layer(*PSD)))
    joined = (psd + block).merged().sized(gap).sized(-gap)
    top.shapes(layout.layer(*PSD)).insert(joined - psd)
    print(f"finish_gds: EXTBlock and pSD over {bodies.count()} rppd")

    # Fill ThickGateOx over each isolated well
    # Magic draws it 0.85 um wide along the isolation ring, under TGO.f,
    # wherever no device's own ThickGateOx joins it.
    wells = db.Region(top.begin_shapes_rec(layout.layer(*NBULAY))).merged()
    top.shapes(layout.layer(*THICKGATEOX)).insert(wells)
    print(f"finish_gds: ThickGateOx over {wells.count()} isolated wells")

    layout.write(path)
    print(f"finish_gds: wrote {path}")


if __name__ == "__main__":
    main()
