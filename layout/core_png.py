# Pump core picture

import pya

gds = "build/gds/curb_pump_core.gds"
png = "doc/curb_core_layout.png"
shown = {1, 5, 8, 10, 30, 31, 36, 50, 67, 126}

# Load the core with the kit's colours
view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Keep the drawing layers of devices and wiring
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = props.source_layer in shown and props.source_datatype in (0, 25)
    view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
view.save_image(png, 900, 480)
print(f"layout-png: wrote {png}")
