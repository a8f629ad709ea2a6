# sakgm_core layout picture

import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/sakgm_core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/sakgm_core_layout.png"
WIDTH = 800

# Layers shown, bottom up, with their fill colours
SHOWN = [("NWell", 31, "#d8e8d0"), ("Activ", 1, "#3fa34d"), ("PolyRes", 128, "#b07030"),
         ("GatPoly", 5, "#d03030"), ("Metal1", 8, "#3060d0"), ("Metal2", 10, "#c040c0"),
         ("Metal3", 30, "#e0a020")]

# Load the layout with the chosen layers only
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
index = view.load_layout(GDS, False)
view.clear_layers()
for name, number, colour in SHOWN:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{number}/0@{index + 1}"
    properties.name = name
    properties.fill_color = properties.frame_color = int(colour[1:], 16)
    properties.dither_pattern = 0 if name == "NWell" else 5
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()

# Keep the layout's aspect ratio
box = view.active_cellview().cell.dbbox()
height = round(WIDTH * box.height() / box.width())
print(f"drawing {GDS} into {PNG}, {WIDTH} x {height} pixels")
view.save_image(PNG, WIDTH, height)
