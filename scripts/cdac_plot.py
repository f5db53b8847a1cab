# Renders build/layout/cdac.gds to doc/cdac_layout.png with the kit's layer colours.
# Usage: python3 scripts/cdac_plot.py [GDS] [PNG]
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/cdac.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/cdac_layout.png"
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 680)
