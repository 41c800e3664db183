"""codes: the transistor trim search against a static-code sweep (design review R6).

The search (benches/trimsearch.py, 27 C, 1.2 V, 50 mV-peak tone) picks a code; the trip at
that code and at the next one up is then measured with static codes (benches/sweep.py's
method). The search is right when the 50 mV tone lies between the two trips.
Figures: code; below_mv = 50 - trip(code) (>= 0); above_mv = trip(code + 1) - 50 (> 0); for
code 31, above_mv is not measured and not printed (the search cannot go higher).
"""

import howrip_tb as tb
import sweep
import trimsearch

TONE = 0.050


def main():
    code = trimsearch.search(TONE)
    hdr = tb.header(vdd=1.2, temp=27)
    codes = [code] + ([code + 1] if code < 31 else [])
    trips = [r[0] for r in tb.parallel(
        lambda k: sweep.find_trip(hdr, k, 1.2, tag=f"code{k}"), [(k,) for k in codes])]
    print(f"code = {code}")
    print(f"below_mv = {(TONE - trips[0]) * 1e3:.4g}")
    if code < 31:
        print(f"above_mv = {(trips[1] - TONE) * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    tb.command("codes", main)
