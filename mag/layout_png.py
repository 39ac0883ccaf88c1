# Writes the picture of a drawn block (make layout-png); the PNG is generated
#   klayout -zz -rd gds=build/mag/sacpa_core.gds -rd png=doc/sacpa_core_layout.png -r mag/layout_png.py
import os
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(properties)
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# 1000 pixels along the longer side of the top cell, the other in proportion
box = view.cellview(0).cell.bbox()
scale = 1000 / max(box.width(), box.height())
width, height = max(int(box.width() * scale), 150), max(int(box.height() * scale), 150)
view.zoom_box(view.cellview(0).cell.dbbox())
view.save_image(png, width, height)
