"""EXTBlock for Magic's poly resistors, and nSD for its rhigh."""

import argparse
import sys

import klayout.db as db

# Magic writes each rppd and rhigh with its SalBlock but without EXTBlock, so the kit's LVS
# deck sees no resistor there: every SalBlock polygon of a cell that holds a resistor body
# is copied onto EXTBlock. rhigh is also written without its nSD, which the kit's deck needs
# beside pSD to tell it from rppd: a cell named rhigh_* (Magic's name for its rhigh) gets nSD
# over its pSD. The GDS is rewritten in place.
SALBLOCK = (28, 0)
RESBODY = (128, 0)
EXTBLOCK = (111, 0)
PSD = (14, 0)
NSD = (7, 0)


def add_extblock(layout):
    """Copy SalBlock onto EXTBlock in every resistor cell; return {cell: polygons added}."""
    salblock = layout.find_layer(*SALBLOCK)
    body = layout.find_layer(*RESBODY)
    if salblock is None or body is None:
        raise ValueError("no poly resistor (128/0 with SalBlock 28/0) in this layout")
    extblock = layout.layer(*EXTBLOCK)
    added = {}
    for cell in layout.each_cell():
        if cell.shapes(body).is_empty() or cell.shapes(salblock).is_empty():
            continue
        region = db.Region(cell.shapes(salblock)) - db.Region(cell.shapes(extblock))
        region.merge()
        if region.is_empty():
            continue
        cell.shapes(extblock).insert(region)
        added[cell.name] = region.count()
    return added


def add_rhigh_nsd(layout):
    """Copy pSD onto nSD in every rhigh cell; return {cell: polygons added}."""
    body = layout.find_layer(*RESBODY)
    psd = layout.find_layer(*PSD)
    nsd = layout.layer(*NSD)
    added = {}
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh"):
            continue
        if body is None or psd is None or cell.shapes(body).is_empty() or cell.shapes(psd).is_empty():
            raise ValueError(f"{cell.name} holds no rhigh body with pSD")
        region = db.Region(cell.shapes(psd)) - db.Region(cell.shapes(nsd))
        region.merge()
        if region.is_empty():
            continue
        cell.shapes(nsd).insert(region)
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
        extblock = add_extblock(layout)
        nsd = add_rhigh_nsd(layout)
    except ValueError as error:
        sys.exit(f"fix_gds: {args.gds}: {error}")
    for name, count in sorted(extblock.items()):
        print(f"fix_gds: {name}: EXTBlock 111/0 over {count} SalBlock polygon(s)")
    for name, count in sorted(nsd.items()):
        print(f"fix_gds: {name}: nSD 7/0 over {count} pSD polygon(s)")
    if not extblock and not nsd:
        print("fix_gds: every resistor already has EXTBlock and every rhigh nSD")
    layout.write(args.gds)
    print(f"fix_gds: wrote {args.gds}")


if __name__ == "__main__":
    main()
