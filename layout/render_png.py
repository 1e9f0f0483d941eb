# Layout picture of array_core
import pya

GDS = "build/layout/array_core.gds"
PNG = "doc/plots/array_core_layout.png"
# Kit layer numbers, datatype 0
LAYERS = [  # (layer, name, colour)
    (1, "Activ", 0x30a030), (5, "GatPoly", 0xd02020), (8, "Metal1", 0x4060ff),
    (10, "Metal2", 0xc040c0), (30, "Metal3", 0x20b0b0), (50, "Metal4", 0xe0a000),
    (67, "Metal5", 0x808080),
]

view = pya.LayoutView()
view.load_layout(GDS, True)
view.max_hier()
for layer, name, colour in LAYERS:
    lp = pya.LayerPropertiesNode()
    lp.source = "%d/0" % layer
    lp.name = name
    lp.fill_color = colour
    lp.frame_color = colour
    lp.dither_pattern = 1 if layer in (1, 5, 8) else 5
    lp.transparent = True
    view.insert_layer(view.end_layers(), lp)
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(PNG, 1000, 820)
print("wrote", PNG)
