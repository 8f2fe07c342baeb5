"""Plot a GDS layout as a PNG in the kit's layer colours, with a 20 um scale bar.

Usage: plot_layout.py LAYOUT.gds OUT.png
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 960
SCALE_UM = 20.0


def main():
    gds, png = sys.argv[1:3]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    box = view.cellview(0).layout().top_cell().dbbox()
    bar = lay.Annotation()
    bar.style = lay.Annotation.StyleRuler
    bar.p1 = db.DPoint(box.left, box.bottom - 3.0)
    bar.p2 = db.DPoint(box.left + SCALE_UM, box.bottom - 3.0)
    bar.fmt = "%g um" % SCALE_UM
    view.insert_annotation(bar)

    frame = db.DBox(box.left - 2.0, box.bottom - 8.0, box.right + 2.0, box.top + 2.0)
    view.zoom_box(frame)
    height_px = int(WIDTH_PX * frame.height() / frame.width())
    view.save_image(png, WIDTH_PX, height_px)


if __name__ == "__main__":
    main()
