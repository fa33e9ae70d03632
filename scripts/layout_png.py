#!/usr/bin/env python3
"""Render a drawn cell to a PNG in the kit's layer colours, wells to the MIM layer."""
import argparse
import os

import klayout.lay as lay

# (layer, datatype) of the drawing layers shown; implants and markers are left out
SHOWN = {
    (64, 20),  # nwell
    (65, 20),  # diff
    (65, 44),  # tap
    (66, 20),  # poly
    (66, 44),  # licon
    (67, 20),  # li1
    (67, 44),  # mcon
    (68, 20),  # met1
    (68, 44),  # via
    (69, 20),  # met2
    (69, 44),  # via2
    (70, 20),  # met3
    (71, 20),  # met4
    (89, 44),  # capm
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="layout to render")
    parser.add_argument("png", help="image to write")
    parser.add_argument("--width", type=int, default=640, help="image width in pixels")
    parser.add_argument("--no-labels", action="store_true", help="leave out the port labels")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false" if args.no_labels else "true")
    view.load_layout(args.gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))

    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(layers, props)
        layers.next()

    view.max_hier()
    # The view's own box keeps the window's shape, so size the image from the cell.
    box = view.cellview(0).cell.dbbox()
    height = round(args.width * box.height() / box.width())
    view.resize(args.width, height)
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
