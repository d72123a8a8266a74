# ==============================================================================
# plot_gds.py: PNG of a drawn GDS, KLayout's renderer
# ==============================================================================
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
# metal stack only above diffusion: li1 and met1 thin, plates on top
hidden = {(64, 20), (93, 44), (94, 20), (95, 20), (125, 44), (66, 44), (67, 44), (68, 44),
          (69, 44), (70, 44), (68, 16), (69, 16), (70, 16)}
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    if (lp.source_layer, lp.source_datatype) in hidden:
        lp.visible = False
        view.set_layer_properties(it, lp)
    it.next()
view.zoom_fit()
view.save_image(png, 1400, 560)
