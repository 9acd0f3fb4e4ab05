"""Writes doc/padtrac_core_layout.png, a generated picture of the drawn core.

Run after make layout:
    $PYTHON_EXE layout/render_png.py build/gds/padtrac_core.gds doc/padtrac_core_layout.png
"""

import os
import sys

import klayout.lay as lay

WIDTH = 1400
HEIGHT = 720

# drawn layers worth seeing at this scale, wells and implants left out
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    layout = view.cellview(0).layout()
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
        view.set_layer_properties(properties, node)
        properties.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render_png.py LAYOUT.gds OUT.png")
    main(*sys.argv[1:])
