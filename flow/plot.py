# ----------------------------------------------------------------
# plot.py  small PNG of the routed controller's wiring
# ----------------------------------------------------------------
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Metal1 to TopMetal2 with their vias and labels, and the cell boundary.
# The device layers of 800 fill cells would hide the wiring.
SHOWN = {(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0),
         (19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0),
         (8, 25), (10, 25), (30, 25), (126, 25), (134, 25), (189, 4)}


def main(gds, png, width=600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        view.set_layer_properties(layers, node)
        layers.next()
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    height = max(120, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
