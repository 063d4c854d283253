"""Render the tia_core GDS to a small PNG (make layout-png)."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers drawn, bottom up: (layer, datatype), name, colour, dither pattern
LAYERS = [
    ((1, 0), "Activ", 0x30b050, 1),
    ((14, 0), "pSD", 0xd0b000, 11),
    ((5, 0), "GatPoly", 0xd02020, 2),
    ((128, 0), "rppd body", 0x808080, 9),
    ((8, 0), "Metal1", 0x2050e0, 5),
    ((10, 0), "Metal2", 0xe08000, 6),
    ((29, 0), "Via2", 0x000000, 1),
    ((30, 0), "Metal3", 0xa000c0, 7),
    ((8, 25), "Metal1 text", 0x000000, 1),
    ((10, 25), "Metal2 text", 0x000000, 1),
    ((30, 25), "Metal3 text", 0x000000, 1),
]


def strip_inner_texts(layout, top):
    """Drop the texts of subcells (device pins), keep the top cell's port labels."""
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for index in layout.layer_indexes():
            shapes = cell.shapes(index)
            texts = [shape for shape in shapes.each(db.Shapes.STexts)]
            for shape in texts:
                shapes.erase(shape)


def render(gds, png, width, height):
    """Write png from the top cell of gds; return the top cell's name."""
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds} has {len(tops)} top cells, expected one")
    top = tops[0]
    strip_inner_texts(layout, top)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "0")
    view.set_config("default-text-size", "1.2")
    view.set_config("text-color", "#000000")
    view.set_config("text-lazy-rendering", "false")
    view.set_config("bitmap-oversampling", "2")
    cellview = view.cellview(view.create_layout(False))
    cellview.layout().assign(layout)
    cellview.cell = cellview.layout().top_cells()[0]
    for (number, datatype), name, colour, dither in LAYERS:
        node = lay.LayerProperties()
        node.source = f"{number}/{datatype}@1"
        node.name = name
        node.fill_color = 0xff000000 | colour
        node.frame_color = 0xff000000 | colour
        node.dither_pattern = dither
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
    return top.name


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=860)
    args = parser.parse_args(argv)

    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no GDS at {args.gds}")
    print(f"layout_png: rendering {args.gds}")
    try:
        top = render(args.gds, args.png, args.width, args.height)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"layout_png: {error}")
    size = os.path.getsize(args.png)
    print(f"layout_png: generated {args.png} from {top} ({size // 1024} kB)")


if __name__ == "__main__":
    main()
