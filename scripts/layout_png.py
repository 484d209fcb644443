#!/usr/bin/env python3
# Integrator layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "integrator.gds")
PNG = os.path.join(ROOT, "doc", "integrator_layout.png")
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# layers shown, bottom to top; implants and cuts only clutter a small picture
SHOWN = [(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (89, 44), (71, 20)]


def main():
    if not os.path.exists(GDS):
        sys.exit(f"layout_png: error: {os.path.relpath(GDS, ROOT)} is missing; run make gds first")
    view = lay.LayoutView()
    view.load_layout(GDS, False)
    if os.path.exists(LAYERS):
        view.load_layer_props(LAYERS)
    shown = set(SHOWN)
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        iterator.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    # save small enough to commit
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    box = view.active_cellview().cell.dbbox()
    for height in (900, 700, 500):
        width = int(height * box.width() / box.height())
        view.save_image(PNG, width, height)
        if os.path.getsize(PNG) < 200_000:
            break
    print(f"layout_png: wrote {os.path.relpath(PNG, ROOT)}, {os.path.getsize(PNG) // 1024} kB")


if __name__ == "__main__":
    main()
