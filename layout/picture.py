# ============================================================================
# picture.py   small PNG of a GDS through pya.LayoutView
# ============================================================================
# klayout -zz -r layout/picture.py -rd gds=IN.gds -rd png=OUT.png [-rd width=800]

import pya

COLOURS = {
    (64, 20): 0x2f6f2f, (65, 20): 0x3cb043, (65, 44): 0x8fd18f, (66, 20): 0xd03030,
    (67, 20): 0x8a5cc7, (68, 20): 0x2f6fd0, (69, 20): 0xd09a2f, (70, 20): 0x2fb7c7,
    (71, 20): 0xc72fa0, (89, 44): 0x707070,
}
OUTLINED = {(64, 20), (89, 44)}
LABELS = [(68, 5), (69, 5), (70, 5), (71, 5)]

width = int(globals().get("width", "800") or 800)

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(gds, True)
view.max_hier()
layout = view.cellview(index).layout()

# drawing layers only, lowest first; wells and MIMs as outlines
for (number, datatype), colour in COLOURS.items():
    node = pya.LayerPropertiesNode()
    node.source = "%d/%d@%d" % (number, datatype, index + 1)
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 1 if (number, datatype) in OUTLINED else 0
    view.insert_layer(view.end_layers(), node)
for number, datatype in LABELS:
    node = pya.LayerPropertiesNode()
    node.source = "%d/%d@%d" % (number, datatype, index + 1)
    node.frame_color = 0x000000
    node.dither_pattern = 1
    view.insert_layer(view.end_layers(), node)

view.zoom_fit()
box = view.box()
height = max(1, int(width * box.height() / max(box.width(), 1e-9)))
view.save_image(png, width, height)
