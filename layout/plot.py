# tia_core plot

import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# Layers to show (GDS layer, datatype) and their colours
colours = {
    (64, 20): 0xccccff,  # nwell
    (65, 20): 0x00aa00,  # diffusion
    (65, 44): 0x006600,  # tap
    (66, 20): 0xff0000,  # poly
    (66, 13): 0xff8800,  # poly resistor
    (67, 20): 0x8888ff,  # locali
    (68, 20): 0x0000ff,  # metal1
    (69, 20): 0xff00ff,  # metal2
    (70, 20): 0x00cccc,  # metal3
    (71, 20): 0xcc8800,  # metal4
    (89, 44): 0x444444,  # MIM top plate
}

# Load the cell with every level of hierarchy shown
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout(gds, True)
view.max_hier()

# Colour the listed layers and hide the rest
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    key = (properties.source_layer, properties.source_datatype)
    properties.visible = key in colours
    if key in colours:
        properties.fill_color = colours[key]
        properties.frame_color = colours[key]
        properties.dither_pattern = 5
    view.set_layer_properties(layer, properties)
    layer.next()

# Write the whole cell
view.zoom_fit()
view.save_image(png, 600, 800)
print(f"plot: wrote {png}")
