"""The delivered cell howrip: the core rail's and the I/O rail's channel leaves, drawn from one
floorplan with straight checked wires, side by side inside shared supply rings; and its LEF."""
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
SHEET = {"Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088}   # ohm/sq, typical
MIN_AREA = 0.144   # Mn.d, second to fifth metal
GRID = 0.005       # every edge on the kit's 5 nm grid
W = 0.24           # signal wire: the kit's 0.2 um and a little
STRAP = 1.0        # supply straps
GAP = 2.0          # between blocks
CPL_GAP = 4.0      # between the couplers
RING_W = 2.0       # TopMetal2 ring width (TM2.a), rings 2 um apart (TM2.b)
EDGE = 0.6         # boundary to the outer ring
MARGIN = EDGE + 2 * RING_W + 2.0 + 0.4   # boundary to the nearest block: both rings and 0.4 um
OVERLAP = 2 * EDGE + RING_W              # the leaves overlap so that their AVSS bars coincide
JOIN_Y = 1.5       # howrip's joins, in the obstruction just above the edge pins
AREA_LEAF = 50000
AREA_CELL = 105000
IO_NETS = {"SENSE": "SENSEIO", "IBIAS": "IBIASIO", "FLAG": "FLAGIO",
           **{f"TRIM{k}": f"TRIMIO{k}" for k in range(5)}}

d = Drawing("howrip")
ly = d.layout


class Conflict(RuntimeError):
    """A wire would meet another net's metal, or a block is not where the script expects it."""


def read_block(name):
    opt = db.LoadLayoutOptions()
    opt.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
    before = {c.cell_index() for c in ly.each_cell()}
    ly.read(os.path.join(OUT, f"{name}.gds"), opt)
    tops = [c for c in ly.each_cell() if c.cell_index() not in before and c.name == name
            and c.is_top()]
    if len(tops) != 1:
        raise Conflict(f"{name}.gds has no single top cell {name}")
    return tops[0]


BLOCKS = {n: read_block(n) for n in ("core", "cpl", "cpl_io", "ladder", "cmp")}


def labels(cell):
    """Each text of the cell's top level: its net and place."""
    found = {}
    for li in ly.layer_indexes():
        for sh in cell.shapes(li).each():
            if sh.is_text():
                found.setdefault(sh.text_string, (sh.dtext.x, sh.dtext.y))
    return found


def region(box):
    return db.Region(box.to_itype(ly.dbu))


def snap(v, up):
    """To the kit's 5 nm grid, outward."""
    k = v / GRID
    return round((math.ceil(k - 1e-6) if up else math.floor(k + 1e-6)) * GRID, 3)


class Floor:
    """One cell being wired: the cells placed in it, and every wire drawn in it checked against
    their metal and the other nets' wires at the kit's spacing. A placed cell's metal may be
    touched only where it is claimed as the net's. names renames nets on their pins."""

    def __init__(self, cell, names=None):
        self.cell = cell
        self.names = names or {}
        self.placed = {}
        self.label = {}
        self.blocks = {}
        self.own = {}
        self.drawn = {m: [] for m in METALS}
        self.pins = []
        self.straps = []

    def place(self, label, block, trans):
        self.cell.insert(db.DCellInstArray(block.cell_index(), trans))
        self.placed[label] = (block, trans)
        self.label[label] = labels(block)
        return block.dbbox().transformed(trans)

    def freeze(self):
        """The placed cells' metal, once every cell is in place."""
        for m in METALS:
            r = db.Region()
            for block, trans in self.placed.values():
                part = db.Region(block.begin_shapes_rec(d.layer[m]))
                r += part.transformed(db.DCplxTrans(trans).to_itrans(ly.dbu))
            self.blocks[m] = r.merged()

    def at(self, label, x, y):
        """A point of a placed cell, from the cell's own coordinates."""
        p = self.placed[label][1] * db.DPoint(x, y)
        return round(p.x, 3), round(p.y, 3)

    def pin_at(self, label, net, dx=0.0, dy=0.0):
        """The cell's label of net, moved by (dx, dy) in the cell's own coordinates (a track's
        label sits on its end: the landing moves inward)."""
        x, y = self.label[label][net]
        return self.at(label, x + dx, y + dy)

    def claim(self, net, metal, x, y):
        """The placed metal under (x, y) belongs to net: wires of net may touch it."""
        spot = db.DBox(x - 0.01, y - 0.01, x + 0.01, y + 0.01)
        hit = self.blocks[metal].interacting(region(spot))
        if hit.is_empty():
            raise Conflict(f"no {metal} of a placed cell under ({x}, {y}) for {net}")
        self.own[(net, metal)] = self.own.get((net, metal), db.Region()) + hit

    def check(self, net, metal, b):
        grown = region(b.enlarged(SPACE[metal] - 0.005, SPACE[metal] - 0.005))
        hit = self.blocks[metal].interacting(grown) - self.own.get((net, metal), db.Region())
        if not hit.is_empty():
            raise Conflict(f"{net} on {metal} at {b} meets placed {metal} at "
                           f"{hit.bbox().to_dtype(ly.dbu)}")
        for r, other in self.drawn[metal]:
            if other != net and not r.interacting(grown).is_empty():
                raise Conflict(f"{net} on {metal} at {b} meets {other} at "
                               f"{r.bbox().to_dtype(ly.dbu)}")

    def rect(self, net, metal, x0, y0, x1, y1):
        b = db.DBox(snap(min(x0, x1), False), snap(min(y0, y1), False),
                    snap(max(x0, x1), True), snap(max(y0, y1), True))
        self.check(net, metal, b)
        self.drawn[metal].append((region(b), net))
        d.rect(metal, b.left, b.bottom, b.right, b.top, self.cell)
        return b

    def wire(self, net, metal, points, width=W):
        """Straight segments through the points, each a box of the given width."""
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise Conflict(f"{net}: segment ({x0}, {y0}) to ({x1}, {y1}) is not straight")
            self.rect(net, metal, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half,
                      max(y0, y1) + half)

    def stack(self, net, bottom, top, x, y, cuts=1):
        """A via stack; each metal pad is checked, and a pad left alone on a middle metal is
        lengthened to the minimum area."""
        x, y = round(round(x / GRID) * GRID, 3), round(round(y / GRID) * GRID, 3)
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": cuts, "vn_rows": cuts}
        via = ly.create_cell("via_stack", "SG13_dev", params)
        trans = db.DCplxTrans(1, 0, False, x, y)
        self.cell.insert(db.DCellInstArray(via.cell_index(), trans))
        for m in METALS[METALS.index(bottom):METALS.index(top) + 1]:
            for b in d.boxes(via, m, trans):
                pad = db.DBox(*b)
                self.check(net, m, pad)
                self.drawn[m].append((region(pad), net))
                if m not in (bottom, top) and m.startswith("Metal") and pad.area() < MIN_AREA:
                    half = MIN_AREA / pad.width() / 2 + 0.005
                    self.rect(net, m, pad.left, y - half, pad.right, y + half)

    def land(self, net, metal, top, x, y, cuts=1):
        """A via stack from a placed cell's pin metal at (x, y) up to `top`."""
        self.claim(net, metal, x, y)
        self.stack(net, metal, top, x, y, cuts)

    def pin(self, net, metal, x0, y0, x1, y1):
        b = self.rect(net, metal, x0, y0, x1, y1)
        self.pins.append((self.names.get(net, net), metal, b))

    def strap(self, block, net, metal, x0, y0, x1, y1):
        """A block's supply strap, kept for the straps' table."""
        b = self.rect(net, metal, x0, y0, x1, y1)
        sides = sorted((b.width(), b.height()))
        self.straps.append((block, net, metal, sides[0], sides[1]))

    def label_pins(self):
        for n, m, b in self.pins:
            d.rect(m + ".pin", b.left, b.bottom, b.right, b.top, self.cell)
            self.cell.shapes(d.layer[m + ".pin"]).insert(
                db.DText(n, db.DTrans(b.center().x, b.center().y)))


def leaf(name, coupler, nets):
    """One channel: the couplers, the core, the string and the comparator, wired, with VDA and
    VD as separate pins, moved to the origin. nets renames the channel's own pins."""
    plan = Floor(ly.create_cell(name), nets)
    core = plan.place("core", BLOCKS["core"], db.DTrans(0, 0))
    cpl_box = BLOCKS[coupler].dbbox()

    # the couplers' column centred on the core's height, the main coupler above and the
    # replica mirrored under it about the axis between them
    cx = core.left - GAP - cpl_box.right
    spare = core.height() - (2 * cpl_box.height() + CPL_GAP)
    if spare < 0:
        raise Conflict(f"the couplers' column is {-spare:.2f} um taller than the core")
    main = plan.place("main", BLOCKS[coupler], db.DTrans(cx, core.top - spare / 2 - cpl_box.top))
    # 4 um between the two: the top plates' thick TopMetal1 edges face each other there, and
    # 1 um put 2.9 fF between IN_M and IN_R, a load on IN_M (design-notes)
    replica = plan.place("replica", BLOCKS[coupler], db.DTrans(
        db.DTrans.M0, db.DPoint(cx, main.bottom - CPL_GAP + cpl_box.bottom)))

    # the string at the top of the right column, the comparator under it; the left gap of
    # the column holds three fourth-metal lanes
    lane_w = 0.6
    lane0 = core.right + 1.0
    col_x = lane0 + 3 * lane_w
    ladder_box, cmp_box = BLOCKS["ladder"].dbbox(), BLOCKS["cmp"].dbbox()
    ladder = plan.place("ladder", BLOCKS["ladder"],
                        db.DTrans(col_x - ladder_box.left, core.top - ladder_box.top))
    cmpb = plan.place("cmp", BLOCKS["cmp"],
                      db.DTrans(col_x - cmp_box.left, ladder.bottom - 4.0 - cmp_box.top))

    inner = main + replica + core + ladder + cmpb
    # 2 um more on the left and 1.5 um more on top keep the AVDD ring further from the main
    # coupler's top plate (IN_M): each fF there costs about 0.0013 dB of coupling (by hand,
    # 1 fF against Cc's 7.3 pF); 1.4 um more on the right for VTH and the digital lines
    B = db.DBox(inner.left - MARGIN - 2.0, inner.bottom - MARGIN, inner.right + MARGIN + 1.4,
                inner.top + MARGIN + 1.5)
    plan.freeze()

    # couplers to the core
    in_m = plan.pin_at("main", "IN")
    in_r = plan.pin_at("replica", "IN")
    vb_m = plan.pin_at("main", "VB")
    vb_r = plan.pin_at("replica", "VB")
    INM = plan.pin_at("core", "INM", 0.15)
    INR = plan.pin_at("core", "INR", 0.15)
    plan.land("INM", "Metal2", "Metal4", *in_m)
    plan.land("INM", "Metal2", "Metal4", *INM)
    lane_inm = core.left - 0.8
    plan.wire("INM", "Metal4", [in_m, (lane_inm, in_m[1]), (lane_inm, INM[1]), INM])
    lane_inr = core.left - 1.4
    plan.land("INR", "Metal2", "Metal4", *in_r)
    plan.land("INR", "Metal2", "Metal4", *INR)
    plan.wire("INR", "Metal4", [in_r, (lane_inr, in_r[1]), (lane_inr, INR[1]), INR])

    # VB: a third-metal lane in the gap up to the core's top edge, over the core's tie ring in
    # fourth metal, and down the right column's gap into the string
    lane_vb = core.left - 0.8
    vb_top = core.top - 0.66
    plan.land("VB", "Metal2", "Metal3", *vb_m)
    plan.land("VB", "Metal2", "Metal3", *vb_r)
    plan.wire("VB", "Metal3", [vb_m, (lane_vb, vb_m[1])])
    plan.wire("VB", "Metal3", [vb_r, (lane_vb, vb_r[1]), (lane_vb, vb_top)])
    lane_vb2 = lane0 + lane_w
    plan.stack("VB", "Metal3", "Metal4", lane_vb, vb_top)
    plan.stack("VB", "Metal3", "Metal4", lane_vb2, vb_top)
    plan.wire("VB", "Metal4", [(lane_vb, vb_top), (lane_vb2, vb_top)])
    vb_l = plan.pin_at("ladder", "VB", 0.15)
    plan.land("VB", "Metal2", "Metal3", *vb_l)
    plan.wire("VB", "Metal3", [(lane_vb2, vb_top), (lane_vb2, vb_l[1]), vb_l])

    # VR: up from the core in fourth metal, across into the string
    VR = plan.pin_at("core", "VR", -0.15)
    vr_l = plan.pin_at("ladder", "VR", 0.15)
    plan.land("VR", "Metal2", "Metal4", *VR)
    plan.land("VR", "Metal2", "Metal4", *vr_l)
    plan.wire("VR", "Metal4", [VR, (VR[0], vr_l[1]), vr_l])

    # the three lanes of the column's gap, left to right: IBIAS, VREF, VTH
    lane = [lane0 + k * lane_w for k in range(3)]
    below = cmpb.bottom - 10.0
    foot = B.bottom + W / 2     # a wire that ends on the bottom edge
    head = B.top - W / 2        # and on the top edge
    # VDA, VD, VREF and CLK end 1.3 um inside it: howrip joins them there, under its
    # abstract's obstruction
    inside = B.bottom + 1.3 + W / 2

    IBIAS = plan.pin_at("core", "IBIAS", 0.15)
    plan.land("IBIAS", "Metal2", "Metal4", *IBIAS)
    ibias_x = cmpb.left + 8.0
    plan.wire("IBIAS", "Metal4", [IBIAS, (lane[0], IBIAS[1]), (lane[0], below - 1.2),
                               (ibias_x, below - 1.2), (ibias_x, foot)])

    vref_l = plan.pin_at("ladder", "VREF", 0.0, 0.1)
    plan.land("VREF", "Metal3", "Metal4", *vref_l)
    vref_x = cmpb.left + 18.0
    plan.wire("VREF", "Metal4", [vref_l, (lane[1], vref_l[1]), (lane[1], below), (vref_x, below),
                              (vref_x, inside)])

    # VTH: out of the string's right side, down past it, over the comparator's top and down
    # the third lane to INN; it crosses the TRIM lines (second metal) only
    vth_l = plan.pin_at("ladder", "VTH", -0.11)
    inn = plan.pin_at("cmp", "INN", 0.15)
    vth_x = ladder.right + 1.0
    vth_y = ladder.bottom - 2.0
    plan.land("VTH", "Metal2", "Metal4", *vth_l)
    plan.land("VTH", "Metal2", "Metal4", *inn)
    plan.wire("VTH", "Metal4", [vth_l, (vth_x, vth_l[1]), (vth_x, vth_y), (lane[2], vth_y),
                             (lane[2], inn[1]), inn])

    # VD: down from the core to its pin on the bottom edge, and a branch to INP: fourth metal
    # out of the core (its AVDD rail is third metal along the whole right edge), third metal
    # under the lanes. PB beside it, with a third-metal step under VD's descent
    VD = plan.pin_at("core", "VD", 0.15)
    inp = plan.pin_at("cmp", "INP", 0.15)
    x_sw = core.right + 0.35
    plan.land("VD", "Metal2", "Metal4", *VD)
    plan.wire("VD", "Metal4", [VD, (VD[0], inside)])
    plan.wire("VD", "Metal4", [(VD[0], inp[1]), (x_sw, inp[1])])
    plan.stack("VD", "Metal3", "Metal4", x_sw, inp[1])
    plan.land("VD", "Metal2", "Metal3", *inp)
    plan.wire("VD", "Metal3", [(x_sw, inp[1]), inp])
    PB = plan.pin_at("core", "PB", -0.15)
    pb_c = plan.pin_at("cmp", "PB", 0.15)
    step = (PB[0], VD[0] + 1.2)
    plan.land("PB", "Metal2", "Metal4", *PB)
    plan.wire("PB", "Metal4", [PB, (PB[0], pb_c[1])])
    plan.stack("PB", "Metal3", "Metal4", step[0], pb_c[1])
    plan.wire("PB", "Metal3", [(step[0], pb_c[1]), (step[1], pb_c[1])])
    plan.stack("PB", "Metal3", "Metal4", step[1], pb_c[1])
    plan.wire("PB", "Metal4", [(step[1], pb_c[1]), (x_sw, pb_c[1])])
    plan.stack("PB", "Metal3", "Metal4", x_sw, pb_c[1])
    plan.land("PB", "Metal2", "Metal3", *pb_c)
    plan.wire("PB", "Metal3", [(x_sw, pb_c[1]), pb_c])

    # VDA: the Miller node's fourth-metal pad straight down to its pin
    VDA = plan.pin_at("core", "VDA")
    plan.claim("VDA", "Metal4", *VDA)
    plan.wire("VDA", "Metal4", [VDA, (VDA[0], inside)])

    # digital lines in second metal beside the string and the comparator: the TRIM lines up
    # to the top edge, the highest innermost; FLAG and CLK down to the bottom edge, CLK
    # nearest the side where the other leaf meets this one
    for i, k in enumerate((4, 3, 2, 1, 0)):
        p = plan.pin_at("ladder", f"TRIM{k}")
        x = ladder.right + 1.6 + 0.6 * i
        plan.claim(f"TRIM{k}", "Metal2", *p)
        plan.wire(f"TRIM{k}", "Metal2", [p, (x, p[1]), (x, head)])
        plan.pin(f"TRIM{k}", "Metal2", x - 0.15, B.top - 1.5, x + 0.15, B.top)
    x_flag, x_clk = ladder.right + 1.6, ladder.right + 3.4
    for net, x, end in (("FLAG", x_flag, foot), ("CLK", x_clk, inside)):
        p = plan.pin_at("cmp", net)
        plan.claim(net, "Metal2", *p)
        plan.wire(net, "Metal2", [p, (x, p[1]), (x, end)])

    # SENSE into the main coupler's bottom plate (fifth metal) from the left edge
    sig_m = plan.pin_at("main", "SIG", 0.1)
    plan.claim("SENSE", "Metal5", *sig_m)
    plan.pin("SENSE", "Metal5", B.left, sig_m[1] - 1.0, sig_m[0], sig_m[1] + 1.0)

    # bottom-edge pins: IBIAS in fourth metal and FLAG in second, 1.5 um into the cell; VDA,
    # VD, VREF and CLK 1.3 um inside it
    plan.pin("IBIAS", "Metal4", ibias_x - 0.2, B.bottom, ibias_x + 0.2, B.bottom + 1.5)
    plan.pin("FLAG", "Metal2", x_flag - 0.15, B.bottom, x_flag + 0.15, B.bottom + 1.5)
    for net, x in (("VDA", VDA[0]), ("VD", VD[0]), ("VREF", vref_x)):
        plan.pin(net, "Metal4", x - 0.2, B.bottom + 1.3, x + 0.2, B.bottom + 2.5)
    plan.pin("CLK", "Metal2", x_clk - 0.15, B.bottom + 1.3, x_clk + 0.15, B.bottom + 2.5)

    # supplies: AVSS ring outside, AVDD ring inside, both TopMetal2
    def ring(net, inset):
        o = B.enlarged(-inset, -inset)
        i = o.enlarged(-RING_W, -RING_W)
        for b in (db.DBox(o.left, o.bottom, o.right, i.bottom), db.DBox(o.left, i.top, o.right, o.top),
                  db.DBox(o.left, i.bottom, i.left, i.top), db.DBox(i.right, i.bottom, o.right, i.top)):
            plan.pin(net, "TopMetal2", b.left, b.bottom, b.right, b.top)
        return inset + RING_W / 2

    avss_at = ring("AVSS", EDGE)
    avdd_at = ring("AVDD", EDGE + 2 * RING_W)
    ring_y = {"AVSS": (B.bottom + avss_at, B.top - avss_at),
              "AVDD": (B.bottom + avdd_at, B.top - avdd_at)}
    ring_x = {"AVSS": (B.left + avss_at, B.right - avss_at),
              "AVDD": (B.left + avdd_at, B.right - avdd_at)}

    def strap_v(block, net, x, y, side, width=STRAP):
        """A third-metal strap from (x, y) up or down to the net's ring, and its via stack."""
        ry = ring_y[net][0 if side == "bottom" else 1]
        plan.strap(block, net, "Metal3", x - width / 2, min(y, ry), x + width / 2, max(y, ry))
        plan.stack(net, "Metal3", "TopMetal2", x, ry, 2)

    def strap_h(block, net, x, y, side):
        rx = ring_x[net][0 if side == "left" else 1]
        plan.strap(block, net, "Metal3", min(x, rx), y - STRAP / 2, max(x, rx), y + STRAP / 2)
        plan.stack(net, "Metal3", "TopMetal2", rx, y, 2)

    # the core's third-metal rails, both ends
    avss_k = plan.pin_at("core", "AVSS")
    avdd_k = plan.pin_at("core", "AVDD")
    plan.claim("AVSS", "Metal3", *avss_k)
    plan.claim("AVDD", "Metal3", *avdd_k)
    strap_v("core", "AVSS", avss_k[0], core.bottom + 0.5, "bottom")
    strap_v("core", "AVSS", avss_k[0], core.top - 0.56, "top")
    strap_v("core", "AVDD", avdd_k[0], core.bottom + 1.0, "bottom")
    strap_v("core", "AVDD", avdd_k[0], core.top - 1.06, "top")

    # the couplers' ties into the core's AVSS rail, fourth metal across the gap
    for label in ("main", "replica"):
        p = plan.pin_at(label, "AVSS")
        plan.land("AVSS", "Metal3", "Metal4", *p, 2)
        plan.stack("AVSS", "Metal3", "Metal4", avss_k[0], p[1], 2)
        plan.strap(label, "AVSS", "Metal4", p[0], p[1] - STRAP / 2, avss_k[0], p[1] + STRAP / 2)

    # the replica's bottom plate (its SIG) to the AVSS ring on the left
    sig_r = plan.pin_at("replica", "SIG", 0.1)
    plan.claim("AVSS", "Metal5", *sig_r)
    plan.strap("replica", "AVSS", "Metal5", ring_x["AVSS"][0] - 0.31, sig_r[1] - 1.0, sig_r[0],
            sig_r[1] + 1.0)
    plan.stack("AVSS", "Metal5", "TopMetal2", ring_x["AVSS"][0], sig_r[1], 1)

    # the string's supplies up to the top rings
    for net in ("AVSS", "AVDD"):
        p = plan.pin_at("ladder", net)
        plan.claim(net, "Metal3", *p)
        strap_v("ladder", net, p[0], p[1], "top")

    # the comparator: AVDD rail to the right ring, its tie ring down to the bottom ring, twice
    # as wide since it runs some 75 um
    p = plan.pin_at("cmp", "AVDD")
    plan.claim("AVDD", "Metal3", *p)
    strap_h("cmp", "AVDD", p[0], p[1], "right")
    p = plan.at("cmp", plan.label["cmp"]["AVSS"][0] + 0.01, cmp_box.bottom + 0.41)   # tie ring corner
    plan.land("AVSS", "Metal1", "Metal3", *p, 2)
    strap_v("cmp", "AVSS", p[0], p[1], "bottom", 2 * STRAP)

    d.rect("prBoundary", B.left, B.bottom, B.right, B.top, plan.cell)

    # to the origin
    shift = db.DTrans(-B.left, -B.bottom)
    plan.cell.transform(shift)
    plan.pins = [(n, m, b.transformed(shift)) for n, m, b in plan.pins]
    plan.label_pins()
    plan.size = (round(B.width(), 3), round(B.height(), 3))
    plan.centres = {label: block.dbbox().transformed(trans).transformed(shift).center()
                 for label, (block, trans) in plan.placed.items()}
    return plan


chan = {"corechan": leaf("corechan", "cpl", {}), "iochan": leaf("iochan", "cpl_io", IO_NETS)}
core_w, height = chan["corechan"].size
io_w, io_height = chan["iochan"].size
if io_height != height:
    raise Conflict(f"the leaves are {height} and {io_height} um high")

# howrip: the core channel on the left, the I/O channel mirrored on the right, so that each
# input stays on an outer edge; their AVSS bars coincide where they meet
delivered = Floor(d.top)
delivered.place("corechan", chan["corechan"].cell, db.DTrans(0, 0))
delivered.place("iochan", chan["iochan"].cell,
                db.DTrans(db.DTrans.M90, db.DVector(core_w - OVERLAP + io_w, 0)))
delivered.freeze()
size = (round(core_w + io_w - OVERLAP, 3), height)
middle = core_w - OVERLAP / 2

# each leaf's VDA joined to its VD
for label, net in (("corechan", "VD"), ("iochan", "VDIO")):
    ends = [delivered.pin_at(label, n) for n in ("VDA", "VD")]
    for p in ends:
        delivered.claim(net, "Metal4", *p)
    xs = sorted(p[0] for p in ends)
    delivered.rect(net, "Metal4", xs[0] - 0.2, JOIN_Y - 0.2, xs[1] + 0.2, JOIN_Y + 0.2)

# VREF and CLK: one pin each, near the middle, wired to both leaves
for net, metal, x, half in (("VREF", "Metal4", middle - 1.0, 0.2),
                            ("CLK", "Metal2", middle + 1.0, 0.15)):
    ends = [delivered.pin_at(label, net) for label in chan]
    for p in ends:
        delivered.claim(net, metal, *p)
    xs = sorted(p[0] for p in ends)
    delivered.rect(net, metal, xs[0] - half, JOIN_Y - 0.2, xs[1] + half, JOIN_Y + 0.2)
    delivered.pin(net, metal, x - half, 0, x + half, JOIN_Y + 0.2)

# the two AVDD rings joined under the middle AVSS bar in TopMetal1, at both corners
avdd_x = (core_w - (EDGE + 2.5 * RING_W), core_w - OVERLAP + EDGE + 2.5 * RING_W)
for y in (EDGE + 2.5 * RING_W, height - EDGE - 2.5 * RING_W):
    for x in avdd_x:
        delivered.claim("AVDD", "TopMetal2", x, y)
        delivered.stack("AVDD", "TopMetal1", "TopMetal2", x, y)
    delivered.rect("AVDD", "TopMetal1", avdd_x[0] - 1.0, y - 1.0, avdd_x[1] + 1.0, y + 1.0)

# every other pin of the leaves, on howrip's edges; the coinciding AVSS bars once
seen = set()
for label, plan in chan.items():
    trans = delivered.placed[label][1]
    for n, m, b in plan.pins:
        b = b.transformed(trans)
        key = (n, m, round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))
        if n in ("VDA", "VD", "VREF", "CLK") or key in seen:
            continue
        seen.add(key)
        d.rect(m, b.left, b.bottom, b.right, b.top, delivered.cell)
        delivered.pins.append((n, m, b))
