import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.max_hier()

# LAYER COLOURS
styles = {
    (64, 20): ("#c8c8a0", 1),   # nwell
    (65, 20): ("#30a030", 2),   # diff
    (65, 44): ("#80c080", 2),   # tap
    (66, 20): ("#d02020", 2),   # poly
    (67, 20): ("#b040d0", 3),   # li1
    (68, 20): ("#2060e0", 3),   # met1
    (69, 20): ("#e0a020", 3),   # met2
    (70, 20): ("#20a0a0", 3),   # met3
    (125, 44): ("#a0a0a0", 1),  # lvtn
}
shown = set()
node = view.begin_layers()
while not node.at_end():
    props = node.current()
    key = (props.source_layer, props.source_datatype)
    if key in styles:
        colour, pattern = styles[key]
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = pattern
        props.visible = True
    elif key == (68, 5):
        props.visible = True
    else:
        props.visible = False
    view.set_layer_properties(node, props)
    node.next()

view.zoom_fit()
view.save_image(png, 900, 800)
