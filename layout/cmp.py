import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from parts import Drawing  # noqa: E402

d = Drawing("cmp")

PITCH = 0.6
TRACK = 0.3
STUB = 0.26
RISER = 0.3

# the block is mirrored about y = 0: the INP half above, the INN half below
SWAP = {"INP": "INN", "PN": "PP", "X2": "X1", "O2": "O1", "S_N": "R_N", "Q": "QB", "LA": "LB"}
SWAP.update({b: a for a, b in SWAP.items()})


def net_of(name, side):
    return name if side > 0 else SWAP.get(name, name)


# device geometry from the kit's PCells
GEOMETRY = {}


def geometry(kind, w, l):
    key = (kind, w, l)
    if key not in GEOMETRY:
        cell = d.layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": "1"})
        active = d.boxes(cell, "Activ")
        strips = sorted({round((b[0] + b[2]) / 2, 3) for b in d.boxes(cell, "Metal1")})
        gate = d.boxes(cell, "GatPoly")[0]
        GEOMETRY[key] = {"width": max(b[2] for b in active), "height": max(b[3] for b in active),
                         "strips": strips, "gate": (gate[0], gate[2]), "poly": (gate[1], gate[3])}
        d.layout.delete_cell(cell.cell_index())
    return GEOMETRY[key]


def mos(name, kind, w, l, left, gate, right):
    return {"name": name, "kind": kind, "w": w, "l": l, "nets": (left, gate, right)}


# rows of the top half: the P row's sources and drains face the axis and its gates face
# outwards; the N row the other way round
LATCH_P = [mos("XM2", "pmos", 2, 0.5, "TAIL", "PN", "X2"),
           mos("XM4", "pmos", 1, 0.3, "X2", "O1", "O2")]
LATCH_N = [mos("XR2", "nmos", 0.3, 0.13, "X2", "CLKB", "AVSS"),
           mos("XM6", "nmos", 0.5, 0.3, "AVSS", "O1", "O2"),
           mos("XR4", "nmos", 0.3, 0.13, "O2", "CLKB", "AVSS")]
SR_P = [mos("XI2P", "pmos", 1, 0.13, "AVDD", "O2", "S_N"),
        mos("XL1P1", "pmos", 0.5, 0.13, "AVDD", "S_N", "Q"),
        mos("XL1P2", "pmos", 0.5, 0.13, "Q", "QB", "AVDD")]
SR_N = [mos("XI2N", "nmos", 0.15, 0.5, "AVSS", "O2", "S_N"),
        mos("XL1N2", "nmos", 0.5, 0.13, "AVSS", "S_N", "LA"),
        mos("XL1N1", "nmos", 0.5, 0.13, "LA", "QB", "Q")]
CLOCK_P = [mos("XB3P", "pmos", 1, 0.13, "CLKB", "CK2", "AVDD"),
           mos("XB2P", "pmos", 0.5, 0.13, "AVDD", "CK1", "CK2"),
           mos("XB1P", "pmos", 0.5, 0.13, "CK1", "CLK", "AVDD")]
CLOCK_N = [mos("XB3N", "nmos", 0.6, 0.13, "CLKB", "CK2", "AVSS"),
           mos("XB2N", "nmos", 0.3, 0.13, "AVSS", "CK1", "CK2"),
           mos("XB1N", "nmos", 0.3, 0.13, "CK1", "CLK", "AVSS")]
# drawn in the lower half, so named after the upper half's nets like every row
OUT_P = [mos("XOP", "pmos", 1, 0.13, "FLAG", "Q", "AVDD")]
OUT_N = [mos("XON", "nmos", 0.5, 0.13, "FLAG", "Q", "AVSS")]

GAP = 0.7


def pack(items, x):
    for it in items:
        it["x"] = x
        x += geometry(it["kind"], it["w"], it["l"])["width"] + GAP
    return x - GAP


# axis row: preamplifier pair A B B A between dummies, latch tail, preamplifier tail
UNIT_PITCH = geometry("pmos", 2, 1)["width"] + 0.36
PAIR_X = 4.0
PAIR = [("dummy", "AVDD", "AVDD", "AVDD"), ("A", "TP", "INP", "PN"), ("B", "TP", "INN", "PP"),
        ("B", "PP", "INN", "TP"), ("A", "PN", "INP", "TP"), ("dummy", "AVDD", "AVDD", "AVDD")]
