# ------------------------------------------------------------------------------
# plot.py : PNG of the input stage layout
# ------------------------------------------------------------------------------
"""Usage: $PYTHON_EXE layout/plot.py build/layout/alpbuf_input.gds doc/alpbuf_input_layout.png"""
import os
import sys

import klayout.lay as lay

WIDTH = 900

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = round(WIDTH * box.height() / box.width())
view.save_image(png, WIDTH, height)
size = os.path.getsize(png)
print(f"{png}: {WIDTH} x {height} px, {size} bytes")
if size > 300_000:
    sys.exit(f"error: {png} is over 300 kB")
