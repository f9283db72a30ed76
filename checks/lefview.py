# lefview.py -- a cell's LEF abstract against its layout (KLayout, batch).
#
#   klayout -b -r checks/lefview.py -rd gds=X.gds -rd lef=X.lef -rd cell=NAME
#   klayout -b -r checks/lefview.py -rd gds=X.gds -rd cell=NAME -rd measure=1
#
# Independent of Magic: the LEF is read by its own parser here and the
# layout's nets are traced from the GDS alone, li1 (67/20) - mcon (67/44) -
# met1 (68/20), shapes that share an edge or overlap being connected, a
# net named by the pin texts on it (li1 67/5, met1 68/5; VPB 64/5 and VNB
# 64/59 are body pins on nwell/pwell).  Everything is compared exactly, in
# database units (1 nm), with no tolerance.  The LEF passes when, on li1,
# mcon and met1:
#   - every drawn shape of a pin's net lies inside the union of that pin's
#     PORT shapes and OBS on that layer; every drawn shape of an internal
#     (unlabelled) net inside OBS;
#   - every PORT shape of pin P lies on P's drawn shapes of that layer (not
#     on another net, not on empty space) and every OBS shape on drawn
#     shapes of that layer;
#   - the layout's pins and the LEF's PINs are the same names (VPB/VNB
#     are not compared on li1/met1: their ports are nwell/pwell);
#   - the layout's mcon cuts and the LEF's mcon RECTs are the same boxes,
#     one to one;
#   - the MACRO's SIZE is the layout's boundary (235/4).
# Prints "LEFVIEW <cell> PASS: ..." or "LEFVIEW <cell> FAIL: <first
# reason>" (coordinates in um) and exits 1 on a failure; bad arguments
# (a missing file, a cell that the GDS or LEF does not hold, a LEF it cannot
# read) print "LEFVIEW <cell> ERROR: ..." and exit 2.  A line
# "LEFVIEW-STAT <cell> key=value ..." gives the counts (checks/lefreport.tcl).
#
# measure=1: only the layout figures of a cell of any GDS (the kit's too):
# "LEFVIEW-MEASURE <cell> met1_um2=... mcon=...".
import os
import sys
import pya

gds = globals().get("gds", "")
lef = globals().get("lef", "")
cellname = globals().get("cell", "")
measure = globals().get("measure", "") not in ("", "0")

LAYERS = ("li1", "mcon", "met1")
GDSL = {"li1": (67, 20), "mcon": (67, 44), "met1": (68, 20)}
TEXTS = {(67, 5): "li1", (68, 5): "met1", (64, 5): "nwell", (64, 59): "pwell"}
BODY = ("VPB", "VNB")
BOUNDARY = (235, 4)


def out(kind, msg, code):
    print("LEFVIEW %s %s: %s" % (cellname or "?", kind, msg))
    sys.stdout.flush()
    sys.exit(code)


def error(msg):
    out("ERROR", msg, 2)


def fail(msg):
    out("FAIL", msg, 1)


def um(v):
    return "%.3f" % (v / 1000.0)


def box_um(b):
    return "%s %s %s %s" % (um(b.left), um(b.bottom), um(b.right), um(b.top))


