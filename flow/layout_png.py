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

# Layer colours of the platform
flow_home = os.environ.get("FLOW_HOME", "")
layers = os.path.join(flow_home, "platforms", "asap7", "KLayout", "asap7.lyp")
if not os.path.isfile(layers):
    sys.exit(f"layout_png: no layer properties at {layers}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# Width only, so that the file stays near 100 kB
view.save_image_with_options(png, 900, 900, 0, 0, 0, None, False)
print(f"layout_png: {png}, {os.path.getsize(png)} bytes")
