# ----------------------------------------------------------------
# plot.py  small PNG of a drawn or routed cell
# ----------------------------------------------------------------
import argparse
import os

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Metal1 to TopMetal2 with their vias and labels, and the cell boundary.
# The device layers of a routed block's fill cells would hide its wiring.
WIRING = {(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0),
          (19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0),
          (8, 25), (10, 25), (30, 25), (126, 25), (134, 25), (189, 4)}


def main(gds, png, width=900, shown=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    if shown is not None:
        layers = view.begin_layers()
        while not layers.at_end():
            node = layers.current()
            node.visible = (node.source_layer, node.source_datatype) in shown
            view.set_layer_properties(layers, node)
            layers.next()
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    height = max(120, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="plot.py")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--wiring", action="store_true", help="show the metal layers and vias only")
    args = parser.parse_args()
    main(args.gds, args.png, args.width, WIRING if args.wiring else None)
