import os
import klayout.db as db

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("core")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "Metal2.pin": (10, 2), "Metal3.pin": (30, 2), "Metal2.text": (10, 25),
}
layer = {name: ly.layer(*pair) for name, pair in LAYERS.items()}

PITCH = 0.6      # track pitch
TRACK = 0.3      # track width
STUB = 0.26      # first-metal stub width
ROW_SPACE = 1.2
RES_PITCH = 0.86  # rppd columns side by side: their pSD and SalBlock abut


def rect(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def place(pcell, params, x, y, rot=0):
    values = {k: v if isinstance(v, int) else str(v) for k, v in params.items()}
    cell = ly.create_cell(pcell, "SG13_dev", values)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rot, False, x, y)))
    return cell


def boxes(cell, name):
    found = set()
    it = cell.begin_shapes_rec(layer[name])
    while not it.at_end():
        if not it.shape().is_text():
            b = it.shape().dpolygon.transformed(it.dtrans()).bbox()
            found.add((round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)))
        it.next()
    return sorted(found)


vias = []


def via1(x, y):
    # a second cut that would overlap one already on the same spot is left out
    if any(abs(x - a) < 0.41 and abs(y - b) < 0.41 for a, b in vias):
        return
    vias.append((x, y))
    rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via2(x, y):
    rect("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def stack(bottom, top_layer, x, y, n=2):
    params = {"b_layer": bottom, "t_layer": top_layer, "vn_columns": n, "vn_rows": n}
    return place("via_stack", params, x, y)


# devices and rows

def mos(kind, w, l, strips, gate, well=None, dirs=None, ng=1, gate_way="u"):
    return {"type": kind, "w": w, "l": l, "ng": ng, "strips": strips, "gate": gate,
            "well": well, "dirs": dirs or "d" * (ng + 1), "gate_way": gate_way}


def ntap(net, well, way="u"):
    return {"type": "ntap", "net": net, "well": well, "way": way}


def lane(width):
    return {"type": "lane", "width": width}


def gap_between(a, b):
    if a["type"] == "lane" or b["type"] == "lane":
        return 0.0
    if a["type"] == "nmos" and b["type"] == "nmos":
        return 0.6
    if a["well"] != b["well"]:
        return 3.5 if "ntap" in (a["type"], b["type"]) else 2.6
    return 0.8


def slot(order, net):
    for k, entry in enumerate(order):
        if net in entry.split("|"):
            return k
    raise ValueError(f"{net} has no track in {order}")


# a row of devices with second-metal tracks above ('u') and below ('d') and a substrate-tie
# strip on one side; the next row may share its track channel or its tie strip
class Row:

    def __init__(self, name, items, above=(), below=(), ptap=None, offset=1.6, ptap_gap=1.42):
        self.name, self.items, self.ptap = name, items, ptap
        self.owner, self.partner = ptap is not None, None
        self.twin = {"u": None, "d": None}
        self.offset, self.ptap_gap = offset, ptap_gap
        self.order = {"u": list(above), "d": list(below)}
        self.stubs = {"u": {}, "d": {}}
        self.height = max(it["w"] / it["ng"] if "ng" in it else 1.0
                          for it in items if it["type"] != "lane")
        self.width = 0.0
        previous = None
        for it in items:
            if previous is not None:
                self.width += gap_between(previous, it)
            it["x"] = self.width
            self.width += it["width"] if it["type"] == "lane" else size(it)
            previous = it

    def track_y(self, way, net):
        k = slot(self.order[way], net)
        if way == "u":
            return self.y + self.height + self.offset + PITCH * k
        return self.y - self.offset - PITCH * k

    def ptap_distance(self, way):
        n = len(self.order[way])
        return self.offset + PITCH * (n - 1) + 0.42 if n else self.ptap_gap

    def ptap_y(self):
        if self.ptap == "d":
            return self.y - self.ptap_distance("d") - 0.78
        return self.y + self.height + self.ptap_distance("u")

    def band(self, way):
        if self.ptap == way:
            return self.ptap_distance(way) + 1.08
        return self.offset + PITCH * len(self.order[way])


def share_channel(upper, lower, nets):
    upper.order["d"], lower.order["u"] = list(nets), list(nets)[::-1]
    upper.twin["d"], lower.twin["u"] = lower, upper


def share_ptap(upper, lower):
    upper.ptap, lower.ptap = "d", "u"
    upper.owner, lower.owner = True, False
    upper.partner = lower


def spacing(upper, lower):
    if upper.twin["d"] is lower:
        return upper.offset + lower.offset + PITCH * (len(upper.order["d"]) - 1)
    if upper.partner is lower:
        return upper.ptap_distance("d") + 0.78 + lower.ptap_distance("u")
    return upper.band("d") + ROW_SPACE + lower.band("u")


SIZE_CACHE = {}


def size(it):
    if it["type"] == "ntap":
        return 1.0
    key = (it["type"], it["w"], it["l"], it["ng"])
    if key not in SIZE_CACHE:
        cell = ly.create_cell(it["type"], "SG13_dev",
                              {"w": f"{it['w']}u", "l": f"{it['l']}u", "ng": str(it["ng"])})
        act = max(boxes(cell, "Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        SIZE_CACHE[key] = act[2] - act[0]
        ly.delete_cell(cell.cell_index())
    return SIZE_CACHE[key]


wells = {}
obstacles = []


def add_well(group, box):
    if group is None:
        return
    old = wells.get(group)
    wells[group] = box if old is None else (min(old[0], box[0]), min(old[1], box[1]),
                                            max(old[2], box[2]), max(old[3], box[3]))


tracks = {}


def hit(row, way, net, x, cut):
    owner = row.twin["u"] if way == "u" and row.twin["u"] is not None else row
    y = row.track_y(way, net)
    xs, cuts = tracks.setdefault((owner.name, round(y, 3), net), ([], []))
    xs.append(x)
    if cut:
        cuts.append(x)
    return y


def stub(row, way, net, x, y_from):
    if row.ptap == way and net == "AVSS":
        end = row.ptap_y() + (0.5 if way == "d" else 0.28)
        rect("Metal1", x - STUB / 2, y_from, x + STUB / 2, end)
        obstacles.append((x - STUB / 2, x + STUB / 2, min(y_from, end), max(y_from, end), net))
        return
    y_track = row.track_y(way, net)
    end = y_track + TRACK / 2 if way == "u" else y_track - TRACK / 2
    rect("Metal1", x - STUB / 2, y_from, x + STUB / 2, end)
    obstacles.append((x - STUB / 2, x + STUB / 2, min(y_from, end), max(y_from, end), net))
    row.stubs[way].setdefault(net, []).append(x)
    hit(row, way, net, x, True)


def draw_row(row, x, y):
    row.x, row.y = x, y
    for it in row.items:
        x0 = x + it["x"]
        if it["type"] == "lane":
            continue
        span = 1.0 if it["type"] == "ntap" else size(it)
        obstacles.append((x0 - 0.2, x0 + span + 0.2, y - 0.8, y + row.height + 0.8, None))
        if it["type"] == "ntap":
            place("ntap1", {"w": "1u", "l": "1u"}, x0, y)
            # the well reaches 1.3 um past the tie so that the buried layer drawn with the tie
            # lies inside the one the mask shop generates under a wide well (NBL.a)
            add_well(it["well"], (x0 - 1.3, y - 1.3, x0 + 2.3, y + 2.3))
            if it["way"] == "u":
                stub(row, "u", it["net"], x0 + 0.5, y + 0.9)
            else:
                stub(row, "d", it["net"], x0 + 0.5, y + 0.1)
            continue
        params = {"w": f"{it['w']}u", "l": f"{it['l']}u", "ng": it["ng"]}
        cell = place(it["type"], params, x0, y)
        w_finger = it["w"] / it["ng"]
        if it["type"] == "pmos":
            add_well(it["well"], (x0 - 0.31, y - 0.31, x0 + size(it) + 0.31, y + w_finger + 0.31))
        strips = sorted({(b[0] + b[2]) / 2 for b in boxes(cell, "Metal1")})
        for k, sx in enumerate(strips):
            net, way = it["strips"][k], it["dirs"][k]
            stub(row, way, net, x0 + sx, y if way == "d" else y + w_finger)
        for g in boxes(cell, "GatPoly"):
            if g[3] - g[1] < w_finger:
                continue
            gx = x0 + (g[0] + g[2]) / 2
            if it["gate_way"] == "u":
                edge = y + w_finger + 0.18
                rect("GatPoly", x0 + g[0], edge - 0.01, x0 + g[2], edge + 0.52)
                rect("Cont", gx - 0.08, edge + 0.22, gx + 0.08, edge + 0.38)
                stub(row, "u", it["gate"], gx, edge + 0.17)
            else:
                edge = y - 0.18
                rect("GatPoly", x0 + g[0], edge - 0.52, x0 + g[2], edge + 0.01)
                rect("Cont", gx - 0.08, edge - 0.38, gx + 0.08, edge - 0.22)
                stub(row, "d", it["gate"], gx, edge - 0.17)


def column(rows, y_top, xs):
    y = y_top - rows[0].band("u") - rows[0].height
    for k, row in enumerate(rows):
        draw_row(row, xs[k], y)
        if k + 1 < len(rows):
            y -= spacing(row, rows[k + 1]) + rows[k + 1].height
    return y - rows[-1].band("d")


def draw_tracks():
    for (owner, y, net), (xs, cuts) in tracks.items():
        rect("Metal2", min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)
        for x in cuts:
            via1(x, y)


def reach(row, way, net, x):
    return hit(row, way, net, x, False)


def label(net, x, y, metal="Metal2"):
    pin = "Metal3.pin" if metal == "Metal3" else "Metal2.pin"
    rect(pin, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(layer[pin]).insert(db.DText(net, db.DTrans(x, y)))


def name_net(net, x, y):
    top.shapes(layer["Metal2.text"]).insert(db.DText(net, db.DTrans(x, y)))


# riser bookkeeping, so that substrate-tie strips break where a riser crosses them
crossings = []


def clear(net, x, y0, y1):
    for a, b, c, d, other in obstacles:
        if other != net and a < x + 0.31 and b > x - 0.31 and c < y1 + 0.33 and d > y0 - 0.33:
            return False
    return True


def riser_at(net, x, ends, ys=()):
    points = list(ys) + [row.track_y(way, net) for row, way in ends]
    for shift in [0, 0.3, -0.3, 0.6, -0.6, 0.9, -0.9]:
        if clear(net, x + shift, min(points), max(points)):
            x += shift
            break
    else:
        raise RuntimeError(f"no room for the {net} riser near x = {x:.2f}")
    points = list(ys)
    for row, way in ends:
        points.append(reach(row, way, net, x))
        via1(x, points[-1])
    for y in ys:
        via1(x, y)
    low, high = min(points) - TRACK / 2, max(points) + TRACK / 2
    rect("Metal1", x - STUB / 2, low, x + STUB / 2, high)
    crossings.append((x, low, high))
    obstacles.append((x - STUB / 2, x + STUB / 2, low, high, net))
    return x


def ptap_strips(row):
    rows = [row] + ([row.partner] if row.partner else [])
    a = min(r.x for r in rows) - 0.5
    b = max(r.x + r.width for r in rows) + 0.5
    y = row.ptap_y()
    cuts = sorted(x for x, y0, y1 in crossings if a < x < b and y0 < y + 0.78 and y1 > y)
    spans, start = [], a
    for x in cuts:
        spans.append((start, x - 0.7))
        start = x + 0.7
    spans.append((start, b))
    row.ptap_spans = [(p, q) for p, q in spans if q - p > 2]
    for p, q in row.ptap_spans:
        place("ptap1", {"w": f"{round(q - p, 3)}u", "l": "0.78u"}, p, y)


def tab(metal, half, x, y, side, inset, at):
    ax, ay = at
    if ay < y or ay > y + side:
        edge = y + inset if ay < y else y + side - inset
        rect(metal, ax - half, min(ay, edge), ax + half, max(ay, edge))
    else:
        edge = x + inset if ax < x else x + side - inset
        rect(metal, min(ax, edge), ay - half, max(ax, edge), ay + half)


def cap(x, y, side, top_at, bottom_at, top_from="Metal2", bottom_from="Metal3"):
    """cap_cmim with its corner at (x, y), each plate strapped straight to a via stack at the point given"""
    place("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)
    tab("TopMetal1", 1.0, x, y, side, 1.0, top_at)
    tab("Metal5", 0.5, x, y, side, 0.5, bottom_at)
    stack(top_from, "TopMetal1", *top_at)
    stack(bottom_from, "Metal5", *bottom_at)


def pm(w, l, strips, gate, well, dirs, gate_way="u", ng=1):
    return mos("pmos", w, l, strips, gate, well, dirs, ng, gate_way)


def nm(w, l, strips, gate, dirs, gate_way="u", ng=1):
    return mos("nmos", w, l, strips, gate, None, dirs, ng, gate_way)


def alternate(ng, first, second):
    return [first if k % 2 == 0 else second for k in range(ng + 1)]


def ways(nets, up):
    return "".join("u" if n in up else "d" for n in nets)


def n_dummy(w, l, way="d", ng=1):
    return nm(w, l, ["AVSS"] * (ng + 1), "AVSS", way * (ng + 1), gate_way=way, ng=ng)


# rectifiers: DTMOS main A and replica B, two fingers each, A B B A with a dummy at each end;
# A reaches up to VOM and INM, B down to VOR and INR
def dtmos(out, inp, well, mirror, way):
    strips = [out, inp] if mirror else [inp, out]
    return pm(5, 2.5, strips, out, well, way * 2, gate_way=way)


def dtmos_dummy(well):
    return pm(5, 2.5, ["AVSS", "AVSS"], "AVSS", well, "uu")


rect_row = Row("rect", [
    ntap("AVSS", "dl"), dtmos_dummy("dl"),
    ntap("VOM", "a1"), dtmos("VOM", "INM", "a1", False, "u"),
    ntap("VOR", "b1", "d"), dtmos("VOR", "INR", "b1", False, "d"),
    dtmos("VOR", "INR", "b2", True, "d"), ntap("VOR", "b2", "d"),
    dtmos("VOM", "INM", "a2", True, "u"), ntap("VOM", "a2"),
    dtmos_dummy("dr"), ntap("AVSS", "dr"),
], above=["VOM", "INM", "AVSS"], below=["VOR", "INR"])


# input diode, its 1 uA copy and the IL sinks: 2u x 10u fingers in rows that share their
# track channels and substrate-tie strips in pairs; the XN0 and XN3 pieces swap sides from
# row to row
def diode_piece(drain, ng, way, tie):
    strips = alternate(ng, "AVSS", drain)
    dirs = "".join(way if n == drain else tie for n in strips)
    return nm(2 * ng, 10, strips, "NB", dirs, gate_way=way, ng=ng)


def mirror_row(name, pieces, way, tie):
    items = [n_dummy(2, 10, tie)] + [diode_piece(d, n, way, tie) for d, n in pieces]
    return Row(name, items + [n_dummy(2, 10, tie)], offset=1.0, ptap_gap=0.9)


# each channel carries NB on both sides of N3, so that no stub of one row can meet a stub of
# the other row on its way to a farther track
MIRROR_ROWS = [[("NB", 5), ("N3", 4)], [("N3", 5), ("NB", 4)], [("NB", 5), ("N3", 4)],
               [("N3", 5), ("NB", 4)], [("NB", 5), ("N3", 4)], [("N3", 5), ("NB", 4)],
               [("NB", 4), ("N3", 4)]]
mirror_rows = [mirror_row(f"mirror{k}", pieces, "d" if k % 2 == 0 else "u",
                          "u" if k % 2 == 0 else "d") for k, pieces in enumerate(MIRROR_ROWS)]

# the six sink units interleaved A B A B A B under the mirror block, the top units (on the
# hold nodes) in the middle and dummies at the ends; the hold nodes leave downwards
sink_row = Row("sink", [
    n_dummy(2, 10),
    nm(2, 10, ["n1b", "n1a"], "NB", "dd"),
    nm(2, 10, ["n2b", "n2a"], "NB", "dd"),
    nm(2, 10, ["n1a", "VOM"], "NB", "dd"),
    nm(2, 10, ["VOR", "n2a"], "NB", "dd"),
    nm(2, 10, ["n1b", "AVSS"], "NB", "dd"),
    nm(2, 10, ["n2b", "AVSS"], "NB", "dd"),
    n_dummy(2, 10),
], below=["VOM|VOR", "-", "n1a", "n2a", "n1b", "n2b"], ptap="d", offset=1.0)

mirror_rows[0].ptap, mirror_rows[0].owner = "u", True
for k in range(0, 6, 2):
    share_channel(mirror_rows[k], mirror_rows[k + 1], ["NB", "N3", "NB"])
    share_ptap(mirror_rows[k + 1], mirror_rows[k + 2])
share_channel(mirror_rows[6], sink_row, ["NB", "N3", "NB"])


# gain-stage pairs: each a quad ABBA over BAAB in its own well on the common source
def pair_unit(drain, gate, source, mirror):
    return pm(1, 4, [drain, source] if mirror else [source, drain], gate, source, "dd")


def pair_dummy(source):
    return pm(1, 4, [source, source], source, source, "dd")


def quad_row(name, flip):
    a = [("X1", "VOM"), ("X2", "VOR")]
    b = [("X1", "VR"), ("X2", "FB")]
    if flip:
        a, b = a[::-1], b[::-1]
    left = [pair_unit(*a[0], "SA", False), pair_unit(*a[1], "SA", False),
            pair_unit(*a[1], "SA", True), pair_unit(*a[0], "SA", True)]
    right = [pair_unit(*b[0], "SB", False), pair_unit(*b[1], "SB", False),
             pair_unit(*b[1], "SB", True), pair_unit(*b[0], "SB", True)]
    items = [ntap("SA", "SA"), pair_dummy("SA")] + left + [pair_dummy("SA"), ntap("SA", "SA"),
             lane(5.6), ntap("SB", "SB"), pair_dummy("SB")] + right + [pair_dummy("SB"),
             ntap("SB", "SB")]
    return Row(name, items, above=["VOM", "-", "VOR", "VR", "-", "FB", "SA", "SB"],
               below=["X1", "X2", "SA", "SB"])


quad_top = quad_row("quad_top", False)
quad_bottom = quad_row("quad_bottom", True)


# PMOS devices: tails and the bias diode under the pairs; mirror, output device and the
# cascode and output-sink bias at the bottom, sharing a channel with the NMOS row above
def p_unit(w, l, strips, gate, well):
    return pm(w, l, strips, gate, well, ways(strips, {n for n in strips if n != "AVDD"}))


def p_dummy(w, l, well, way="d"):
    return pm(w, l, ["AVDD", "AVDD"], "AVDD", well, way * 2, gate_way=way)


tail_row = Row("tails", [
    ntap("AVDD", "P1", "d"), p_dummy(4.4, 8, "P1"),
    p_unit(4.4, 8, ["AVDD", "TA"], "PB", "P1"),
    p_unit(10, 1, ["TA", "SA"], "PB", "P1"), ntap("AVDD", "P1", "d"),
    lane(2.4),
    ntap("AVDD", "P1", "d"), p_unit(10, 1, ["SB", "TB"], "PB", "P1"),
    p_unit(4.4, 8, ["TB", "AVDD"], "PB", "P1"),
    p_dummy(4.4, 8, "P1"), ntap("AVDD", "P1", "d"),
    p_unit(1.2, 4, ["AVDD", "VN"], "PB", "P1"),
    p_unit(2, 4, ["PB", "AVDD"], "PB", "P1"),
    p_dummy(2, 4, "P1"), ntap("AVDD", "P1", "d"),
], above=["TA", "TB", "SA", "SB", "VN", "PB"], below=["AVDD"])


# fold sinks: three series units each, A B A B over A B, then the VN diode's three units
def fold_unit(drain, source, up):
    strips = [source, drain, source]
    return nm(18, 7.5, strips, "VN", ways(strips, up), ng=2)


fold_top = Row("fold_top", [
    n_dummy(9, 7.5, "u"),
    fold_unit("X1", "S1", {"X1"}), fold_unit("X2", "S2", {"X2"}),
    lane(2.4),
    fold_unit("S1", "S1B", set()), fold_unit("S2", "S2B", set()),
    n_dummy(9, 7.5, "u"),
], above=["VN", "X2", "X1"], ptap="u")

fold_bottom = Row("fold_bottom", [
    n_dummy(9, 7.5),
    fold_unit("S1B", "AVSS", {"S1B"}), fold_unit("S2B", "AVSS", {"S2B"}),
    lane(2.4),
    nm(9, 7.5, ["NN", "VN"], "VN", "du"),
    nm(9, 7.5, ["NNB", "NN"], "VN", "dd"),
    nm(9, 7.5, ["AVSS", "NNB"], "VN", "dd"),
    n_dummy(9, 7.5),
], below=["NN", "NNB"], ptap="d")
share_channel(fold_top, fold_bottom, ["S1", "S2", "S1B", "S2B", "VN"])


# cascodes, output sink and its diode, cascode bias: sources up, drains and gates down
ota_n = Row("ota_n", [
    n_dummy(4, 4, "u"),
    nm(4, 4, ["AVSS", "VDA"], "VL", "ud", gate_way="d"),
    nm(2, 4, ["AVSS", "VL"], "VL", "ud", gate_way="d"),
    n_dummy(4, 4, "u"),
    nm(4, 4, ["X1", "Y1"], "VC", "ud", gate_way="d"),
    lane(2.4),
    nm(4, 4, ["YD", "X2"], "VC", "du", gate_way="d"),
    n_dummy(4, 4, "u"),
    nm(8, 4, ["NR", "VC", "NR"], "VC", "udu", gate_way="d", ng=2),
    nm(6, 4, ["NR", "AVSS"], "NR", "uu"),
    n_dummy(4, 4, "u"),
], above=["X1", "X2", "NR"])
share_ptap(fold_bottom, ota_n)

ota_p = Row("ota_p", [
    ntap("AVDD", "P2", "d"),
    p_unit(1.4, 4, ["AVDD", "VL"], "PB", "P2"),
    p_unit(6, 8, ["AVDD", "VDA"], "Y1", "P2"),
    ntap("AVDD", "P2", "d"),
    p_dummy(2, 8, "P2"),
    p_unit(2, 8, ["AVDD", "Y1"], "YD", "P2"),
    p_unit(2, 8, ["YD", "AVDD"], "YD", "P2"),
    p_dummy(2, 8, "P2"), ntap("AVDD", "P2", "d"),
    p_unit(1, 4, ["AVDD", "VC"], "PB", "P2"),
    ntap("AVDD", "P2", "d"),
], below=["AVDD"])
share_channel(ota_n, ota_p, ["VDA", "VC", "VL", "YD", "Y1", "PB"])


# bias cascodes: XN0C and XN3C, four units each, A B A B B A B A
def cascode(diode, mirror):
    if diode:
        strips = ["NB", "IBIAS"] if mirror else ["IBIAS", "NB"]
    else:
        strips = ["N3", "PB"] if mirror else ["PB", "N3"]
    return nm(5, 2, strips, "IBIAS", ways(strips, {"IBIAS", "PB"}))


casc_row = Row("cascode", [n_dummy(5, 2)] + [cascode(k % 2 == 0, False) for k in range(4)]
               + [cascode(k % 2 == 1, True) for k in range(4)] + [n_dummy(5, 2)],
               above=["IBIAS", "-", "PB"], below=["NB", "N3"], ptap="d")


# feedback divider: series units of equal pieces side by side, R1 in the middle, a dummy at
# each side; heads joined in first metal, and the unit ends all at the top
UNITS = [
    ("dummy", "AVSS", "AVSS", 1, 64), ("R2A", "VD", "N1", 6, 64), ("R2B", "N1", "N2", 6, 64),
    ("R1", "AVSS", "FB", 6, 64), ("R2D", "FB", "N3F", 6, 64), ("R2C", "N3F", "N2", 6, 64),
    ("dummy", "AVSS", "AVSS", 1, 64),
]
ARRAY_TRACKS = ["AVSS", "N2", "VD", "-", "FB"]


# floorplan: the mirror block on top, then the rectifier row and the gain stage on the axis
# x = 0; the bias cascodes and the divider to the right
ota_rows = [rect_row, quad_top, quad_bottom, tail_row, fold_top, fold_bottom, ota_n, ota_p]


def centred(row, at=0.0):
    return at - row.width / 2


def on_lane(row, index=0, at=0.0):
    lanes = [it for it in row.items if it["type"] == "lane"]
    return at - (lanes[index]["x"] + lanes[index]["width"] / 2)


ota_xs = [centred(rect_row), centred(quad_top), centred(quad_bottom), on_lane(tail_row),
          on_lane(fold_top), on_lane(fold_bottom), on_lane(ota_n), centred(ota_p)]
x_left = min(ota_xs) - 0.5
x_right = max(x + r.width for x, r in zip(ota_xs, ota_rows)) + 0.5


def left_lane(k):
    return x_left - 1.5 - 1.2 * k


def right_lane(k):
    return x_right + 1.5 + 1.2 * k


array_x = right_lane(4) + 2.0
array_right = array_x + RES_PITCH * sum(u[3] for u in UNITS)
block_right = max(array_right + 1.5, right_lane(3) + 3.0 + casc_row.width)
mirror_bottom = column(mirror_rows + [sink_row], 0.0,
                       [block_right - r.width for r in mirror_rows] + [centred(sink_row)])
ota_top = mirror_bottom - ROW_SPACE
ota_bottom = column(ota_rows, ota_top, ota_xs)
column([casc_row], ota_top, [block_right - 1.0 - casc_row.width])


# hold nodes to the pair A gates and the IL sinks, mirror images of each other
vom_x = riser_at("VOM", sink_row.x - 1.2, [(sink_row, "d"), (rect_row, "u"), (quad_top, "u"),
                                           (quad_bottom, "u")])
vor_x = riser_at("VOR", sink_row.x + sink_row.width + 1.2, [(sink_row, "d"), (rect_row, "d")])

# equal dummy wire on the replica nets: their tracks span the main ones
for net, twin in [("VOR", "VOM"), ("INR", "INM")]:
    for x in rect_row.stubs["u"][twin]:
        reach(rect_row, "d", net, x)

vor_middle = riser_at("VOR", -1.6, [(rect_row, "d"), (quad_top, "u"), (quad_bottom, "u")])

# over the pairs VO_R's track runs on beyond its first gate as far as VO_M's runs to its riser,
# and 7.5 um further: VO_M's riser crosses more tracks, and this evens the extracted wiring
for row in (quad_top, quad_bottom):
    vom_length = max(row.stubs["u"]["VOM"]) - vom_x
    reach(row, "u", "VOR", vor_middle - vom_length - 7.5)


# gain stage
for net, x in [("X1", -0.45), ("X2", 0.45)]:
    riser_at(net, x, [(quad_top, "d"), (quad_bottom, "d"), (fold_top, "u"), (ota_n, "u")])
riser_at("SA", left_lane(0), [(quad_top, "u"), (quad_top, "d"), (quad_bottom, "u"),
                              (quad_bottom, "d"), (tail_row, "u")])
riser_at("VN", left_lane(1), [(tail_row, "u"), (fold_top, "u"), (fold_top, "d")])
riser_at("SB", right_lane(0), [(quad_top, "u"), (quad_top, "d"), (quad_bottom, "u"),
                               (quad_bottom, "d"), (tail_row, "u")])
riser_at("VR", right_lane(1), [(quad_top, "u"), (quad_bottom, "u")])
riser_at("PB", right_lane(2), [(casc_row, "u"), (tail_row, "u"), (ota_n, "d")])

# bias lines from the mirror block to the sinks and the cascodes
mirror_ends = [(mirror_rows[k], "d") for k in (0, 2, 4, 6)]
nb_x = riser_at("NB", block_right + 1.0, mirror_ends + [(mirror_rows[k], "u") for k in (1, 3, 5)]
                + [(sink_row, "u"), (casc_row, "d")])
riser_at("N3", block_right + 2.2, mirror_ends + [(casc_row, "d")])


# the array
array_top = casc_row.ptap_y() - ROW_SPACE - 1.0 - PITCH * len(ARRAY_TRACKS)
array_bottom = array_top - max(u[4] for u in UNITS)
array_ends = {}


def array_track(net):
    return array_top + 1.0 + PITCH * slot(ARRAY_TRACKS, net)


def head_up(x, net):
    y = array_track(net)
    rect("Metal1", x - STUB / 2, array_top + 0.13, x + STUB / 2, y + TRACK / 2)
    obstacles.append((x - STUB / 2, x + STUB / 2, array_top, y, net))
    via1(x, y)
    array_ends.setdefault(net, []).append(x)


def jumper(x0, x1, y):
    rect("Metal1", x0 - 0.23, y - 0.15, x1 + 0.23, y + 0.15)


heads = []
count = 0
for name, left, right, pieces, length in UNITS:
    xs = []
    for j in range(pieces):
        x = array_x + RES_PITCH * count
        place("rppd", {"w": "0.5u", "l": f"{length}u"}, x, array_top - length)
        obstacles.append((x - 0.2, x + 0.7, array_top - length - 0.7, array_top + 0.7, None))
        xs.append(x + 0.25)
        count += 1
        if j > 0:
            jumper(xs[j - 1], xs[j], array_top - length - 0.28 if j % 2 else array_top + 0.28)
    if name == "dummy":
        head_up(xs[0], "AVSS")
        rect("Metal1", xs[0] - STUB / 2, array_bottom - 1.15, xs[0] + STUB / 2,
             array_top - length - 0.13)
        via1(xs[0], array_bottom - 1.0)
        array_ends.setdefault("AVSS below", []).append(xs[0])
        heads.append(None)
        continue
    heads.append(((left, xs[0]), (right, xs[-1])))

for k, ends in enumerate(heads):
    if ends is None:
        continue
    (left, lx), (right, rx) = ends
    following = heads[k + 1] if k + 1 < len(heads) else None
    previous = heads[k - 1] if k > 0 else None
    if following is not None and following[0][0] == right:
        jumper(rx, following[0][1], array_top + 0.28)
        if right == "FB":
            head_up(rx, "FB")
    else:
        head_up(rx, right)
    if previous is None or previous[1][0] != left:
        head_up(lx, left)

fb_y = array_track("FB")
vd_y = array_track("VD")
fb_x = riser_at("FB", right_lane(3), [(quad_top, "u"), (quad_bottom, "u")], ys=[fb_y])
array_ends["FB"].append(fb_x)
array_ends["VD"] += [array_x - 1.0, array_x + 4.3]
for net, xs in array_ends.items():
    y = array_bottom - 1.0 if net == "AVSS below" else array_track(net)
    rect("Metal2", min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)
name_net("FB", fb_x, fb_y)

# feed-forward cap across R2 over the array's tracks: top plate on FB, bottom plate (substrate
# side) on the driven VD
cff_x = array_x + 1.0
cff_y = array_top + 1.0 + PITCH * len(ARRAY_TRACKS) + 1.8
cap(cff_x, cff_y, 4, (cff_x + 1.0, fb_y), (cff_x + 3.3, vd_y), bottom_from="Metal2")


# caps over the mirror block and the gain stage; the bottom plates on AVSS reach a
# substrate-tie strap in third metal
tie_rows = [r for r in mirror_rows + [sink_row] if r.ptap and r.owner]
strap_to = {}


def strap_above(x, y):
    row = min((r for r in tie_rows if r.ptap_y() + 0.39 > y), key=lambda r: r.ptap_y())
    strap_to.setdefault(row.name, []).append(x)
    return x, row.ptap_y() + 0.39


# hold caps, mirrored; their top plates come down to the hold-node track under the sinks
hold_y = sink_row.track_y("d", "VOM") + 1.8
for net, x0 in [("VOM", -18.7), ("VOR", 1.7)]:
    cx = x0 + 8.5
    cap(x0, hold_y, 17, (cx, sink_row.track_y("d", net)), strap_above(cx, hold_y + 17.5))
    reach(sink_row, "d", net, cx)
    name_net(net, cx, sink_row.track_y("d", net))

# bias decoupling: NB to AVSS, and PB to AVDD, whose plate reaches the AVDD bar in third metal
xc0_x = nb_x - 3.6 - 14
xc0_y = mirror_rows[4].y - 2.0
cap(xc0_x, xc0_y, 14, (nb_x, mirror_rows[2].y + 1.0), strap_above(xc0_x + 7, xc0_y + 14.5),
    top_from="Metal1")

pb_track = casc_row.track_y("u", "PB")
xc1_x = casc_row.x + 4.0
xc1_y = pb_track + 2.2
xc1_avdd = (xc1_x + 5.0, mirror_rows[1].y + 1.0)
reach(casc_row, "u", "PB", xc1_x + 3.0)
cap(xc1_x, xc1_y, 10, (xc1_x + 3.0, pb_track), xc1_avdd)

# compensation cap over the fold sinks, top plate on X1, bottom plate on VDA
x1_track = ota_n.track_y("u", "X1")
vda_track = ota_n.track_y("d", "VDA")
xcc_x = -25.0
reach(ota_n, "u", "X1", xcc_x + 13.5)
reach(ota_n, "d", "VDA", xcc_x + 3.0)
cap(xcc_x, x1_track + 1.8, 15, (xcc_x + 13.5, x1_track), (xcc_x + 3.0, vda_track),
    bottom_from="Metal2")


# tracks, substrate ties and wells
all_rows = mirror_rows + [sink_row] + ota_rows + [casc_row]
for row in all_rows:
    if row.ptap and row.owner:
        ptap_strips(row)
for group, (a, b, c, d) in wells.items():
    rect("NWell", a, b, c, d)


# supplies in third metal: AVSS on the left, AVDD on the right
bbox = top.dbbox()
avss_x = bbox.left - 1.5
avdd_x = bbox.right + 1.5
ring = db.DBox(bbox.left - 2.3, bbox.bottom - 1.6, bbox.right + 2.3, bbox.top + 1.6)

for row in all_rows:
    if row.ptap and row.owner:
        y = row.ptap_y()
        starts = [span[0] + 0.6 for span in row.ptap_spans]
        for start in starts:
            stack("Metal1", "Metal3", start, y + 0.39)
        end = max(starts + strap_to.get(row.name, []))
        rect("Metal3", avss_x - 0.5, y + 0.09, end + 0.35, y + 0.69)
        for x in strap_to.get(row.name, []):
            stack("Metal3", "Metal5", x, y + 0.39)
via2(avss_x, reach(rect_row, "u", "AVSS", avss_x))
for y in (array_track("AVSS"), array_bottom - 1.0):
    rect("Metal2", array_right - 1.0, y - TRACK / 2, ring.right - 0.25, y + TRACK / 2)
    via1(ring.right - 0.39, y)
for row in (tail_row, ota_p):
    y = reach(row, "d", "AVDD", avdd_x)
    via2(avdd_x, y)
rect("Metal3", xc1_avdd[0], xc1_avdd[1] - 0.3, avdd_x + 0.5, xc1_avdd[1] + 0.3)

rect("Metal3", avss_x - 0.5, ring.bottom + 0.4, avss_x + 0.5, ring.top - 0.4)
rect("Metal3", avdd_x - 0.5, ring.bottom + 0.9, avdd_x + 0.5, ring.top - 0.9)
for at in (ring.bottom, ring.top - 0.78):
    stack("Metal1", "Metal3", avss_x, at + 0.39)

# substrate tie ring
width = ring.right - ring.left
height = ring.top - ring.bottom
place("ptap1", {"w": f"{round(width, 3)}u", "l": "0.78u"}, ring.left, ring.bottom)
place("ptap1", {"w": f"{round(width, 3)}u", "l": "0.78u"}, ring.left, ring.top - 0.78)
for x in (ring.left, ring.right - 0.78):
    place("ptap1", {"w": "0.78u", "l": f"{round(height - 1.56, 3)}u"}, x, ring.bottom + 0.78)
rect("Metal1", ring.left + 0.14, ring.bottom + 0.14, ring.right - 0.14, ring.bottom + 0.64)
rect("Metal1", ring.left + 0.14, ring.top - 0.64, ring.right - 0.14, ring.top - 0.14)
rect("Metal1", ring.left + 0.14, ring.bottom + 0.14, ring.left + 0.64, ring.top - 0.14)
rect("Metal1", ring.right - 0.64, ring.bottom + 0.14, ring.right - 0.14, ring.top - 0.14)


# ports
def track_end(row, way, net, at_left=True):
    owner = row.twin["u"] if way == "u" and row.twin["u"] is not None else row
    y = row.track_y(way, net)
    xs = tracks[(owner.name, round(y, 3), net)][0]
    return (min(xs) if at_left else max(xs)), y


draw_tracks()
label("INM", *track_end(rect_row, "u", "INM"))
label("INR", *track_end(rect_row, "d", "INR"))
label("VR", *track_end(quad_top, "u", "VR", False))
label("VDA", *track_end(ota_n, "d", "VDA"))
label("PB", *track_end(tail_row, "u", "PB", False))
label("IBIAS", *track_end(casc_row, "u", "IBIAS"))
label("VD", array_x - 1.0, vd_y)
label("AVSS", avss_x, ring.bottom + 5.0, "Metal3")
label("AVDD", avdd_x, ring.bottom + 5.0, "Metal3")


# first-metal stubs of different nets must not meet
stubs = sorted((o for o in obstacles if o[4] is not None), key=lambda o: o[0])
for k, (a, b, c, d, net) in enumerate(stubs):
    for e, f, g, h, other in stubs[k + 1:]:
        if e > b + 0.18:
            break
        if other != net and g < d + 0.18 and h > c - 0.18:
            print(f"first metal of {net} and {other} meet near ({a:.2f}, {c:.2f})")

out = os.path.join("build", "layout", "core.gds")
os.makedirs(os.path.dirname(out), exist_ok=True)
ly.write(out)
print(f"core {bbox.width():.1f} x {bbox.height():.1f} um, ring {width:.1f} x {height:.1f} um"
      f" = {width * height:.0f} um^2")


# well junctions to the substrate: neither the MOS model nor the extraction holds them, so
# the benches add them beside the extracted core. They are written as their capacitance at
# the node's quiet bias, from the kit's n-well to substrate junction (ddnwpsub: 70.13 aF/um^2,
# mj 0.3874, vj 0.3357 V; 471.3 aF/um of edge, mjsw 0.2843, php 0.6372 V; 389.8 aF/um over
# 14.4 um of corners, mjsw 0.3029, php 0.51 V). The kit's subcircuit itself stalled transients
# at clock edges in its leakage diode (500 kOhm in series, no capacitance), and the leakage,
# some pA, is nothing against IL.
WELL_NETS = {"a1": ("VOM", 0.26), "a2": ("VOM", 0.26), "b1": ("VOR", 0.26), "b2": ("VOR", 0.26),
             "SA": ("SA", 0.65), "SB": ("SB", 0.45)}


def junction_ff(w, l, v):
    area = 0.07013 * w * l / (1 + v / 0.3357) ** 0.3874
    edge = 0.4713 * 2 * (w + l) / (1 + v / 0.6372) ** 0.2843
    corners = 0.3898 * 14.4 / (1 + v / 0.51) ** 0.3029
    return area + edge + corners


with open(os.path.join("build", "layout", "core_wells.spice"), "w") as f:
    f.write("* core_wells: n-well junctions of the drawn core, written by layout/core.py\n")
    f.write(".subckt core_wells VOM VOR SA SB AVSS\n")
    for group, (net, bias) in WELL_NETS.items():
        a, b, c, d = wells[group]
        f.write(f"XJ{group} {net} AVSS cparasitic c={junction_ff(c - a, d - b, bias):.2f}f\n")
    f.write(".ends core_wells\n")
