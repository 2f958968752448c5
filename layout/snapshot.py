# ============================================================================
# snapshot.py  PNG of the drawn core for the datasheet
# ============================================================================
import os
import klayout.db as db
import klayout.lay as lay

GDS = os.environ.get("CORE_GDS", "build/core.gds")
PNG = os.environ.get("CORE_PNG", "doc/core_layout.png")
LYP = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 900, 1300)
