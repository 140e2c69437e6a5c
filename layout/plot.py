# $PYTHON_EXE layout/plot.py build/layout/int1.gds doc/int1_layout.png
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

# metals and the mim layer only, so the array and the wiring read at this size
shown = {(67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44), (64, 20), (66, 20), (65, 20)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(layer, props)
    layer.next()

view.set_config("background-color", "#ffffff")
box = view.box()
width = 700
view.save_image_with_options(png, width, round(width * box.height() / box.width()), 0, 0, 0, box, False)
