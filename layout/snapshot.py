# Picture of a drawn block for the documents: klayout -zz -r layout/snapshot.py -rd gds=... -rd png=...
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
lyp = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 800)
