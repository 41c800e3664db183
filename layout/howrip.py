"""The macro: places the drawn blocks and wires them with straight segments computed here.

Writes build/layout/macro.gds (cell macro: the drawn leaf, VDA and VD separate pins),
build/layout/howrip.gds (cell howrip: macro with the strap that joins VDA and VD; the
delivered cell) and build/layout/howrip.lef (its abstract). Run it after the block scripts.

Floorplan, left to right: the couplers (main above, replica mirrored below it) with SENSE on
the left edge; the core; the threshold string above the comparator, next to the digital pins
on the right edge. VREF, IBIAS, VDA and VD leave on the bottom edge. AVSS (outer) and AVDD
(inner) are rings on TopMetal2 outside every block; straps run from each block's supply to a
via stack under its ring (third metal; the replica's bottom plate in fifth), and the couplers'
ties join the core's AVSS rail across the gap in fourth metal.

Every wire is checked against the blocks' own metal and the other nets' wires before it is
drawn (the kit's spacing on that layer), and a block's metal may be touched only where this
script claims it as the net's pin. A conflict stops the script.
"""
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from parts import Drawing

OUT = os.path.join("build", "layout")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21,
         "TopMetal1": 1.64, "TopMetal2": 2.0}
MIN_AREA = 0.144   # Mn.d, second to fifth metal
GRID = 0.005       # every edge on the kit's 5 nm grid
W = 0.24           # signal wire: the kit's 0.2 um and a little
GAP = 2.0          # between blocks
CPL_GAP = 4.0      # between the couplers
RING_W = 2.0       # TopMetal2 ring width (TM2.a), rings 2 um apart (TM2.b)
EDGE = 0.6         # boundary to the outer ring
MARGIN = EDGE + 2 * RING_W + 2.0 + 0.4   # boundary to the nearest block: both rings and 0.4 um

d = Drawing("macro")
ly = d.layout


class Conflict(RuntimeError):
    """A wire would meet another net's metal, or a block is not where the script expects it."""


# ---------------------------------------------------------------------------------------
# the blocks, read from their scripts' GDS files
def read_block(name):
    opt = db.LoadLayoutOptions()
    opt.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
    before = {c.cell_index() for c in ly.each_cell()}
    ly.read(os.path.join(OUT, f"{name}.gds"), opt)
    tops = [c for c in ly.each_cell() if c.cell_index() not in before and c.name.startswith(name)
            and c.is_top()]
    if len(tops) != 1:
        raise Conflict(f"{name}.gds has no single top cell {name}")
    return tops[0]


cells = {n: read_block(n) for n in ("core", "cpl", "ladder", "cmp")}
box = {n: c.dbbox() for n, c in cells.items()}
placed = {}


def labels(cell):
    """Each text of the cell's top level: its net and place."""
    found = {}
    for li in ly.layer_indexes():
        for sh in cell.shapes(li).each():
            if sh.is_text():
                found.setdefault(sh.text_string, (sh.dtext.x, sh.dtext.y))
    return found


LABEL = {n: labels(c) for n, c in cells.items()}


def place(label, block, trans):
    d.top.insert(db.DCellInstArray(cells[block].cell_index(), trans))
    placed[label] = (block, trans)
    return box[block].transformed(trans)


def at(label, x, y):
    """A point of a placed block, from the block's own coordinates."""
    block, trans = placed[label]
    p = trans * db.DPoint(x, y)
    return round(p.x, 3), round(p.y, 3)


def pin_at(label, net, dx=0.0, dy=0.0):
    """The block's label of net, moved by (dx, dy) in the block's own coordinates (a track's
    label sits on its end: the landing moves inward)."""
    x, y = LABEL[placed[label][0]][net]
    return at(label, x + dx, y + dy)


core = place("core", "core", db.DTrans(0, 0))
INM = pin_at("core", "INM", 0.15)
# the couplers' column centred on the core's height, the main coupler above and the replica
# mirrored under it about the axis between them
cx = core.left - GAP - box["cpl"].right
spare = core.height() - (2 * box["cpl"].height() + CPL_GAP)
if spare < 0:
    raise Conflict(f"the couplers' column is {-spare:.2f} um taller than the core")
