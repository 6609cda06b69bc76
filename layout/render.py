"""Picture of the drawn strip for the design notes, from the GDS that layout/strip.py wrote."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# MIM and TopMetal1 cover the units, so they are left out to show what lies under the capacitor
HIDDEN = {(36, 0), (126, 0), (125, 0), (129, 0)}


def main():
    source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/strip.gds"
    target = sys.argv[2] if len(sys.argv) > 2 else "doc/strip_layout.png"
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(LAYER_PROPERTIES)
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN or layer.source_datatype not in (0,):
            layer.visible = False
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(1.0, 1.0))
    width = 1600
    view.save_image(target, width, int(width * (box.height() + 2) / (box.width() + 2)))


if __name__ == "__main__":
    main()
