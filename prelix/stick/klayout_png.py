# ------------------------------------------------------------------------------
# klayout_png.py     KLayout script: one cell to a PNG
# ------------------------------------------------------------------------------
# Run as: klayout -zz -r klayout_png.py -rd gds=IN.gds -rd png=OUT.png -rd lyp=LAYERS.lyp

import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
if lyp:
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 1000)
