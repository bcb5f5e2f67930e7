import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
shown = {(64, 20), (64, 18), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# implants, contacts and markers only darken a picture this small
for props in view.each_layer():
    props.visible = (props.source_layer, props.source_datatype) in shown
view.save_image(png, 700, 900)
