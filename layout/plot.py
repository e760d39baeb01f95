# ----------------------------------------------------------------------------
# plot.py - generates the layout pictures of the drawn blocks
# ----------------------------------------------------------------------------
# Run by KLayout: klayout -zz -rd input=GDS[,GDS...] -rd output=PNG [-rd size=WxH]
# -r layout/plot.py. Several inputs are placed side by side, bottom-aligned, in
# the order given.
import os

import pya

WIDTH, HEIGHT = (int(value) for value in globals().get("size", "1600x520").split("x"))
GAP    = 10.0     # um between blocks
SHOWN  = ["64/18", "64/20", "65/20", "65/44", "66/20", "68/20", "69/20", "70/20",
          "71/20", "89/44", "75/20"]

view = pya.LayoutView()
paths = input.split(",")
if len(paths) == 1:
    view.load_layout(paths[0])
else:
    # one top cell holding each block beside the last
    merged = pya.Layout()
    merged.dbu = 0.001
    top = merged.create_cell("blocks")
    x = 0.0
    for path in paths:
        source = pya.Layout()
        source.read(path)
        block = source.top_cell()
        box = block.dbbox()
        cell = merged.create_cell(block.name)
        cell.copy_tree(block)
        shift = pya.DTrans(x - box.left, -box.bottom)
        top.insert(pya.DCellInstArray(cell.cell_index(), shift))
        x += box.width() + GAP
    view.show_layout(merged, False)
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
