"""Picture of the drawn core cells for the documentation: doc/gyr_core_layout.png."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["gyr_preamp", "gyr_comp"]
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
PIXELS_PER_UM = 2.0

# one layout with the drawn cells stacked, gyr_preamp at the bottom
sheet = db.Layout()
sheet.dbu = 0.001
top = sheet.create_cell("gyr_core_cells")
y = 0.0
for name in CELLS:
    path = os.path.join(ROOT, "build", "gds", f"{name}.gds")
    if not os.path.exists(path):
        sys.exit(f"{path} is missing, run make gds first")
    part = db.Layout()
    part.read(path)
    source = part.cell(name)
    target = sheet.create_cell(name)
    target.copy_tree(source)
    box = target.dbbox()
    top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(-box.left, y - box.bottom)))
    y += box.height() + 20.0

stacked = os.path.join(ROOT, "build", "gds", "gyr_core_cells.gds")
sheet.write(stacked)

view = lay.LayoutView()
view.load_layout(stacked, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = top.dbbox()
width = int(box.width() * PIXELS_PER_UM)
height = int(box.height() * PIXELS_PER_UM)
view.save_image_with_options(os.path.join(ROOT, "doc", "gyr_core_layout.png"), width, height, 0, 0, 0, box, False)
