"""hf: the trip amplitude at 50 and 100 MHz against the one at 1 MHz, at trim code 16.

Each trip is found as in benches/sweep.py (settled margin at a few amplitudes, confirmed by
FLAG). Figures: delta50_db = 20*log10(trip(50 MHz)/trip(1 MHz)), delta100_db likewise, and
the three trips in mV.
"""
import math

import howrip_tb as tb
import sweep

CODE = 16
# The rectified output settles with Rb*Cc after the tone starts (about 4.3 us at tt), so these
# runs settle 20 us instead of the 30 us that the absolute trips use. In the clean-clone CI run
# of d3b5454 the 1 MHz trip at code 16 read 0.02 to 0.16 mV above the 30 us sweep's at the
# three corners (under 0.03 dB); the residue at 50 and 100 MHz is expected to be alike and to
# cancel in the ratio, which no run has checked.
SETTLE = 20e-6


def main():
    c = tb.corner()
    hdr = tb.header()
    t1, _, _ = sweep.find_trip(hdr, CODE, c["vdd"], freq=1e6, tag="hf1", settle=SETTLE)
    # the high-frequency trips lie some 0.5 to 0.9 dB above the 1 MHz one, where the hold
    # ripple no longer adds to the peaks: two runs 2% either side of 0.7 dB up bracket
    # them, and FLAG confirms each within 3% as at 1 MHz
    guess = t1 * 10 ** (0.7 / 20)
    t50, t100 = (r[0] for r in tb.parallel(
        lambda freq, tag: sweep.find_trip(hdr, CODE, c["vdd"], freq=freq, tag=tag,
                                          start=(guess * 0.98, guess * 1.02), settle=SETTLE),
        [(50e6, "hf50"), (100e6, "hf100")]))
    print(f"trip1_mv = {t1 * 1e3:.4g}")
    print(f"trip50_mv = {t50 * 1e3:.4g}")
    print(f"trip100_mv = {t100 * 1e3:.4g}")
    print(f"delta50_db = {20 * math.log10(t50 / t1):.4g}")
    print(f"delta100_db = {20 * math.log10(t100 / t1):.4g}")
    return 0


if __name__ == "__main__":
    tb.command("hf", main)
