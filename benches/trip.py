"""trip: the trimmed 1 MHz trip amplitude at one supply and temperature.

The code is found by the trim search at 27 C and 1.2 V at the corner's process (benches/
trimsearch.py, the trim logic's rule, a tone at the channel's trimmed trip); the trip is then
measured at the supply and temperature that signoff asks for (its `at` points), as in
benches/sweep.py. With --ends one search serves both ends of the drift, 0 C at 1.08 V and
85 C at 1.32 V, each printed as amp_mv.
Figures: amp_mv (trip amplitude, tone peak at the sense source), code.
"""
import sys

import howrip_tb as tb
from meas import rectifier
import sweep
import trimsearch


TRIMMED = 0.0493  # where the search starts looking (half a step below 50 mV at 27 C), not a figure
ENDS = ((1.08, 0.0), (1.32, 85.0))


def predicted(temp_c):
    """Two amplitudes 1.5% either side of the trimmed trip moved to temp_c by formula (1),
    at the judged channel's sense pin.

    The threshold is fixed, so the trip keeps its rectified output: the peak that gives the
    same dV at temp_c. Where the prediction misses, find_trip widens in 3% steps.
    """
    target = rectifier.dv_formula(TRIMMED, 1.0, 27.0)
    lo, hi = 0.5 * TRIMMED, 2.0 * TRIMMED
    for _ in range(40):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if rectifier.dv_formula(mid, 1.0, temp_c) < target else (lo, mid)
    guess = (lo + hi) / 2 * tb.scale()
    return guess * 0.985, guess * 1.015


def main():
    c = tb.corner()
    code = trimsearch.search(tb.target())
    points = ENDS if "--ends" in sys.argv[1:] else ((None, c["temp"]),)

    def one(vdd, temp):
        hdr = tb.header() if vdd is None else tb.header(vdd=vdd, temp=temp)
        tag = "trip" if vdd is None else f"trip_{temp:g}C"
        return sweep.find_trip(hdr, code, vdd or c["vdd"], tag=tag, start=predicted(temp))[0]

    for amp in tb.parallel(one, points):
        print(f"amp_mv = {amp * 1e3:.4g}")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    tb.command("trip", main)
