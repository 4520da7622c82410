import sys

import klayout.db as db
import klayout.lay as lay

gds, png, layers = sys.argv[1], sys.argv[2], sys.argv[3]
width = int(sys.argv[4]) if len(sys.argv) > 4 else 600

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

bbox = view.active_cellview().cell.dbbox()
margin = 0.02 * max(bbox.width(), bbox.height())
view.zoom_box(bbox.enlarged(margin, margin))
height = max(1, round(width * (bbox.height() + 2 * margin) / (bbox.width() + 2 * margin)))
view.save_image(png, width, height)
