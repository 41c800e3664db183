"""trip: the trimmed 1 MHz trip amplitude at one supply and temperature.

The code is found by the trim search at 27 C and 1.2 V at the corner's process (benches/
trimsearch.py, the trim logic's rule, 50 mV-peak tone); the trip is then measured at the
supply and temperature that signoff asks for (its `at` points), as in benches/sweep.py.
Figures: amp_mv (trip amplitude, tone peak at the SENSE source), code.
"""

import howrip_tb as tb
from meas import rectifier
import sweep
import trimsearch


TRIMMED = 0.0493  # where the search starts looking (half a step below 50 mV at 27 C), not a figure


def predicted(temp_c):
    """Two amplitudes 1.5% either side of the trimmed trip moved to temp_c by formula (1).

    The threshold is fixed, so the trip keeps its rectified output: the peak that gives the
    same dV at temp_c. Where the prediction misses, find_trip widens in 3% steps.
    """
    target = rectifier.dv_formula(TRIMMED, 1.0, 27.0)
    lo, hi = 0.5 * TRIMMED, 2.0 * TRIMMED
    for _ in range(40):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if rectifier.dv_formula(mid, 1.0, temp_c) < target else (lo, mid)
    guess = (lo + hi) / 2
    return guess * 0.985, guess * 1.015


def main():
    c = tb.corner()
    code = trimsearch.search(0.050)
    t, fb, fa = sweep.find_trip(tb.header(), code, c["vdd"], tag="trip",
                                start=predicted(c["temp"]))
    print(f"amp_mv = {t * 1e3:.4g}")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    tb.command("trip", main)
