"""noise: the trip amplitude's noise sigma at code 16, an estimate from .noise (model/noise.py).

Runs: the model's parameters (benches/agreement.py: the DTMOS DC bench, and the macro's
operating point and small-signal runs, which give G H(f), the coupling and the taps); the
macro's .noise at VD - VTH and at VO_M - VO_R; the comparator's .noise at its preamplifier's
outputs with both inputs at the trip; and one rppd and one rhigh alone against 4kTR.
Figures: sigma_uv (the trip amplitude's noise sigma, tone peak at the SENSE source), rect_uv,
gain_uv, pre_uv (the rectifier with its hold nodes, the gain stage with the threshold string,
the comparator's preamplifier, each referred there), false_flags_per_hour and
false_flags_log10 with a tone at 90% of the trip, rho (successive decisions' correlation),
margin_sigma, the referral's trip_mv, slope, gain and coupling_db, and rppd_noise_ratio,
rhigh_noise_ratio (simulated density squared over 4kTR).
"""
import math
import os
import re

import agreement
import howrip_tb as tb
from model import howrip as model
from model import noise

CODE = 16
# the sweep starts at 1/hour: slower noise stays one offset through the hour over which
# false flags are counted
SWEEP = f"dec 20 {1 / noise.HOUR:.6g} 1e10"
BOLTZMANN = 1.380649e-23
RESISTOR_BOUNDS = (0.8, 1.25)


def macro_noise(hdr):
    """Densities of VD - VTH and VO_M - VO_R, macro at its quiet operating point, code 16.

    This operating point stands for the trip. At the trip the main diode conducts in pulses
    at the tone's crests, so its conductance and shot noise follow the tone, and an operating
    point cannot hold that. But the IL sink holds the diode's mean current at IL, tone or not,
    and the mean of a weak-inversion conductance I/(n*phit) is then the quiet one, as is the
    mean shot noise 2qIL: the hold node's noise below the tone, where the hold node
    filters it, is kept. Left out are the noise near the tone's harmonics that the crests mix
    down onto the hold node, the higher levels of VO_M (by dV) and VD (by G dV) at the trip,
    and the clocked latch; the preamplifier gets its own run with its inputs at the trip.
    """
    control = "\n".join([
        "setplot noise1",
        "wrdata decision.txt onoise_spectrum",
        f"noise v({tb.node('xk', 'vom')}, {tb.node('xk', 'vor')}) vs {SWEEP}",
        "setplot noise3",
        "wrdata hold.txt onoise_spectrum",
    ])
    text = tb.deck("noise_macro", hdr, CODE, 1e-6, control=control, probes=("flag",),
                   analysis=f"noise v({tb.node('vd')}, {tb.node('vth')}) vs {SWEEP}")
    text = once(text, "Vs senses 0 DC {vsense}\n", "Vs senses 0 DC {vsense} AC 1\n")
    # a .save of node voltages leaves .noise with nothing to save
    text = once(text, ".save v(flag)\n", "")
    tb.run(text, "noise_macro")
    d = os.path.join(tb.env("SIGNOFF_DIR"), "noise_macro")
    f1, dec = noise.read_spectra(os.path.join(d, "decision.txt"), ["vd"])
    f2, hold = noise.read_spectra(os.path.join(d, "hold.txt"), ["hold"])
    same_sweep(f1, f2)
    return f1, dec["vd"], hold["hold"]


def comparator_noise(hdr, level):
    """Density at the preamplifier's outputs and its gain, both inputs at `level`.

    INP stands for VD, the gain stage's closed-loop output, and is driven directly; INN
    stands for VTH behind the string and its selector, about 60 kOhm. That resistor is
    noiseless (noisy=0) because the string's noise is already in the macro's run.
    The clock is held low, the latch in reset: the preamplifier runs continuously.
    """
    netlist = tb.env("SIGNOFF_NETLIST")
    with open(netlist) as f:
        # the schematic core brings its own bias block; the extracted one is flat
        bias = "" if re.search(r"(?mi)^\.subckt\s+bias\b", f.read()) else \
            f".include {tb.ROOT}/spice/bias.spice"
    text = f"""* noise_cmp: the comparator's preamplifier with both inputs at the trip
{hdr}
.include {netlist}
{bias}
Vdd avdd 0 {{vdd}}
Ib 0 ib 1u
Rib ib 0 100meg
XB avdd 0 ib ilm ilr pb bias
Vilm ilm 0 0.26
Vilr ilr 0 0.26
Vp inp 0 DC {level:.6g} AC 1
Vn inns 0 DC {level:.6g}
Rn inns inn 60k noisy=0
Vclk clks 0 0
Rclk clks clk 100
XC avdd 0 inp inn clk pb flag cmp
XWF flag 0 cparasitic c=10f
.control
noise v(xc.pp, xc.pn) vp {SWEEP}
setplot noise1
wrdata preamp.txt onoise_spectrum inoise_spectrum
.endc
.end
"""
    tb.run(text, "noise_cmp")
    f, s = noise.read_spectra(os.path.join(tb.env("SIGNOFF_DIR"), "noise_cmp", "preamp.txt"),
                              ["out", "in"])
    if any(x <= 0 for x in s["in"]):
        raise tb.BenchError("noise_cmp: zero input-referred density")
    return f, s["out"], [o / i for o, i in zip(s["out"], s["in"])]


