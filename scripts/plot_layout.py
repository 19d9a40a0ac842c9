# ==============================================================================
# plot_layout.py   picture of the drawn core for the documents
# ==============================================================================
# Runs inside KLayout: klayout -zz -r scripts/plot_layout.py -rd gds=IN -rd png=OUT

import pya

LAYERS = [
    ("nwell", "64/20", 0xd8d8a0, 1),
    ("diffusion", "65/20", 0x30a030, 1),
    ("tap", "65/44", 0x60c060, 1),
    ("poly", "66/20", 0xd03030, 1),
    ("metal1", "68/20", 0x3050e0, 2),
    ("metal2", "69/20", 0xd050d0, 2),
    ("metal3", "70/20", 0x20b0b0, 3),
    ("mim", "89/44", 0xe0a020, 1),
    ("metal4", "71/20", 0x806040, 3),
]

view = pya.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for name, source, colour, pattern in LAYERS:
    node = pya.LayerPropertiesNode()
    node.name = name
    node.source = source
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 1400, 900)
