import sys

import pya

# klayout -zz -r layout/picture.py [-rd gds=...] [-rd png=...] [-rd box=x0,y0,x1,y1]
gds = globals().get("gds", "build/gds/core.gds")
png = globals().get("png", "doc/layout.png")
box = globals().get("box", "")
CAPTION = "Karsett core, drawn by layout/core.py, picture by layout/picture.py from build/gds/core.gds"

# layer, colour, fill pattern; the device layers under the metals
SHOWN = [("31/0", 0xc8c8c8, 1), ("1/0", 0x33aa33, 5), ("5/0", 0xdd2222, 5), ("8/0", 0x3355ff, 9),
         ("10/0", 0xcc33cc, 9), ("30/0", 0xff8800, 9), ("50/0", 0x009999, 9), ("67/0", 0x886600, 9),
         ("126/0", 0x444444, 13), ("255/0", 0x000000, 0)]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
top = view.cellview(0).layout().top_cell()
if top is None:
    sys.exit(f"{gds}: no top cell")
frame = top.dbbox()
caption_layer = view.cellview(0).layout().layer(255, 0)
top.shapes(caption_layer).insert(pya.DText(CAPTION, frame.left, frame.bottom - 3.0))
view.clear_layers()
for source, colour, pattern in SHOWN:
    node = pya.LayerPropertiesNode()
    node.source = source + "@1"
    node.fill_color = node.frame_color = colour
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "2.2")
if box:
    view.zoom_box(pya.DBox(*[float(value) for value in box.split(",")]))
else:
    view.zoom_box(frame.enlarged(3.0, 6.0))
view.save_image(png, 1200, 600)
