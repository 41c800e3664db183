"""rectifier: the rectified output against the weak-inversion law, formula (1).

n comes from the DC bench (benches/dtmos_dc.sp, run here on the same corner); then the
macro at code 16, with its comparator at rest, takes a 1 MHz tone of 25, 50 and 75 mV peak
through 50 Ohm; after 30 us of settling the input peak at INM (half its peak-to-peak) and the
mean of VO_M - VO_R over 3 us are measured and compared with (1) by meas.rectifier.
Figures: error_pct (worst, signed), n, dv25_mv, dv50_mv, dv75_mv, ripple50_mv (the main hold
node's peak-to-peak at 50 mV, design review R3).
"""
import os
import re
import subprocess
import sys

import howrip_tb as tb
from meas import rectifier, wave

AMPS = (0.025, 0.050, 0.075)
SETTLE, WINDOW = 30e-6, 3e-6


def slope_factor():
    """n from benches/dtmos_dc.sp, run on this corner's header and netlist."""
    with open(os.path.join(tb.ROOT, "benches", "dtmos_dc.sp")) as f:
        lines = f.read().splitlines(True)
    text = lines[0] + tb.header() + f".include {tb.env('SIGNOFF_NETLIST')}\n" + "".join(lines[1:])
    text = text.replace("$ROOT", tb.ROOT)
    out = tb.run(text, "dtmos_dc")
    m = re.findall(r"(?m)^n\s*=\s*([0-9.eE+-]+)", out)
    if len(m) != 1:
        raise tb.BenchError("the DC bench printed no slope factor n")
    return float(m[0])


def main():
    c = tb.corner()
    n = slope_factor()
    hdr = tb.header()
    rows, ripple = [], None

    def one(a):
        name = f"rect_{round(a * 1e3)}mV"
        return tb.wave_run(name, dict(title=name, hdr=hdr, code=16, tstop=SETTLE + WINDOW,
                                      amp=a, clk_start=1.0), ("inm", "vom", "vor"))

    for a, (t, w) in zip(AMPS, tb.parallel(one, [(a,) for a in AMPS])):
        t0, t1 = SETTLE, SETTLE + WINDOW
        vp = rectifier.tone_peak(t, w["inm"], t0, t1)
        dv = rectifier.rectified(t, w["vom"], w["vor"], t0, t1)
        rows.append((vp * 1e3, dv * 1e3))
        if a == 0.050:
            ripple = wave.extreme(t, w["vom"], t0, t1, max) - wave.extreme(t, w["vom"], t0, t1, min)
    table = os.path.join(tb.env("SIGNOFF_DIR"), "rectified.txt")
    with open(table, "w") as f:
        f.write("# vp_mv dv_mv: input peak at INM, mean VO_M - VO_R\n")
        f.writelines(f"{vp:.5f} {dv:.5f}\n" for vp, dv in rows)
    p = subprocess.run([sys.executable, "-m", "meas.rectifier", table, "--n", f"{n:.6g}",
                        "--temp", f"{c['temp']:g}"], cwd=tb.ROOT, capture_output=True, text=True)
    if p.returncode != 0:
        raise tb.BenchError(p.stderr.strip() or "meas.rectifier failed")
    sys.stdout.write(p.stdout)
    print(f"n = {n:.5g}")
    for (vp, dv), a in zip(rows, AMPS):
        print(f"dv{round(a * 1e3)}_mv = {dv:.5g}")
    print(f"ripple50_mv = {ripple * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    tb.command("rectifier", main)
