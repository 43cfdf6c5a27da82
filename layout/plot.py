import os
import sys

import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/tac_core.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/tac_core_layout.png"
colours = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(source, True)
view.load_layer_props(colours)

# implant and marker layers would hide the devices
hidden = {(81, 60), (125, 44), (93, 44), (94, 20), (95, 20), (75, 20)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False
view.max_hier()
extent = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
view.zoom_box(extent)

# a long block gets a flatter picture
height = min(700, max(250, round(1000 * extent.height() / extent.width())))
view.save_image(target, 1000, height)
