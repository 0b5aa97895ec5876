# ==============================================================================
#  picture.py   PNG of the drawn array for the docs
# ==============================================================================

# Run as: klayout -zz -r layout/picture.py -rd gds=GDS -rd png=PNG

import os

import pya

WIDTH, HEIGHT = 640, 780

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# Plates and top metal hide the cells, so they are drawn as outlines only
for layer in view.each_layer():
    if layer.source_layer in (67, 126, 36):
        layer.dither_pattern = 1
    if layer.source_datatype not in (0,):
        layer.visible = False

view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
