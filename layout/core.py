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


class Row:
    def __init__(self, name, items, above, below, ptap=False):
        self.name, self.items, self.ptap = name, items, ptap
        self.order = {"u": list(above), "d": list(below)}
        self.stubs = {"u": {}, "d": {}}
        self.extend = {"u": {}, "d": {}}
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

    def band(self, way):
        return 1.6 + PITCH * len(self.order["u"]) if way == "u" else \
            1.6 + PITCH * len(self.order["d"]) + (1.8 if self.ptap else 0.0)

    def track_y(self, way, net):
        k = self.order[way].index(net)
        if way == "u":
            return self.y + self.height + 1.6 + PITCH * k
        return self.y - 1.6 - PITCH * k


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


def stub(row, way, net, x, y_from):
    if row.ptap and net == "AVSS" and way == "d":
        end = row.ptap_y + 0.5
    else:
        y_track = row.track_y(way, net)
        end = y_track + TRACK / 2 if way == "u" else y_track - TRACK / 2
    rect("Metal1", x - STUB / 2, y_from, x + STUB / 2, end)
    obstacles.append((x - STUB / 2, x + STUB / 2, min(y_from, end), max(y_from, end), net))
    if row.ptap and net == "AVSS" and way == "d":
        return
    row.stubs[way].setdefault(net, []).append(x)


def draw_row(row, x, y):
    row.x, row.y = x, y
    row.ptap_y = y - 1.6 - PITCH * (len(row.order["d"]) - 1) - 1.2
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


def draw_tracks(row):
    for way in "ud":
        for net in row.order[way]:
            xs = row.stubs[way].get(net, []) + row.extend[way].get(net, [])
            if not xs:
                continue
            y = row.track_y(way, net)
            rect("Metal2", min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)
            for sx in row.stubs[way].get(net, []):
                via1(sx, y)


def reach(row, way, net, x):
    row.extend[way].setdefault(net, []).append(x)
    return row.track_y(way, net)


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
    crossings.append((x, min(points), max(points)))
    obstacles.append((x - STUB / 2, x + STUB / 2, low, high, net))
    return x


def ptap_strips(row):
    a, b = row.x - 0.5, row.x + row.width + 0.5
    cuts = sorted(x for x, y0, y1 in crossings if a < x < b and y0 < row.ptap_y < y1)
    spans, start = [], a
    for x in cuts:
        spans.append((start, x - 0.7))
        start = x + 0.7
    spans.append((start, b))
    row.ptap_spans = [(p, q) for p, q in spans if q - p > 2]
    for p, q in row.ptap_spans:
        place("ptap1", {"w": f"{round(q - p, 3)}u", "l": "0.78u"}, p, row.ptap_y)


def rppd_unit(x_left, y, length):
    place("rppd", {"w": "0.5u", "l": f"{length}u"}, x_left + length, y, rot=90)
    return (x_left - 0.28, y + 0.25), (x_left + length + 0.28, y + 0.25)


