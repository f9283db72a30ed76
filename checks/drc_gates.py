# drc_gates.py -- the DRC gates, each one 5 nm grid step past its rule and
# exactly at it, on a test layout of its own (issue D).
#
#   klayout -b -r checks/drc_gates.py -rd out=build/gates/drc
#
# Writes <out>/gates.gds (top cell anvil_drc_gates) and <out>/manifest.txt,
# one line per structure:
#   <rule> <past|at> <x0> <y0> <x1> <y1> <magic-tag|-> <klayout-category|-> <deck-file>
# (um; the structure's box).  checks/drc_gates.tcl runs Magic drc(full), the
# kit's KLayout deck (feol beol offgrid) and checks/vt.drc on it and judges:
# a "past" structure must be flagged with its rule by each deck named, an
# "at" structure by none.  Every other dimension of a structure is generous
# (well clear of its own rule), so only the rule under test can fire.
#
# The rules (sky130A, the values both decks use; the kinds the cells rely
# on: width, spacing, enclosure, area) are RULES below.  A step is one
# 5 nm manufacturing grid step.
import os
import pya

STEP = 0.005
L = {
    "nwell": (64, 20), "diff": (65, 20), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "npc": (95, 20),
    "nsdm": (93, 44), "lvtn": (125, 44), "hvtp": (78, 44),
}

# rule -> (kind, layer, value um, magic tag, klayout category, deck)
# deck: kit = sky130A_mr.drc, vt = checks/vt.drc; magic tag "-" where Magic
# has no such rule: lvtn.9 (Magic measures it gate to gate only) and npc
# (Magic's sky130A cifinput ignores NPC and draws it from poly contacts on
# output, so an NPC shape of a GDS never reaches its DRC)
RULES = [
    ("li.1", "width", "li", 0.17, "li.1", "li.1", "kit"),
    ("li.3", "space", "li", 0.17, "li.3", "li.3", "kit"),
    ("li.6", "area", "li", 0.0561, "li.6", "li.6", "kit"),
    ("li.5", "enclosure", "li", 0.08, "li.5", "li.5", "kit"),
    ("m1.1", "width", "met1", 0.14, "met1.1", "m1.1", "kit"),
    ("m1.2", "space", "met1", 0.14, "met1.2", "m1.2", "kit"),
    ("m1.6", "area", "met1", 0.083, "met1.6", "m1.6", "kit"),
    ("m1.4", "enclosure", "met1", 0.03, "met1.4", "791_m1.4", "kit"),
    ("poly.1a", "width", "poly", 0.15, "poly.1a", "poly.1a", "kit"),
    ("poly.2", "space", "poly", 0.21, "poly.2", "poly.2", "kit"),
    ("difftap.1", "width", "diff", 0.15, "diff/tap.1", "difftap.1_a", "kit"),
    ("difftap.3", "space", "diff", 0.27, "diff/tap.3", "difftap.3", "kit"),
    ("licon.1", "width", "licon", 0.17, "licon.1", "licon.3", "kit"),
    ("licon.2", "space", "licon", 0.17, "licon.2", "licon.2", "kit"),
    ("ct.1", "width", "mcon", 0.17, "mcon.1", "ct.1_a", "kit"),
    ("ct.2", "space", "mcon", 0.19, "mcon.2", "ct.2", "kit"),
    ("npc.1", "width", "npc", 0.27, "-", "npc.1", "kit"),
    ("npc.2", "space", "npc", 0.27, "-", "npc.2", "kit"),
    ("nwell.1", "width", "nwell", 0.84, "nwell.1", "nwell.1", "kit"),
    ("nwell.2a", "space", "nwell", 1.27, "nwell.2a", "nwell.2a", "kit"),
    ("lvtn.9", "space", "lvtn", 0.38, "-", "lvtn.9", "vt"),
    ("lvtn.9-overlap", "overlap", "lvtn", 0.0, "-", "lvtn.9_ovl", "vt"),
]

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("anvil_drc_gates")
lid = {k: ly.layer(*v) for k, v in L.items()}


def um(v):
    return int(round(v * 1000))


