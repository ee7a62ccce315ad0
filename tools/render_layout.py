import os
import sys

import klayout.db as db
import klayout.lay as lay

network_gds, ota_gds, png = sys.argv[1:4]

layout = db.Layout()
layout.read(network_gds)
layout.read(ota_gds)
network = layout.cell("int1_sc")
ota = layout.cell("ota1")
if network is None or ota is None:
    sys.exit("both int1_sc and ota1 must be in the given files")

# ota1 below the switch rows, centred on the same axis
core = layout.create_cell("int1_core")
gap = 5.0
core.insert(db.DCellInstArray(network.cell_index(), db.DTrans()))
shift = network.dbbox().bottom - gap - ota.dbbox().top
core.insert(db.DCellInstArray(ota.cell_index(), db.DTrans(db.DVector(0, shift))))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.show_layout(layout, False)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.select_cell(core.cell_index(), 0)
view.max_hier()
view.zoom_box(core.dbbox().enlarged(3, 3))
view.save_image(png, 900, 1200)