def region_where(r):
    # "x1 y1 x2 y2" of the first polygon of a region (its bounding box) and
    # the region's area in um2
    polys = sorted(r.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    return box_um(polys[0].bbox()), r.area() / 1e6


# --- arguments -----------------------------------------------------------------

if not cellname:
    error("no cell given (-rd cell=NAME)")
if not gds:
    error("no GDS given (-rd gds=FILE)")
if not os.path.isfile(gds):
    error("GDS file %s does not exist" % gds)
if not measure:
    if not lef:
        error("no LEF given (-rd lef=FILE)")
    if not os.path.isfile(lef):
        error("LEF file %s does not exist" % lef)

# --- the layout -------------------------------------------------------------------

ly = pya.Layout()
try:
    ly.read(gds)
except Exception as e:
    error("cannot read GDS %s: %s" % (gds, e))
top = ly.cell(cellname)
if top is None:
    error("unknown cell %s: the GDS %s has no cell of that name" % (cellname, gds))
if abs(ly.dbu - 0.001) > 1e-12:
    error("GDS %s has a database unit of %g um, not 0.001" % (gds, ly.dbu))


def layer_region(ld):
    li = ly.find_layer(*ld)
    r = pya.Region(top.begin_shapes_rec(li)) if li is not None else pya.Region()
    # shapes touching only at a corner are not connected (as in Magic)
    r.min_coherence = True
    return r.merged()


drawn = {name: layer_region(GDSL[name]) for name in LAYERS}

if measure:
    print("LEFVIEW-MEASURE %s met1_um2=%.4f mcon=%d" % (cellname, drawn["met1"].area() / 1e6, drawn["mcon"].count()))
    sys.exit(0)

# nodes: every merged polygon of li1, met1 and mcon; joined by the cuts
nodes = []  # (layer, polygon)
for name in LAYERS:
    for p in drawn[name].each():
        nodes.append((name, p))
up = list(range(len(nodes)))


def root(i):
    while up[i] != i:
        up[i] = up[up[i]]
        i = up[i]
    return i


def join(i, j):
    a, b = root(i), root(j)
    if a != b:
        up[a] = b


def overlap(p, q):
    # positive-area overlap of two polygons
    if not p.bbox().overlaps(q.bbox()):
        return False
    return not (pya.Region(p) & pya.Region(q)).is_empty()


for i, (li, p) in enumerate(nodes):
    if li != "mcon":
        continue
    for j, (lj, q) in enumerate(nodes):
        if lj in ("li1", "met1") and overlap(p, q):
            join(i, j)

# pin texts
texts = {}  # name -> [(layer, x, y)]
for ld, lname in TEXTS.items():
    li = ly.find_layer(*ld)
    if li is None:
        continue
    it = top.begin_shapes_rec(li)
    while not it.at_end():
        sh = it.shape()
        if sh.is_text():
            t = sh.text.transformed(it.trans())
            texts.setdefault(t.string, []).append((lname, t.x, t.y))
        it.next()

netof = {}  # node root -> pin name
for name in sorted(texts):
    for lname, x, y in texts[name]:
        if lname not in ("li1", "met1"):
            continue
        hit = None
        for i, (ln, p) in enumerate(nodes):
            if ln == lname and p.bbox().contains(pya.Point(x, y)) and p.inside(pya.Point(x, y)):
                hit = i
                break
        if hit is None:
            fail("pin text %s at (%s, %s) on %s lies on no %s shape" % (name, um(x), um(y), lname, lname))
        r = root(hit)
        if netof.get(r, name) != name:
            fail("layout nets %s and %s are one net (text %s at (%s, %s))" % (netof[r], name, name, um(x), um(y)))
        netof[r] = name

# the drawn shapes of each net on each layer ("" collects the internal nets)
netl = {}
for i, (ln, p) in enumerate(nodes):
    net = netof.get(root(i), "")
    netl.setdefault(net, {n: pya.Region() for n in LAYERS})[ln].insert(p)
layout_pins = set(texts)

# layout cuts: every merged mcon polygon
cuts = []  # (box or None, polygon, net)
for i, (ln, p) in enumerate(nodes):
    if ln == "mcon":
        cuts.append((p.bbox() if p.is_box() else None, p, netof.get(root(i), "")))

bli = ly.find_layer(*BOUNDARY)
bound = pya.Region(top.begin_shapes_rec(bli)).bbox() if bli is not None else None

# --- the LEF ------------------------------------------------------------------------


def to_dbu(v, where):
    try:
        f = float(v)
    except ValueError:
        error("%s: not a number: %s" % (where, v))
    n = int(round(f * 1000.0))
    if abs(f * 1000.0 - n) > 1e-6:
        fail("%s: coordinate %s is off the 1 nm grid" % (where, v))
    return n


def read_lef(path, macro):
    # {"pins": {pin: [(layer, Polygon, text)]}, "obs": [...], "size": (w, h), "origin": (x, y)}
    pins = {}
    obs = []
    size = None
    origin = (0, 0)
    found = False
    inside = False
    sect = None      # pin name, "OBS" or None
    layer = None
    try:
        with open(path) as f:
            lines = f.read().split("\n")
    except (OSError, UnicodeDecodeError) as e:
        error("cannot read LEF %s: %s" % (path, e))
    # one statement per line, as Magic and the kit write them
    stmts = []
    for k, raw in enumerate(lines, 1):
        w = raw.split("#", 1)[0].replace(";", " ; ").split()
        if w:
            stmts.append((k, w))
    for k, w in stmts:
        where = "%s:%d" % (path, k)
        if w[0] == "MACRO":
            inside = (w[1] == macro)
            found = found or inside
            sect = None
            continue
        if not inside:
            continue
        if w[0] == "END" and len(w) > 1 and w[1] == macro:
            inside = False
            continue
        if w[0] == "SIZE":
            if len(w) < 5 or w[2] != "BY":
                error("%s: cannot read SIZE" % where)
            size = (to_dbu(w[1], where), to_dbu(w[3], where))
        elif w[0] == "ORIGIN":
            origin = (to_dbu(w[1], where), to_dbu(w[2], where))
        elif w[0] == "PIN":
            sect = w[1]
            if sect in pins:
                fail("%s: PIN %s twice" % (where, sect))
            pins[sect] = []
            layer = None
        elif w[0] == "OBS":
            sect = "OBS"
            layer = None
        elif w[0] == "END" and len(w) == 2 and w[1] == sect:
            sect = None
        elif w[0] == "END" and len(w) == 1 and sect == "OBS":
            sect = None
        elif w[0] == "LAYER" and sect is not None:
            layer = w[1]
        elif w[0] in ("RECT", "POLYGON", "PATH", "VIA") and sect is not None:
            if w[0] not in ("RECT", "POLYGON"):
                error("%s: %s geometry is not read by this check" % (where, w[0]))
            vals = [v for v in w[1:] if v != ";"]
            if vals and vals[0] == "MASK":
                vals = vals[2:]
            if w[0] == "RECT":
                if len(vals) != 4:
                    error("%s: RECT needs four numbers" % where)
                x1, y1, x2, y2 = [to_dbu(v, where) for v in vals]
                poly = pya.Polygon(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
            else:
                if len(vals) < 6 or len(vals) % 2:
                    error("%s: POLYGON needs pairs of numbers" % where)
                pts = [to_dbu(v, where) for v in vals]
                poly = pya.Polygon([pya.Point(pts[i], pts[i + 1]) for i in range(0, len(pts), 2)])
            if layer is None:
                error("%s: %s before any LAYER" % (where, w[0]))
            text = "%s %s" % (w[0], " ".join(vals))
            item = (layer, poly, text)
            if sect == "OBS":
                obs.append(item)
            else:
                pins[sect].append(item)
    if not found:
        error("unknown cell %s: the LEF %s has no MACRO of that name" % (macro, path))
    return {"pins": pins, "obs": obs, "size": size, "origin": origin}


L = read_lef(lef, cellname)
pins, obs = L["pins"], L["obs"]

# LEF regions
port = {p: {n: pya.Region() for n in LAYERS} for p in pins}
obsr = {n: pya.Region() for n in LAYERS}
for p, items in pins.items():
    for layer, poly, text in items:
        if layer in LAYERS:
            port[p][layer].insert(poly)
for layer, poly, text in obs:
    if layer in LAYERS:
        obsr[layer].insert(poly)
lef_cuts = [(poly, p) for p, items in pins.items() for layer, poly, text in items if layer == "mcon"] + \
    [(poly, "OBS") for layer, poly, text in obs if layer == "mcon"]
n_port_cuts = sum(1 for c in lef_cuts if c[1] != "OBS")
n_obs_cuts = len(lef_cuts) - n_port_cuts

print("LEFVIEW-STAT %s lef_mcon=%d gds_mcon=%d port_mcon=%d obs_mcon=%d met1_um2=%.4f"
      % (cellname, len(lef_cuts), len(cuts), n_port_cuts, n_obs_cuts, drawn["met1"].area() / 1e6))
sys.stdout.flush()

# --- the checks, first failure reported ------------------------------------------------

# the macro's frame
if L["origin"] != (0, 0):
    fail("ORIGIN %s %s is not 0 0 (the layout's origin is the cell's corner)" % (um(L["origin"][0]), um(L["origin"][1])))
if bound is None or bound.empty():
    fail("the layout has no boundary (%d/%d) to compare SIZE with" % BOUNDARY)
if L["size"] is None:
    fail("MACRO %s has no SIZE" % cellname)
if bound.left != 0 or bound.bottom != 0 or (bound.width(), bound.height()) != L["size"]:
    fail("SIZE %s BY %s is not the layout's boundary %s" % (um(L["size"][0]), um(L["size"][1]), box_um(bound)))

# the same pins
for p in sorted(layout_pins - set(pins)):
    fail("pin %s of the layout (text at %s) has no PIN in the LEF"
         % (p, ", ".join("(%s, %s) on %s" % (um(x), um(y), ln) for ln, x, y in texts[p])))
for p in sorted(set(pins) - layout_pins):
    fail("PIN %s of the LEF has no pin text in the layout" % p)

# only layers this check compares
for p in sorted(pins):
    for layer, poly, text in pins[p]:
        if layer in LAYERS:
            continue
        if p in BODY and layer in ("nwell", "pwell"):
            continue
        fail("PIN %s has geometry on layer %s (%s): only li1, mcon and met1 (nwell/pwell for VPB/VNB) are drawn"
             % (p, layer, text))
for layer, poly, text in obs:
    if layer not in LAYERS:
        fail("OBS has geometry on layer %s (%s), not drawn in the layout" % (layer, text))
for p in sorted(pins):
    if p not in BODY and not any(layer in LAYERS for layer, poly, text in pins[p]):
        fail("PIN %s has no li1/met1 geometry" % p)

# mcon: layout cuts and LEF mcon RECTs one to one
for b, poly, net in cuts:
    if b is None:
        fail("layout mcon of net %s at %s is not a rectangle" % (net or "(internal)", box_um(poly.bbox())))
lef_boxes = {}
for poly, sect in lef_cuts:
    b = poly.bbox()
    if not poly.is_box():
        fail("LEF mcon %s in %s is not a rectangle" % (box_um(b), sect))
    if b in lef_boxes:
        fail("LEF mcon RECT %s listed twice (%s and %s)" % (box_um(b), lef_boxes[b], sect))
    lef_boxes[b] = sect
gds_boxes = {}
for b, poly, net in cuts:
    gds_boxes[b] = net
for b, poly, net in sorted(cuts, key=lambda c: (c[0].left, c[0].bottom)):
    if b not in lef_boxes:
        fail("layout mcon cut %s of net %s has no LEF mcon RECT (LEF %d cuts, layout %d)"
             % (box_um(b), net or "(internal)", len(lef_cuts), len(cuts)))
for poly, sect in lef_cuts:
    b = poly.bbox()
    if b not in gds_boxes:
        fail("LEF mcon RECT %s in %s is no layout cut (LEF %d cuts, layout %d)"
             % (box_um(b), "OBS" if sect == "OBS" else "PIN " + sect, len(lef_cuts), len(cuts)))


def which_net(r, layer):
    # the nets a region outside its own net falls on
    names = []
    for net in sorted(netl):
        if not (r & netl[net][layer]).is_empty():
            names.append("net " + net if net else "an internal net")
    return " and ".join(names) if names else "empty space"


# every LEF shape on drawn shapes: a PORT on its own net, OBS on the layer
for p in sorted(pins):
    own = netl.get(p, {n: pya.Region() for n in LAYERS})
    for layer, poly, text in pins[p]:
        if layer not in LAYERS:
            continue
        off = pya.Region(poly) - own[layer]
        if not off.is_empty():
            at, a = region_where(off)
            fail("PIN %s PORT %s %s is not on pin %s's drawn %s: %.6f um2 at %s on %s"
                 % (p, layer, text, p, layer, a, at, which_net(off, layer)))
for layer, poly, text in obs:
    off = pya.Region(poly) - drawn[layer]
    if not off.is_empty():
        at, a = region_where(off)
        fail("OBS %s %s reaches beyond the drawn %s: %.6f um2 at %s" % (layer, text, layer, a, at))

# every drawn shape in the LEF: a pin net's in its PORT or OBS, an internal
# net's in OBS
for net in sorted(netl):
    for layer in LAYERS:
        if net in pins:
            left = netl[net][layer] - port[net][layer] - obsr[layer]
            where = "is in neither pin %s's PORT nor OBS" % net
        else:
            left = netl[net][layer] - obsr[layer]
            where = "is not in OBS"
        if not left.is_empty():
            at, a = region_where(left)
            fail("drawn %s of %s at %s (%.6f um2) %s"
                 % (layer, "net " + net if net else "an internal net", at, a, where))

npins = len(pins)
nrect = {n: sum(1 for p in pins for l, q, t in pins[p] if l == n) + sum(1 for l, q, t in obs if l == n) for n in LAYERS}
print("LEFVIEW %s PASS: %d pins (%d with li1/met1 ports); mcon %d LEF RECTs (%d in pin ports, %d in OBS) = %d layout cuts; "
      "li1 %d and met1 %d LEF RECTs exactly the drawn shapes of their nets; met1 %.4f um2"
      % (cellname, npins, sum(1 for p in pins if p not in BODY), len(lef_cuts), n_port_cuts, n_obs_cuts, len(cuts),
         nrect["li1"], nrect["met1"], drawn["met1"].area() / 1e6))
sys.exit(0)
