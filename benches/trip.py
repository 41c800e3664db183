"""trip: the trimmed 1 MHz trip amplitude at one supply and temperature.

The code is found by the trim search at 27 C and 1.2 V at the corner's process (benches/
trimsearch.py, the trim logic's rule, 50 mV-peak tone); the trip is then measured at the
supply and temperature that signoff asks for (its `at` points), as in benches/sweep.py.
Figures: amp_mv (trip amplitude, tone peak at the SENSE source), code.
"""

import howrip_tb as tb
import sweep
import trimsearch


def main():
    c = tb.corner()
    code = trimsearch.search(0.050)
    t, fb, fa = sweep.find_trip(tb.header(), code, c["vdd"], tag="trip")
    print(f"amp_mv = {t * 1e3:.4g}")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    tb.command("trip", main)
