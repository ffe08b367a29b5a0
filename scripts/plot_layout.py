#!/usr/bin/env python3
# Layout plot of a drawn cell

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 900
HEIGHT = 900

# Layers shown, bottom up, with the kit's colours from its layer properties
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py CELL.gds PLOT.png")
    gds, png = sys.argv[1], sys.argv[2]
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

    # Load the cell and the kit's layer colours
    print(f"plot_layout: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    if os.path.exists(properties):
        view.load_layer_props(properties)

    # Hide the implants, markers and text layers
    layout = view.active_cellview().layout()
    shown = 0
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        visible = info is not None and (info.layer, info.datatype) in SHOWN
        node.visible = visible
        shown += visible
        iterator.next()
    print(f"plot_layout: {shown} layers shown")

    # Render the whole hierarchy
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    top = layout.top_cell()
    box = top.dbbox()
    print(f"plot_layout: {top.name} {box.width():.2f} um x {box.height():.2f} um, wrote {png} ({os.path.getsize(png)} bytes)")


if __name__ == "__main__":
    main()
