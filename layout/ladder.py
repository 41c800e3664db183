import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from parts import Drawing

d = Drawing("ladder")

STUB = 0.2       # first-metal stub
TRACK = 0.3      # second-metal track
RISER = 0.2      # second- and third-metal risers
PITCH = 0.6      # track pitch
UNIT_PITCH = 1.36
STRIPE_PITCH = 1.7
RING = 0.78


def schematic_pieces():
    text = open(os.path.join("spice", "ladder.spice")).read()
    pieces = {}
    for name, l, b, ps in re.findall(r"^XR([ABCD])1 .* rppd w=1u l=(\S+)u b=(\d+) ps=(\S+)u", text, re.M):
        pieces[name] = {"l": float(l), "b": int(b), "ps": float(ps)}
    unit = float(re.search(r"^XRT1 .* l=(\S+)u", text, re.M).group(1))
    return pieces, unit


def via(bottom, top, x, y, cuts=1):
    d.stack(bottom, top, x, y, cuts, cuts)


def via13(x, y, patch):
    # a single cut's second-metal pad is under the minimum area (M2.d): lengthen it
    via("Metal1", "Metal3", x, y)
    d.rect("Metal2", x - 0.145, y - 0.1, x + 0.145, y + (0.4 if patch == "up" else -0.4))


def vline(metal, x, y0, y1, width):
    d.rect(metal, x - width / 2, y0, x + width / 2, y1)


def hline(metal, y, x0, x1, width):
    d.rect(metal, x0, y - width / 2, x1, y + width / 2)


pieces, unit_length = schematic_pieces()


# outer stretches: bent pieces side by side, mirrored so that every head faces the units
ORDER = [("A", "AVSS", "VR"), ("B", "VR", "T0"), ("D", "VREF", "VB"), ("C", "VB", "T31")]
stripe_x = 2.0
tallest = max(p["l"] for p in pieces.values())
heads_y = RING + 1.0 + 1.2 + tallest
ends = {}
stripe = 0
for name, first, last in ORDER:
    p = pieces[name]
    x = stripe_x + STRIPE_PITCH * stripe
    d.place("rppd", {"w": "1u", "l": f"{p['l']}u", "b": p["b"], "ps": f"{p['ps']}u"}, x, heads_y, mirror=True)
    ends.setdefault(first, []).append(x + 0.5)
    ends.setdefault(last, []).append(x + STRIPE_PITCH * p["b"] + 0.5)
    stripe += p["b"] + 1
    # pieces stand closer than their own stripes, so that the salicide blocks merge (Sal.b)
    stripe_x -= STRIPE_PITCH - UNIT_PITCH


vb_y = heads_y + 1.0
vr_y = heads_y + 1.6
t0_y = heads_y + 2.2
head_mid = heads_y + 0.28

# joints between pieces
for net in ("VR", "VB"):
    a, b = ends[net]
    d.rect("Metal1", a - 0.48, heads_y + 0.13, b + 0.48, heads_y + 0.43)
vr_x = sum(ends["VR"]) / 2
vb_x = sum(ends["VB"]) / 2
vline("Metal1", vr_x, head_mid, vr_y, STUB)
via("Metal1", "Metal2", vr_x, vr_y)
vline("Metal1", vb_x, head_mid, vb_y, STUB)
via("Metal1", "Metal2", vb_x, vb_y)

# AVSS end to the ring, VREF down to the bottom edge
d.rect("Metal1", RING - 0.2, heads_y + 0.13, ends["AVSS"][0] + 0.48, heads_y + 0.43)
vref_x = ends["VREF"][0]
via13(vref_x, head_mid, "down")
vline("Metal3", vref_x, head_mid, RISER / 2, RISER)


# threshold units: one row in order, a dummy at each end, joined head to head in a serpentine
units_x = 2.0
units_y = t0_y + 1.2
units_top = units_y + unit_length
for k in range(33):
    d.place("rppd", {"w": "1u", "l": f"{unit_length}u"}, units_x + UNIT_PITCH * k, units_y)


def unit_x(k):
    return units_x + UNIT_PITCH * k


bottom_head = (units_y - 0.43, units_y - 0.13)
top_head = (units_top + 0.13, units_top + 0.43)
for c in range(1, 31):
    y0, y1 = top_head if c % 2 else bottom_head
    d.rect("Metal1", unit_x(c) + 0.02, y0, unit_x(c + 1) + 0.98, y1)

# dummies tied to the ring at both heads
for y0, y1 in (bottom_head, top_head):
    d.rect("Metal1", RING - 0.2, y0, unit_x(0) + 0.98, y1)


def even_tap_x(c):
    return unit_x(c) + 1.35


def odd_tap_x(c):
    return unit_x(c) + 1.01


# T0 and T31 leave the row's ends for the outer pieces
d.rect("Metal1", even_tap_x(0) - 0.145, bottom_head[0], unit_x(1) + 0.5, bottom_head[1])
d.rect("Metal1", unit_x(31) + 0.5, top_head[0], odd_tap_x(31) + 0.145, top_head[1])
vline("Metal1", ends["T0"][0], head_mid, t0_y, STUB)
via("Metal1", "Metal2", ends["T0"][0], t0_y)
hline("Metal2", t0_y, even_tap_x(0) - RISER / 2, ends["T0"][0], TRACK)