XMT_X = PAIR_X + 6 * UNIT_PITCH + 2.0
XPT_X = XMT_X + geometry("pmos", 1, 0.5)["width"] + 1.2
XPT_WIDTH = geometry("pmos", 4, 4)["width"]

# columns of the two outer rows, right of the load resistors
COLUMN_X = XPT_X + 1.4
latch_end = max(pack(LATCH_P, COLUMN_X), pack(LATCH_N, COLUMN_X))
X_LANE = latch_end + 0.5
O_LANES = (X_LANE + 1.2, X_LANE + 1.8)
sr_x = O_LANES[1] + 1.0
sr_end = max(pack(SR_P, sr_x), pack(SR_N, sr_x))
clock_x = sr_end + 2.4
clock_end = max(pack(CLOCK_P, clock_x), pack(CLOCK_N, clock_x), pack(OUT_P, clock_x),
                pack(OUT_N, clock_x))
NTAPS_AXIS = [PAIR_X + 6 * UNIT_PITCH + 0.4, XPT_X + XPT_WIDTH + 0.9, clock_x + 1.0]
RIGHT = clock_end + 2.4

# what reaches each channel: (channel, side, net, x)
hits = []
stubs = []


def terminals(row, items, side):
    for it in items:
        g = geometry(it["kind"], it["w"], it["l"])
        left, gate, right = it["nets"]
        for sx, net in zip(g["strips"], (left, right)):
            x = it["x"] + sx
            if net == "AVSS" and row == "n":
                stubs.append(("ring", side, net, x, row))
            else:
                channel = "c1" if row == "p" else "c3"
                stubs.append((channel, side, net_of(net, side), x, row))
        gx = it["x"] + (g["gate"][0] + g["gate"][1]) / 2
        stubs.append(("c2", side, net_of(gate, side), gx, row))


for side in (1, -1):
    terminals("p", LATCH_P + SR_P, side)
    terminals("n", LATCH_N + SR_N, side)
terminals("p", CLOCK_P, 1)
terminals("n", CLOCK_N, 1)
terminals("p", OUT_P, -1)
terminals("n", OUT_N, -1)

pair_geometry = geometry("pmos", 2, 1)
for k, (kind, left, gate, right) in enumerate(PAIR):
    x = PAIR_X + k * UNIT_PITCH
    side = -1 if kind == "B" else 1
    for sx, net in zip(pair_geometry["strips"], (left, right)):
        for s in ((1, -1) if kind == "dummy" else (side,)):
            stubs.append(("c1", s, net, x + sx, "axis"))
    gx = x + sum(pair_geometry["gate"]) / 2
    for s in ((1, -1) if kind == "dummy" else (side,)):
        stubs.append(("c1", s, gate, gx, "axis"))

xpt = geometry("pmos", 4, 4)
xmt = geometry("pmos", 1, 0.5)
for s in (1, -1):
    stubs.append(("c1", s, "AVDD", XPT_X + xpt["strips"][0], "axis"))
    stubs.append(("c1", s, "TP", XPT_X + xpt["strips"][1], "axis"))
    stubs.append(("c1", s, "AVDD", XMT_X + xmt["strips"][0], "axis"))
    stubs.append(("c1", s, "TAIL", XMT_X + xmt["strips"][1], "axis"))
    for x in NTAPS_AXIS:
        stubs.append(("c1", s, "AVDD", x + 0.5, "axis"))
stubs.append(("c1", 1, "PB", XPT_X + sum(xpt["gate"]) / 2, "axis"))

for channel, side, net, x, _ in stubs:
    if channel != "ring":
        hits.append((channel, side, net, x))


# risers in third metal: (net, x, [(channel, side)])
risers = []


def riser(net, x, ends):
    risers.append((net, x, ends))
    for channel, side in ends:
        hits.append((channel, side, net, x))


def device(name):
    for it in LATCH_P + LATCH_N + SR_P + SR_N + CLOCK_P + CLOCK_N + OUT_P + OUT_N:
        if it["name"] == name:
            return it
    raise KeyError(name)


def right_of(name, by=0.35):
    it = device(name)
    return it["x"] + geometry(it["kind"], it["w"], it["l"])["width"] + by