main = place("main", "cpl", db.DTrans(cx, core.top - spare / 2 - box["cpl"].top))
# 4 um between the two: the top plates' thick TopMetal1 edges face each other there, and
# 1 um put 2.9 fF between IN_M and IN_R, a load on IN_M (design-notes)
replica = place("replica", "cpl", db.DTrans(db.DTrans.M0, db.DPoint(cx, main.bottom - CPL_GAP
                                                                    + box["cpl"].bottom)))
# the string at the top of the right column, the comparator under it; the left gap of the
# column holds three fourth-metal lanes
LANE = 0.6
LANE0 = core.right + 1.0
col_x = LANE0 + 3 * LANE
ladder = place("ladder", "ladder", db.DTrans(col_x - box["ladder"].left, core.top - box["ladder"].top))
cmp_top = ladder.bottom - 4.0
cmpb = place("cmp", "cmp", db.DTrans(col_x - box["cmp"].left, cmp_top - box["cmp"].top))

inner = main + replica + core + ladder + cmpb
# 2 um more on the left and 1.5 um more on top keep the AVDD ring further from the main
# coupler's top plate (IN_M): each fF there costs about 0.0013 dB of coupling (by hand, 1 fF
# against Cc's 7.3 pF); 1.4 um more on the
# right for VTH, which passes down beside the string
B = db.DBox(inner.left - MARGIN - 2.0, inner.bottom - MARGIN, inner.right + MARGIN + 1.4,
            inner.top + MARGIN + 1.5)


# ---------------------------------------------------------------------------------------
# the blocks' metal, and the checks
def region(box_):
    return db.Region(box_.to_itype(ly.dbu))


blocks = {}
for m in METALS:
    r = db.Region()
    for label, (block, trans) in placed.items():
        li = d.layer[m]
        part = db.Region(cells[block].begin_shapes_rec(li))
        r += part.transformed(db.DCplxTrans(trans).to_itrans(ly.dbu))
    blocks[m] = r.merged()
own = {}       # (net, metal) -> Region of block metal claimed as the net's
drawn = {m: [] for m in METALS}   # metal -> [(Region, net)]


def claim(net, metal, x, y):
    """The block's metal under (x, y) belongs to net: wires of net may touch it."""
    hit = blocks[metal].interacting(region(db.DBox(x - 0.01, y - 0.01, x + 0.01, y + 0.01)))
    if hit.is_empty():
        raise Conflict(f"no {metal} of a block under ({x}, {y}) for {net}")
    own[(net, metal)] = own.get((net, metal), db.Region()) + hit


def check(net, metal, b):
    grown = region(b.enlarged(SPACE[metal] - 0.005, SPACE[metal] - 0.005))
    hit = blocks[metal].interacting(grown) - own.get((net, metal), db.Region())
    if not hit.is_empty():
        raise Conflict(f"{net} on {metal} at {b} meets a block's {metal} at "
                       f"{hit.bbox().to_dtype(ly.dbu)}")
    for r, other in drawn[metal]:
        if other != net and not r.interacting(grown).is_empty():
            raise Conflict(f"{net} on {metal} at {b} meets {other} at {r.bbox().to_dtype(ly.dbu)}")


def snap(v, up):
    """To the kit's 5 nm grid, outward."""
    k = v / GRID
    return round((math.ceil(k - 1e-6) if up else math.floor(k + 1e-6)) * GRID, 3)


def rect(net, metal, x0, y0, x1, y1, cell=None):
    b = db.DBox(snap(min(x0, x1), False), snap(min(y0, y1), False),
                snap(max(x0, x1), True), snap(max(y0, y1), True))
    check(net, metal, b)
    drawn[metal].append((region(b), net))
    d.rect(metal, b.left, b.bottom, b.right, b.top, cell)
    return b


def wire(net, metal, points, width=W):
    """Straight segments through the points, each a box of the given width."""
    h = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise Conflict(f"{net}: segment ({x0}, {y0}) to ({x1}, {y1}) is not straight")
        rect(net, metal, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)