t31_x = unit_x(32) + 1.68
top_mid = (top_head[0] + top_head[1]) / 2
via("Metal1", "Metal2", odd_tap_x(31), top_mid)
d.wire("Metal2", [(odd_tap_x(31), top_mid), (t31_x, top_mid), (t31_x, t0_y), (ends["T31"][0], t0_y)], RISER)
vline("Metal1", ends["T31"][0], head_mid, t0_y, STUB)
via("Metal1", "Metal2", ends["T31"][0], t0_y)


# selector: leaves over the taps, the inner levels in a second row in tree order
leaf_y = units_top + 1.9
taps_y = units_top + 0.85
channel = {name: leaf_y + 1.5 + PITCH * k for k, name in
           enumerate(["TB0", "TRIM0", "L3", "L2", "L1", "L0", "VTH"])}
inner_y = leaf_y + 1.5 + PITCH * 7
for k in range(1, 5):
    channel[f"TB{k}"] = inner_y + 1.5 + PITCH * (2 * k - 2)
    channel[f"TRIM{k}"] = inner_y + 1.5 + PITCH * (2 * k - 1)

lines = {}


def tap_line(net, x):
    lines.setdefault(net, []).append(x)


# two NMOS on one output diffusion, with the A0, Y and A1 strips at 0.51 um pitch
def mux(position, y):
    x0 = unit_x(position) + 1.2
    for k in range(2):
        d.place("nmos", {"w": "0.5u", "l": "0.13u", "ng": 1}, x0 + 0.51 * k, y)
        gate = x0 + 0.405 + 0.51 * k
        d.rect("GatPoly", gate - 0.15, y + 0.68, gate + 0.15, y + 0.98)
        d.rect("Cont", gate - 0.08, y + 0.75, gate + 0.08, y + 0.91)
    return x0 + 0.15, x0 + 0.66, x0 + 1.17


def gates(position, y, level):
    x0 = unit_x(position) + 1.2
    for net, gate in ((f"TB{level}", x0 + 0.405), (f"TRIM{level}", x0 + 0.915)):
        vline("Metal1", gate, y + 0.7, channel[net], STUB)
        via("Metal1", "Metal2", gate, channel[net])
        tap_line(net, gate)


def down(x, top, net):
    vline("Metal1", x, top, channel[net], STUB)
    via("Metal1", "Metal2", x, channel[net])


# leaves: the even tap rises in second metal from its bottom joint, the odd one in first metal
outputs = {}
for i in range(16):
    position = 2 * i
    a0, y, a1 = mux(position, leaf_y)
    gates(position, leaf_y, 0)
    bottom_mid = (bottom_head[0] + bottom_head[1]) / 2
    via("Metal1", "Metal2", a0, bottom_mid)
    vline("Metal2", a0, t0_y - TRACK / 2 if i == 0 else bottom_mid, taps_y, RISER)
    via("Metal1", "Metal2", a0, taps_y)
    vline("Metal1", a0, taps_y, leaf_y, STUB)
    vline("Metal1", a1, top_mid, leaf_y, STUB)
    vline("Metal1", y, leaf_y, taps_y, STUB)
    via13(y, taps_y, "up")
    vline("Metal3", y, taps_y, channel["L0"], RISER)
    via("Metal2", "Metal3", y, channel["L0"])
    outputs[position] = y

# inner levels: level k sits at positions 2^k (2j + 1) - 1, its children 2^(k-1) to each side
for level in range(1, 5):
    span = 2 ** (level - 1)
    for position in range(2 ** level - 1, 31, 2 ** (level + 1)):
        a0, y, a1 = mux(position, inner_y)
        gates(position, inner_y, level)
        source = f"L{level - 1}"
        target = "VTH" if level == 4 else f"L{level}"
        down(a0, inner_y, source)
        down(a1, inner_y, source)
        down(y, inner_y, target)
        hline("Metal2", channel[source], outputs[position - span], a0, TRACK)
        hline("Metal2", channel[source], a1, outputs[position + span], TRACK)
        outputs[position] = y
vth_x = outputs[15]