delivered.label_pins()
d.rect("prBoundary", 0, 0, size[0], size[1], delivered.cell)

os.makedirs(OUT, exist_ok=True)
for cell in (chan["corechan"].cell, chan["iochan"].cell, delivered.cell):
    opt = db.SaveLayoutOptions()
    opt.select_cell(cell.cell_index())
    ly.write(os.path.join(OUT, f"{cell.name}.gds"), opt)


# LEF abstract of howrip: pins on their metals; every metal obstructed over the blocks and
# their wiring, TopMetal2 inside each AVDD ring
def lef_box(b):
    return f"RECT {b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f} ;"


DIRECTION = {"AVDD": "INOUT", "AVSS": "INOUT", "FLAG": "OUTPUT", "FLAGIO": "OUTPUT"}
USE = {"AVDD": "POWER", "AVSS": "GROUND"}
PINS = (["AVDD", "AVSS", "SENSE", "IBIAS", "VREF", "CLK"] + [f"TRIM{k}" for k in range(4, -1, -1)]
        + ["FLAG", "SENSEIO", "IBIASIO"] + [f"TRIMIO{k}" for k in range(4, -1, -1)] + ["FLAGIO"])
lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
         "MACRO howrip", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  SIZE {size[0]:.3f} BY {size[1]:.3f} ;"]
