# Layout picture for the user guide
# Run as: klayout -zz -r doc/render_layout.py -rd gds=FILE.gds -rd png=FILE.png

import os
import pya

# Load the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layer_props(os.environ["PDK_ROOT"] + "/sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Fit and save
view.zoom_fit()
view.save_image(png, 1200, 1070)
print("wrote " + png)
