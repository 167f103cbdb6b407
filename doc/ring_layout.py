#!/usr/bin/env python3
# ==============================================================================
# ring_layout.py    Draws doc/ring_layout.png from the ring's GDS
# ==============================================================================

import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = [                      # layer, datatype, colour
    (64, 20, 0xc0c0ff), (65, 20, 0x30c030), (66, 20, 0xd03030),
    (68, 20, 0x3060ff), (69, 20, 0xff60ff), (70, 20, 0x40d0d0),
    (89, 44, 0xffa030), (71, 20, 0x806040),
]


def main():
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ring.gds")
    out = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/ring_layout.png")
    if not gds.is_file():
        sys.exit(f"ring_layout: {gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out), 1200, 280)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
