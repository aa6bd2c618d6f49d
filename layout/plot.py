import os

import klayout.lay as lay

GDS = "build/gds/vco_core.gds"
PNG = "doc/vco_core_layout.png"
COLOURS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(COLOURS)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1200, 560)
print(f"wrote {PNG}")
