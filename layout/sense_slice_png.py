import os

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "sense_slice.gds")
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
IMAGE = os.path.join(ROOT, "doc", "sense_slice_layout.png")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "1.2")
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.max_hier()

# The slice lies on its side, bitline end to the right, with a caption above it.
layout = view.cellview(0).layout()
slice_cell = layout.top_cell()
(width, height) = (slice_cell.dbbox().width(), slice_cell.dbbox().height())
turned = layout.create_cell("sense_slice_turned")
turned.insert(db.DCellInstArray(slice_cell.cell_index(), db.DTrans(db.DTrans.R270, db.DVector(0, width))))
caption = layout.layer(71, 5)
turned.shapes(caption).insert(db.DText("sense_slice %.1f x %.1f um, bitline end right" % (width, height),
                                       db.DTrans(db.DVector(0, width + 3.0))))
view.cellview(0).cell = turned
view.add_missing_layers()
view.max_hier()

box = turned.dbbox()
frame = db.DBox(box.left - 2, box.bottom - 2, box.right + 2, box.top + 8)
view.zoom_box(frame)
view.save_image_with_options(IMAGE, 1600, int(1600 * frame.height() / frame.width()), 0, 0, 0, frame, False)
