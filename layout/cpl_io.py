import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from parts import Drawing

UNIT_W = 4.91     # across (x): the widest strip whose PCell keeps its TopMetal1 inside the MIM
UNIT_L = 70.0     # along (y): the cell's height less the end dummies
ORDER = "SSSCCSCCSSS"     # cc in the middle, both centroids on the centre unit
DUMMY = 1.2       # dummy MIM strip, just over the 1.14 um minimum
PLATE = 0.6       # bottom plate beyond the MIM
SAME = 0.6        # MIM to MIM where both bottom plates are one net and merge
APART = 1.8       # MIM to MIM across a plate gap: plates over 5 um wide keep 0.6 apart (M5.f)
M5_GAP = 0.6      # the pin strip to the AVSS frame, which is part of a wide plate
TIE = 0.78        # ptap1 strip width
IMPLANT = 0.03    # ptap1's pSD beyond its Activ
CLEAR = 0.35      # ring to the resistor's implants
VIA = 0.42        # TopVia1 and Vmim
TM1_MIN = 1.64
HEIGHT = 77.2
IN_Y = 27.3       # IN, VB and AVSS at cpl's heights, so the leaf wires both couplers alike
VB_Y = 28.38
AVSS_Y = 47.095
SIG_W = 1.0

d = Drawing("cpl_io")
d.layer["MIM"] = d.layout.layer(36, 0)
d.layer["ThickGateOx"] = d.layout.layer(44, 0)
d.layer["Vmim"] = d.layout.layer(129, 0)

# columns: sig pin, left dummy, units, right dummy
x_dummy_left = SIG_W + M5_GAP + PLATE
x = x_dummy_left + DUMMY + SAME
units = []
for k, net in enumerate(ORDER):
    if k:
        x += SAME if net == ORDER[k - 1] else APART
    units.append((net, x))
    x += UNIT_W
x_dummy_right = x + SAME
plate_right = x_dummy_right + DUMMY + PLATE

# rows: end dummy over the ring, units, end dummy
y_dummy_low = PLATE
y_unit = y_dummy_low + DUMMY + APART
y_unit_top = y_unit + UNIT_L
y_dummy_high = y_unit_top + APART
if abs(y_dummy_high + DUMMY + PLATE - HEIGHT) > 1e-6:
    raise ValueError("unit length does not fill the height")

# units: top plate (TopMetal1) on IN
for net, x0 in units:
    d.place("cmim", {"w": f"{UNIT_W}u", "l": f"{UNIT_L}u"}, x0, y_unit)

# bottom plates: neighbours of one net share a plate
islands = []
for k, (net, x0) in enumerate(units):
    if k and net == units[k - 1][0]:
        islands[-1][2] = x0 + UNIT_W
    else:
        islands.append([net, x0, x0 + UNIT_W])
for net, x0, x1 in islands:
    d.rect("Metal5", x0 - PLATE, y_unit - PLATE, x1 + PLATE, y_unit_top + PLATE)

# dummies: strips on all four sides, plates on AVSS; the right one leaves a gap for IN
end_left = x_dummy_left + DUMMY + SAME
end_right = x_dummy_right - SAME
strap_low = IN_Y - TM1_MIN / 2
strap_high = IN_Y + TM1_MIN / 2
y_top = y_dummy_high + DUMMY
for box in [(x_dummy_left, y_dummy_low, x_dummy_left + DUMMY, y_top),
            (end_left, y_dummy_low, end_right, y_dummy_low + DUMMY),
            (end_left, y_dummy_high, end_right, y_top),
            (x_dummy_right, y_dummy_low, x_dummy_right + DUMMY, strap_low - 0.6),
            (x_dummy_right, strap_high + 0.6, x_dummy_right + DUMMY, y_top)]:
    d.rect("MIM", *box)