for net in PINS:
    lines += [f"  PIN {net}", f"    DIRECTION {DIRECTION.get(net, 'INPUT')} ;",
              f"    USE {USE.get(net, 'SIGNAL')} ;", "    PORT"]
    for m in METALS:
        shapes = [b for n, mm, b in delivered.pins if n == net and mm == m]
        if shapes:
            lines.append(f"      LAYER {m} ;")
            lines += [f"        {lef_box(b)}" for b in shapes]
    lines += ["    END", f"  END {net}"]
# obstructions: the whole cell but its outer 1.2 um on the lower metals, where only pins run;
# all of TopMetal1, which has no pin; TopMetal2 inside each AVDD ring
full = db.DBox(0, 0, size[0], size[1])
inset = EDGE + 2 * 2 * RING_W
lines.append("  OBS")
for m in METALS[:-2]:
    lines += [f"    LAYER {m} ;", f"      {lef_box(full.enlarged(-1.2, -1.2))}"]
lines += ["    LAYER TopMetal1 ;", f"      {lef_box(full)}", "    LAYER TopMetal2 ;"]
for label, plan in chan.items():
    b = db.DBox(0, 0, *plan.size).transformed(delivered.placed[label][1])
    lines.append(f"      {lef_box(b.enlarged(-inset, -inset))}")