for side in (1, -1):
    riser(net_of("PN", side), device("XM2")["x"] - 0.6, [("c1", side), ("c2", side)])
    riser(net_of("X2", side), X_LANE, [("c1", side), ("c3", side)])
    riser(net_of("S_N", side), right_of("XI2P", 0.3), [("c1", side), ("c2", side), ("c3", side)])
    for channel in ("c1", "c2", "c3"):
        hits.append((channel, side, net_of("O2", side), O_LANES[0]))
    hits.append(("c2", -side, net_of("O2", side), O_LANES[1]))
    riser(net_of("Q", side), right_of("XL1P2", 0.3 if side > 0 else 1.3),
          [("c1", side), ("c3", side), ("c2", -side)] + ([("c2", side)] if side < 0 else []))
# the clock reaches the resets on one track in each half, and the latch's tail from the
# resets' riser along the axis
XMT_GATE = XMT_X + sum(xmt["gate"]) / 2
hits.append(("axis", 1, "CLKB", XMT_GATE))
riser("CLKB", device("XM6")["x"] + 0.2, [("c2", 1), ("c2", -1), ("axis", 1)])
riser("CLKB", device("XB3P")["x"] - 0.5, [("c1", 1), ("c3", 1), ("c2", 1), ("c2", -1)])
riser("CK2", right_of("XB3P", 0.3), [("c1", 1), ("c2", 1), ("c3", 1)])
riser("CK1", right_of("XB2P", 0.3), [("c1", 1), ("c2", 1), ("c3", 1)])
riser("FLAG", right_of("XOP", 0.3), [("c1", -1), ("c3", -1)])
riser("AVDD", RIGHT - 0.8, [("c1", 1), ("c1", -1)])
hits.append(("c2", 1, "CLK", RIGHT + 1.0))
hits.append(("c3", -1, "FLAG", RIGHT + 1.0))
hits.append(("c1", 1, "INP", -1.0))
hits.append(("c1", -1, "INN", -1.0))
hits.append(("c1", 1, "PB", -1.0))


# load resistors: two series pieces each, A B B A from the top, heads on the left; the
# joints and PN/PP run down lanes of third metal left of the heads
# two pieces of four 13.08 um segments have the effective length of the schematic's eight
# 13 um segments, as the two together have one bend fewer
RES_LENGTH = 13.08
HEAD_X = 3.6
LANES = {"PN": HEAD_X - 1.0, "MIDB": HEAD_X - 1.6, "MIDA": HEAD_X - 2.2}
for side in (1, -1):
    hits.append(("c1", side, net_of("PN", side), LANES["PN"]))

# input caps' top plates reach their tracks below them
CAP_X = 3.2
INPUT_STACK_X = CAP_X + 7.0
for side in (1, -1):
    hits.append(("c1", side, net_of("INP", side), INPUT_STACK_X))
# the preamplifier's and the latch's caps sit over the risers of their nets
PN_X = device("XM2")["x"] - 0.6
Q_X = {1: right_of("XL1P2", 0.3), -1: right_of("XL1P2", 1.3)}
SMALL_CAP_X = max(PN_X - 2.5, CAP_X + 12.0 + 1.7)
SR_CAP_X = (Q_X[1] + Q_X[-1]) / 2 - 2.0


# slots: nets share a slot where their spans stay apart
spans = {}
for channel, side, net, x in hits:
    key = (channel, net_of(net, side))
    a, b = spans.get(key, (x, x))
    spans[key] = (min(a, x), max(b, x))

# stubs enter a channel from both sides: nets met only from the inner side take the inner
# slots, nets met from both sides the middle ones in the order given, the rest the outer
# ones, so that no stub runs past the end of another net's stub
origins = {}
for channel, side, net, x, row in stubs:
    origins.setdefault((channel, net_of(net, side)), set()).add(row)
INNER = {"c1": "axis", "c2": "p", "c3": "n"}
BOTH = {"c1": ["TAIL", "AVDD"], "c2": [], "c3": []}
# PB, only in the upper half, is kept away from INP and PN
INNER_ORDER = {"c1": ["PB", "INP", "TP", "PN"], "c2": [], "c3": []}


