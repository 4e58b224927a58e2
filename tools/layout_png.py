"""Writes a PNG picture of a drawn block from its GDS (by default the bit column).

Run as: klayout -zz -r tools/layout_png.py [-rd gds=...] [-rd png=...] [-rd width=...]
"""

import pya

gds = globals().get("gds") or "build/layout/kensel_column.gds"
png = globals().get("png") or "doc/kensel_column.png"
width = int(globals().get("width") or 240)

# drawn layers, bottom to top: (layer, datatype, colour, dither pattern)
LAYERS = [
    (64, 20, 0xC8E6C9, 1), (65, 20, 0x2E7D32, 0), (65, 44, 0x1B5E20, 5), (66, 20, 0xD32F2F, 0),
    (66, 44, 0x212121, 0), (67, 20, 0x7B1FA2, 9), (67, 44, 0x000000, 0), (68, 20, 0x1565C0, 9),
    (68, 44, 0x000000, 0), (69, 20, 0xEF6C00, 9), (69, 44, 0x000000, 0), (70, 20, 0x00838F, 9),
]

view = pya.LayoutView()
view.load_layout(gds, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for layer, datatype, colour, dither in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(0.2, 0.2)
height = int(width * box.height() / box.width())
view.zoom_box(box)
view.save_image(png, width, height)
