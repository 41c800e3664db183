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
    c = tb.corner()
    hdr = tb.header()
    # the model places each search's first two amplitudes, so the three searches run side by
    # side from the start; its 50 and 100 MHz trips read 3.5% low at tt, so they start at
    # and 4% above it
    p, _ = agreement.parameters(hdr, c["temp"], tag="_hf")
    starts = {f: model.trip(p, CODE, f) for f in (1e6, 50e6, 100e6)}
    t1, t50, t100 = (r[0] for r in tb.parallel(
        lambda freq, tag: sweep.find_trip(hdr, CODE, c["vdd"], freq=freq, tag=tag,
                                          start=(starts[freq], starts[freq] * 1.04),
                                          settle=SETTLE),
        [(1e6, "hf1"), (50e6, "hf50"), (100e6, "hf100")]))
    print(f"trip1_mv = {t1 * 1e3:.4g}")
    print(f"trip50_mv = {t50 * 1e3:.4g}")
    print(f"trip100_mv = {t100 * 1e3:.4g}")
    print(f"delta50_db = {20 * math.log10(t50 / t1):.4g}")
    print(f"delta100_db = {20 * math.log10(t100 / t1):.4g}")
    return 0


if __name__ == "__main__":
    tb.command("hf", main)
