# PNG of a layout; run as klayout -zz -rd gds=GDS -rd png=PNG -rd width=PIXELS -r picture.py
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
pixels = int(width)
box = view.box()
view.save_image(png, pixels, int(pixels * box.height() / box.width()))
