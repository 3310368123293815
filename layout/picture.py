import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                                "tech", "sg13g2.lyp")


def picture(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


def main():
    gds_folder = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    png_folder = sys.argv[2] if len(sys.argv) > 2 else "doc"
    for cell in ("bgr_core", "chop_ota"):
        gds = os.path.join(gds_folder, cell + ".gds")
        if os.path.exists(gds):
            picture(gds, os.path.join(png_folder, "layout_%s.png" % cell))


if __name__ == "__main__":
    main()
