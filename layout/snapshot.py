# klayout -zz -r layout/snapshot.py -rd gds=GDS -rd png=PNG
import pya

WIDTH = 900
HEIGHT = 1100

# gds layer, fill colour, stipple (0 solid, 1 hollow, 5 sparse dots)
LAYERS = [
    ((64, 18), 0xc8c8ff, 1),
    ((64, 20), 0xfff2b0, 0),
    ((65, 20), 0x5fbf5f, 0),
    ((66, 20), 0xd04040, 0),
    ((67, 20), 0x9090d8, 5),
    ((68, 20), 0x3050e0, 5),
    ((69, 20), 0xc040c0, 5),
    ((70, 20), 0x30b0b0, 5),
    ((71, 20), 0xe09020, 5),
    ((72, 20), 0x707070, 5),
    ((89, 44), 0x8b4513, 1),
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, stipple in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    props.transparent = True
    view.insert_layer(view.end_layers(), props)

view.zoom_fit()
view.save_image_with_options(png, WIDTH, HEIGHT, 0, 0, 0, pya.DBox(), False)
