# plant_lvtn.py -- planted damage for the lvtn.9 check (checks/lvtn.drc): a
# copy of a taps layout (build/drc/taps__<cell>.gds) gets an LVTN box
# 0.10 um below the top edge of the cell in the row under the kit HVT cells
# (the check must report lvtn.9: 0.38 um needed).
#   klayout -zz -r checks/plant_lvtn.py -rd cell=fa_1 -rd out=build/plant/lvtn.gds
import os
import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
full = "anvil_sc_hd__" + cell if not cell.startswith("anvil_sc_hd__") else cell
name = "taps__" + full[len("anvil_sc_hd__"):]
ly = pya.Layout()
ly.read(os.path.join(root, "build", "drc", name + ".gds"))
top = ly.cell(name)
# the unmirrored instances of the cell; the highest one has kit HVT cells
# over its top edge (checks/drc_magic.tcl, hvt_rows)
boxes = [i.dbbox() for i in top.each_inst()
         if i.cell.name == full and not i.dcplx_trans.is_mirror()]
if not boxes:
    raise SystemExit("plant_lvtn: no unmirrored %s in %s" % (full, name))
b = max(boxes, key=lambda x: x.bottom)
# the cell's abutment top is the row edge (2.72 um above its bottom rail
# centre); the instance bbox reaches the met1 rail's half width beyond it
H = 2.72
y_top = round((b.bottom + 0.24) / H) * H + H
x0 = b.left + 0.19 + 0.5
box = pya.DBox(x0, y_top - 0.10 - 0.38, x0 + 0.38, y_top - 0.10)
top.shapes(ly.layer(125, 44)).insert(box)
os.makedirs(os.path.dirname(out), exist_ok=True)
ly.write(out)
print("PLANT lvtn box %s in %s -> %s" % (box, name, out))
