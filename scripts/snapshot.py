"""Render a GDS cell to PNG with the kit's layer properties.

Run: klayout -zz -r scripts/snapshot.py -rd gds=X.gds -rd png=X.png
"""
import os
import pya

lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(gds, 0)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 1600, 1000, 0, 0, 0, pya.DBox(), False)
