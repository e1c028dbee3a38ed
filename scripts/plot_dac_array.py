"""Generates doc/dac_array.png, a picture of the drawn DAC array, from build/layout/dac_array.gds."""

import os
import sys

import klayout.lay as lay

# Metal4 and Metal3 carry the bottom plates, TopMetal1 and TopMetal2 the top plates.
SHOWN = {(67, 0), (36, 0), (126, 0), (134, 0), (50, 0), (30, 0), (66, 0), (129, 0), (125, 0), (133, 0), (49, 0)}


def main():
    source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/dac_array.gds"
    target = sys.argv[2] if len(sys.argv) > 2 else "doc/dac_array.png"
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
    if not os.path.isfile(source):
        sys.exit(f"no layout at {source}; run make first")
    view = lay.LayoutView()
    view.load_layout(source, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(properties):
        sys.exit(f"no layer properties at {properties}")
    view.load_layer_props(properties)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    cell = view.active_cellview().layout().top_cell()
    box = cell.dbbox()
    height = int(width * box.height() / box.width()) + 1
    view.save_image(target, width, height)


if __name__ == "__main__":
    main()
