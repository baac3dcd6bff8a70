# rx_core layout picture
# klayout -zz -r layout/picture.py -rd gds=build/layout/rx_core.gds -rd png=doc/rx_core_layout.png
import pya

# Layers shown, GDS layer/datatype and colour, bottom to top
LAYERS = [
    ("nwell", 64, 20, 0xC8E6C8),
    ("diffusion", 65, 20, 0x3CB43C),
    ("tap", 65, 44, 0x2E8B57),
    ("poly", 66, 20, 0xD23232),
    ("local interconnect", 67, 20, 0x9370DB),
    ("metal1", 68, 20, 0x4169E1),
    ("metal2", 69, 20, 0xDA70D6),
    ("metal3", 70, 20, 0x20B2AA),
    ("capm", 89, 44, 0xFFD700),
    ("metal4", 71, 20, 0xFF8C00),
]

print(f"picture: reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
for name, layer, datatype, colour in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1 if name in ("nwell", "capm") else 5
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
# drop the layers that load_layout listed by itself
it = view.begin_layers()
while not it.at_end():
    if it.current().name == "":
        view.delete_layer(it)
    else:
        it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 900, 1100)
print(f"picture: wrote {png}")
