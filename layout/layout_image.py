import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, bottom to top, as (layer, datatype, fill colour)
LAYERS = [
    (64, 20, 0x8fb8de),  # nwell
    (65, 20, 0x4caf50),  # diffusion
    (66, 20, 0xd32f2f),  # poly
    (67, 20, 0xab47bc),  # local interconnect
    (68, 20, 0x1e88e5),  # metal1
    (69, 20, 0xef6c00),  # metal2
    (70, 20, 0x00897b),  # metal3
    (89, 44, 0x6d4c41),  # MIM capacitor
    (71, 20, 0xfdd835),  # metal4
]

gds, png = sys.argv[1], sys.argv[2]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(gds, True)
view.clear_layers()
view.max_hier()

for layer, datatype, colour in LAYERS:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@{index + 1}"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 5
    view.insert_layer(view.end_layers(), properties)

# The picture keeps the cell's aspect within 900 by 720 pixels.
box = view.cellview(index).layout().top_cell().dbbox()
scale = min(900 / box.width(), 720 / box.height())
view.zoom_fit()
view.save_image(png, max(200, round(box.width() * scale)), max(160, round(box.height() * scale)))