# avss plate: the dummies' bottom plates in one frame, the cs islands joined to it
plate_left = x_dummy_left - PLATE
band_low = y_dummy_low - PLATE
band_high = y_top + PLATE
d.rect("Metal5", plate_left, band_low, plate_right, y_dummy_low + DUMMY + PLATE)
d.rect("Metal5", plate_left, y_dummy_high - PLATE, plate_right, band_high)
d.rect("Metal5", plate_left, band_low, x_dummy_left + DUMMY + PLATE, band_high)
d.rect("Metal5", x_dummy_right - PLATE, band_low, plate_right, band_high)
for net, x0, x1 in islands:
    if net == "S":
        d.rect("Metal5", x0 - PLATE, band_low, x1 + PLATE, band_high)


# dummy top plates to avss at each corner: a Vmim in each strip, a TopVia1 to the plate in the
# gap between them, TopMetal1 over all three, kept low so it clears the units' top plates
def tie(x_strip, x_end, y_row, outward):
    """x_strip: the side strip's centre; x_end: the end strip's near edge; outward: +1 at the
    top, -1 at the bottom."""
    side = 1 if x_end > x_strip else -1
    cuts = [x_strip, x_end - side * SAME / 2, x_end + side * (0.36 + VIA / 2 + 0.21)]
    for k, cx in enumerate(cuts):
        d.rect("TopVia1" if k == 1 else "Vmim", cx - VIA / 2, y_row - VIA / 2, cx + VIA / 2,
               y_row + VIA / 2)
    inner = y_row - outward * (VIA / 2 + VIA)
    outer = inner + outward * TM1_MIN
    d.rect("TopMetal1", min(cuts) - VIA / 2 - VIA, inner, max(cuts) + VIA / 2 + VIA, outer)


row_low = y_dummy_low + DUMMY / 2
row_high = y_dummy_high + DUMMY / 2
tie(x_dummy_left + DUMMY / 2, end_left, row_low, -1)
tie(x_dummy_left + DUMMY / 2, end_left, row_high, 1)
tie(x_dummy_right + DUMMY / 2, end_right, row_low, -1)
tie(x_dummy_right + DUMMY / 2, end_right, row_high, 1)

# rb beside the units, under the right dummy's plate, the vb head at cpl's height
RB = {"w": "0.5u", "l": "20u", "b": 9}
probe = d.layout.create_cell("rhigh", "SG13_dev", RB)
body = probe.dbbox()
heads = d.boxes(probe, "Metal1")
d.layout.delete_cell(probe.cell_index())
rx = x_dummy_right - PLATE - body.left
ry = VB_Y - (heads[0][1] + heads[0][3]) / 2
resistor, trans = d.place("rhigh", RB, rx, ry)
heads = sorted(d.boxes(resistor, "Metal1", trans))

# substrate tie ring on AVSS round everything
ring_left = IMPLANT
ring_bottom = IMPLANT
ring_right = rx + body.right + CLEAR + TIE
ring_top = HEIGHT - IMPLANT
width = ring_right - ring_left
height = ring_top - ring_bottom
d.place("ptap1", {"w": f"{round(width, 3)}u", "l": f"{TIE}u"}, ring_left, ring_bottom)
d.place("ptap1", {"w": f"{round(width, 3)}u", "l": f"{TIE}u"}, ring_left, ring_top - TIE)
for x0 in (ring_left, ring_right - TIE):
    d.place("ptap1", {"w": f"{TIE}u", "l": f"{round(height - 2 * TIE, 3)}u"}, x0, ring_bottom + TIE)
right = ring_right + IMPLANT
d.rect("Metal1", ring_left + 0.14, ring_bottom + 0.14, ring_right - 0.14, ring_bottom + 0.64)
d.rect("Metal1", ring_left + 0.14, ring_top - 0.64, ring_right - 0.14, ring_top - 0.14)
d.rect("Metal1", ring_left + 0.14, ring_bottom + 0.14, ring_left + 0.64, ring_top - 0.14)
d.rect("Metal1", ring_right - 0.64, ring_bottom + 0.14, ring_right - 0.14, ring_top - 0.14)

# avss plate down to the ring, under the end bands
for xs in (plate_left + 2.0, (plate_left + plate_right) / 2, plate_right - 2.0):
    d.stack("Metal1", "Metal5", xs, ring_bottom + TIE / 2)
    d.stack("Metal1", "Metal5", xs, ring_top - TIE / 2)

