# ------------------------------------------------------------------------------
# plot_layout.py    PNG of the drawn core
# ------------------------------------------------------------------------------

import os
import sys
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/karto_core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "build/karto_core_layout.png"
WIDTH = int(sys.argv[3]) if len(sys.argv) > 3 else 1400
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(PNG, WIDTH, int(WIDTH * box.height() / box.width()) + 40)
