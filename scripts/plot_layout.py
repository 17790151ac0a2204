#!/usr/bin/env python3
import argparse

import klayout.db as db
import klayout.lay as lay

# drawing order, bottom first: (layer, datatype, fill colour, frame colour, dither pattern)
STYLE = [
    (64, 20, 0x9fc5e8, 0x3d85c6, 1),
    (65, 44, 0xb6d7a8, 0x38761d, 0),
    (65, 20, 0x93c47d, 0x38761d, 0),
    (66, 20, 0xe06666, 0xcc0000, 0),
    (86, 20, 0xffe599, 0xbf9000, 1),
    (67, 20, 0xd5a6bd, 0x741b47, 0),
    (68, 20, 0x6fa8dc, 0x0b5394, 2),
    (69, 20, 0xf6b26b, 0xb45f06, 2),
    (70, 20, 0x8e7cc3, 0x351c75, 3),
    (89, 44, 0xffd966, 0x7f6000, 3),
    (71, 20, 0x76a5af, 0x134f5c, 3),
]


def main():
    parser = argparse.ArgumentParser(description="render a GDS cell to a PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default=None)
    parser.add_argument("--width", type=int, default=480)
    parser.add_argument("--window", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"))
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    if args.cell:
        view.select_cell(layout.cell(args.cell).cell_index(), 0)
    for layer, datatype, fill, frame, pattern in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = pattern
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = db.DBox(*args.window) if args.window else layout.top_cell().dbbox().enlarged(1.0, 1.0)
    height = max(1, int(args.width * box.height() / box.width()))
    view.resize(args.width, height)
    view.zoom_box(box)
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
