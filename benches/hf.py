"""hf: the trip amplitude at 50 and 100 MHz against the one at 1 MHz, at trim code 16.

Each trip is found as in benches/sweep.py (settled margin at a few amplitudes, confirmed by
FLAG). Figures: delta50_db = 20*log10(trip(50 MHz)/trip(1 MHz)), delta100_db likewise, and
the three trips in mV.
"""
import math

import howrip_tb as tb
import sweep

CODE = 16


def main():
    c = tb.corner()
    hdr = tb.header()
    # the three searches are independent, so they run side by side
    t1, t50, t100 = (r[0] for r in tb.parallel(
        lambda freq, tag: sweep.find_trip(hdr, CODE, c["vdd"], freq=freq, tag=tag),
        [(1e6, "hf1"), (50e6, "hf50"), (100e6, "hf100")]))
    print(f"trip1_mv = {t1 * 1e3:.4g}")
    print(f"trip50_mv = {t50 * 1e3:.4g}")
    print(f"trip100_mv = {t100 * 1e3:.4g}")
    print(f"delta50_db = {20 * math.log10(t50 / t1):.4g}")
    print(f"delta100_db = {20 * math.log10(t100 / t1):.4g}")
    return 0


if __name__ == "__main__":
    tb.command("hf", main)
