# ==============================================================================
# layout_png.py  Picture of the drawn critical column
# ==============================================================================

import argparse

import klayout.lay as lay

# GDS layer, datatype and colour, drawn bottom to top
LAYERS = [
    ("NWell",    31, 0, 0xd9c7a3),
    ("Activ",     1, 0, 0x3f9f3f),
    ("pSD",      14, 0, 0xe8b84a),
    ("GatPoly",   5, 0, 0xd23c3c),
    ("Cont",      6, 0, 0x202020),
    ("Metal1",    8, 0, 0x3c64d2),
    ("Via1",     19, 0, 0x101060),
    ("Metal2",   10, 0, 0xb450c8),
    ("Via2",     29, 0, 0x501060),
    ("Metal3",   30, 0, 0x28b4b4),
]

parser = argparse.ArgumentParser(description="Render a GDS file to a PNG picture.")
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--height", type=int, default=1200, help="picture height in pixels")
args = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
index = view.load_layout(args.gds, False)
view.clear_layers()
for name, layer, datatype, colour in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@{index + 1}"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()

top = view.active_cellview().layout().top_cell()
box = top.dbbox().enlarged(0.5, 0.5)
width = max(1, round(args.height * box.width() / box.height()))
view.save_image_with_options(args.png, width, args.height, 0, 0, 0, box, False)
