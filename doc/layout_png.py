"""Render the drawn core's GDS to the small PNG in the README."""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown: wells, diffusion, poly, li1, the five metals and both MIM top plates.
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44), (97, 44)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()
    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no file {args.gds}")
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(props):
        sys.exit(f"layout_png: no layer properties {props}")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(props)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    cell = view.cellview(0).layout().top_cell()
    box = cell.dbbox().enlarged(2.0, 2.0)
    height = max(1, int(args.width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(args.png, args.width, height)
    print(f"layout_png: wrote {args.png} ({args.width} x {height})")


if __name__ == "__main__":
    main()
