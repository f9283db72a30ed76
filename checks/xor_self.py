# xor_self.py -- planted damage for the XOR check: three cells made from kit
# cells are fed to checks/xor.py, which must report each equal to a kit cell:
#   anvil_sc_hd__copy_of_inv_1   a renamed copy of sky130_fd_sc_hd__inv_1
#   anvil_sc_hd__fa_1_and_inv_1  our fa_1 with kit inv_1 abutted on its
#                                right (a kit cell inside a wider cell, at
#                                site offset 20)
#   anvil_sc_hd__piece_of_fa_1   sites 4..13 of kit sky130_fd_sc_hd__fa_1
#                                (ours a piece of a wider kit cell)
#   anvil_sc_hd__near_inv_1      kit inv_1 with one li1 shape moved 5 nm
#   anvil_sc_hd__inv_1_tol09     kit inv_1 with a met1 box of 0.9 % of its
#                                drawn area added (inside the 1 % tolerance:
#                                a copy)
#   anvil_sc_hd__inv_1_tol11     the same with 1.1 % (past it: not a copy)
# The first five must be reported equal, the last must not.
#   klayout -b -r checks/xor_self.py
import os
import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
pdk = os.environ["PDK_ROOT"]
kit = pya.Layout()
kit.read(os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds"))
SITE = int(round(0.46 / kit.dbu))
outdir = os.path.join(root, "build", "plant", "xor")
os.makedirs(outdir, exist_ok=True)
paths = []

# 1. a copy
ly = pya.Layout()
ly.dbu = kit.dbu
top = ly.create_cell("anvil_sc_hd__copy_of_inv_1")
top.copy_tree(kit.cell("sky130_fd_sc_hd__inv_1"))
paths.append(os.path.join(outdir, "copy_of_inv_1.gds"))
ly.write(paths[-1])

# 2. our fa_1 with kit inv_1 beside it
ours = pya.Layout()
ours.read(os.path.join(root, "build", "gds", "anvil_sc_hd__fa_1.gds"))
fa = ours.top_cell()
bl = ours.find_layer(235, 4)
W = pya.Region(fa.begin_shapes_rec(bl)).bbox().width()
ly = pya.Layout()
ly.dbu = kit.dbu
top = ly.create_cell("anvil_sc_hd__fa_1_and_inv_1")
a = ly.create_cell("a")
a.copy_tree(fa)
b = ly.create_cell("b")
b.copy_tree(kit.cell("sky130_fd_sc_hd__inv_1"))
top.insert(pya.CellInstArray(a.cell_index(), pya.Trans(0, 0)))
top.insert(pya.CellInstArray(b.cell_index(), pya.Trans(W, 0)))
kb = kit.find_layer(235, 4)
bw = pya.Region(kit.cell("sky130_fd_sc_hd__inv_1").begin_shapes_rec(kb)).bbox().width()
li = ly.find_layer(235, 4)
top.shapes(li).insert(pya.Box(0, 0, W + bw, 2720))
paths.append(os.path.join(outdir, "fa_1_and_inv_1.gds"))
ly.write(paths[-1])

# 3. a piece of kit fa_1: sites 4 .. 13, every layer cut to that window
src = kit.cell("sky130_fd_sc_hd__fa_1")
x0, x1 = 4 * SITE, 13 * SITE
ly = pya.Layout()
ly.dbu = kit.dbu
top = ly.create_cell("anvil_sc_hd__piece_of_fa_1")
cut = pya.Region(pya.Box(x0, -10 ** 6, x1, 10 ** 6))
for (l, d) in [(65, 20), (66, 20), (67, 20), (68, 20)]:
    ki = kit.find_layer(l, d)
    r = pya.Region(src.begin_shapes_rec(ki)) & cut
    top.shapes(ly.layer(l, d)).insert(r.moved(-x0, 0))
top.shapes(ly.layer(235, 4)).insert(pya.Box(0, 0, x1 - x0, 2720))
paths.append(os.path.join(outdir, "piece_of_fa_1.gds"))
ly.write(paths[-1])

# 4. near-copies of inv_1: one li1 shape moved 5 nm; a met1 box of 0.9 %
#    and of 1.1 % of the cell's diff+poly+li1+met1 area
inv = kit.cell("sky130_fd_sc_hd__inv_1")
LAYERS = [(65, 20), (66, 20), (67, 20), (68, 20)]
total = 0
for (l, d) in LAYERS:
    r = pya.Region(inv.begin_shapes_rec(kit.find_layer(l, d)))
    r.merge()
    total += r.area()


def flat_inv(name, extra=None, move_li=False):
    ly = pya.Layout()
    ly.dbu = kit.dbu
    top = ly.create_cell(name)
    for (l, d) in LAYERS + [(235, 4)]:
        r = pya.Region(inv.begin_shapes_rec(kit.find_layer(l, d)))
        r.merge()
        if move_li and (l, d) == (67, 20):
            polys = sorted(r.each(), key=lambda p: -p.area())
            # the largest li1 shape that is not a rail: not touching y = 0
            inner = [p for p in polys if p.bbox().bottom > 0 and p.bbox().top < 2720]
            mv = inner[0]
            r = (r - pya.Region(mv)) + pya.Region(mv.moved(5, 0))
        if extra is not None and (l, d) == (68, 20):
            r = r + pya.Region(extra)
        top.shapes(ly.layer(l, d)).insert(r)
    paths.append(os.path.join(outdir, name.split("__")[1] + ".gds"))
    ly.write(paths[-1])


flat_inv("anvil_sc_hd__near_inv_1", move_li=True)
for tag, frac in (("tol09", 0.009), ("tol11", 0.011)):
    a = int(round(frac * total))
    h = 200
    w = (a + h - 1) // h if tag == "tol11" else a // h
    flat_inv("anvil_sc_hd__inv_1_" + tag, extra=pya.Box(300, 1260, 300 + w, 1260 + h))

g = {"cells": " ".join(paths), "out": ""}
exec(open(os.path.join(root, "checks", "xor.py")).read(), g)
