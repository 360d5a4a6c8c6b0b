# Plot a drawn layout to PNG
"""Render a GDS to a PNG with a fixed choice of SKY130 layers."""

import argparse
import os
import sys

try:
    import klayout.lay as lay
except ImportError:
    sys.exit("layout_plot: the klayout module is missing; run this with $PYTHON_EXE")

# GDS layer, datatype, name, colour, stipple (KLayout's dither index),
# drawn from the substrate up
LAYERS = [
    (64, 20, "nwell", 0xC8C8C8, 5),
    (65, 20, "diff", 0x2E8B57, 1),
    (66, 20, "poly", 0xD62728, 1),
    (67, 20, "li1", 0x9467BD, 9),
    (68, 20, "met1", 0x1F77B4, 5),
    (69, 20, "met2", 0xE377C2, 9),
    (70, 20, "met3", 0x17BECF, 13),
    (89, 44, "capm", 0xFF7F0E, 3),
    (71, 20, "met4", 0xBCBD22, 2),
    (72, 20, "met5", 0x8C564B, 2),
]


def parse_arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("picture", help="PNG file to write")
    parser.add_argument("--long-side", type=int, default=900, help="pixels on the long side")
    return parser.parse_args()


def main():
    args = parse_arguments()
    if not os.path.isfile(args.layout):
        sys.exit(f"layout_plot: {args.layout} not found; build it first (make {args.layout})")

    # load the layout into a headless view, all levels shown
    print(f"layout_plot: reading {args.layout}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.load_layout(args.layout, False)
    view.max_hier()

    # set the layer table
    view.clear_layers()
    for layer, datatype, name, colour, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        node.transparent = True
        view.insert_layer(view.end_layers(), node)

    # size the picture to the cell's aspect
    top = view.cellview(0).layout().top_cell()
    box = top.dbbox()
    scale = args.long_side / max(box.width(), box.height())
    width = max(1, round(box.width() * scale))
    height = max(1, round(box.height() * scale))
    view.zoom_box(box.enlarged(0.5, 0.5))

    # write the picture
    os.makedirs(os.path.dirname(os.path.abspath(args.picture)), exist_ok=True)
    view.save_image(args.picture, width, height)
    print(f"layout_plot: wrote {args.picture}, {width} x {height} pixels, "
          f"cell {top.name} {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
