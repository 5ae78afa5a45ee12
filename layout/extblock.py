"""Add EXTBlock (111/0) over each rppd that Magic wrote without it."""

import argparse
import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# The kit's rppd cell draws EXTBlock 0.18 um beyond the poly body and its heads.
MARGIN_UM = 0.18


def add_extblock(layout):
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
    marker = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if marker.is_empty():
        raise ValueError("no rppd body (128/0) in the layout")
    bodies = (marker + poly.merged().interacting(marker)).merged()
    margin = round(MARGIN_UM / layout.dbu)
    block = db.Region()
    for body in bodies.each():
        block.insert(body.bbox().enlarged(margin, margin))
    block.merge()
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    return bodies.count()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--expect", type=int, required=True, help="number of rppd bodies drawn")
    args = parser.parse_args(argv)

    layout = db.Layout()
    layout.read(args.gds)
    count = add_extblock(layout)
    if count != args.expect:
        print(f"{args.gds}: {count} rppd bodies, expected {args.expect}", file=sys.stderr)
        return 1
    layout.write(args.gds)
    print(f"{args.gds}: EXTBlock over {count} rppd bodies")
    return 0


if __name__ == "__main__":
    sys.exit(main())
