"""Render a GDS to a PNG with the layers that show the floorplan."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, fill colour, drawn from the bottom up
LAYERS = [
    ((31, 0), 0xD8E8C8),  # NWell
    ((1, 0), 0x3A9A3A),  # Activ
    ((5, 0), 0xC83030),  # GatPoly
    ((128, 0), 0xE07020),  # PolyRes
    ((8, 0), 0x3060D0),  # Metal1
    ((10, 0), 0x9040C0),  # Metal2
    ((30, 0), 0x20A0A0),  # Metal3
    ((50, 0), 0xC0A020),  # Metal4
    ((67, 0), 0x808080),  # Metal5
    ((36, 0), 0xF0C0C0),  # MIM
    ((126, 0), 0x604020),  # TopMetal1
]


def render(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    if layout.top_cell() is None:
        raise ValueError(f"{gds}: no top cell")
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if (layer, datatype) in ((36, 0), (126, 0)) else 0
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args(argv)
    render(args.gds, args.png, args.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
