import os

import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.load_layout(os.environ["GDS"], True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
box = view.active_cellview().layout().top_cell().dbbox().enlarged(2, 2)
view.zoom_box(box)
height = int(os.environ.get("HEIGHT", "1400"))
view.save_image(os.environ["PNG"], int(height * box.width() / box.height()), height)
