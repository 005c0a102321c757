"""Add EXTBlock and pSD over the rppd resistors of a Magic GDS."""
import sys

import klayout.db as db

GATPOLY = (5, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: add_extblock.py CELL.gds")
    path = sys.argv[1]
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    dbu = layout.dbu

    # Find the resistor bodies and their poly heads
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if bodies.is_empty():
        sys.exit(f"add_extblock: no rppd body in {path}")
    heads = poly.interacting(bodies)
    if heads.count() != 2 * bodies.count():
        sys.exit(f"add_extblock: {bodies.count()} bodies but {heads.count()} heads in {path}")

    # Grow them by 0.18 um and close narrow gaps
    # Magic's output rules for both layers write nothing on this kit, so
    # without them the extraction finds no rppd at all.
    block = (bodies + heads).merged().sized(round(0.18 / dbu))
    gap = round(0.16 / dbu)
    block = block.sized(gap).sized(-gap).merged()
    for layer in (EXTBLOCK, PSD):
        top.shapes(layout.layer(*layer)).insert(block)
    layout.write(path)
    print(f"add_extblock: EXTBlock and pSD over {bodies.count()} rppd in {path}")


if __name__ == "__main__":
    main()
