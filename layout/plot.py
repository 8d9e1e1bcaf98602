# Picture of the drawn core for the docs: python3 layout/plot.py GDS PNG [x1 y1 x2 y2]
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()

# fill patterns blur at this scale, and text clutters it
view.set_config("no-stipple", "true")
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
if len(sys.argv) > 6:
    import klayout.db as db
    view.zoom_box(db.DBox(*(float(v) for v in sys.argv[3:7])))
else:
    view.zoom_fit()
view.save_image(png, 1000, 1000)
