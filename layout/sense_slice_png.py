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

# caption
layout = view.cellview(0).layout()
top = layout.top_cell()
box = top.dbbox()
caption = layout.layer(71, 5)
top.shapes(caption).insert(db.DText("sense_slice %.1f x %.1f um" % (box.width(), box.height()),
                                    db.DTrans(db.DVector(box.left, box.top + 3.0))))
view.add_missing_layers()

frame = db.DBox(box.left - 2, box.bottom - 2, box.right + 2, box.top + 8)
view.zoom_box(frame)
view.save_image_with_options(IMAGE, 420, int(420 * frame.height() / frame.width()), 0, 0, 0, frame, False)
