# ----------------------------------------------------------------
# plot.py  small PNG of a drawn cell
# ----------------------------------------------------------------
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    height = max(120, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
