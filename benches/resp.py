"""resp: from the start of a 1 MHz tone 50% above the trip to the flag, at the trimmed code.

The code comes from the trim search (27 C, 1.2 V, the corner's process); the trip at this
corner from benches/sweep.py's method at that code. Then a tone of 1.5x that trip starts at
t_on from the DC operating point, at four starting phases (0: upward, 90: at its crest,
180: downward, 270: at its trough) and two clock phases (tone start on a rising CLK edge,
and half a period later). The clock runs from t = 0.
Figures (worst over the eight runs, in us after t_on):
  delay_us  the first falling CLK edge that finds FLAG above half the supply (as the trim
            logic reads it);
  vd_us     VD first above VTH;
  hold_us   VO_M - VO_R first above its trip level (VTH - VD quiet)/G, G = 5;
  down_us   FLAG's delay for the downward start (phase 180), worst clock phase;
  down_crest_mv  VD - VTH at the best rising CLK edge of the downward start's second crest
            (the tone's first positive peak, 0.75 us after t_on, as it reaches VD before
            the next one does), worst clock phase: the margin that keeps down_us a whole
            tone period short of 2 us.
"""
import sys

import howrip_tb as tb
from meas import wave
import sweep
import trimsearch

T_ON = 1e-6
# VD carries a crest some 0.45 us after the tone's; the next positive crest reaches VD after
# about 2.2 us
CREST_WINDOW = 1.7e-6
SPAN = 5e-6        # the run lasts T_ON + SPAN; no flag by then is a failure
G = 5.0


def first_above(t, y, level, t0):
    for a, b in zip(t, y):
        if a >= t0 and b > level:
            return a
    return None


def first_flag(t, flag, half, t0):
    """First falling CLK edge after t0 that finds FLAG high: the flag as the trim logic and
    any clocked reader take it."""
    k = int(t0 / tb.CLK_PERIOD)
    while tb.falling(0.0, k) <= t[-1]:
        s = tb.falling(0.0, k)
        if s >= t0 and wave.sample(t, flag, s) > half:
            return s
        k += 1
    return None


def crest(t, vd, vth, t0):
    """Highest VD - VTH at a rising CLK edge from t0 to t0 + CREST_WINDOW."""
    k = int(t0 / tb.CLK_PERIOD)
    best = None
    while tb.rising(0.0, k) <= min(t[-1], t0 + CREST_WINDOW):
        s = tb.rising(0.0, k)
        if s >= t0:
            m = wave.sample(t, vd, s) - wave.sample(t, vth, s)
            best = m if best is None else max(best, m)
        k += 1
    if best is None:
        raise tb.BenchError("no rising CLK edge in the crest window")
    return best


def main():
    c = tb.corner()
    code = trimsearch.search(tb.target())
    hdr = tb.header()
    t_trip, _, _ = sweep.find_trip(hdr, code, c["vdd"], tag="resp_trip")
    amp = 1.5 * t_trip
    worst = {"delay": 0.0, "vd": 0.0, "hold": 0.0}
    down = 0.0
    down_crest = None
    cases = [(phase, k, clk_off) for phase in (0, 90, 180, 270)
             for k, clk_off in enumerate((0.0, 0.5 * tb.CLK_PERIOD))]

    def one(phase, k, clk_off):
        name = f"resp_p{phase}_c{k}"
        t_on = T_ON + clk_off
        return tb.wave_run(name, dict(title=name, hdr=hdr, code=code, tstop=t_on + SPAN,
                                      amp=amp, phase=phase, t_on=t_on),
                           ("flag", "vd", "vth", "vom", "vor"))

    for (phase, k, clk_off), (t, w) in zip(cases, tb.parallel(one, cases)):
        name = f"resp_p{phase}_c{k}"
        t_on = T_ON + clk_off
        vd_q = w["vd"][0]
        vth = w["vth"][0]
        hold_level = (vth - vd_q) / G
        diff = [a - b for a, b in zip(w["vom"], w["vor"])]
        tf = first_flag(t, w["flag"], c["vdd"] / 2, t_on)
        tv = first_above(t, [a - b for a, b in zip(w["vd"], w["vth"])], 0.0, t_on)
        th = first_above(t, diff, hold_level, t_on)
        if tf is None or tv is None or th is None:
            raise tb.BenchError(f"{name}: no flag within {SPAN * 1e6:g} us of the tone")
        print(f"# {name}: hold {1e6 * (th - t_on):.3f} us, VD {1e6 * (tv - t_on):.3f} us, "
              f"FLAG {1e6 * (tf - t_on):.3f} us", file=sys.stderr)
        if phase == 180:
            down = max(down, tf - t_on)
            m = crest(t, w["vd"], w["vth"], t_on)
            down_crest = m if down_crest is None else min(down_crest, m)
        for key, tx in (("delay", tf), ("vd", tv), ("hold", th)):
            worst[key] = max(worst[key], tx - t_on)
    print(f"delay_us = {worst['delay'] * 1e6:.4g}")
    print(f"vd_us = {worst['vd'] * 1e6:.4g}")
    print(f"hold_us = {worst['hold'] * 1e6:.4g}")
    print(f"down_us = {down * 1e6:.4g}")
    print(f"down_crest_mv = {down_crest * 1e3:.4g}")
    print(f"code = {code}")
    print(f"tone_mv = {amp * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    tb.command("resp", main)