# in: one TopMetal1 strap across every top plate, down at the resistor's far head
a, b, c, e = heads[-1]
in_x = (a + c) / 2
d.stack("Metal1", "TopMetal1", in_x, IN_Y, 1, 1)
for metal in ("Metal3", "Metal4"):
    d.rect(metal, in_x - 0.145, IN_Y - 0.3, in_x + 0.145, IN_Y + 0.3)
d.rect("TopMetal1", units[0][1] + 0.54, strap_low, in_x + TM1_MIN / 2, strap_high)
d.wire("Metal2", [(in_x, IN_Y), (right - 0.3, IN_Y)], 0.6)
d.pin("IN", "Metal2", right - 1.0, IN_Y - 0.3, right, IN_Y + 0.3)

# clamp below the in head: a thick-oxide nmos, its right side on in, its left side and gate
# on avss, the gate contacted under the channel and tied to the ring's right side
GATE = (0.34, 0.79)    # the pcell's poly across its 2 um channel
x_in = min(in_x, ring_right - TIE - 1.6)
cx, cy = x_in - 0.98, IN_Y - 6.0
d.place("nmosHV", {"w": "2u", "l": "0.45u", "ng": "1"}, cx, cy)
d.wire("Metal1", [(in_x, e - 0.1), (in_x, cy + 1.0), (x_in, cy + 1.0)], c - a)
d.rect("GatPoly", cx + GATE[0], cy - 0.7, cx + GATE[1], cy - 0.18)
d.rect("Cont", cx + 0.485, cy - 0.58, cx + 0.645, cy - 0.42)
d.rect("ThickGateOx", cx - 0.27, cy - 0.9, cx + 1.4, cy - 0.52)
d.rect("Metal1", cx + 0.07, cy - 0.63, cx + 0.23, cy)
d.rect("Metal1", cx + 0.07, cy - 0.63, ring_right - 0.14, cy - 0.37)

# vb: the near head, under the plate, straight out to the right in second metal
a, b, c, e = heads[0]
vb_x = (a + c) / 2
d.stack("Metal1", "Metal2", vb_x, VB_Y, 1, 1)
d.rect("Metal2", vb_x, VB_Y - 0.15, right, VB_Y + 0.15)
d.pin("VB", "Metal2", right - 1.0, VB_Y - 0.15, right, VB_Y + 0.15)

# avss from the ring's right side
tie_x = ring_right - TIE / 2
d.stack("Metal1", "Metal3", tie_x, AVSS_Y)
d.rect("Metal3", tie_x - 0.35, AVSS_Y - 0.31, right, AVSS_Y + 0.31)
d.pin("AVSS", "Metal3", right - 1.0, AVSS_Y - 0.31, right, AVSS_Y + 0.31)

# cx in the resistor's column under the clamp, its top plate up to the strap
TRIM = (3.6, 5.9)
cx0 = plate_right + 2 * PLATE
cy0 = 14.0
d.place("cmim", {"w": f"{TRIM[0]}u", "l": f"{TRIM[1]}u"}, cx0, cy0)
cx_mid = cx0 + TRIM[0] / 2
d.rect("TopMetal1", cx_mid - TM1_MIN / 2, cy0 + TRIM[1] / 2, cx_mid + TM1_MIN / 2, strap_low + 0.1)

# sig: the pin strip on the left edge, fourth metal under the plates into cc's islands
bus_y = y_unit - PLATE + 0.5
d.stack("Metal4", "Metal5", SIG_W / 2, bus_y)
for net, x0, x1 in islands:
    if net == "C":
        for xs in (x0 + UNIT_W / 2, x1 - UNIT_W / 2):
            d.stack("Metal4", "Metal5", xs, bus_y)
d.stack("Metal4", "Metal5", cx_mid, cy0 - 0.1)
d.wire("Metal4", [(SIG_W / 2, bus_y), (cx_mid, bus_y), (cx_mid, cy0 - 0.1)], 0.6)
d.pin("SIG", "Metal5", 0, 0, SIG_W, HEIGHT)

box = d.boundary()
out = os.path.join("build", "layout", "cpl_io.gds")
os.makedirs(os.path.dirname(out), exist_ok=True)
d.write(out)
print(f"cpl_io {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um^2")
