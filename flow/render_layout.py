# Headless KLayout picture of the routed logic's metal:
#   klayout -zz -rd gds=6_final.gds -rd png=logic_routed.png -r flow/render_layout.py
import pya

METALS = [
    ("M1", 19, 0x4060ff), ("M2", 20, 0xff4040), ("M3", 30, 0x40d040), ("M4", 40, 0xffc000),
    ("M5", 50, 0xd050ff), ("M6", 60, 0x40d0e0), ("M7", 70, 0xff8000),
]
size = int(globals().get("size", 600))

view = pya.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for name, number, color in METALS:
    layer = pya.LayerPropertiesNode()
    layer.name = name
    layer.source = f"{number}/0@1"
    layer.fill_color = color
    layer.frame_color = color
    layer.dither_pattern = 0
    layer.width = 0
    view.insert_layer(view.end_layers(), layer)

view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, size, size)
