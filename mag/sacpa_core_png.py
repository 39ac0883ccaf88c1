# Writes doc/sacpa_core_layout.png from the drawn core (make layout-png); the PNG is generated
#   klayout -zz -rd gds=build/mag/sacpa_core.gds -rd png=doc/sacpa_core_layout.png -r mag/sacpa_core_png.py
import os
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(properties)
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 360)
