# klayout -zz -r scripts/render_layout.py -rd gds=build/gds/pga.gds -rd png=docs/pga-layout.png [-rd width=1200]
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = globals().get("gds", "build/gds/pga.gds")
png = globals().get("png", "docs/pga-layout.png")
width = int(globals().get("width", "1200"))
tech = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if not os.path.isfile(gds):
    print(f"error: no layout {gds}")
    sys.exit(1)

view = lay.LayoutView()
view.load_layout(gds, True)
if os.path.isfile(tech):
    view.load_layer_props(tech)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = max(1, round(width * box.height() / max(box.width(), 1e-9)))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(png, width, height)
print(f"wrote {png}: {width} x {height} pixels")