def stack(net, bottom, top, x, y, cuts=1):
    """A via stack; each metal pad is checked, and a pad left alone on a middle metal is
    lengthened to the minimum area."""
    x, y = round(round(x / GRID) * GRID, 3), round(round(y / GRID) * GRID, 3)
    cell, trans = d.stack(bottom, top, x, y, cuts, cuts)
    names = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for m in names:
        for b in d.boxes(cell, m, trans):
            pad = db.DBox(*b)
            check(net, m, pad)
            drawn[m].append((region(pad), net))
            if m not in (bottom, top) and m.startswith("Metal") and pad.area() < MIN_AREA:
                half = MIN_AREA / pad.width() / 2 + 0.005
                rect(net, m, pad.left, y - half, pad.right, y + half)


def land(net, metal, top, x, y, cuts=1):
    """A via stack from a block's pin metal at (x, y) up to `top`."""
    claim(net, metal, x, y)
    stack(net, metal, top, x, y, cuts)


pins = []    # (net, metal, box) in the macro's coordinates before it moves to the origin


def pin(net, metal, x0, y0, x1, y1):
    rect(net, metal, x0, y0, x1, y1)
    pins.append((net, metal, db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))


# ---------------------------------------------------------------------------------------
# couplers to the core
in_m = pin_at("main", "IN")
in_r = pin_at("replica", "IN")
vb_m = pin_at("main", "VB")
vb_r = pin_at("replica", "VB")
INR = pin_at("core", "INR", 0.15)
land("INM", "Metal2", "Metal4", *in_m)
land("INM", "Metal2", "Metal4", *INM)
lane_inm = core.left - 0.8
wire("INM", "Metal4", [in_m, (lane_inm, in_m[1]), (lane_inm, INM[1]), INM])
lane_inr = core.left - 1.4
land("INR", "Metal2", "Metal4", *in_r)
land("INR", "Metal2", "Metal4", *INR)
wire("INR", "Metal4", [in_r, (lane_inr, in_r[1]), (lane_inr, INR[1]), INR])

# VB: a third-metal lane in the gap up to the core's top edge, over the core's tie ring in
# fourth metal, and down the right column's gap into the string
lane_vb = core.left - 0.8
vb_top = core.top - 0.66
land("VB", "Metal2", "Metal3", *vb_m)
land("VB", "Metal2", "Metal3", *vb_r)
wire("VB", "Metal3", [vb_m, (lane_vb, vb_m[1])])
wire("VB", "Metal3", [vb_r, (lane_vb, vb_r[1]), (lane_vb, vb_top)])
lane_vb2 = LANE0 + LANE
stack("VB", "Metal3", "Metal4", lane_vb, vb_top)
stack("VB", "Metal3", "Metal4", lane_vb2, vb_top)
wire("VB", "Metal4", [(lane_vb, vb_top), (lane_vb2, vb_top)])
vb_l = pin_at("ladder", "VB", 0.15)
land("VB", "Metal2", "Metal3", *vb_l)
wire("VB", "Metal3", [(lane_vb2, vb_top), (lane_vb2, vb_l[1]), vb_l])

# VR: up from the core in fourth metal, across into the string
VR = pin_at("core", "VR", -0.15)
vr_l = pin_at("ladder", "VR", 0.15)
land("VR", "Metal2", "Metal4", *VR)
land("VR", "Metal2", "Metal4", *vr_l)
wire("VR", "Metal4", [VR, (VR[0], vr_l[1]), vr_l])

# the three lanes of the column's gap, left to right: IBIAS, VREF, VTH
lane = [LANE0 + k * LANE for k in range(3)]
below = cmpb.bottom - 10.0
foot = B.bottom + W / 2     # a wire that ends on the bottom edge
# VDA and VD end 1.3 um inside it: howrip joins them there, under its abstract's obstruction
inside = B.bottom + 1.3 + W / 2

IBIAS = pin_at("core", "IBIAS", 0.15)
land("IBIAS", "Metal2", "Metal4", *IBIAS)
ibias_x = cmpb.left + 8.0
wire("IBIAS", "Metal4", [IBIAS, (lane[0], IBIAS[1]), (lane[0], below - 1.2),
                         (ibias_x, below - 1.2), (ibias_x, foot)])

vref_l = pin_at("ladder", "VREF", 0.0, 0.1)
land("VREF", "Metal3", "Metal4", *vref_l)
vref_x = cmpb.left + 18.0
wire("VREF", "Metal4", [vref_l, (lane[1], vref_l[1]), (lane[1], below), (vref_x, below),
                        (vref_x, foot)])

