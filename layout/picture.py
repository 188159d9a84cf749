# Small picture of the drawn core for the docs, run inside klayout -zz
import os

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
view = pya.LayoutView()
view.load_layout(os.path.join(root, "build", "layout", "core.gds"), "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(root, "doc", "core_layout.png"), 1200, 420)