RESISTORS = {
    "rppd": "rppd w=0.5u l=384u",          # the feedback divider's unit
    "rhigh": "rhigh w=0.5u l=20u b=9",     # the coupler's Rb
}


def resistor_check(hdr, temp_c):
    """Density squared over 4kTR for each poly resistor alone, R from the same run.

    Fed by a current source of AC 1, |V| is R, so the ratio is onoise * inoise / 4kT. No DC
    flows, so there is no flicker noise: a silent model reads 0.
    """
    lines, control = [], []
    for k, (name, device) in enumerate(RESISTORS.items()):
        lines += [f"I{name} 0 n{name} DC 0 AC 1", f"X{name} n{name} 0 0 {device}"]
        control += [f"noise v(n{name}) i{name} dec 10 100 10k",
                    f"setplot noise{2 * k + 1}",
                    f"wrdata {name}.txt onoise_spectrum inoise_spectrum"]
    text = "\n".join(["* noise_res: poly resistors alone against 4kTR", hdr, *lines,
                      ".control", *control, ".endc", ".end", ""])
    tb.run(text, "noise_res")
    out = {}
    for name in RESISTORS:
        f, s = noise.read_spectra(os.path.join(tb.env("SIGNOFF_DIR"), "noise_res", f"{name}.txt"),
                                  ["out", "in"])
        k = min(range(len(f)), key=lambda i: abs(math.log(f[i] / 1e3)))
        out[name] = s["out"][k] * s["in"][k] / (4 * BOLTZMANN * (temp_c + 273.15))
    return out


def once(text, old, new):
    if text.count(old) != 1:
        raise tb.BenchError(f"the deck holds {text.count(old)} lines {old.strip()!r}, expected one")
    return text.replace(old, new)


def same_sweep(a, b):
    if len(a) != len(b) or any(abs(x - y) > 1e-9 * x for x, y in zip(a, b)):
        raise tb.BenchError("the noise runs' frequency sweeps differ")


def main():
    c = tb.corner()
    hdr = tb.header()
    if re.search(r"(?i)\bklu\b", hdr):
        # the KLU solver breaks .noise
        raise tb.BenchError("the header enables KLU, which breaks .noise")
    def reference():
        p, _ = agreement.parameters(hdr, c["temp"], tag="_noise")
        return p, comparator_noise(hdr, p.vth[CODE])

    def macro():
        return macro_noise(hdr), resistor_check(hdr, c["temp"])

    (p, (fp, preamp, preamp_gain)), ((f, decision, hold), resistors) = tb.parallel(
        lambda job: job(), [(reference,), (macro,)])
    same_sweep(f, fp)

    trip_amp = model.trip(p, CODE, 1e6)
    coupling = abs(p.coupling(1e6))
    runs = noise.Runs(freq=f, decision=decision, hold=hold,
                      hold_gain=[p.gain * abs(p.loop(x)) for x in f],
                      preamp=preamp, preamp_gain=preamp_gain)
    trip = noise.Trip(gain=p.gain, vp_in=trip_amp * coupling, coupling=coupling, n=p.n,
                      temp_c=c["temp"])
    e = noise.estimate(runs, trip, tb.CLK_PERIOD)

    print(f"sigma_uv = {e.sigma * 1e6:.4g}")
    print(f"rect_uv = {e.rect * 1e6:.4g}")
    print(f"gain_uv = {e.gain * 1e6:.4g}")
    print(f"pre_uv = {e.pre * 1e6:.4g}")
    mantissa = 10 ** (e.log10_flags - math.floor(e.log10_flags))
    print(f"false_flags_per_hour = {mantissa:.3g}e{math.floor(e.log10_flags)}")
    print(f"false_flags_log10 = {e.log10_flags:.4g}")
    print(f"rho = {e.rho:.6g}")
    print(f"margin_sigma = {e.margin / e.sigma_decision:.4g}")
    print(f"trip_mv = {trip_amp * 1e3:.4g}")
    print(f"slope = {noise.slope(trip.vp_in, trip.n, trip.temp_c):.4g}")
    print(f"gain = {p.gain:.4g}")
    print(f"coupling_db = {20 * math.log10(coupling):.4g}")
    for name, ratio in resistors.items():
        print(f"{name}_noise_ratio = {ratio:.4g}")
    low, high = RESISTOR_BOUNDS
    silent = [n for n, r in resistors.items() if not low <= r <= high]
    if silent:
        raise tb.BenchError(f"{', '.join(silent)} noise is not 4kTR: the estimate misses them")
    return 0


if __name__ == "__main__":
    tb.command("noise", main)