def cap(x, y, side, top_way):
    """cap_cmim with its top-plate tab below (top_way 'd') or above, bottom-plate tab opposite"""
    place("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)
    cx = x + side / 2
    if top_way == "d":
        top_at, bottom_at = (cx, y - 2.6), (cx, y + side + 2.6)
        rect("TopMetal1", cx - 1.0, top_at[1], cx + 1.0, y + 1.0)
        rect("Metal5", cx - 0.5, y + side - 0.5, cx + 0.5, bottom_at[1])
    else:
        top_at, bottom_at = (cx, y + side + 2.6), (cx, y - 2.6)
        rect("TopMetal1", cx - 1.0, y + side - 1.0, cx + 1.0, top_at[1])
        rect("Metal5", cx - 0.5, bottom_at[1], cx + 0.5, y + 0.5)
    stack("Metal1", "TopMetal1", *top_at)
    return top_at, bottom_at


def pm(w, l, strips, gate, well, dirs, gate_way="u", ng=1):
    return mos("pmos", w, l, strips, gate, well, dirs, ng, gate_way)


def nm(w, l, strips, gate, dirs, gate_way="u", ng=1):
    return mos("nmos", w, l, strips, gate, None, dirs, ng, gate_way)


def alternate(ng, first, second):
    return [first if k % 2 == 0 else second for k in range(ng + 1)]


def ways(nets, up):
    return "".join("u" if n in up else "d" for n in nets)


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


# gain stage: cascodes, output sink and its diode, cascode bias; the fold nodes pass the
# middle lane on their way to the fold sinks
def n_dummy(w, l, ng=1):
    return nm(w, l, ["AVSS"] * (ng + 1), "AVSS", "d" * (ng + 1), gate_way="d", ng=ng)


ota_n = Row("ota_n", [
    n_dummy(4, 4),
    nm(4, 4, ["AVSS", "VDA"], "VL", "du"),
    nm(2, 4, ["AVSS", "VL"], "VL", "du"),
    n_dummy(4, 4),
    nm(4, 4, ["X1", "Y1"], "VC", "uu"),
    lane(2.4),
    nm(4, 4, ["YD", "X2"], "VC", "uu"),
    n_dummy(4, 4),
    nm(8, 4, ["NR", "VC", "NR"], "VC", "uuu", ng=2),
    n_dummy(4, 4),
], above=["NR", "VC", "VL", "-", "VDA", "-", "YD", "-", "Y1", "X2", "X1"], below=[], ptap=True)


# fold sinks: three series units each, A B A B A B, then the VN diode's three units
def fold_unit(drain, source):
    strips = [source, drain, source]
    return nm(18, 7.5, strips, "VN", ways(strips, {"X1", "X2"}), ng=2)


fold_row = Row("fold", [
    n_dummy(9, 7.5),
    fold_unit("X1", "S1"), fold_unit("X2", "S2"),
    fold_unit("S1", "S1B"), fold_unit("S2", "S2B"),
    fold_unit("S1B", "AVSS"), fold_unit("S2B", "AVSS"),
    n_dummy(9, 7.5),
    nm(9, 7.5, ["NN", "VN"], "VN", "du"),
    nm(9, 7.5, ["NNB", "NN"], "VN", "dd"),
    nm(9, 7.5, ["AVSS", "NNB"], "VN", "dd"),
    n_dummy(9, 7.5),
], above=["VN", "X2", "X1"], below=["S1", "S2", "S1B", "S2B", "NN", "NNB"], ptap=True)


# tails, mirror, output device and PMOS bias branches, one AVDD well
def p_unit(w, l, strips, gate):
    return pm(w, l, strips, gate, "AVDD", ways(strips, {n for n in strips if n != "AVDD"}))


def p_dummy(w, l):
    return pm(w, l, ["AVDD", "AVDD"], "AVDD", "AVDD", "dd", gate_way="d")


pmos_row = Row("ota_p", [
    ntap("AVDD", "AVDD", "d"), p_dummy(4, 4),
    p_unit(4, 4, ["AVDD", "TA"], "PB"),
    p_unit(4, 4, ["AVDD", "TB"], "PB"),
    p_unit(4, 4, ["TA", "SA"], "PB"),
    p_unit(4, 4, ["TB", "SB"], "PB"),
    p_dummy(4, 4), ntap("AVDD", "AVDD", "d"), p_dummy(2, 8),
    p_unit(2, 8, ["AVDD", "Y1"], "YD"),
    p_unit(2, 8, ["YD", "AVDD"], "YD"),
    p_dummy(2, 8), ntap("AVDD", "AVDD", "d"),
    p_unit(5, 8, ["AVDD", "VDA"], "Y1"), ntap("AVDD", "AVDD", "d"),
    p_unit(1.2, 4, ["AVDD", "VN"], "PB"),
    p_unit(1, 4, ["AVDD", "VC"], "PB"),
    p_unit(1, 4, ["AVDD", "VL"], "PB"),
    p_unit(2, 4, ["PB", "AVDD"], "PB"),
    p_dummy(2, 4), ntap("AVDD", "AVDD", "d"),
], above=["TA", "TB", "SA", "SB", "Y1", "-", "YD", "-", "VDA", "-", "VN", "VC", "VL", "PB"],
    below=["AVDD"])


# bias cascodes: XN0C and XN3C, four units each, A B A B B A B A
def cascode(diode, mirror):
    if diode:
        strips = ["NB", "IBIAS"] if mirror else ["IBIAS", "NB"]
    else:
        strips = ["N3", "PB"] if mirror else ["PB", "N3"]
    return nm(5, 2, strips, "IBIAS", ways(strips, {"IBIAS", "PB"}))


casc_row = Row("cascode", [n_dummy(5, 2)] + [cascode(k % 2 == 0, False) for k in range(4)]
               + [cascode(k % 2 == 1, True) for k in range(4)] + [n_dummy(5, 2)],
               above=["IBIAS", "PB"], below=["NB", "N3"], ptap=True)


# IL sinks, three units each in series, A B A B A B between the halves of the input diode;
# the top units, on the hold nodes, in the middle
sink_row = Row("sink", [
    n_dummy(2, 10),
    nm(32, 10, alternate(16, "AVSS", "NB"), "NB", ways(alternate(16, "AVSS", "NB"), {"NB"}), ng=16),
    lane(2.4),
    nm(2, 10, ["n1b", "n1a"], "NB", "dd"),
    nm(2, 10, ["n2b", "n2a"], "NB", "dd"),
    nm(2, 10, ["n1a", "VOM"], "NB", "du"),
    nm(2, 10, ["VOR", "n2a"], "NB", "ud"),
    nm(2, 10, ["n1b", "AVSS"], "NB", "dd"),
    nm(2, 10, ["n2b", "AVSS"], "NB", "dd"),
    lane(2.4),
    nm(30, 10, alternate(15, "NB", "AVSS"), "NB", ways(alternate(15, "NB", "AVSS"), {"NB"}), ng=15),
    n_dummy(2, 10),
], above=["VOM", "NB", "VOR"], below=["n1a", "n2a", "n1b", "n2b"], ptap=True)

xn3_row = Row("xn3", [
    n_dummy(2, 10),
    nm(62, 10, alternate(31, "AVSS", "N3"), "NB", ways(alternate(31, "AVSS", "N3"), {"N3"}), ng=31),
    n_dummy(2, 10),
], above=["NB", "N3"], below=[], ptap=True)


# feedback divider and the cascode bias resistor: rppd units side by side, R1 in the middle
FB_UNITS = [
    ("dummy", "AVSS", "AVSS", 384), ("R2A", "VD", "N1", 384), ("R2B", "N2", "N1", 384),
    ("R1", "FB", "AVSS", 384), ("R2C", "N2", "N3F", 384), ("R2D", "FB", "N3F", 384),
    ("dummy", "AVSS", "AVSS", 384), ("RCA", "NR", "NRM", 285), ("RCB", "AVSS", "NRM", 285),
]
FB_PITCH = 2.0


# floorplan: rows from the top down, each centred on x = 0
y = 0.0
for row in [rect_row, quad_top, quad_bottom, ota_n, fold_row, pmos_row, casc_row]:
    y -= row.band("u") + row.height
    lanes = [it for it in row.items if it["type"] == "lane"]
    # the gain stage's NMOS row is placed with its lane under the pairs' middle lane
    x = -(lanes[0]["x"] + lanes[0]["width"] / 2) if row is ota_n else -row.width / 2
    draw_row(row, x, y)
    y -= row.band("d") + ROW_SPACE

fb_top = y - 3.0
fb_left = -192.0
fb_heads = []
for k, (unit, left, right, length) in enumerate(FB_UNITS):
    fb_heads.append(rppd_unit(fb_left, fb_top - FB_PITCH * k, length) + (left, right))
y = fb_top - FB_PITCH * len(FB_UNITS) - 3.0

for row in [sink_row, xn3_row]:
    y -= row.band("u") + row.height
    x = -row.width / 2
    if row is sink_row:
        # the two top sink units straddle x = 0, so the hold nodes come in from either side
        # over equal lengths
        x = -(row.items[5]["x"] + row.items[6]["x"] + size(row.items[6])) / 2
    draw_row(row, x, y)
    y -= row.band("d") + ROW_SPACE

ota_rows = [rect_row, quad_top, quad_bottom, ota_n, fold_row, pmos_row, casc_row]
x_left = min(r.x for r in ota_rows) - 0.5
x_right = max(r.x + r.width for r in ota_rows) + 0.5


def left_lane(k):
    return x_left - 1.5 - 1.2 * k


def right_lane(k):
    return x_right + 1.5 + 1.2 * k


def lane_x(row, index):
    lanes = [row.x + it["x"] + it["width"] / 2 for it in row.items if it["type"] == "lane"]
    return lanes[index]


# hold nodes to the pair A gates and the IL sinks, mirror images of each other
vom_x = riser_at("VOM", left_lane(0), [(rect_row, "u"), (quad_top, "u"), (quad_bottom, "u"),
                                      (sink_row, "u")])
vor_x = riser_at("VOR", right_lane(0), [(rect_row, "d"), (sink_row, "u")])

# equal dummy wire on the replica nets: their tracks span the main ones
for net, twin in [("VOR", "VOM"), ("INR", "INM")]:
    rect_row.extend["d"].setdefault(net, []).extend(rect_row.stubs["u"][twin])

# gain stage
middle = lane_x(quad_top, 0)
vor_middle = riser_at("VOR", middle - 1.6, [(rect_row, "d"), (quad_top, "u"), (quad_bottom, "u")])

# over the pairs VO_R's track runs on beyond its first gate as far as VO_M's runs to its riser
for row in (quad_top, quad_bottom):
    vom_length = max(row.stubs["u"]["VOM"]) - vom_x
    row.extend["u"].setdefault("VOR", []).append(vor_middle - vom_length)
riser_at("X1", middle - 0.45, [(quad_top, "d"), (quad_bottom, "d"), (ota_n, "u"), (fold_row, "u")])
riser_at("X2", middle + 0.45, [(quad_top, "d"), (quad_bottom, "d"), (ota_n, "u"), (fold_row, "u")])
riser_at("SA", left_lane(2), [(quad_top, "u"), (quad_top, "d"), (quad_bottom, "u"),
                              (quad_bottom, "d"), (pmos_row, "u")])
riser_at("SB", right_lane(2), [(quad_top, "u"), (quad_top, "d"), (quad_bottom, "u"),
                               (quad_bottom, "d"), (pmos_row, "u")])
riser_at("VR", right_lane(3), [(quad_top, "u"), (quad_bottom, "u")])
fb_lane = right_lane(6)
for k, net in enumerate(["Y1", "YD", "VDA", "VC", "VL"]):
    riser_at(net, left_lane(4 + k), [(ota_n, "u"), (pmos_row, "u")])
riser_at("VN", left_lane(9), [(fold_row, "u"), (pmos_row, "u")])
riser_at("PB", right_lane(4), [(pmos_row, "u"), (casc_row, "u")])

# bias
riser_at("NB", lane_x(sink_row, 0), [(casc_row, "d"), (sink_row, "u"), (xn3_row, "u")])
riser_at("N3", lane_x(sink_row, 1), [(casc_row, "d"), (xn3_row, "u")])

# feedback divider ends: first-metal stubs out to second-metal columns
fb_columns = {"left": {"N2": 0, "FB": 1, "AVSS": 2, "NR": 3},
              "right": {"N1": 0, "NRM": 0, "N3F": 1, "AVSS": 2}}
column_points = {}
for (left_head, right_head, left_net, right_net) in fb_heads:
    for side, head, net in [("left", left_head, left_net), ("right", right_head, right_net)]:
        hx, hy = head
        sign = -1 if side == "left" else 1
        k = fb_columns[side].get(net, 0)
        cx = hx + sign * (1.0 + PITCH * k)
        rect("Metal1", hx - 0.15 * sign, hy - 0.23, cx + 0.15 * sign, hy + 0.23)
        via1(cx, hy)
        column_points.setdefault((side, net), []).append((cx, hy))
for (side, net), points in column_points.items():
    cx = points[0][0]
    ys = [p[1] for p in points]
    if net == "FB":
        ys.append(fb_top + 1.0)
    if net == "NR":
        ys.append(fb_top + 3.0)
    rect("Metal2", cx - 0.15, min(ys) - 0.25, cx + 0.15, max(ys) + 0.25)

fb_x = column_points[("left", "FB")][0][0]
nr_x = column_points[("left", "NR")][0][0]
rect("Metal2", fb_x - 0.15, fb_top + 0.75, fb_lane + 0.25, fb_top + 1.25)
rect("Metal2", nr_x - 0.15, fb_top + 2.75, left_lane(3) + 0.25, fb_top + 3.25)
fb_lane = riser_at("FB", fb_lane, [(quad_top, "u"), (quad_bottom, "u")], ys=[fb_top + 1.0])
riser_at("NR", left_lane(3), [(ota_n, "u")], ys=[fb_top + 3.0])
vd_x, vd_y = column_points[("left", "VD")][0]
label("VD", vd_x, vd_y)
name_net("FB", fb_lane, fb_top + 1.0)

# feed-forward cap across R2, left of the divider: bottom plate on VD, top plate on FB
cff_x = fb_left - 21.0
cff_top, cff_bottom = cap(cff_x, vd_y - 6.6, 4, "d")
stack("Metal3", "Metal5", *cff_bottom)
rect("Metal3", cff_bottom[0], vd_y - 0.15, vd_x + 0.25, vd_y + 0.15)
via2(vd_x, vd_y)
rect("Metal2", fb_x - 0.15, cff_top[1] - 0.25, fb_x + 0.15, fb_top - 9.5)
rect("Metal3", cff_top[0], cff_top[1] - 0.15, fb_x + 0.25, cff_top[1] + 0.15)
via2(fb_x, cff_top[1])


# hold caps: equal, side by side, mirrored; bottom plates on AVSS
cap_y = 4.5
hold_tabs = []
for sign, net, lane_at in [(-1, "VOM", vom_x), (1, "VOR", vor_x)]:
    x0 = -18.7 if sign < 0 else 1.7
    top_at, bottom_at = cap(x0, cap_y, 17, "d")
    rect("Metal2", min(lane_at, top_at[0]) - 0.15, top_at[1] - 0.15,
         max(lane_at, top_at[0]) + 0.15, top_at[1] + 0.15)
    stack("Metal3", "Metal5", *bottom_at)
    hold_tabs.append(bottom_at)
    name_net(net, top_at[0], top_at[1])
riser_at("VOM", vom_x, [], ys=[cap_y - 2.6, rect_row.track_y("u", "VOM")])
riser_at("VOR", vor_x, [], ys=[cap_y - 2.6, rect_row.track_y("d", "VOR")])


# bias decoupling on the left (NB to AVSS), PB decoupling and the compensation cap on the right
nb_y = casc_row.track_y("d", "NB")
xc0_x = left_lane(9) - 20.0
xc0_top, xc0_bottom = cap(xc0_x, nb_y + 2.6, 14, "d")
reach(casc_row, "d", "NB", xc0_top[0])
stack("Metal3", "Metal5", *xc0_bottom)

pb_y = pmos_row.track_y("u", "PB")
xc1_x = right_lane(6) + 3.0
xc1_top, xc1_bottom = cap(xc1_x, pb_y - 12.6, 10, "u")
reach(pmos_row, "u", "PB", xc1_top[0])
stack("Metal3", "Metal5", *xc1_bottom)

x1_y = fold_row.track_y("u", "X1")
xcc_x = xc1_x + 16.0
xcc_top, xcc_bottom = cap(xcc_x, x1_y + 2.6, 15, "d")
reach(fold_row, "u", "X1", xcc_top[0])
stack("Metal1", "Metal5", *xcc_bottom)
riser_at("VDA", xcc_bottom[0] + 2.0, [(ota_n, "u")], ys=[xcc_bottom[1]])
rect("Metal2", xcc_bottom[0], xcc_bottom[1] - 0.15, xcc_bottom[0] + 2.15, xcc_bottom[1] + 0.15)


# tracks, substrate ties and wells
all_rows = ota_rows + [sink_row, xn3_row]
for row in all_rows:
    if row.ptap:
        ptap_strips(row)
for group, (a, b, c, d) in wells.items():
    rect("NWell", a, b, c, d)


# supplies: AVSS on the left (and the lower right), AVDD on the right, third metal
bbox = top.dbbox()
avss_x = bbox.left - 2.0
avdd_x = bbox.right + 2.0
avss_right_x = bbox.right + 4.0
ring = db.DBox(bbox.left - 5.0, bbox.bottom - 3.0, bbox.right + 6.5, bbox.top + 3.0)

for row in all_rows:
    if row.ptap:
        starts = [span[0] + 0.6 for span in row.ptap_spans]
        for start in starts:
            stack("Metal1", "Metal3", start, row.ptap_y + 0.39)
        rect("Metal3", avss_x - 0.5, row.ptap_y + 0.09, starts[-1], row.ptap_y + 0.69)
avss_track = reach(rect_row, "u", "AVSS", avss_x)
via2(avss_x, avss_track)
for tab in hold_tabs + [xc0_bottom]:
    rect("Metal3", avss_x - 0.5, tab[1] - 0.3, tab[0], tab[1] + 0.3)
column_x, column_y = column_points[("left", "AVSS")][-1]
rect("Metal2", avss_x - 0.3, column_y - 0.15, column_x, column_y + 0.15)
via2(avss_x, column_y)
right_x, right_y = column_points[("right", "AVSS")][0]
rect("Metal2", right_x, right_y - 0.15, avss_right_x + 0.3, right_y + 0.15)
via2(avss_right_x, right_y)

avdd_track = reach(pmos_row, "d", "AVDD", avdd_x)
via2(avdd_x, avdd_track)
rect("Metal3", xc1_bottom[0], xc1_bottom[1] - 0.3, avdd_x + 0.5, xc1_bottom[1] + 0.3)
stack("Metal3", "Metal5", *xc1_bottom)
rect("Metal3", avdd_x - 0.5, min(xc1_bottom[1], avdd_track) - 1.0,
     avdd_x + 0.5, max(xc1_bottom[1], avdd_track) + 1.0)

rect("Metal3", avss_x - 0.5, ring.bottom + 0.4, avss_x + 0.5, ring.top - 0.4)
rect("Metal3", avss_right_x - 0.5, ring.bottom + 0.4, avss_right_x + 0.5, right_y + 0.5)
for x, at in [(avss_x, ring.bottom), (avss_x, ring.top - 0.78), (avss_right_x, ring.bottom)]:
    stack("Metal1", "Metal3", x, at + 0.39)

for row in all_rows:
    draw_tracks(row)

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
    xs = row.stubs[way].get(net, []) + row.extend[way].get(net, [])
    return (min(xs) if at_left else max(xs)), row.track_y(way, net)


label("INM", *track_end(rect_row, "u", "INM"))
label("INR", *track_end(rect_row, "d", "INR"))
label("VR", *track_end(quad_top, "u", "VR", False))
label("VDA", *track_end(ota_n, "u", "VDA", False))
label("PB", *track_end(pmos_row, "u", "PB", False))
label("IBIAS", *track_end(casc_row, "u", "IBIAS"))
label("AVSS", avss_x, ring.bottom + 5.0, "Metal3")
label("AVDD", avdd_x, avdd_track, "Metal3")

out = os.path.join("build", "layout", "core.gds")
os.makedirs(os.path.dirname(out), exist_ok=True)
ly.write(out)
print(f"core {bbox.width():.1f} x {bbox.height():.1f} um, ring {width:.1f} x {height:.1f} um")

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