# substrate ties over the selector, then the TRIM inverters with their n-well
ties_y = channel["TRIM4"] + 0.6
n_y = ties_y + 0.78 + 0.42
p_y = n_y + 1.5
ntap_y = p_y + 0.6 + 0.6
inverter_x = [unit_x(32) + 0.5 - 1.6 * k for k in range(5)]
for k, x in enumerate(inverter_x):
    d.place("nmos", {"w": "0.3u", "l": "0.13u", "ng": 1}, x, n_y)
    d.place("pmos", {"w": "0.6u", "l": "0.13u", "ng": 1}, x, p_y)
    d.rect("GatPoly", x + 0.34, n_y + 0.48, x + 0.47, p_y - 0.18)
    d.rect("GatPoly", x - 0.05, n_y + 0.75, x + 0.47, n_y + 1.05)
    d.rect("Cont", x + 0.02, n_y + 0.82, x + 0.18, n_y + 0.98)
    d.rect("Metal1", x - 0.045, n_y + 0.73, x + 0.245, n_y + 1.07)
    d.rect("Metal1", x + 0.58, n_y, x + 0.74, p_y + 0.6)
    vline("Metal1", x + 0.15, n_y + 0.15, ties_y + 0.5, STUB)
    vline("Metal1", x + 0.15, p_y + 0.45, ntap_y + 0.5, STUB)
    via13(x + 0.1, n_y + 0.9, "up")
    via13(x + 0.66, n_y + 0.45, "down")
    vline("Metal3", x + 0.1, n_y + 0.9, channel[f"TRIM{k}"], RISER)
    via("Metal2", "Metal3", x + 0.1, channel[f"TRIM{k}"])
    vline("Metal3", x + 0.66, n_y + 0.45, channel[f"TB{k}"], RISER)
    via("Metal2", "Metal3", x + 0.66, channel[f"TB{k}"])
    tap_line(f"TB{k}", x + 0.66)

well_left = inverter_x[-1] - 1.3
well_right = inverter_x[0] + 0.81 + 1.3
d.place("ntap1", {"w": f"{round(well_right - well_left - 2.6, 3)}u", "l": "1u"}, well_left + 1.3, ntap_y)
d.rect("NWell", well_left, p_y - 0.31, well_right, ntap_y + 1.0 + 1.3)


# outline: the ring sits outside everything drawn so far
inner = d.top.dbbox()
right = max(inner.right, well_right) + 0.6 + RING
top = inner.top + 0.6 + RING
for net in ("TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "VTH"):
    tap_line(net, right)
tap_line("VTH", vth_x)
for net, xs in lines.items():
    hline("Metal2", channel[net], min(xs), min(max(xs), right - TRACK / 2), TRACK)

# unit row dummies on the right to the ring
for y0, y1 in (bottom_head, top_head):
    d.rect("Metal1", unit_x(32) + 0.02, y0, right - RING + 0.2, y1)

d.place("ptap1", {"w": f"{round(right - 2 * RING, 3)}u", "l": "0.78u"}, RING, ties_y)
d.rect("Metal1", RING - 0.2, ties_y + 0.14, right - RING + 0.2, ties_y + 0.64)

d.place("ptap1", {"w": f"{round(right, 3)}u", "l": f"{RING}u"}, 0, 0)
d.place("ptap1", {"w": f"{round(right, 3)}u", "l": f"{RING}u"}, 0, top - RING)
for x in (0, right - RING):
    d.place("ptap1", {"w": f"{RING}u", "l": f"{round(top - 2 * RING, 3)}u"}, x, RING)
d.rect("Metal1", 0.14, 0.14, right - 0.14, 0.64)
d.rect("Metal1", 0.14, top - 0.64, right - 0.14, top - 0.14)
d.rect("Metal1", 0.14, 0.14, 0.64, top - 0.14)
d.rect("Metal1", right - 0.64, 0.14, right - 0.14, top - 0.14)


# VB decoupling over the string: top plate on VB from the end of its track, bottom plate to the ring
cap_x, cap_y = 3.0, 2.0
d.place("cmim", {"w": "32u", "l": "32u"}, cap_x, cap_y)
stack_x = cap_x + 32 + 2.2
hline("Metal2", vb_y, TRACK / 2, stack_x, TRACK)
via("Metal2", "TopMetal1", stack_x, vb_y, 2)
d.rect("TopMetal1", cap_x + 31.0, vb_y - 0.9, stack_x + 0.82, vb_y + 0.9)
via("Metal1", "Metal5", RING / 2, 12.0, 2)
d.rect("Metal5", 0.04, 11.5, cap_x, 12.5)


# ports
hline("Metal2", vr_y, TRACK / 2, vr_x, TRACK)
d.pin("VB", "Metal2", 0.0, vb_y - 0.15, 0.6, vb_y + 0.15)
d.pin("VR", "Metal2", 0.0, vr_y - 0.15, 0.6, vr_y + 0.15)
d.pin("VREF", "Metal3", vref_x - 0.1, 0.0, vref_x + 0.1, 0.6)
for net in ("TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "VTH"):
    d.pin(net, "Metal2", right - 0.6, channel[net] - 0.15, right, channel[net] + 0.15)
avss_x = RING / 2
via13(avss_x, top - 2.0, "down")
d.pin("AVSS", "Metal3", avss_x - 0.145, top - 2.3, avss_x + 0.145, top - 1.7)
avdd_x = well_right - 2.0
via13(avdd_x, ntap_y + 0.5, "down")
d.pin("AVDD", "Metal3", avdd_x - 0.145, ntap_y + 0.2, avdd_x + 0.145, ntap_y + 0.8)

box = d.boundary()
out = os.path.join("build", "layout", "ladder.gds")
os.makedirs(os.path.dirname(out), exist_ok=True)
d.write(out)
print(f"ladder {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um^2")
