"""hf: the trip amplitude at 50 and 100 MHz against the one at 1 MHz, at trim code 16.

Each trip is found as in benches/sweep.py (settled margin at a few amplitudes, confirmed by
FLAG). Figures: delta50_db = 20*log10(trip(50 MHz)/trip(1 MHz)), delta100_db likewise, and
the three trips in mV.
"""
import math
import sys

import howrip_tb as tb
import sweep
from meas import trip

CODE = 16


def main():
    c = tb.corner()
    hdr = tb.header()
    t1, _, _ = sweep.find_trip(hdr, CODE, c["vdd"], freq=1e6, tag="hf1")
    # start each high-frequency search at +-3% of the 1 MHz trip: within 0.26 dB of it the
    # two first runs already bracket and confirm the trip
    near = (0.97 * t1, 1.03 * t1)
    t50, _, _ = sweep.find_trip(hdr, CODE, c["vdd"], freq=50e6, tag="hf50", start=near)
    t100, _, _ = sweep.find_trip(hdr, CODE, c["vdd"], freq=100e6, tag="hf100", start=near)
    print(f"trip1_mv = {t1 * 1e3:.4g}")
    print(f"trip50_mv = {t50 * 1e3:.4g}")
    print(f"trip100_mv = {t100 * 1e3:.4g}")
    print(f"delta50_db = {20 * math.log10(t50 / t1):.4g}")
    print(f"delta100_db = {20 * math.log10(t100 / t1):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (tb.BenchError, trip.TripError, ValueError) as e:
        print(f"hf: {e}", file=sys.stderr)
        sys.exit(1)
