# plant_vt.py -- planted damage for the threshold-implant checks, each one
# grid step (5 nm) past its rule unless said otherwise, on a copy of a taps
# layout (build/drc/taps__<cell>.gds, checks/drc_magic.tcl): the cell's own
# HVTP strip or LVTN is changed in the copy, so every instance carries it.
#   klayout -b -r checks/plant_vt.py -rd cell=fa_1 -rd mode=MODE -rd out=X.gds
# MODE (the check that must then fail):
#   lvtn9      an LVTN box 0.10 um below the top edge of the cell under the
#              kit HVT rows (checks/vt.drc: lvtn.9)
#   hvtp4      the strip's bottom 5 nm lower: 0.175 um from the pFET gates
#              (checks/vt.drc: hvtp.4)
#   hvtp-none  no strip: kit HVTP meets corner to corner at the cell's top
#              corners in the checkerboard rows (kit deck: hvtp.1/hvtp.2)
#   hvtp-band  the strip 5 nm thinner: 0.375 um where it stands alone at the
#              layout's top edge (kit deck: hvtp.1)
#   hvtp-end   the strip's deep ends 5 nm narrower: 0.375 um where the cell
#              starts a row (kit deck: hvtp.1)
#   lvtn2      every LVTN of the cell 5 nm lower: 0.37 um to its mirror
#              across the shared VGND rail (kit deck: lvtn.2)
import os
import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
full = "anvil_sc_hd__" + cell if not cell.startswith("anvil_sc_hd__") else cell
name = "taps__" + full[len("anvil_sc_hd__"):]
ly = pya.Layout()
ly.read(os.path.join(root, "build", "drc", name + ".gds"))
top = ly.cell(name)
c = ly.cell(full)
if c is None:
    raise SystemExit("plant_vt: no cell %s in %s" % (full, name))
step = 0.005
H = 2.72
lhvtp = ly.layer(78, 44)
llvtn = ly.layer(125, 44)


def region(layer):
    return pya.Region(c.begin_shapes_rec(layer))


def replace(layer, reg):
    # the cell's own shapes on layer become reg (in the cell's coordinates)
    c.shapes(layer).clear()
    for child in c.each_child_cell():
        ly.cell(child).shapes(layer).clear()
    c.shapes(layer).insert(reg)


dbu = ly.dbu
s = int(round(step / dbu))
hv = region(lhvtp)
if mode == "lvtn9":
    boxes = [i.dbbox() for i in top.each_inst()
             if i.cell.name == full and not i.dcplx_trans.is_mirror()]
    # the unmirrored instance of row 2 has kit HVT cells over its top edge
    # (checks/drc_magic.tcl, hvt_rows)
    b = [x for x in boxes if abs(x.bottom + 0.24 - 2 * H) < 0.01]
    if not b:
        raise SystemExit("plant_vt: no %s in row 2 of %s" % (full, name))
    b = b[0]
    y_top = 3 * H
    x0 = b.left + 0.19 + 0.5
    box = pya.DBox(x0, y_top - 0.10 - 0.38, x0 + 0.38, y_top - 0.10)
    top.shapes(llvtn).insert(box)
    what = "LVTN box %s" % box
elif mode == "hvtp4":
    band = [p.bbox() for p in hv.each() if p.bbox().top == int(round((H + 0.19) / dbu))]
    grow = pya.Region([pya.Box(b.left, b.bottom - s, b.right, b.bottom) for b in band])
    replace(lhvtp, hv + grow)
    what = "strip bottom 5 nm lower"
elif mode == "hvtp-none":
    replace(lhvtp, pya.Region())
    what = "no HVTP strip"
elif mode == "hvtp-band":
    m = hv.merged()
    band_bot = int(round((H - 0.19) / dbu))
    ends = [p.bbox() for p in (m & pya.Region(pya.Box(m.bbox().left, m.bbox().bottom, m.bbox().right, band_bot))).each()]
    x0 = min(b.right for b in ends)
    x1 = max(b.left for b in ends)
    replace(lhvtp, m - pya.Region(pya.Box(x0, band_bot, x1, band_bot + s)))
    what = "band 5 nm thinner between the deep ends"
elif mode == "hvtp-end":
    m = hv.merged()
    bb = m.bbox()
    band_bot = int(round((H - 0.19) / dbu))
    ends = m & pya.Region(pya.Box(bb.left, bb.bottom, bb.right, band_bot))
    cut = pya.Region()
    for p in ends.each():
        b = p.bbox()
        if b.left == bb.left:
            cut += pya.Region(pya.Box(b.right - s, b.bottom, b.right, b.top))
        else:
            cut += pya.Region(pya.Box(b.left, b.bottom, b.left + s, b.top))
    replace(lhvtp, m - cut)
    what = "deep ends 5 nm narrower"
elif mode == "lvtn2":
    lv = region(llvtn).merged()
    if lv.is_empty():
        raise SystemExit("plant_vt: %s has no LVTN" % full)
    grow = pya.Region([pya.Box(p.bbox().left, p.bbox().bottom - s, p.bbox().right, p.bbox().bottom) for p in lv.each()])
    replace(llvtn, lv + grow)
    what = "LVTN 5 nm lower"
else:
    raise SystemExit("plant_vt: unknown mode '%s' (lvtn9 hvtp4 hvtp-none hvtp-band hvtp-end lvtn2)" % mode)
os.makedirs(os.path.dirname(out), exist_ok=True)
ly.write(out)
print("PLANT %s %s: %s -> %s" % (mode, full, what, out))
