import pya

COLOURS = {
    (64, 20): 0x9fd39f,
    (65, 20): 0x3f9f3f,
    (66, 20): 0xd04040,
    (66, 13): 0x7f1f1f,
    (68, 20): 0x4060ff,
    (69, 20): 0xd070d0,
    (70, 20): 0x20b0b0,
    (71, 20): 0x606060,
    (97, 44): 0xe08000,
}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.max_hier()

layer = view.begin_layers()
while not layer.at_end():
    props = layer.current().dup()
    colour = COLOURS.get((props.source_layer, props.source_datatype))
    props.visible = colour is not None
    if colour is not None:
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if props.source_layer in (69, 70, 71, 97) else 0
        props.transparent = True
        if props.source_layer == 97:
            props.width = 3
    view.set_layer_properties(layer, props)
    layer.next()

width = int(globals().get("width", 1600))
height = int(globals().get("height", 300))
view.zoom_fit()
view.save_image(png, width, height)
