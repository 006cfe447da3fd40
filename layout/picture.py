import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))

# optional list of layer/datatype pairs to show, for cells whose marker layers cover the drawing
shown = globals().get("layers")
if shown:
    wanted = set(shown.split(","))
    entry = view.begin_layers()
    while not entry.at_end():
        props = entry.current().dup()
        props.visible = f"{props.source_layer}/{props.source_datatype}" in wanted
        view.set_layer_properties(entry, props)
        entry.next()

view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, 800, 800)
