# Edeon unit layout plot

import argparse
import os
import pathlib

import klayout.lay as lay

# Layers shown, from the bottom up
SHOWN = ["64/20", "65/20", "65/44", "66/20", "66/44", "67/20", "67/44", "68/20", "68/44", "69/20"]


def main():
    parser = argparse.ArgumentParser(description="Plot a drawn layout, edeon_unit by default")
    parser.add_argument("--gds", default="build/layout/edeon_unit.gds")
    parser.add_argument("--output", default="doc/edeon_unit_layout.png")
    parser.add_argument("--width", type=int, default=700)
    arguments = parser.parse_args()

    # Load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    properties = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(properties))
    view.max_hier()

    # Hide every layer but the drawn ones
    entry = view.begin_layers()
    while not entry.at_end():
        node = entry.current()
        node.visible = node.source.split("@")[0] in SHOWN
        entry.next()
    view.zoom_fit()

    # Write the picture, as tall as the unit's aspect asks
    box = view.active_cellview().cell.dbbox()
    height = int(arguments.width * box.height() / box.width())
    view.save_image(arguments.output, arguments.width, height)
    print(f"plot_unit: {arguments.output}, {arguments.width} x {height} pixels, {os.path.getsize(arguments.output) // 1024} kB")


if __name__ == "__main__":
    main()
