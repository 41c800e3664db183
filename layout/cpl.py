import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from parts import Drawing

CAP_W = 64.0      # across (x): the macro's width is spent elsewhere
CAP_L = 76.0      # along (y): the couplers' column has the core's height to fill
PLATE = 0.6       # bottom plate beyond the MIM
GAP = -0.5        # tie ring under the plate's margin, clear of the MIM
TIE = 0.78        # ptap1 strip width
CLEAR = 0.35      # ring to the resistor's implants
DROP = 1.0        # resistor heads down to the IN stack

d = Drawing("cpl")

# cc: IN on the top plate, SIG on the bottom plate
d.place("cmim", {"w": f"{CAP_W}u", "l": f"{CAP_L}u"}, 0, 0)

# rb beside the cap, its heads at the bottom
RB = {"w": "0.5u", "l": "20u", "b": 9}
probe = d.layout.create_cell("rhigh", "SG13_dev", RB)
body = probe.dbbox()
head = min(d.boxes(probe, "Metal1"))
d.layout.delete_cell(probe.cell_index())

lift = 1.2 + DROP - head[1]
height = lift + body.top + CLEAR + TIE
ring_left = CAP_W + PLATE + GAP
ring_bottom = round(CAP_L / 2 - height / 2, 2)
ring_top = ring_bottom + height
rx = ring_left + TIE + CLEAR - body.left
ry = ring_bottom + lift
resistor, trans = d.place("rhigh", RB, rx, ry)
heads = sorted(d.boxes(resistor, "Metal1", trans))
ring_right = rx + body.right + CLEAR + TIE

# substrate tie ring on AVSS
width = ring_right - ring_left
d.place("ptap1", {"w": f"{round(width, 3)}u", "l": f"{TIE}u"}, ring_left, ring_bottom)
d.place("ptap1", {"w": f"{round(width, 3)}u", "l": f"{TIE}u"}, ring_left, ring_top - TIE)
for x in (ring_left, ring_right - TIE):
    strip, at = d.place("ptap1", {"w": f"{TIE}u", "l": f"{round(height - 2 * TIE, 3)}u"},
                        x, ring_bottom + TIE)
right = strip.dbbox().transformed(at).right
d.rect("Metal1", ring_left + 0.14, ring_bottom + 0.14, ring_right - 0.14, ring_bottom + 0.64)
d.rect("Metal1", ring_left + 0.14, ring_top - 0.64, ring_right - 0.14, ring_top - 0.14)
d.rect("Metal1", ring_left + 0.14, ring_bottom + 0.14, ring_left + 0.64, ring_top - 0.14)
d.rect("Metal1", ring_right - 0.64, ring_bottom + 0.14, ring_right - 0.14, ring_top - 0.14)

# in: head down to a stack, top plate across to it, out to the right on metal2
a, b, c, e = heads[0]
in_x = (a + c) / 2
in_y = b - DROP
d.wire("Metal1", [(in_x, e - 0.23), (in_x, in_y)], c - a)
d.stack("Metal1", "TopMetal1", in_x, in_y)
d.rect("TopMetal1", CAP_W - 1.0, in_y - 0.82, in_x, in_y + 0.82)
d.wire("Metal2", [(in_x, in_y), (right - 0.3, in_y)], 0.6)
d.pin("IN", "Metal2", right - 1.0, in_y - 0.3, right, in_y + 0.3)

# vb: the far head straight out to the right
a, b, c, e = heads[-1]
vb_x, vb_y = (a + c) / 2, (b + e) / 2
d.stack("Metal1", "Metal2", vb_x, vb_y, 1, 1)
d.rect("Metal2", vb_x, vb_y - 0.15, right, vb_y + 0.15)
d.pin("VB", "Metal2", right - 1.0, vb_y - 0.15, right, vb_y + 0.15)

# avss from the ring's right side
tie_x = ring_right - TIE / 2
tie_y = ring_top - 4.0
d.stack("Metal1", "Metal3", tie_x, tie_y)
d.rect("Metal3", tie_x - 0.35, tie_y - 0.31, right, tie_y + 0.31)
d.pin("AVSS", "Metal3", right - 1.0, tie_y - 0.31, right, tie_y + 0.31)

# sig along the plate's far edge
d.pin("SIG", "Metal5", -PLATE, -PLATE, -PLATE + 1.0, CAP_L + PLATE)

box = d.boundary()
out = os.path.join("build", "layout", "cpl.gds")
os.makedirs(os.path.dirname(out), exist_ok=True)
d.write(out)
print(f"cpl {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um^2")
