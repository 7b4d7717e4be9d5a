# Picture of the drawn preamplifier: klayout -zz -r layout/plot.py -rd gds=GDS -rd png=PNG
import os

import klayout.lay as lay

gds = globals().get("gds", "build/gds/preamp.gds")
png = globals().get("png", "doc/preamp_layout.png")
layer_file = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# the capacitor layers cover the devices, so they are drawn as outlines
OUTLINED = {(36, 0), (67, 0), (126, 0)}
HIDDEN = {(129, 0), (51, 0), (40, 0), (63, 0)}

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(layer_file)
view.max_hier()
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    key = (node.source_layer, node.source_datatype)
    if key in HIDDEN:
        node.visible = False
    elif key in OUTLINED:
        node.dither_pattern = 1
        node.width = 2
    view.set_layer_properties(layers, node)
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("default-text-size", "0.6")
view.zoom_fit()
view.save_image(png, 1200, 800)