def rank(channel, net):
    rows = origins.get((channel, net), set())
    if rows == {INNER[channel]}:
        order = INNER_ORDER[channel]
        return (0, order.index(net) if net in order else len(order))
    if len(rows) == 2:
        order = BOTH[channel]
        return (1, order.index(net) if net in order else len(order))
    return (2, 0)


slots = {}
for channel in ("c1", "c2", "c3"):
    nets = sorted((net for ch, net in spans if ch == channel), key=lambda n: rank(channel, n))
    taken, floor, group = [], 0, None
    for net in nets:
        if rank(channel, net) != group:
            group, floor = rank(channel, net), len(taken)
        a, b = spans[(channel, net)]
        for k in range(floor, len(taken)):
            if all(b + 0.8 < p or a - 0.8 > q for p, q in taken[k]):
                taken[k].append((a, b))
                slots[(channel, net)] = k
                break
        else:
            taken.append([(a, b)])
            slots[(channel, net)] = len(taken) - 1
    slots[channel] = len(taken)


# heights of the top half
AXIS_TOP = 2.0
C1 = AXIS_TOP + 1.2
C1_LAST = C1 + PITCH * (slots["c1"] - 1)
P_Y = C1_LAST + 1.0
P_TOP = P_Y + 2.0
C2 = P_TOP + 1.1
C2_LAST = C2 + PITCH * (slots["c2"] - 1)
N_Y = C2_LAST + 1.1
N_TOP = N_Y + 0.6
C3 = N_TOP + 0.8
C3_LAST = C3 + PITCH * (slots["c3"] - 1)
RES_Y = C1_LAST + 0.8
RING_Y = max(C3_LAST + 0.7, RES_Y + 6.8, C1 + PITCH * slots[("c1", "INP")] + 13.0)
BASE = {"c1": C1, "c2": C2, "c3": C3}
LEFT = -1.6
RING_LEFT = LEFT
RING_RIGHT = RIGHT + 1.6


def track_y(channel, side, net):
    if channel == "axis":
        return 0.0
    return side * (BASE[channel] + PITCH * slots[(channel, net_of(net, side))])


def flip(box, side):
    x0, y0, x1, y1 = box
    return (x0, y0, x1, y1) if side > 0 else (x0, -y1, x1, -y0)


def rect(layer, x0, y0, x1, y1, side=1):
    d.rect(layer, *flip((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)), side))


vias = []


