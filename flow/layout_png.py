# ---------------------------------------------------------------------------
# layout_png.py    picture of the routed kc_logic
# ---------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: layout_png.py FINAL.gds OUT.png")
gds, png = sys.argv[1:]
if not os.path.isfile(gds):
    sys.exit(f"layout_png: no {gds}")

# KLayout's own colours, because the platform's layer file draws the
# routing in pale hatching that hides it at this size
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()
view.zoom_fit()

# 600 pixels keeps the file near 100 kB
view.save_image(png, 600, 600)
print(f"layout_png: {png}, {os.path.getsize(png)} bytes")
