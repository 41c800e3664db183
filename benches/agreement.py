"""model: the model's 1 MHz trip at code 16 against the transistors', at this corner.

The model's parameters come from block runs made here: the DTMOS DC bench (n, Is, IL),
and one operating point and two small-signal runs of the macro with its extracted core
(VD quiet, the taps, Ch_eff from the main hold node's admittance, G and H(f) from VD over
that node, the coupling from SENSE to IN_M). The transistor trip is found as in
benches/sweep.py. The comparator's offset is left at zero: cmp_ramp reads under 0.25 mV at
VD at tt, some 0.05 mV of dV.
Figures: error_pct (|model - transistors| over the transistors), error_signed_pct,
model_mv, trip_mv, the parameters, and the trim logic's wait against the hold node's
discharge after a fast ramp of the core rail (discharge_us, wait_margin_us).
"""
import bisect
import math
import os
import re

import howrip_tb as tb
import sweep
import trimsearch
from model import howrip as model

CODE = 16


def vectors():
    """The operating-point vectors printed: VD, VB, VO_M, then the string's 32 taps."""
    names = {"vd": ("vd",), "vb": ("vb",), "vom": ("xk", "vom")}
    names.update({f"t{c}": ("xl", f"t{c}") for c in range(32)})
    return {k: f"v({tb.node(*path)})" for k, path in names.items()}


def dc_bench(hdr, tag=""):
    """n, Is, IL from the DTMOS DC bench (benches/dtmos_dc.sp) with this header."""
    with open(os.path.join(tb.ROOT, "benches", "dtmos_dc.sp")) as f:
        deck = f.read().replace("$ROOT", tb.ROOT)
    title, body = deck.split("\n", 1)
    out = tb.run(f"{title}\n{hdr}\n.include {tb.env('SIGNOFF_NETLIST')}\n{body}", "dtmos_dc" + tag)
    return {k: printed(out, k) for k in ("n", "is_pa", "il_na")}


def printed(out, name):
    m = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", out)
    if len(m) != 1:
        raise tb.BenchError(f"{name} printed {len(m)} times")
    try:
        return float(m[0])
    except ValueError:
        raise tb.BenchError(f"{name} = {m[0]} is not a number") from None


def read_ac(path, names):
    """(f, {name: complex values}) from wrdata of complex vectors (f re im per vector)."""
    try:
        with open(path) as f:
            rows = [ln.split() for ln in f if ln.strip()]
    except OSError as e:
        raise tb.BenchError(f"no AC file {path}: {e.strerror}") from None
    freq, out = [], {n: [] for n in names}
    for k, r in enumerate(rows, 1):
        if len(r) != 3 * len(names):
            raise tb.BenchError(f"{path}:{k}: {len(r)} columns, expected {3 * len(names)}")
        v = [float(x) for x in r]
        if any(not math.isfinite(x) for x in v):
            raise tb.BenchError(f"{path}:{k}: nan or inf")
        freq.append(v[0])
        for i, n in enumerate(names):
            out[n].append(complex(v[3 * i + 1], v[3 * i + 2]))
    if len(freq) < 10:
        raise tb.BenchError(f"{path}: {len(freq)} frequencies")
    return freq, out


def interpolated(freq, values):
    """H(f) between the AC points, log in frequency; the end value beyond them."""
    logf = [math.log(f) for f in freq]

    def h(f):
        x = math.log(f)
        if x <= logf[0]:
            return values[0]
        if x >= logf[-1]:
            return values[-1]
        i = bisect.bisect_right(logf, x)
        w = (x - logf[i - 1]) / (logf[i] - logf[i - 1])
        return values[i - 1] + w * (values[i] - values[i - 1])
    return h


