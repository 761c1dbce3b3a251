import os

import pya

# klayout -zz -r scripts/render_layout.py [-rd gds=...] [-rd png=...] [-rd width=...]
gds = globals().get("gds", "build/layout/remtap_comparator.gds")
png = globals().get("png", "doc/pictures/remtap_comparator_layout.png")
cell = globals().get("cell", "remtap_comparator")
width = int(globals().get("width", "1200"))

# drawing layers, bottom up: GDS layer, datatype, colour
layers = [
    (31, 0, 0xc8e6c9),   # NWell
    (1, 0, 0x4caf50),    # Activ
    (14, 0, 0xfff59d),   # pSD
    (5, 0, 0xe53935),    # GatPoly
    (128, 0, 0x8d6e63),  # PolyRes
    (8, 0, 0x1e88e5),    # Metal1
    (10, 0, 0xab47bc),   # Metal2
    (30, 0, 0xff9800),   # Metal3
    (50, 0, 0x00897b),   # Metal4
    (67, 0, 0x3949ab),   # Metal5
]

layout = pya.Layout()
layout.read(gds)
top = layout.cell(cell)

# The unit is tall and narrow, so it is drawn lying on its side.
flat = pya.Layout()
flat.dbu = layout.dbu
target = flat.create_cell(cell)
turn = pya.ICplxTrans(1.0, 270, False, 0, 0)
for number, datatype, colour in layers:
    source = layout.find_layer(number, datatype)
    if source is None:
        continue
    region = pya.Region(top.begin_shapes_rec(source))
    target.shapes(flat.layer(number, datatype)).insert(region.transformed(turn))

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.show_layout(flat, False)
for number, datatype, colour in layers:
    node = pya.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.max_hier()

box = target.dbbox().enlarged(1.0, 1.0)
height = int(width * box.height() / box.width())
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
