# ------------------------------------------------------------------------------
# png.py   Layout picture of one cell for the datasheet
# ------------------------------------------------------------------------------
# Run by make: klayout -zz -rd cell=NAME -rd gds=FILE -rd png=FILE [-rd width=PIXELS] -r layout/png.py
import os

import pya

WIDTH = int(globals().get("width", 1600))
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, False)  # noqa: F821  (set by -rd)
view.load_layer_props(LAYERS)
layout = view.cellview(0).layout()
view.select_cell(layout.cell(cell).cell_index(), 0)  # noqa: F821
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = layout.cell(cell).dbbox()  # noqa: F821
height = max(200, int(WIDTH * box.height() / box.width()))
view.save_image(png, WIDTH, height)  # noqa: F821
