# ----------------------------------------------------------------------------
# plot.py - generates the pump core layout PNG
# ----------------------------------------------------------------------------
# Run by KLayout: klayout -zz -rd input=GDS -rd output=PNG -r layout/plot.py
import os

import pya

WIDTH  = 1600
HEIGHT = 520
SHOWN  = ["64/18", "64/20", "65/20", "65/44", "66/20", "68/20", "69/20", "70/20",
          "71/20", "89/44", "75/20"]

view = pya.LayoutView()
view.load_layout(input)
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout",
                          "tech", "sky130A.lyp")
view.load_layer_props(properties)

# only the layers that tell the floorplan
for layer in view.each_layer():
    source = layer.source.split("@")[0]
    layer.visible = source in SHOWN

view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(output, WIDTH, HEIGHT)
