import os

import pya

# contacts and vias are left out, since at this scale their arrays only darken the picture
SHOWN = {"64/20", "65/20", "66/20", "68/20", "69/20", "70/20", "89/44", "71/20", "72/20",
         "68/5", "69/5", "70/5", "72/5"}
WIDTH, HEIGHT = 640, 1300

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (set by -rd)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    props.visible = f"{props.source_layer}/{props.source_datatype}" in SHOWN
    view.set_layer_properties(layers, props)
    layers.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)  # noqa: F821 (set by -rd)