def via1(x, y):
    # one cut where two stubs of a net land side by side
    if any(abs(x - a) < 0.41 and abs(y - b) < 0.41 for a, b in vias):
        return
    vias.append((x, y))
    d.rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via2(x, y):
    d.rect("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


metal1 = []


# stubs and pads are given in the upper half's coordinates and drawn on either side
def stub(x, y_from, y_to, net, side):
    rect("Metal1", x - STUB / 2, y_from, x + STUB / 2, y_to, side)
    ys = sorted((side * y_from, side * y_to))
    metal1.append((x - STUB / 2, ys[0], x + STUB / 2, ys[1], net))


def gate_contact(x, edge, half, up, net, side, y_to):
    sign = 1 if up else -1
    rect("GatPoly", x - half, edge - sign * 0.01, x + half, edge + sign * 0.52, side)
    rect("Cont", x - 0.08, edge + sign * 0.22, x + 0.08, edge + sign * 0.38, side)
    stub(x, edge + sign * 0.17, y_to, net, side)


def to_track(channel, net, side, x, y_from):
    y = abs(track_y(channel, side, net))
    end = y + TRACK / 2 if y > y_from else y - TRACK / 2
    stub(x, y_from, end, net, side)
    via1(x, side * y)


# devices of the outer rows
def draw_row(items, row, side):
    for it in items:
        g = geometry(it["kind"], it["w"], it["l"])
        w = g["height"]
        y0 = P_Y if row == "p" else N_Y
        y = y0 if side > 0 else -y0 - w
        d.place(it["kind"], {"w": f"{it['w']}u", "l": f"{it['l']}u", "ng": 1}, it["x"], y)
        left, gate, right = it["nets"]
        for sx, net in zip(g["strips"], (left, right)):
            x = it["x"] + sx
            real = net_of(net, side)
            if row == "p":
                to_track("c1", real, side, x, y0 + 0.1)
            elif net == "AVSS":
                stub(x, y0 + w - 0.1, RING_Y + 0.4, "AVSS", side)
            else:
                to_track("c3", real, side, x, y0 + w - 0.1)
        gx = it["x"] + (g["gate"][0] + g["gate"][1]) / 2
        half = max(0.15, (g["gate"][1] - g["gate"][0]) / 2)
        real = net_of(gate, side)
        y_gate = abs(track_y("c2", side, real))
        end = y_gate + TRACK / 2 if row == "p" else y_gate - TRACK / 2
        if row == "p":
            gate_contact(gx, y0 + g["poly"][1], half, True, real, side, end)
        else:
            gate_contact(gx, y0 + g["poly"][0], half, False, real, side, end)
        via1(gx, side * y_gate)


for side in (1, -1):
    draw_row(LATCH_P + SR_P, "p", side)
    draw_row(LATCH_N + SR_N, "n", side)
draw_row(CLOCK_P, "p", 1)
draw_row(CLOCK_N, "n", 1)
draw_row(OUT_P, "p", -1)
draw_row(OUT_N, "n", -1)


# axis row
def axis_device(kind, w, l, x, nets_up, nets_down):
    g = geometry(kind, w, l)
    d.place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": 1}, x, -w / 2)
    gx = x + (g["gate"][0] + g["gate"][1]) / 2
    half = max(0.15, (g["gate"][1] - g["gate"][0]) / 2)
    for side, nets in ((1, nets_up), (-1, nets_down)):
        if nets is None:
            continue
        left, gate, right = nets
        for sx, net in zip(g["strips"], (left, right)):
            if net is not None:
                to_track("c1", net, side, x + sx, w / 2)
        if gate is not None:
            y = abs(track_y("c1", side, gate))
            gate_contact(gx, w / 2 + g["poly"][1] - w, half, True, gate, side, y + TRACK / 2)
            via1(gx, side * y)


for k, (kind, left, gate, right) in enumerate(PAIR):
    x = PAIR_X + k * UNIT_PITCH
    nets = (left, gate, right)
    if kind == "dummy":
        axis_device("pmos", 2, 1, x, nets, nets)
    elif kind == "A":
        axis_device("pmos", 2, 1, x, nets, None)
    else:
        axis_device("pmos", 2, 1, x, None, nets)
axis_device("pmos", 4, 4, XPT_X, ("AVDD", "PB", "TP"), ("AVDD", None, "TP"))
axis_device("pmos", 1, 0.5, XMT_X, ("AVDD", None, "TAIL"), ("AVDD", None, "TAIL"))
# the latch tail's gate is contacted at both ends, so that its clock wiring is symmetric
edge = 0.5 + xmt["poly"][1] - 1.0
for side in (1, -1):
    rect("GatPoly", XMT_GATE - 0.25, edge - 0.01, XMT_GATE + 0.25, edge + 0.52, side)
    rect("Cont", XMT_GATE - 0.08, edge + 0.22, XMT_GATE + 0.08, edge + 0.38, side)
    stub(XMT_GATE, edge + 0.43, 0.0, "CLKB", side)
via1(XMT_GATE, 0.0)

for x in NTAPS_AXIS:
    d.place("ntap1", {"w": "1u", "l": "1u"}, x, -0.5)
    for side in (1, -1):
        to_track("c1", "AVDD", side, x + 0.5, 0.4)


# load resistors
def resistor(y_bottom, side):
    params = {"w": "0.5u", "l": f"{RES_LENGTH}u", "b": 3}
    if side > 0:
        cell, trans = d.place("rhigh", params, HEAD_X + 0.28, y_bottom + 2.74, rot=270)
    else:
        cell, trans = d.place("rhigh", params, HEAD_X + 0.28, -y_bottom - 2.74, rot=90,
                              mirror=True)
    heads = [((b[0] + b[2]) / 2, (b[1] + b[3]) / 2) for b in d.boxes(cell, "Metal1", trans)]
    return sorted(heads, key=lambda h: abs(h[1]))


def lane_stack(x, y, lane_x):
    d.stack("Metal1", "Metal2", x, y, columns=1, rows=1)
    d.wire("Metal2", [(lane_x, y), (x, y)], TRACK)
    via2(lane_x, y)


b1, a1 = resistor(RES_Y, 1), resistor(RES_Y + 3.4, 1)
b2, a2 = resistor(RES_Y, -1), resistor(RES_Y + 3.4, -1)
lane_ends = {"MIDA": [], "MIDB": [], "PN": [], "PP": []}

# XRL1 runs PN, A1, MIDA, A2, AVSS and XRL2 PP, B2, MIDB, B1, AVSS
for (x, y), net in [(a1[0], "PN"), (a1[1], "MIDA"), (a2[0], "MIDA"), (b1[0], "MIDB"),
                    (b2[1], "MIDB"), (b2[0], "PP")]:
    lane = LANES["PN"] if net in ("PN", "PP") else LANES[net]
    lane_stack(x, y, lane)
    lane_ends[net].append(y)
for x, y in (b1[1], a2[1]):
    rect("Metal1", RING_LEFT + 0.3, y - 0.15, x, y + 0.15)
lane_ends["PN"].append(track_y("c1", 1, "PN"))
lane_ends["PP"].append(track_y("c1", -1, "PP"))

m3 = []


def metal3(net, x, y0, y1):
    rect("Metal3", x - RISER / 2, min(y0, y1) - 0.15, x + RISER / 2, max(y0, y1) + 0.15)
    m3.append((x - RISER / 2, min(y0, y1) - 0.15, x + RISER / 2, max(y0, y1) + 0.15, net))


for net, ys in lane_ends.items():
    x = LANES["PN"] if net in ("PN", "PP") else LANES[net]
    metal3(net, x, min(ys), max(ys))
    for y in ys:
        via2(x, y)

# PP comes from an inner piece and PN from an outer one: PP's lane runs on as far as PN's
metal3("PP", LANES["PN"], min(lane_ends["PP"]), -a1[0][1])


# risers
for net, x, ends in risers:
    ys = [track_y(channel, side, net) for channel, side in ends]
    metal3(net, x, min(ys), max(ys))
    for y in ys:
        via2(x, y)


def via3(x, y):
    d.rect("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# O2 and O1 swap lanes right at the axis (O2 hops over in fourth metal, O1 in second), so
# that each half has its own net on the inner lane and the clock couples to both alike: a
# swap 2 um above the axis left O1 0.06 to 0.1 fF more clock coupling, which the extracted
# ramp read as -2 mV of offset at fast
inner, outer = O_LANES
own = {s: [track_y(c, s, net_of("O2", s)) for c in ("c1", "c2", "c3")] for s in (1, -1)}
other = {s: track_y("c2", -s, net_of("O2", s)) for s in (1, -1)}
metal3("O2", inner, 0.3, max(own[1]))
metal3("O2", outer, -0.9, other[1])
via3(inner, 0.3)
via3(outer, -0.9)
d.wire("Metal4", [(inner, 0.3), (outer, 0.3), (outer, -0.9)], 0.3)
metal3("O1", inner, -0.3, min(own[-1]))
metal3("O1", outer, -0.3, other[-1])
d.wire("Metal2", [(inner, -0.3), (outer, -0.3)], TRACK)
for x, y in [(inner, -0.3), (outer, -0.3), (outer, other[1]), (outer, other[-1])]:
    via2(x, y)
for s in (1, -1):
    for y in own[s]:
        via2(inner, y)


# caps: top plates down to their tracks, bottom plates over the ring's stacks
def cap(x, side, size, net, stack_x):
    y_top = RING_Y + 0.1
    y = y_top - size if side > 0 else -y_top
    d.place("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)
    y_track = track_y("c1", side, net)
    edge = y if side > 0 else y + size
    rect("TopMetal1", stack_x - 1.0, min(y_track, edge + 0.5 * side),
         stack_x + 1.0, max(y_track, edge + 0.5 * side))
    via2(stack_x, y_track)
    d.stack("Metal3", "TopMetal1", stack_x, y_track)
    m3.append((stack_x - 0.35, y_track - 0.31, stack_x + 0.35, y_track + 0.31, net))
    ring_mid = side * (RING_Y + 0.39)
    ties = [a for channel, s, net, a, row in stubs if channel == "ring" and s == side]
    spots = [c for c in (x + 0.4 + 0.2 * k for k in range(int(size * 5) - 3))
             if all(abs(c - a) > 0.8 for a in ties)]
    for cx in (spots[0], spots[-1]):
        d.stack("Metal1", "Metal5", cx, ring_mid)
        m3.append((cx - 0.35, ring_mid - 0.31, cx + 0.35, ring_mid + 0.31, "AVSS"))


for side in (1, -1):
    cap(CAP_X, side, 12, net_of("INP", side), INPUT_STACK_X)
    cap(SMALL_CAP_X, side, 5, net_of("PN", side), PN_X)
    cap(SR_CAP_X, side, 4, net_of("Q", side), Q_X[side])


# tracks, each as long as its mirror image so that both halves carry equal wire
extent = {}
for channel, side, net, x in hits:
    key = (channel, side, net)
    a, b = extent.get(key, (x, x))
    extent[key] = (min(a, x), max(b, x))
for (channel, side, net), (a, b) in extent.items():
    if channel != "axis":
        a, b = spans[(channel, net_of(net, side))]
    y = track_y(channel, side, net)
    if a <= -1.0:
        a = LEFT + 0.2
    if b >= RIGHT + 1.0:
        b = RIGHT + 1.4
    if b - a < 0.4:
        a, b = (a + b) / 2 - 0.2, (a + b) / 2 + 0.2
    d.rect("Metal2", a - 0.2, y - TRACK / 2, b + 0.2, y + TRACK / 2)


# wells: the axis band and the band of the P rows
WELL_LEFT = PAIR_X - 0.6
d.rect("NWell", WELL_LEFT, -AXIS_TOP - 0.5, RIGHT - 0.2, AXIS_TOP + 0.5)
d.rect("NWell", COLUMN_X - 0.8, -P_TOP - 0.31, RIGHT - 0.2, P_TOP + 0.31)


# substrate tie ring
width = RING_RIGHT - RING_LEFT
for side in (1, -1):
    y = RING_Y if side > 0 else -RING_Y - 0.78
    d.place("ptap1", {"w": f"{round(width, 3)}u", "l": "0.78u"}, RING_LEFT, y)
    d.rect("Metal1", RING_LEFT + 0.09, y + 0.09, RING_RIGHT - 0.09, y + 0.69)
for x in (RING_LEFT, RING_RIGHT - 0.78):
    d.place("ptap1", {"w": "0.78u", "l": f"{round(2 * RING_Y, 3)}u"}, x, -RING_Y)
    d.rect("Metal1", x + 0.09, -RING_Y - 0.69, x + 0.69, RING_Y + 0.69)


# ports
def port(net, channel, side, at_left):
    y = track_y(channel, side, net)
    x = RING_LEFT if at_left else RING_RIGHT
    d.pin(net, "Metal2", x if at_left else x - 0.6, y - TRACK / 2,
          x + 0.6 if at_left else x, y + TRACK / 2)


port("INP", "c1", 1, True)
port("INN", "c1", -1, True)
port("PB", "c1", 1, True)
port("CLK", "c2", 1, False)
port("FLAG", "c3", -1, False)
d.pin("AVDD", "Metal3", RIGHT - 0.8 - RISER / 2, -1.0, RIGHT - 0.8 + RISER / 2, 1.0)
d.pin("AVSS", "Metal1", RING_LEFT + 0.14, -1.0, RING_LEFT + 0.64, 1.0)


# stubs and risers of different nets kept apart, those of one net joined
def clashes(shapes, space, what, layer):
    shapes = sorted(shapes)
    for k, (a, b, c, e, net) in enumerate(shapes):
        for f, g, h, i, other in shapes[k + 1:]:
            if f > c + space:
                break
            if g < e + space and i > b - space:
                if other != net:
                    print(f"{what} of {net} and {other} meet near ({a:.2f}, {b:.2f})")
                elif c < f and g < e and i > b:
                    d.rect(layer, c - 0.01, max(b, g), f + 0.01, min(e, i))


clashes(metal1, 0.18, "first metal", "Metal1")
clashes(m3, 0.21, "third metal", "Metal3")

box = d.boundary()
out = os.path.join("build", "layout", "cmp.gds")
os.makedirs(os.path.dirname(out), exist_ok=True)
d.write(out)
print(f"cmp {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um^2")
