# xor.py -- no anvil cell may equal a kit cell.
#
#   klayout -b -r checks/xor.py -rd cells="build/gds/a.gds build/gds/b.gds" -rd out=build/xor/report.txt
#
# Each of our cells is XORed, layer by layer (diff 65/20, poly 66/20, li1
# 67/20, met1 68/20, all flattened and merged), against every cell of
# sky130_fd_sc_hd with the same width, as drawn and mirrored about the
# vertical axis.  A cell passes when every comparison leaves a non-empty
# XOR; the report gives, per cell, the kit cell closest to it and the XOR
# area that separates them.  Prints "XOR <cell> PASS|FAIL ..." lines.
import os
import sys
import pya

LAYERS = [(65, 20), (66, 20), (67, 20), (68, 20)]
pdk = os.environ["PDK_ROOT"]
kitgds = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")

kit = pya.Layout()
kit.read(kitgds)


def regions(layout, cell, mirror=False):
    out = {}
    w = cell.bbox().width()
    for (l, d) in LAYERS:
        li = layout.find_layer(l, d)
        r = pya.Region() if li is None else pya.Region(cell.begin_shapes_rec(li))
        r.merge()
        if mirror:
            r.transform(pya.Trans(pya.Trans.M90, w, 0))
        out[(l, d)] = r
    return out


def boundary_width(layout, cell):
    # the cell's abutment width from its prBoundary/areaid, else its bbox
    for (l, d) in [(235, 4), (81, 4)]:
        li = layout.find_layer(l, d)
        if li is not None:
            r = pya.Region(cell.begin_shapes_rec(li))
            if not r.is_empty():
                return r.bbox().width()
    return cell.bbox().width()


kitcells = {}
for c in kit.each_cell():
    if not c.name.startswith("sky130_fd_sc_hd__"):
        continue
    kitcells.setdefault(boundary_width(kit, c), []).append(c)

lines = []
failed = 0
for path in globals().get("cells", "").split():
    ly = pya.Layout()
    ly.read(path)
    top = ly.top_cell()
    name = top.name
    w = boundary_width(ly, top)
    if abs(ly.dbu - kit.dbu) > 1e-9:
        raise SystemExit("xor.py: %s has dbu %g, the kit %g" % (path, ly.dbu, kit.dbu))
    dbu_ratio = 1.0
    ours = regions(ly, top)
    same = kitcells.get(int(round(w * dbu_ratio)), [])
    best = None
    equal = []
    for kc in same:
        for mir in (False, True):
            theirs = regions(kit, kc, mir)
            area = 0
            for k in LAYERS:
                x = ours[k] ^ theirs[k]
                area += x.area()
            if best is None or area < best[0]:
                best = (area, kc.name + (" mirrored" if mir else ""))
            if area == 0:
                equal.append(kc.name + (" mirrored" if mir else ""))
    um2 = lambda a: a * kit.dbu * kit.dbu
    if equal:
        failed += 1
        lines.append("XOR %s FAIL: equal to %s" % (name, ", ".join(equal)))
    elif best is None:
        lines.append("XOR %s PASS: no kit cell is %.2f um wide" % (name, w * ly.dbu))
    else:
        lines.append("XOR %s PASS: %d kit cells of width %.2f um compared (as drawn and mirrored); closest %s, XOR area %.3f um2"
                     % (name, len(same), w * ly.dbu, best[1], um2(best[0])))

out = globals().get("out", "")
text = "\n".join(lines) + "\n"
if out:
    os.makedirs(os.path.dirname(out), exist_ok=True)
    tmp = out + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, out)
sys.stdout.write(text)
