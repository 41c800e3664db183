import math
import os

PHIT = 25.85e-3
GAIN = 5
VR = 0.03
VB = 0.45
VREF = 0.6

# rppd w=1u at res_typ, 27 C: R = 256.92 ohm/um * l + 70 ohm of heads
SHEET = 256.92
HEADS = 70.0
UNIT_LENGTH = 4.45
UNIT = SHEET * UNIT_LENGTH + HEADS

# the kit's model counts a bend as 2*weff/kappa + ps of straight body
WEFF = 1.006
KAPPA = 1.85
SPACE = 0.7
BEND = 2 * WEFF / KAPPA + SPACE

# an odd count puts both heads at one end; the PCell draws plain bends from ps = 0.67 um up
BENDS = {"A": 1, "B": 7, "C": 7, "D": 7}


def rectified(peak):
    term, total, k = 1.0, 0.0, 0
    while term > 1e-18:
        total += term
        k += 1
        term *= (peak / PHIT / 2) ** 2 / (k * k)
    return PHIT * math.log(total)


def grid(length):
    return round(length / 0.005) * 0.005


low, high = rectified(23e-3), rectified(70e-3)
formula = [GAIN * (VR + low + (high - low) * c / 31) for c in range(32)]
step = (formula[31] - formula[0]) / 31
built = [v + step / 2 for v in formula]

# half a unit moves from VTH(31)-VB to VR-VTH(0), so VR, VB and the total stay put
stretches = [
    ("A", "AVSS", "VR", VR / step),
    ("B", "VR", "T0", (formula[0] - VR) / step + 0.5),
    ("C", "T31", "VB", (VB - formula[31]) / step - 0.5),
    ("D", "VB", "VREF", (VREF - VB) / step),
]

lines = []
add = lines.append
add("* ladder: threshold string and 5-bit trim selector, written by spice/gen_ladder.py")
add("")
add("* 2:1 mux, Y = S ? A1 : A0")
add(".subckt ladder_mux2 A0 A1 Y S SB AVSS")
add("XN0 A0 SB Y AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1  "
    "; taps at 0.17-0.33 V: 2-3.5 kOhm at tt, 8 kOhm at slow, against 37 kOhm of string")
add("XN1 A1 S Y AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1")
add(".ends ladder_mux2")
add("")
add(".subckt ladder VREF AVSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 AVDD VB VR VTH")
add("")
add("* outer stretches")
add("* Each is one bent piece, since a piece instead of 92 units takes about 40% off every")
add("* transient of the macro. Its two heads do not track the body over temperature: VTH(0)/VREF")
add("* moved +0.09% from 27 to 85 C. The model counts (b+1)*l plus 2*weff/kappa + ps a bend, so l")
add("* is set from the straight length that the piece's share of the string needs.")
for name, a, b, units in stretches:
    straight = (units * UNIT - HEADS) / SHEET
    bends = BENDS[name]
    length = grid((straight - bends * BEND) / (bends + 1))
    add(f"XR{name}1 {a} {b} AVSS rppd w=1u l={length:.3f}u b={bends} ps={SPACE}u"
        f"  ; {units:.4f} units, {straight:.2f} um straight")
add("")
add("* threshold units")
add(f"* One unit ({UNIT:.1f} Ohm) a code: VTH(c) = G*(VR + dV(23 mV) + c/31*(dV(70 mV) - dV(23 mV))),")
add(f"* G = {GAIN}, phit = {PHIT * 1e3:.2f} mV, {step * 1e3:.4f} mV of VTH a code. Every tap sits half a step")
add("* above it, so the untrimmed 50 mV trip falls between two codes. Built VTH(c)/VREF:")
for row in range(8):
    add("* " + "  ".join(f"{c:2d} {built[c] / VREF:.6f}" for c in range(row * 4, row * 4 + 4)))
for c in range(1, 32):
    add(f"XRT{c} T{c - 1} T{c} AVSS rppd w=1u l={UNIT_LENGTH:.2f}u"
        + ("  ; w=1u keeps a unit's random error well under the 0.2% a tap can afford" if c == 1 else ""))
add("")
add("* VB decoupling")
add("* 1.54 pF against the 28 kOhm of string at VB puts a pole near 3.7 MHz, below the clock.")
add("XCB VB AVSS cap_cmim w=32u l=32u  ; top plate on VB, so the bottom plate's parasitic sits on AVSS")
add("")
add("* TRIM complements")
for k in range(5):
    add(f"XIN{k} TB{k} TRIM{k} AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1"
        + ("  ; static, drives gates only" if k == 0 else ""))
    add(f"XIP{k} TB{k} TRIM{k} AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u ng=1"
        + ("  ; twice the NMOS for a symmetric edge" if k == 0 else ""))
add("")
add("* selector tree")
add("* NMOS alone: the taps sit below a PMOS switch's threshold from AVDD. TRIM0 switches the")
add("* leaves and TRIM4 the last stage, so an MSB step moves one switch and the inner nodes")
add("* already hold their taps.")
nodes = [f"T{c}" for c in range(32)]
for level in range(5):
    outputs = ["VTH"] if level == 4 else [f"s{level + 1}_{i}" for i in range(len(nodes) // 2)]
    for i, out in enumerate(outputs):
        add(f"XM{level}_{i} {nodes[2 * i]} {nodes[2 * i + 1]} {out} TRIM{level} TB{level} AVSS ladder_mux2")
    nodes = outputs
add("")
add(".ends ladder")

path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "ladder.spice")
with open(path, "w") as f:
    f.write("\n".join(lines) + "\n")