def rect(layer, x0, y0, x1, y1):
    top.shapes(lid[layer]).insert(pya.Box(um(x0), um(y0), um(x1), um(y1)))


def contact_poly(x, y, cut, encl_li=(0.08, 0.08, 0.0, 0.0), size=(0.17, 0.17)):
    # a poly contact at (x, y) (the cut's lower left): poly pad and npc
    # generous around it, li as asked (left, bottom, right, top)
    w, h = size
    rect("poly", x - 0.3, y - 0.3, x + w + 0.3, y + h + 0.3)
    rect("npc", x - 0.4, y - 0.4, x + w + 0.4, y + h + 0.4)
    if cut:
        rect("licon", x, y, x + w, y + h)
    l, b, r, t = encl_li
    rect("li", x - l, y - b, x + w + r, y + h + t)


def build(rule, kind, layer, v, case, ox, oy):
    # one structure with its lower left near (ox, oy); returns its box
    d = -STEP if case == "past" else 0.0
    if rule in ("li.1", "m1.1", "poly.1a", "npc.1", "difftap.1"):
        w = v + d
        rect(layer, ox, oy, ox + w, oy + 1.5)
        if layer == "diff":
            rect("nsdm", ox - 0.3, oy - 0.3, ox + w + 0.3, oy + 1.8)
        return (ox - 0.5, oy - 0.5, ox + w + 0.5, oy + 2.0)
    if rule == "nwell.1":
        w = v + d
        rect(layer, ox, oy, ox + w, oy + 3.0)
        return (ox - 0.5, oy - 0.5, ox + w + 0.5, oy + 3.5)
    if rule in ("li.3", "m1.2", "poly.2", "npc.2", "difftap.3"):
        g = v + d
        rect(layer, ox, oy, ox + 0.6, oy + 1.5)
        rect(layer, ox + 0.6 + g, oy, ox + 1.2 + g, oy + 1.5)
        if layer == "diff":
            rect("nsdm", ox - 0.3, oy - 0.3, ox + 1.5 + g, oy + 1.8)
        return (ox - 0.5, oy - 0.5, ox + 1.7 + g, oy + 2.0)
    if rule == "nwell.2a":
        g = v + d
        rect(layer, ox, oy, ox + 1.0, oy + 3.0)
        rect(layer, ox + 1.0 + g, oy, ox + 2.0 + g, oy + 3.0)
        return (ox - 0.5, oy - 0.5, ox + 2.5 + g, oy + 3.5)
    if rule in ("li.6", "m1.6"):
        # minimum width, area at the rule (li: 0.17 x 0.33 = 0.0561; met1:
        # 0.14 x 0.595 = 0.0833, the grid's nearest at or above 0.083) or
        # one step of length less
        w = 0.17 if layer == "li" else 0.14
        h = 0.33 if layer == "li" else 0.595
        h += d
        rect(layer, ox, oy, ox + w, oy + h)
        return (ox - 0.5, oy - 0.5, ox + w + 0.5, oy + h + 0.5)
    if rule == "li.5":
        # poly contact, li enclosing the cut by e on its left, bottom and
        # right edges, flush on top: e on two adjacent edges (the kit deck's
        # reading) and on both ends of one direction (Magic's)
        e = v + d
        contact_poly(ox + 0.5, oy + 0.5, True, (e, e, e, 0.0))
        return (ox, oy, ox + 1.2, oy + 1.2)
    if rule == "m1.4":
        # an mcon on a li pad; met1 long to the left (its area), 0.06 on
        # the right and the top (m1.5 holds both ways: two adjacent edges,
        # the kit deck's reading, and both ends of one direction, Magic's)
        # and e below it
        e = v + d
        x, y = ox + 0.8, oy + 0.5
        rect("li", x - 0.6, y - 0.2, x + 0.37, y + 0.37)
        rect("mcon", x, y, x + 0.17, y + 0.17)
        rect("met1", x - 0.6, y - e, x + 0.17 + 0.06, y + 0.17 + 0.06)
        return (ox, oy, ox + 1.6, oy + 1.2)
    if rule == "licon.1":
        # a poly contact whose cut is one step narrower
        contact_poly(ox + 0.5, oy + 0.5, True, (0.08, 0.08, 0.08, 0.08), (0.17 + d, 0.17))
        return (ox, oy, ox + 1.2, oy + 1.2)
    if rule == "licon.2":
        # two cuts in one poly pad under one li
        g = v + d
        x, y = ox + 0.5, oy + 0.5
        rect("poly", x - 0.3, y - 0.3, x + 0.34 + g + 0.3, y + 0.17 + 0.3)
        rect("npc", x - 0.4, y - 0.4, x + 0.34 + g + 0.4, y + 0.17 + 0.4)
        rect("licon", x, y, x + 0.17, y + 0.17)
        rect("licon", x + 0.17 + g, y, x + 0.34 + g, y + 0.17)
        rect("li", x - 0.08, y - 0.08, x + 0.34 + g + 0.08, y + 0.17 + 0.08)
        return (ox, oy, ox + 1.6, oy + 1.2)
    if rule == "ct.1":
        # an mcon one step narrower, on li, under met1 (0.06 around)
        x, y = ox + 0.5, oy + 0.5
        w = 0.17 + d
        rect("li", x - 0.2, y - 0.2, x + w + 0.2, y + 0.37)
        rect("mcon", x, y, x + w, y + 0.17)
        rect("met1", x - 0.2, y - 0.06, x + w + 0.06, y + 0.23)
        return (ox, oy, ox + 1.2, oy + 1.2)
    if rule == "ct.2":
        g = v + d
        x, y = ox + 0.5, oy + 0.5
        rect("li", x - 0.2, y - 0.2, x + 0.34 + g + 0.2, y + 0.37)
        rect("mcon", x, y, x + 0.17, y + 0.17)
        rect("mcon", x + 0.17 + g, y, x + 0.34 + g, y + 0.17)
        rect("met1", x - 0.06, y - 0.06, x + 0.34 + g + 0.06, y + 0.23)
        return (ox, oy, ox + 1.6, oy + 1.2)
    if rule == "lvtn.9":
        g = v + d
        rect("lvtn", ox, oy, ox + 0.8, oy + 0.8)
        rect("hvtp", ox + 0.8 + g, oy, ox + 1.6 + g, oy + 0.8)
        return (ox - 0.3, oy - 0.3, ox + 1.9 + g, oy + 1.1)
    if rule == "lvtn.9-overlap":
        # past: LVTN over HVTP by one step; at: the two 0.38 apart (the
        # nearest an LVTN may come)
        g = 0.38 if case == "at" else -STEP
        rect("lvtn", ox, oy, ox + 0.8, oy + 0.8)
        rect("hvtp", ox + 0.8 + g, oy, ox + 1.6 + g, oy + 0.8)
        return (ox - 0.3, oy - 0.3, ox + 1.9 + max(g, 0), oy + 1.1)
    raise SystemExit("drc_gates.py: no structure for rule %s" % rule)


out = globals().get("out", "")
if not out:
    raise SystemExit("usage: klayout -b -r checks/drc_gates.py -rd out=DIR")
os.makedirs(out, exist_ok=True)
lines = []
for k, (rule, kind, layer, v, mtag, kcat, deck) in enumerate(RULES):
    for j, case in enumerate(("past", "at")):
        ox, oy = 10.0 * j, 10.0 * k
        x0, y0, x1, y1 = build(rule, kind, layer, v, case, ox, oy)
        lines.append("%s %s %.3f %.3f %.3f %.3f %s %s %s %s %g" % (rule, case, x0, y0, x1, y1, mtag, kcat, deck, kind, v))
gds = os.path.join(out, "gates.gds")
ly.write(os.path.join(out, "gates.tmp.gds"))
os.replace(os.path.join(out, "gates.tmp.gds"), gds)
with open(os.path.join(out, "manifest.txt.tmp"), "w") as f:
    f.write("\n".join(lines) + "\n")
os.replace(os.path.join(out, "manifest.txt.tmp"), os.path.join(out, "manifest.txt"))
print("DRCGATES %d structures -> %s" % (len(lines), gds))
