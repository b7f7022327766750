#!/usr/bin/env python3
"""Picture of a GDS layout, drawn with KLayout's layout view."""
import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype, colour, dither pattern) for the layers worth seeing, bottom first
LAYERS = [
    (64, 20, 0x8080ff, 1, "nwell"),
    (65, 20, 0x40c040, 0, "diff"),
    (66, 20, 0xff4040, 0, "poly"),
    (67, 20, 0xd080ff, 5, "li1"),
    (68, 20, 0x4080ff, 5, "met1"),
    (69, 20, 0xff80c0, 5, "met2"),
    (70, 20, 0x40e0e0, 9, "met3"),
    (89, 44, 0x806000, 1, "capm"),
    (71, 20, 0xe0c040, 9, "met4"),
    (72, 20, 0xc0c0c0, 13, "met5"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="core")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args(argv)
    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        print(f"plot_layout: cannot read {args.gds}: {error}", file=sys.stderr)
        return 1
    if not layout.has_cell(args.cell):
        print(f"plot_layout: no cell {args.cell} in {args.gds}", file=sys.stderr)
        return 1
    top = layout.cell(args.cell)
    box = top.dbbox()
    height = max(200, int(args.width * box.height() / max(box.width(), 1e-9)))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, True)
    view.active_cellview().cell = view.cellview(index).layout().cell(args.cell)
    view.clear_layers()
    for number, datatype, colour, dither, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, height)
    print(f"plot_layout: wrote {args.png} ({args.width} x {height})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
