import pya

# Renders a drawn block to a small PNG for the documents: klayout -zz -r layout/snapshot.py
# -rd gds=build/layout/BLOCK.gds -rd png=doc/BLOCK_layout.png. The PNGs in doc/ are made this way.
LAYERS = {
    (1, 0): "#80a0c0",    # activ
    (31, 0): "#c0c0a0",   # nwell
    (5, 0): "#d04040",    # gatpoly
    (8, 0): "#4060d0",    # metal1
    (10, 0): "#40a040",   # metal2
    (30, 0): "#c080c0",   # metal3
    (50, 0): "#a06030",   # metal4
    (36, 0): "#e0a000",   # mim
}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for (layer, datatype), color in LAYERS.items():
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}"
    properties.fill_color = int(color[1:], 16)
    properties.frame_color = int(color[1:], 16)
    properties.dither_pattern = 5
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 500)
