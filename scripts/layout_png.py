#!/usr/bin/env python3
"""Picture of a drawn cell for the datasheet"""

import argparse
import sys
from pathlib import Path

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    sys.exit("error: this script needs the klayout module; run it with $PYTHON_EXE")

# Layers shown, as GDS layer/datatype, with their colours
LAYERS = {
    "nwell": ((64, 20), 0x40a040), "diff": ((65, 20), 0xa0a000), "tap": ((65, 44), 0x808000),
    "poly": ((66, 20), 0xd02020), "li1": ((67, 20), 0x9060c0), "met1": ((68, 20), 0x3060e0),
    "met2": ((69, 20), 0xe08020), "met3": ((70, 20), 0x20b0b0), "capm": ((89, 44), 0xc06090),
    "met4": ((71, 20), 0x707070), "dnwell": ((64, 18), 0x206020),
}


def main():
    parser = argparse.ArgumentParser(description="Render a GDS cell to a small PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()
    if not Path(args.gds).is_file():
        sys.exit(f"error: {args.gds}: no such file; run make layout first")
    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    if top is None:
        sys.exit(f"error: {args.gds}: no top cell")
    box = top.dbbox()
    height = max(200, int(args.width * box.height() / box.width()))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    view.max_hier()
    view.clear_layers()
    for name, ((layer, datatype), colour) in LAYERS.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(args.png, args.width, height)
    print(f"layout_png: wrote {args.png}, {box.width():.1f} um by {box.height():.1f} um")


if __name__ == "__main__":
    main()