# VTH: out of the string's right side, down past it, over the comparator's top and down
# the third lane to INN; it crosses the TRIM lines (second metal) only
vth_l = pin_at("ladder", "VTH", -0.11)
inn = pin_at("cmp", "INN", 0.15)
vth_x = ladder.right + 1.0
vth_y = ladder.bottom - 2.0
land("VTH", "Metal2", "Metal4", *vth_l)
land("VTH", "Metal2", "Metal4", *inn)
wire("VTH", "Metal4", [vth_l, (vth_x, vth_l[1]), (vth_x, vth_y), (lane[2], vth_y),
                       (lane[2], inn[1]), inn])

# VD: down from the core to its pin on the bottom edge, and a branch to INP: fourth metal
# out of the core (its AVDD rail is third metal along the whole right edge), third metal
# under the lanes. PB beside it, with a third-metal step under VD's descent
VD = pin_at("core", "VD", 0.15)
inp = pin_at("cmp", "INP", 0.15)
x_sw = core.right + 0.35
land("VD", "Metal2", "Metal4", *VD)
wire("VD", "Metal4", [VD, (VD[0], inside)])
wire("VD", "Metal4", [(VD[0], inp[1]), (x_sw, inp[1])])
stack("VD", "Metal3", "Metal4", x_sw, inp[1])
land("VD", "Metal2", "Metal3", *inp)
wire("VD", "Metal3", [(x_sw, inp[1]), inp])
PB = pin_at("core", "PB", -0.15)
pb_c = pin_at("cmp", "PB", 0.15)
step = (PB[0], VD[0] + 1.2)
land("PB", "Metal2", "Metal4", *PB)
wire("PB", "Metal4", [PB, (PB[0], pb_c[1])])
stack("PB", "Metal3", "Metal4", step[0], pb_c[1])
wire("PB", "Metal3", [(step[0], pb_c[1]), (step[1], pb_c[1])])
stack("PB", "Metal3", "Metal4", step[1], pb_c[1])
wire("PB", "Metal4", [(step[1], pb_c[1]), (x_sw, pb_c[1])])
stack("PB", "Metal3", "Metal4", x_sw, pb_c[1])
land("PB", "Metal2", "Metal3", *pb_c)
wire("PB", "Metal3", [(x_sw, pb_c[1]), pb_c])

# VDA: the Miller node's fourth-metal pad straight down to its pin
VDA = pin_at("core", "VDA")
claim("VDA", "Metal4", *VDA)
wire("VDA", "Metal4", [VDA, (VDA[0], inside)])

# digital pins on the right edge, second metal
for k in (4, 3, 2, 1, 0):
    p = pin_at("ladder", f"TRIM{k}")
    claim(f"TRIM{k}", "Metal2", *p)
    pin(f"TRIM{k}", "Metal2", p[0], p[1] - 0.15, B.right, p[1] + 0.15)
for net in ("CLK", "FLAG"):
    p = pin_at("cmp", net)
    claim(net, "Metal2", *p)
    pin(net, "Metal2", p[0], p[1] - 0.15, B.right, p[1] + 0.15)

# SENSE into the main coupler's bottom plate (fifth metal) from the left edge
sig_m = pin_at("main", "SIG", 0.1)
claim("SENSE", "Metal5", *sig_m)
pin("SENSE", "Metal5", B.left, sig_m[1] - 1.0, sig_m[0], sig_m[1] + 1.0)

# bottom-edge pins: fourth metal, 1.5 um into the cell; VDA and VD 1.3 um inside it
for net, x in (("IBIAS", ibias_x), ("VREF", vref_x)):
    pin(net, "Metal4", x - 0.2, B.bottom, x + 0.2, B.bottom + 1.5)
for net, x in (("VDA", VDA[0]), ("VD", VD[0])):
    pin(net, "Metal4", x - 0.2, B.bottom + 1.3, x + 0.2, B.bottom + 2.5)