def macro_runs(hdr, tag=""):
    """Operating point and small-signal runs of the macro at code 16, SENSE quiet."""
    vec = vectors()
    taps = [vec[f"t{c}"] for c in range(32)]
    control = "\n".join([
        "print " + " ".join(vec[k] for k in ("vd", "vb", "vom")),
        "print " + " ".join(taps),
        "ac dec 20 1k 1g",
        f"wrdata coupling.txt {tb.probe('inm')}",
        "alter @vs[acmag] = 0",
        "alter @iac[acmag] = 1",
        "ac dec 20 1k 1g",
        f"wrdata hold.txt {vec['vom']} {vec['vd']}",
    ])
    text = tb.deck("model_ac", hdr, CODE, 1e-6, control=control, analysis="op",
                   probes=("flag",))
    text = text.replace("Vs senses 0 DC {vsense}", "Vs senses 0 DC {vsense} AC 1", 1)
    text = text.replace("Rs senses sense 50", f"Rs senses sense 50\nIac 0 {tb.node('xk', 'vom')} DC 0 AC 0", 1)
    text = text.replace(".save v(flag)", ".save all", 1)
    out = tb.run(text, "model_ac" + tag)
    op = {k: printed(out, re.escape(v)) for k, v in vec.items()}
    d = os.path.join(tb.env("SIGNOFF_DIR"), "model_ac" + tag)
    fc, cpl = read_ac(os.path.join(d, "coupling.txt"), ["inm"])
    fh, hold = read_ac(os.path.join(d, "hold.txt"), ["vom", "vd"])
    return op, interpolated(fc, cpl["inm"]), fh, hold


def parameters(hdr, temp_c, tag=""):
    """The model's parameters from runs with this header (its temperature temp_c)."""
    dc = dc_bench(hdr, tag)
    op, coupling, fh, hold = macro_runs(hdr, tag)
    ratio = [vd / vom for vom, vd in zip(hold["vom"], hold["vd"])]
    # a negative gain (VO_M and VO_R swapped at the gain stage) fails the parameter check
    gain = ratio[0].real
    # Ch_eff from the admittance 1/V of the 1 A source at 1 MHz, where IN_M is held by Cc
    y = 1 / interpolated(fh, hold["vom"])(1e6)
    c_hold = y.imag / (2 * math.pi * 1e6)
    p = model.Parameters(
        temp_c=temp_c, n=dc["n"], i_s=dc["is_pa"] * 1e-12, i_l=dc["il_na"] * 1e-9,
        c_hold=c_hold, gain=gain, loop=interpolated(fh, [r / gain for r in ratio]),
        coupling=coupling, vd_quiet=op["vd"],
        vth=[op[f"t{c}"] for c in range(32)])
    p.check()
    return p, op


def main():
    c = tb.corner()
    hdr = tb.header()
    p, op = parameters(hdr, c["temp"])
    predicted = model.trip(p, CODE, 1e6)
    measured, _, _ = sweep.find_trip(hdr, CODE, c["vdd"], tag="model_trip",
                                     start=(predicted * 0.97, predicted * 1.03))
    err = 100 * (predicted - measured) / measured

    # a fast ramp of the core rail pushes IN_M up by the coupling's high-frequency gain
    v_start = op["vb"] + c["vsense"] * abs(p.coupling(10e6))
    t_dis = model.discharge_time(p, v_start, op["vom"], CODE)
    wait = trimsearch.WAIT * tb.CLK_PERIOD

    print(f"error_pct = {abs(err):.4g}")
    print(f"error_signed_pct = {err:.4g}")
    print(f"model_mv = {predicted * 1e3:.4g}")
    print(f"trip_mv = {measured * 1e3:.4g}")
    print(f"model50_mv = {model.trip(p, CODE, 50e6) * 1e3:.4g}")
    print(f"model100_mv = {model.trip(p, CODE, 100e6) * 1e3:.4g}")
    wave = model.hold_wave(p, predicted * abs(p.coupling(1e6)), 1e6)
    print(f"ripple_mv = {(max(wave) - min(wave)) / 2 * 1e3:.4g}")
    print(f"n = {p.n:.4g}")
    print(f"is_over_il = {p.i_s / p.i_l:.4g}")
    print(f"il_na = {p.i_l * 1e9:.4g}")
    print(f"ch_pf = {p.c_hold * 1e12:.4g}")
    print(f"gain = {p.gain:.4g}")
    print(f"loop_1m_db = {20 * math.log10(abs(p.loop(1e6))):.4g}")
    print(f"coupling_db = {20 * math.log10(abs(p.coupling(1e6))):.4g}")
    print(f"vd_quiet_mv = {p.vd_quiet * 1e3:.4g}")
    print(f"vth16_mv = {p.vth[CODE] * 1e3:.4g}")
    print(f"discharge_us = {t_dis * 1e6:.4g}")
    print(f"wait_margin_us = {(wait - t_dis) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    tb.command("model", main)
