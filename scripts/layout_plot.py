#!/usr/bin/env python3
"""Draw a PNG of a GDS layout with KLayout, for the datasheet. Generates its output."""

import argparse

import klayout.db as db
import klayout.lay as lay

# layer, datatype, colour, stipple (0 solid, 1 hollow) of the layers worth seeing
LAYERS = [
    (64, 20, 0xc8e6c9, 1, "nwell"),
    (65, 20, 0x2e7d32, 0, "diff"),
    (66, 20, 0xd32f2f, 0, "poly"),
    (67, 20, 0x8d6e63, 0, "li1"),
    (68, 20, 0x1e88e5, 0, "met1"),
    (69, 20, 0xab47bc, 0, "met2"),
    (70, 20, 0x00acc1, 0, "met3"),
    (89, 44, 0xfbc02d, 0, "capm"),
    (71, 20, 0x546e7a, 1, "met4"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--cell", help="cell to draw, by default the only top cell")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    if args.cell:
        top = layout.cell(args.cell)
        if top is None:
            parser.error(f"{args.gds} has no cell {args.cell}")
    else:
        top = layout.top_cell()
    box = top.dbbox()
    height = int(args.width * box.height() / box.width())

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, True)
    view.select_cell(top.cell_index(), index)
    view.clear_layers()
    for number, datatype, colour, hollow, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if hollow else 5
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(box.enlarged(1, 1))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
