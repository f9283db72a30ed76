# xor.py -- no anvil cell may equal a kit cell, or hold one, or be a piece of one.
#
#   klayout -b -r checks/xor.py -rd cells="build/gds/a.gds build/gds/b.gds" -rd out=build/xor/report.txt
#
# Each of our cells is compared, layer by layer (diff 65/20, poly 66/20, li1
# 67/20, met1 68/20, all flattened and merged), with every cell of
# sky130_fd_sc_hd that holds a device (diff and poly: fill, tap and decap-free
# cells have nothing to copy), as drawn and mirrored about the vertical axis,
# at every site offset where the two overlap: the narrower cell slides over
# the wider one a site (0.46 um) at a time, and the wider one is cut to the
# narrower one's width there.  A placement is a copy when the XOR of the
# four layers covers at most XOR_TOL (1 %) of the kit cell's drawn area in
# the placement (a near-copy is a copy: one shape moved 5 nm in a kit inv_1
# leaves about 0.5 %).  Every placement is screened by its four layer areas
# (the XOR is at least the area difference); the placements within the
# tolerance are XORed.  A cell passes when no placement is a copy; the
# report gives, per cell, the number of kit cells and placements compared
# and the closest one found by the screen with its XOR area.
# Prints "XOR <cell> PASS|FAIL ..." lines.
import os
import sys
import pya

LAYERS = [(65, 20), (66, 20), (67, 20), (68, 20)]
SITE = 0.46
XOR_TOL = 0.01
pdk = os.environ["PDK_ROOT"]
kitgds = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")

kit = pya.Layout()
kit.read(kitgds)
site = int(round(SITE / kit.dbu))
BIG = 10 ** 7


def regions(layout, cell, width, mirror=False):
    out = []
    for (l, d) in LAYERS:
        li = layout.find_layer(l, d)
        r = pya.Region() if li is None else pya.Region(cell.begin_shapes_rec(li))
        r.merge()
        if mirror:
            r.transform(pya.Trans(pya.Trans.M90, width, 0))
        out.append(r)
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


def window(regs, x0, w):
    # the regions cut to x0 .. x0 + w, moved to start at 0
    box = pya.Region(pya.Box(x0, -BIG, x0 + w, BIG))
    return [(r & box).moved(-x0, 0) for r in regs]


def areas(regs):
    return tuple(r.area() for r in regs)


def xor_area(a, b):
    return sum((x ^ y).area() for x, y in zip(a, b))


kitcells = []
for c in kit.each_cell():
    if not c.name.startswith("sky130_fd_sc_hd__"):
        continue
    w = boundary_width(kit, c)
    if w % site:
        continue
    regs = regions(kit, c, w)
    if regs[0].is_empty() or regs[1].is_empty():
        continue
    kitcells.append((c.name, w, regs, regions(kit, c, w, True)))

lines = []
failed = 0
for path in globals().get("cells", "").split():
    ly = pya.Layout()
    ly.read(path)
    top = ly.top_cell()
    name = top.name
    W = boundary_width(ly, top)
    if abs(ly.dbu - kit.dbu) > 1e-9:
        raise SystemExit("xor.py: %s has dbu %g, the kit %g" % (path, ly.dbu, kit.dbu))
    ours = regions(ly, top, W)
    # our windows by width, computed once
    ourwin = {}
    placements = 0
    equal = []
    best = None
    for (kname, w, kregs, kmir) in kitcells:
        for mir, kr in ((False, kregs), (True, kmir)):
            tag = kname + (" mirrored" if mir else "")
            if w <= W:
                # the kit cell over each window of ours
                if w not in ourwin:
                    ourwin[w] = [(k, window(ours, k * site, w)) for k in range((W - w) // site + 1)]
                pairs = [(k, win, kr) for (k, win) in ourwin[w]]
            else:
                # ours over each window of the kit cell
                pairs = [(k, ours, window(kr, k * site, W)) for k in range((w - W) // site + 1)]
            ka = areas(kr) if w <= W else None
            for (k, a, b) in pairs:
                placements += 1
                aa = areas(a)
                ba = ka if ka is not None else areas(b)
                diff = sum(abs(x - y) for x, y in zip(aa, ba))
                if best is None or diff < best[0]:
                    best = (diff, tag, k, a, b)
                lim = XOR_TOL * sum(ka if ka is not None else ba)
                if diff <= lim:
                    x = xor_area(a, b)
                    if x <= lim:
                        equal.append("%s at site %d of %s (XOR %.2f %% of its area)" % (tag, k, "ours" if w <= W else "the kit cell", 100.0 * x / sum(ba)))
    um2 = lambda v: v * kit.dbu * kit.dbu
    if equal:
        failed += 1
        lines.append("XOR %s FAIL: equal to %s" % (name, ", ".join(equal[:5])))
    else:
        lines.append("XOR %s PASS: %d kit cells, %d placements (every site offset, as drawn and mirrored); closest %s at site %d, XOR area %.3f um2"
                     % (name, len(kitcells), placements, best[1], best[2], um2(xor_area(best[3], best[4]))))

out = globals().get("out", "")
text = "\n".join(lines) + "\n"
if out:
    os.makedirs(os.path.dirname(out), exist_ok=True)
    tmp = out + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, out)
sys.stdout.write(text)
