# ============================================================================
# plot_layout.py
# PNG of the drawn core for the layout note
# ============================================================================

import os
import pya

GDS    = os.environ.get("GDS", "build/layout/caspian_core.gds")
PNG    = os.environ.get("PNG", "doc/caspian_core_layout.png")
PROPS  = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
HEIGHT = 900

# ----------------------------------------------------------------------------
# Drawn layers only, whole cell, no grid
# ----------------------------------------------------------------------------
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (44, 0), (14, 0), (128, 0)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layer.next()

frame = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
width = int(HEIGHT * frame.width() / frame.height())
view.save_image_with_options(PNG, width, HEIGHT, 0, 0, 0, frame, False)
