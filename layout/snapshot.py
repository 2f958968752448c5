# ============================================================================
# snapshot.py  PNG of a drawn block for the datasheet
# ============================================================================
import os
import klayout.lay as lay

GDS = os.environ.get("GDS", "build/core.gds")
PNG = os.environ.get("PNG", "doc/core_layout.png")
LYP = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
WIDTH = 900

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = max(300, min(1600, int(WIDTH * box.height() / box.width())))
view.save_image(PNG, WIDTH, height)