# ---------------------------------------------------------------------------------------
# supplies: AVSS ring outside, AVDD ring inside, both TopMetal2
def ring(net, inset):
    o = B.enlarged(-inset, -inset)
    i = o.enlarged(-RING_W, -RING_W)
    for b in (db.DBox(o.left, o.bottom, o.right, i.bottom), db.DBox(o.left, i.top, o.right, o.top),
              db.DBox(o.left, i.bottom, i.left, i.top), db.DBox(i.right, i.bottom, o.right, i.top)):
        pin(net, "TopMetal2", b.left, b.bottom, b.right, b.top)
    return inset + RING_W / 2


avss_at = ring("AVSS", EDGE)
avdd_at = ring("AVDD", EDGE + 2 * RING_W)
ring_y = {"AVSS": (B.bottom + avss_at, B.top - avss_at), "AVDD": (B.bottom + avdd_at, B.top - avdd_at)}
ring_x = {"AVSS": (B.left + avss_at, B.right - avss_at), "AVDD": (B.left + avdd_at, B.right - avdd_at)}


def strap_v(net, x, y, side, width=1.0):
    """A third-metal strap from (x, y) up or down to the net's ring, and its via stack."""
    ry = ring_y[net][0 if side == "bottom" else 1]
    rect(net, "Metal3", x - width / 2, min(y, ry), x + width / 2, max(y, ry))
    stack(net, "Metal3", "TopMetal2", x, ry, 2)


def strap_h(net, x, y, side, width=1.0):
    rx = ring_x[net][0 if side == "left" else 1]
    rect(net, "Metal3", min(x, rx), y - width / 2, max(x, rx), y + width / 2)
    stack(net, "Metal3", "TopMetal2", rx, y, 2)


# the core's third-metal rails, both ends
avss_k = pin_at("core", "AVSS")
avdd_k = pin_at("core", "AVDD")
claim("AVSS", "Metal3", *avss_k)
claim("AVDD", "Metal3", *avdd_k)
strap_v("AVSS", avss_k[0], core.bottom + 0.5, "bottom")
strap_v("AVSS", avss_k[0], core.top - 0.56, "top")
strap_v("AVDD", avdd_k[0], core.bottom + 1.0, "bottom")
strap_v("AVDD", avdd_k[0], core.top - 1.06, "top")
# the couplers' ties into the core's AVSS rail, fourth metal across the gap
for label in ("main", "replica"):
    p = pin_at(label, "AVSS")
    land("AVSS", "Metal3", "Metal4", *p)
    stack("AVSS", "Metal3", "Metal4", avss_k[0], p[1])
    wire("AVSS", "Metal4", [p, (avss_k[0], p[1])])
# the replica's bottom plate (its SIG) to the AVSS ring on the left
sig_r = pin_at("replica", "SIG", 0.1)
claim("AVSS", "Metal5", *sig_r)
rect("AVSS", "Metal5", ring_x["AVSS"][0] - 0.31, sig_r[1] - 1.0, sig_r[0], sig_r[1] + 1.0)
stack("AVSS", "Metal5", "TopMetal2", ring_x["AVSS"][0], sig_r[1], 1)
# the string's supplies up to the top rings
p = pin_at("ladder", "AVSS")
claim("AVSS", "Metal3", *p)
strap_v("AVSS", p[0], p[1], "top", 0.29)
p = pin_at("ladder", "AVDD")
claim("AVDD", "Metal3", *p)
strap_v("AVDD", p[0], p[1], "top", 0.29)
# the comparator: AVDD rail to the right ring, its tie ring down to the bottom ring
p = pin_at("cmp", "AVDD")
claim("AVDD", "Metal3", *p)
strap_h("AVDD", p[0], p[1], "right")
p = at("cmp", LABEL["cmp"]["AVSS"][0] + 0.01, box["cmp"].bottom + 0.41)   # the tie ring's corner
land("AVSS", "Metal1", "Metal3", *p)
strap_v("AVSS", p[0], p[1], "bottom", 0.29)

d.rect("prBoundary", B.left, B.bottom, B.right, B.top)