lines += ["  END", "END howrip", "", "END LIBRARY", ""]
with open(os.path.join(OUT, "howrip.lef"), "w") as out:
    out.write("\n".join(lines))

# block names and centres for the picture (make plot)
with open(os.path.join(OUT, "howrip_blocks.txt"), "w") as out:
    for label, plan in chan.items():
        trans = delivered.placed[label][1]
        for block, c in plan.centres.items():
            c = trans * c
            out.write(f"{label}/{block} {c.x:.2f} {c.y:.2f}\n")

# areas, blocks and straps
for name, (w, ht), limit in (("corechan", chan["corechan"].size, AREA_LEAF),
                             ("iochan", chan["iochan"].size, AREA_LEAF), ("howrip", size, AREA_CELL)):
    print(f"{name:8s} {w:.2f} x {ht:.2f} um = {w * ht:.0f} um^2 (at most {limit})")
    if w * ht > limit:
        raise Conflict(f"{name} is larger than {limit} um^2")
for name, plan in chan.items():
    print(f"{name}: blocks")
    for label, (block, trans) in plan.placed.items():
        b = block.dbbox()
        print(f"  {label:8s} {block.name:7s} {b.width():.2f} x {b.height():.2f} um = "
              f"{b.width() * b.height():.0f} um^2")
    print(f"{name}: supply straps (block, net, metal, width um, length um, squares, ohm typical)")
    for block, net, metal, w, length in plan.straps:
        print(f"  {block:8s} {net} {metal} {w:.2f} {length:.2f} {length / w:.1f} "
              f"{length / w * SHEET[metal]:.2f}")
