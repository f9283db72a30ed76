# render.py -- a PNG of a cell's GDS through KLayout with the kit's layer
# properties (used by datasheets and for looking at layouts).
#   klayout -b -r checks/render.py -rd gds=X.gds -rd cell=NAME -rd png=out.png [-rd width=800]
import os
import pya

gds = globals().get("gds")
cell = globals().get("cell")
png = globals().get("png")
width = int(globals().get("width", "800"))
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
ly = view.cellview(0).layout()
top = ly.cell(cell)
if top is None:
    raise SystemExit("render.py: no cell %s in %s" % (cell, gds))
view.select_cell(top.cell_index(), 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
bb = top.dbbox()
view.zoom_box(bb.enlarged(0.3, 0.3))
h = int(width * (bb.height() + 0.6) / (bb.width() + 0.6))
tmp = png + ".tmp.png"
view.save_image(tmp, width, h)
os.replace(tmp, png)