# ---------------------------------------------------------------------------------------
# the macro moves to the origin; howrip is the macro with VDA and VD joined
shift = db.DTrans(-B.left, -B.bottom)
d.top.transform(shift)
size = (round(B.width(), 3), round(B.height(), 3))
pins = [(n, m, b.transformed(shift)) for n, m, b in pins]
for n, m, b in pins:
    d.rect(m + ".pin", b.left, b.bottom, b.right, b.top)
    d.top.shapes(d.layer[m + ".pin"]).insert(db.DText(n, db.DTrans(b.center().x, b.center().y)))

howrip = ly.create_cell("howrip")
howrip.insert(db.DCellInstArray(d.top.cell_index(), db.DTrans()))
strap_y = 1.5     # inside the obstruction, across the two pins
xs = sorted(b.center().x for n, m, b in pins if n in ("VDA", "VD"))
d.rect("Metal4", xs[0] - 0.2, strap_y - 0.2, xs[1] + 0.2, strap_y + 0.2, howrip)
for n, m, b in pins:
    if n not in ("VDA", "VD"):
        d.rect(m, b.left, b.bottom, b.right, b.top, howrip)
        d.rect(m + ".pin", b.left, b.bottom, b.right, b.top, howrip)
        howrip.shapes(d.layer[m + ".pin"]).insert(db.DText(n, db.DTrans(b.center().x, b.center().y)))
d.rect("prBoundary", 0, 0, size[0], size[1], howrip)

os.makedirs(OUT, exist_ok=True)
for cell in (d.top, howrip):
    opt = db.SaveLayoutOptions()
    opt.select_cell(cell.cell_index())
    ly.write(os.path.join(OUT, f"{cell.name}.gds"), opt)


# ---------------------------------------------------------------------------------------
# LEF abstract of howrip: pins on their metals; every metal obstructed over the blocks and
# their wiring, TopMetal2 inside the AVDD ring
def lef_box(b):
    return f"RECT {b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f} ;"


DIRECTION = {"AVDD": "INOUT", "AVSS": "INOUT", "FLAG": "OUTPUT"}
USE = {"AVDD": "POWER", "AVSS": "GROUND"}
lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
         "MACRO howrip", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  SIZE {size[0]:.3f} BY {size[1]:.3f} ;"]
for net in ("AVDD", "AVSS", "SENSE", "IBIAS", "VREF", "CLK", "TRIM4", "TRIM3", "TRIM2", "TRIM1",
            "TRIM0", "FLAG"):
    lines += [f"  PIN {net}", f"    DIRECTION {DIRECTION.get(net, 'INPUT')} ;",
              f"    USE {USE.get(net, 'SIGNAL')} ;", "    PORT"]
    for m in METALS:
        shapes = [b for n, mm, b in pins if n == net and mm == m]
        if shapes:
            lines.append(f"      LAYER {m} ;")
            lines += [f"        {lef_box(b)}" for b in shapes]
    lines += ["    END", f"  END {net}"]
# obstructions: the whole cell but its outer 1.2 um on the lower metals, where only pins run;
# all of TopMetal1, which has no pin; TopMetal2 inside the AVDD ring
full = db.DBox(0, 0, size[0], size[1])
lines.append("  OBS")
for m in METALS[:-2]:
    lines += [f"    LAYER {m} ;", f"      {lef_box(full.enlarged(-1.2, -1.2))}"]
lines += ["    LAYER TopMetal1 ;", f"      {lef_box(full)}"]
lines += ["    LAYER TopMetal2 ;", f"      {lef_box(full.enlarged(-(EDGE + 2 * 2 * RING_W), -(EDGE + 2 * 2 * RING_W)))}"]
lines += ["  END", "END howrip", "", "END LIBRARY", ""]
with open(os.path.join(OUT, "howrip.lef"), "w") as f:
    f.write("\n".join(lines))

# block names and centres for the picture (make plot)
with open(os.path.join(OUT, "howrip_blocks.txt"), "w") as f:
    for label, (block, trans) in placed.items():
        c = box[block].transformed(trans).transformed(shift).center()
        f.write(f"{label} {c.x:.2f} {c.y:.2f}\n")

area = size[0] * size[1]
print(f"macro {size[0]:.2f} x {size[1]:.2f} um = {area:.0f} um^2")
for label, (block, trans) in placed.items():
    b = box[block]
    print(f"  {label:8s} {block:7s} {b.width():.2f} x {b.height():.2f} um = {b.width() * b.height():.0f} um^2")
