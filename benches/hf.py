"""hf: the trip amplitude at 50 and 100 MHz against the one at 1 MHz, at trim code 16.

Each trip is found as in benches/sweep.py (settled margin at a few amplitudes, confirmed by
FLAG), starting from the model's prediction at this corner. Figures: delta50_db =
20*log10(trip(50 MHz)/trip(1 MHz)), delta100_db likewise, and the three trips in mV.
"""
import math

import agreement
import howrip_tb as tb
import sweep
from model import howrip as model

CODE = 16
# The rectified output settles with Rb*Cc after the tone starts (about 4.3 us at tt), so these
# runs settle 20 us instead of the 30 us that the absolute trips use. In the clean-clone CI run
# of d3b5454 the 1 MHz trip at code 16 read 0.02 to 0.16 mV above the 30 us sweep's at the
# three corners (under 0.03 dB); the residue at 50 and 100 MHz is expected to be alike and to
# cancel in the ratio, which no run has checked.
SETTLE = 20e-6


def main():
    # the three searches run side by side, two runs each, in the longest bench of all
    tb.allow_runs(6)
    c = tb.corner()
    hdr = tb.header()
    # the model places each search's first two amplitudes, so the three searches run side by
    # side from the start. Its 50 and 100 MHz trips read 3.6 to 4.0% low at the three corners,
    # so those searches start 2.25% either side of the model's trip raised by 3.8%: where the
    # trip lies within 0.75% of that, the two starting runs are also the confirming ones, and
    # each slow high-frequency search takes two runs instead of four
    p, _ = agreement.parameters(hdr, c["temp"], tag="_hf")
    one = model.trip(p, CODE, 1e6)
    starts = {1e6: (one, one * 1.04)}
    for f in (50e6, 100e6):
        guess = model.trip(p, CODE, f) * 1.038
        starts[f] = (guess / 1.0225, guess * 1.0225)
    t1, t50, t100 = (r[0] for r in tb.parallel(
        lambda freq, tag: sweep.find_trip(hdr, CODE, c["vdd"], freq=freq, tag=tag,
                                          start=starts[freq], settle=SETTLE),
        [(1e6, "hf1"), (50e6, "hf50"), (100e6, "hf100")]))
    print(f"trip1_mv = {t1 * 1e3:.4g}")
    print(f"trip50_mv = {t50 * 1e3:.4g}")
    print(f"trip100_mv = {t100 * 1e3:.4g}")
    print(f"delta50_db = {20 * math.log10(t50 / t1):.4g}")
    print(f"delta100_db = {20 * math.log10(t100 / t1):.4g}")
    return 0


if __name__ == "__main__":
    tb.command("hf", main)
