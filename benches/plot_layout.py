#!/usr/bin/env python3
"""Routed logic layout plot"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LAYER_PROPERTIES = FLOW_HOME / "platforms/asap7/KLayout/asap7.lyp"
# Cell outlines, routing M2 to M6 and pins, as (fill, frame, solid)
SHOWN = {
    (100, 0): (0xFFFFFF, 0xC8C8C8, False),
    (20, 0): (0x4A78C8, 0x4A78C8, True),
    (30, 0): (0xD04A3A, 0xD04A3A, True),
    (40, 0): (0x3A9A4A, 0x3A9A4A, True),
    (50, 0): (0xE0A020, 0xE0A020, True),
    (60, 0): (0x8A4AB0, 0x8A4AB0, True),
    (40, 251): (0x000000, 0x000000, True),
    (50, 251): (0x000000, 0x000000, True),
}


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: plot_layout.py RUN [PNG], RUN being the flow bench's folder")
    run = Path(sys.argv[1])
    out = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/logic_layout.png")
    gds = run / "work/results/asap7/ctrl/base/6_final.gds"
    if not gds.is_file():
        raise SystemExit(f"plot_layout: {gds} is missing")
    print(f"plot_layout: reading {gds}")

    # Load the routed layout with the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # Show the routing over the cells' outlines only
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        style = SHOWN.get((node.source_layer, node.source_datatype))
        node.visible = style is not None
        if style:
            node.fill_color, node.frame_color, solid = style
            node.dither_pattern = 0 if solid else 1
            node.transparent = False
        view.set_layer_properties(layers, node)
        layers.next()

    view.zoom_fit()
    view.save_image_with_options(str(out), 900, 900, 0, 0, 0, db.DBox(), False)
    print(f"plot_layout: wrote {out} ({out.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
