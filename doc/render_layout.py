# Layout picture for the user guide
# Run as: klayout -zz -r doc/render_layout.py -rd gds=FILE.gds -rd png=FILE.png [-rd width=PIXELS -rd height=PIXELS]

import os
import pya

# Load the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layer_props(os.environ["PDK_ROOT"] + "/sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Fit and save, 1200 x 1070 pixels unless given
size = (int(globals().get("width", 1200)), int(globals().get("height", 1070)))
view.zoom_fit()
view.save_image(png, size[0], size[1])
print("wrote " + png)
