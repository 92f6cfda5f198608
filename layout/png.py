import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
area = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
width = 1000
height = int(width * area.height() / area.width())
view.save_image_with_options(png, width, height, 0, 0, 0, area, False)
