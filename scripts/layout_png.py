"""Draws a GDS from build/gds as a small PNG for the docs, with the kit's layer colours.

Run as: klayout -zz -r scripts/layout_png.py -rd gds=build/gds/column.gds -rd png=doc/column_layout.png
"""
import os

import pya

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    raise SystemExit("layout_png.py needs -rd gds=FILE -rd png=FILE")
if not os.path.isfile(gds):
    raise SystemExit(f"no layout at {gds}")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# hide the marker and boundary layers, which only cover the drawing
for layer in view.each_layer():
    if layer.source_layer in (81, 235) or layer.source_layer >= 1000:
        layer.visible = False

box = view.cellview(0).cell.dbbox()
if box.empty():
    raise SystemExit(f"{gds} holds no drawing")
view.zoom_box(box.enlarged(0.5, 0.5))
height = 1200
width = int(height * (box.width() + 1) / (box.height() + 1))
view.save_image(png, width, height)
print(f"wrote {png}, {width} x {height} px, {box.width():.2f} x {box.height():.2f} um")
