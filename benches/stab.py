"""stab: phase margin of the gain stage's loop on a leaf (corechan or iochan), broken between its VDA and VD pins.

The delivered cell joins VDA (the amplifier's output) and VD (the divider's top, the
comparator's input) with one strap; here LBRK (1 MH) joins them at DC only, so the operating
point is the closed-loop one, and at AC the injection source drives VD through CBIG (1 F).
VDA carries a copy of VD's load, so the amplifier sees its real load with the loop open: the
divider (fb's schematic, its foot returned through CFOOT so that it draws no DC), a second
comparator, and VD's wiring as extracted (every capacitance of the macro's VD net but the one
to VDA, read from signoff's netlist; zero in the schematic). The delivered cell's strap
between VDA and VD is not in the leaf: on the extracted howrip the joined net carries
42.2 fF against 37.3 fF for VD and VDA apart here, beside the comparator's 0.22 pF input
cap on VD. The macro runs at code 16 with the clock at rest. Return ratio T = -v(VDA)/v(VD); pm_deg = 180 + phase(T) where |T| = 1.
Figures: pm_deg, ugf_khz (loop crossing), t0_db (loop gain at 100 Hz), vd_wiring_ff.
"""
import re

import howrip_tb as tb
from meas import netcap


def vd_wiring():
    """Farads on the macro's VD net in the extracted netlist, VDA's coupling left out."""
    try:
        cell = tb.dut()[0]
        if cell not in tb.LEAVES:
            raise tb.BenchError(f"stab opens the loop on a leaf, not on {cell}")
        caps = netcap.capacitances(tb.env("SIGNOFF_NETLIST"), cell, ["vd"], apart=["vda"])
    except netcap.NetlistError as e:
        raise tb.BenchError(str(e)) from None
    return caps["vd"]


def main():
    wiring = vd_wiring()
    pb = tb.node("pb")
    cell = tb.dut()[0]
    deck = f"""* stab on the leaf {cell}
{tb.header()}
.include {tb.env('SIGNOFF_NETLIST')}
.include {tb.ROOT}/spice/fb.spice
{tb.wells()}
.include {tb.ROOT}/benches/macro_quiet.inc
Vs sense 0 {{{tb.RAIL[tb.channel()]}}}
XDUT avdd 0 sense ibias vref clk t4 t3 t2 t1 t0 flag vda vd {cell}

* loop break
LBRK vda vd 1e6
CBIG vd vinj 1
Vinj vinj 0 dc 0 ac 1

* load copy on VDA: divider, comparator (VTH behind 50 kOhm) and VD's wiring
XFC vda fbc foot fb
CFOOT foot 0 1
Vth vths 0 0.25
Rth vths vth2 50k
XCC avdd 0 vda vth2 clk {pb} flag2 cmp
CW vda 0 {wiring:.6g}

.save v(vda) v(vd)
.control
op
ac dec 50 10 100meg
let t = -v(vda)/v(vd)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac t0_db find tdb at=100
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=fc
let pm_deg = 180 + phc
let ugf_khz = fc/1e3
print pm_deg ugf_khz t0_db
.endc
.end
"""
    out = tb.run(deck, "stab")
    figures = {}
    for name in ("pm_deg", "ugf_khz", "t0_db"):
        m = re.search(rf"(?m)^{name}\s*=\s*(\S+)", out)
        if m is None:
            raise tb.BenchError(f"ngspice printed no {name}")
        figures[name] = float(m.group(1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"vd_wiring_ff = {wiring * 1e15:.4g}")
    return 0


if __name__ == "__main__":
    tb.command("stab", main)
