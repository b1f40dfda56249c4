# Picture of the routed pll_ctrl

import pya

WIDTH = 640
DROPPED = {(189, 4)}

# load the GDS with the platform's layer colours
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

# Hide the fill and the cell outlines, which cover the routing in a picture this small.
layout = view.cellview(index).layout()
for node in view.each_layer():
    info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
    if info is None or info.datatype == 22 or (info.layer, info.datatype) in DROPPED:
        node.visible = False

# write the PNG
view.zoom_fit()
view.save_image(png, WIDTH, WIDTH)
print(f"flow-plot: wrote {png}")
