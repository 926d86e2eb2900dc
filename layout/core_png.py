# Picture of the drawn core for the docs; run with
#   klayout -zz -r layout/core_png.py -rd gds=build/layout/core.gds -rd png=doc/img/core_layout.png
import os

import pya

layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1400, 700)
print(f"{png} written from {gds}")
