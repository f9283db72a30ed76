# lefpins.py -- LEF pins against the layout's pin shapes (KLayout, batch).
#
#   klayout -b -r char/lefpins.py -rd gds=X.gds -rd lef=X.lef -rd cell=NAME
#
# For every PIN of the LEF macro: the pin's net in the GDS is found from its
# label (li1 67/5 or met1 68/5 text of the pin's name) and followed through
# li1 - mcon - met1; every RECT of the pin on li1 or met1 must lie inside
# that net's shapes on the same layer, and a pin must have at least one
# such RECT.  (nwell/pwell ports, VPB/VNB, are body labels, not checked.)
# Prints "LEF <cell> PASS: ..." or "LEF <cell> FAIL: ..." and exits 1 on a
# failure.
import sys
import pya

gds = globals().get("gds")
lef = globals().get("lef")
cellname = globals().get("cell")

LAYERS = {"li1": (67, 20), "mcon": (67, 44), "met1": (68, 20)}
LABELS = {(67, 5): "li1", (68, 5): "met1"}


def fail(msg):
    print("LEF %s FAIL: %s" % (cellname, msg))
    sys.stdout.flush()
    sys.exit(1)


def read_lef(path, macro):
    # {pin: [(layer, x1, y1, x2, y2), ...]} of one MACRO
    pins = {}
    inside = False
    pin = None
    layer = None
    with open(path) as f:
        for raw in f:
            w = raw.replace(";", " ; ").split()
            if not w:
                continue
            if w[0] == "MACRO":
                inside = (w[1] == macro)
                continue
            if not inside:
                continue
            if w[0] == "END" and len(w) > 1 and w[1] == macro:
                break
            if w[0] == "PIN":
                pin = w[1]
                pins.setdefault(pin, [])
            elif w[0] == "END" and len(w) > 1 and w[1] == pin:
                pin = None
            elif w[0] == "OBS":
                pin = None
            elif w[0] == "LAYER" and pin is not None:
                layer = w[1]
            elif w[0] == "RECT" and pin is not None:
                x1, y1, x2, y2 = [float(v) for v in w[1:5]]
                pins[pin].append((layer, x1, y1, x2, y2))
    if not pins:
        fail("no MACRO %s with pins in %s" % (macro, lef))
    return pins


ly = pya.Layout()
ly.read(gds)
top = ly.cell(cellname)
if top is None:
    fail("no cell %s in %s" % (cellname, gds))
dbu = ly.dbu

reg = {}
for name, (l, d) in LAYERS.items():
    li = ly.find_layer(l, d)
    r = pya.Region(top.begin_shapes_rec(li)) if li is not None else pya.Region()
    reg[name] = r.merged()

labels = {}
for (l, d), lname in LABELS.items():
    li = ly.find_layer(l, d)
    if li is None:
        continue
    it = top.begin_shapes_rec(li)
    while not it.at_end():
        sh = it.shape()
        if sh.is_text():
            t = sh.text.transformed(it.trans())
            labels.setdefault(sh.text_string, []).append((lname, t.x, t.y))
        it.next()


def net_of(lname, x, y):
    # the li1 and met1 shapes connected to a label point
    box = pya.Region(pya.Box(x - 1, y - 1, x + 1, y + 1))
    net = {"li1": pya.Region(), "met1": pya.Region()}
    net[lname] = reg[lname].interacting(box)
    if net[lname].is_empty():
        return None
    while True:
        before = (net["li1"].count(), net["met1"].count())
        via = reg["mcon"].interacting(net["li1"]) + reg["mcon"].interacting(net["met1"])
        net["li1"] = reg["li1"].interacting(via) + net["li1"]
        net["met1"] = reg["met1"].interacting(via) + net["met1"]
        net["li1"] = net["li1"].merged()
        net["met1"] = net["met1"].merged()
        # merged regions of the whole layer are single polygons per island
        net["li1"] = reg["li1"].interacting(net["li1"])
        net["met1"] = reg["met1"].interacting(net["met1"])
        if (net["li1"].count(), net["met1"].count()) == before:
            return net


pins = read_lef(lef, cellname)
nrect = 0
checked = 0
for pin, rects in sorted(pins.items()):
    rects = [r for r in rects if r[0] in ("li1", "met1")]
    if pin in ("VPB", "VNB") and not rects:
        continue
    if not rects:
        fail("pin %s has no li1/met1 geometry in the LEF" % pin)
    if pin not in labels:
        fail("pin %s has no label in the layout %s" % (pin, gds))
    net = {"li1": pya.Region(), "met1": pya.Region()}
    for lname, x, y in labels[pin]:
        n = net_of(lname, x, y)
        if n is None:
            fail("label %s at (%.3f, %.3f) is on no %s shape" % (pin, x * dbu, y * dbu, lname))
        net["li1"] += n["li1"]
        net["met1"] += n["met1"]
    for layer, x1, y1, x2, y2 in rects:
        b = pya.Region(pya.Box(int(round(x1 / dbu)), int(round(y1 / dbu)), int(round(x2 / dbu)), int(round(y2 / dbu))))
        off = b - net[layer]
        if not off.is_empty():
            fail("pin %s RECT %s %.3f %.3f %.3f %.3f is not on the pin's %s shapes (%.4f um2 off)"
                 % (pin, layer, x1, y1, x2, y2, layer, off.area() * dbu * dbu))
        nrect += 1
    checked += 1
print("LEF %s PASS: %d pins, %d li1/met1 rectangles all on their nets' layout shapes" % (cellname, checked, nrect))
