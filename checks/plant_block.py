# plant_block.py -- a damaged copy of a routed block's GDS (checks/signoff.tcl, for checks/block.tcl).
#
#   klayout -b -r checks/plant_block.py -rd gds=6_final.gds -rd top=TOP -rd mode=MODE -rd out=X.gds
#
# mode=mcon   one mcon (67/44) at the top level, 0.09 um beside an mcon
#             inside the first anvil_sc_hd__fa_1 instance (mcon.2 asks for
#             0.19): the via a block router drops next to a contact that the
#             cell's LEF does not show
# mode=label  one label "cob" (text and box on li1.label 67/5, as Magic
#             writes a label) on an li1 island of the anvil_sc_hd__fa_1 cell
#             that is connected to none of its pins: an internal node label
#             that hierarchical extraction turns into a port of the cell
# The last line printed says what was planted and where.
import sys
import pya

gds = globals().get("gds")
top = globals().get("top")
mode = globals().get("mode")
out = globals().get("out")
CELL = "anvil_sc_hd__fa_1"
LI, MCON, MET1 = (67, 20), (67, 44), (68, 20)
LABELS = [(67, 5), (68, 5)]


def die(msg):
    print("PLANT FAIL: " + msg)
    sys.stdout.flush()
    sys.exit(1)


ly = pya.Layout()
ly.read(gds)
tc = ly.cell(top)
if tc is None:
    die("no cell %s in %s" % (top, gds))
cell = ly.cell(CELL)
if cell is None:
    die("no %s in %s" % (CELL, gds))
dbu = ly.dbu


def layer(ld):
    return ly.layer(ld[0], ld[1])


def um(v):
    return v * dbu


if mode == "mcon":
    inst = None
    for i in tc.each_inst():
        if i.cell_index == cell.cell_index():
            inst = i
            break
    if inst is None:
        die("no instance of %s in %s" % (CELL, top))
    tr = inst.cplx_trans
    local = pya.Region(cell.begin_shapes_rec(layer(MCON)))
    cuts = [p.bbox().transformed(tr) for p in local.each()]
    allcuts = pya.Region(tc.begin_shapes_rec(layer(MCON)))
    gap = int(round(0.09 / dbu))
    ctop = int(round(0.40 / dbu))
    # a cut off the rails (0.40 um from either cell edge in y), with room
    cb = inst.bbox()
    done = None
    for c in cuts:
        if c.bottom < cb.bottom + ctop or c.top > cb.top - ctop:
            continue
        w = c.width()
        for dx, dy in ((w + gap, 0), (-(w + gap), 0), (0, w + gap), (0, -(w + gap))):
            n = c.moved(dx, dy)
            # clear of every other cut (only the chosen one is near)
            near = allcuts.interacting(pya.Region(n.enlarged(gap + 1, gap + 1))).count()
            if near == 1:
                done = (c, n)
                break
        if done:
            break
    if done is None:
        die("no mcon of %s with room for a planted neighbour" % CELL)
    c, n = done
    tc.shapes(layer(MCON)).insert(n)
    ly.write(out)
    print("PLANT mcon: an mcon at (%.3f, %.3f) um, 0.09 um from the mcon of %s %s at (%.3f, %.3f)"
          % (um(n.left), um(n.bottom), CELL, inst.to_s().split()[0], um(c.left), um(c.bottom)))
elif mode == "label":
    li = pya.Region(cell.begin_shapes_rec(layer(LI))).merged()
    mc = pya.Region(cell.begin_shapes_rec(layer(MCON)))
    m1 = pya.Region(cell.begin_shapes_rec(layer(MET1))).merged()
    pins = []
    for ld in LABELS:
        it = cell.begin_shapes_rec(layer(ld))
        while not it.at_end():
            if it.shape().is_text():
                t = it.shape().text.transformed(it.trans())
                pins.append(pya.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1))
            it.next()
    pinreg = pya.Region()
    for b in pins:
        pinreg.insert(b)
    # the li1 and met1 reached from the pin labels through mcon
    nli = li.interacting(pinreg)
    nm1 = m1.interacting(pinreg)
    while True:
        before = (nli.count(), nm1.count())
        via = mc.interacting(nli) + mc.interacting(nm1)
        nli = li.interacting(via + nli)
        nm1 = m1.interacting(via + nm1)
        if (nli.count(), nm1.count()) == before:
            break
    free = li - li.interacting(nli)
    cand = [p for p in free.each() if p.bbox().height() > 0 and p.bbox().width() > 0]
    # an island off the rails (the rails carry VGND/VPWR text on met1 only)
    cand = [p for p in cand if p.bbox().bottom > int(0.2 / dbu) and p.bbox().top < int(2.52 / dbu)]
    if not cand:
        die("no li1 island of %s away from its pins" % CELL)
    cand.sort(key=lambda p: (p.bbox().bottom, p.bbox().left))
    p = cand[0]
    # a point inside the polygon: the centre of one of its trapezoids
    pt = None
    for q in pya.Region(p).decompose_trapezoids_to_region().each():
        b = q.bbox()
        pt = b.center()
        break
    # as Magic writes a label: the text and a small box under it on the
    # label layer (a bare text stays a net name; with the box it is a port)
    cell.shapes(layer((67, 5))).insert(pya.Text("cob", pya.Trans(pt.x, pt.y)))
    cell.shapes(layer((67, 5))).insert(pya.Box(pt.x - 5, pt.y - 5, pt.x + 5, pt.y + 5))
    ly.write(out)
    print("PLANT label: text cob on an internal li1 island of %s at (%.3f, %.3f) um (cell coordinates)"
          % (CELL, um(pt.x), um(pt.y)))
else:
    die("unknown mode '%s' (mcon or label)" % mode)
