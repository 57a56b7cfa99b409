"""Plot the routed logic from the flow's GDS into doc/layout.png.

    make flow
    $PYTHON_EXE flow/plot_layout.py build/flow/results/asap7/modalyn/base/6_final.gds doc/layout.png

$PYTHON_EXE (/opt/eda/bin/python3) is the interpreter that carries the klayout module.
"""
import argparse
import sys
from pathlib import Path

import klayout.lay as lay

# routing layers of the asap7 GDS, lowest first, and the die boundary
LAYERS = [("M2", 20, "#9ecae1"), ("M3", 30, "#41ab5d"), ("M4", 40, "#ef3b2c"), ("M5", 50, "#6a51a3"),
          ("M6", 60, "#8c6d31"), ("M7", 70, "#e7298a"), ("boundary", 235, "#000000")]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--pixels", type=int, default=900)
    arguments = parser.parse_args(argv)
    if not arguments.gds.is_file():
        sys.exit(f"plot_layout: missing {arguments.gds}")

    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), True)
    view.max_hier()
    view.clear_layers()

    # M1 and the layers below it are left out, because the cells' own shapes hide the routing
    for name, layer, color in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{layer}/0@1"
        node.frame_color = int(color[1:], 16)
        node.fill_color = int(color[1:], 16)
        node.dither_pattern = 1 if name == "boundary" else 0
        node.transparent = name != "boundary"
        view.insert_layer(view.end_layers(), node)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.png), arguments.pixels, arguments.pixels)
    print(f"wrote {arguments.png} ({arguments.png.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
