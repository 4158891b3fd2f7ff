# Writes a PNG picture of a drawn cell, with the kit's layer colours; run by `make layout-png`,
# which generated the layout pictures in doc/.
import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: layout_png.py CELL.gds CELL.png")
gds, png = sys.argv[1], sys.argv[2]
if not os.path.isfile(gds):
    sys.exit(f"layout_png.py: no layout {gds}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout(gds, True)
props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.isfile(props):
    view.load_layer_props(props)
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 600)
