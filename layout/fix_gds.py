"""EXTBlock for Magic's rppd resistors."""

import argparse
import sys

import klayout.db as db

# Magic writes each rppd with its SalBlock but without EXTBlock, so the kit's LVS deck sees
# no resistor there: every SalBlock polygon of a cell that holds an rppd body is copied onto
# EXTBlock, and the GDS is rewritten in place.
SALBLOCK = (28, 0)
RPPD = (128, 0)
EXTBLOCK = (111, 0)


def add_extblock(layout):
    """Copy SalBlock onto EXTBlock in every rppd cell; return {cell: polygons added}."""
    salblock = layout.find_layer(*SALBLOCK)
    rppd = layout.find_layer(*RPPD)
    if salblock is None or rppd is None:
        raise ValueError("no rppd (128/0 with SalBlock 28/0) in this layout")
    extblock = layout.layer(*EXTBLOCK)
    added = {}
    for cell in layout.each_cell():
        if cell.shapes(rppd).is_empty() or cell.shapes(salblock).is_empty():
            continue
        region = db.Region(cell.shapes(salblock)) - db.Region(cell.shapes(extblock))
        region.merge()
        if region.is_empty():
            continue
        cell.shapes(extblock).insert(region)
        added[cell.name] = region.count()
    return added


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", help="GDS written by Magic, rewritten in place")
    args = parser.parse_args(argv)

    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        sys.exit(f"fix_gds: cannot read {args.gds}: {error}")
    if layout.top_cells() == []:
        sys.exit(f"fix_gds: {args.gds} holds no cell")

    try:
        added = add_extblock(layout)
    except ValueError as error:
        sys.exit(f"fix_gds: {args.gds}: {error}")
    for name, count in sorted(added.items()):
        print(f"fix_gds: {name}: EXTBlock 111/0 over {count} SalBlock polygon(s)")
    if not added:
        print("fix_gds: every rppd already has EXTBlock")
    layout.write(args.gds)
    print(f"fix_gds: wrote {args.gds}")


if __name__ == "__main__":
    main()
