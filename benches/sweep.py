"""sweep: the main function. A 1 MHz tone through 50 Ohm, swept in amplitude at trim code 16.

Figure: trip_mv, the untrimmed trip amplitude (tone peak at the SENSE source), interpolated
from the settled margin VD - VTH at the comparator's decision edges at a few amplitudes and
confirmed by FLAG within 3% below (no flag) and within 3% above (flags): the nearest runs
on either side serve where they are that close, else two more runs are made. Where FLAG disagrees with the
interpolation, the bracket is narrowed on FLAG alone until it is within 2%.
Also printed: flags_below, flags_above (the confirming runs' flag counts).
"""

import howrip_tb as tb
from meas import rectifier, trip

CODE = 16


G = 5.0  # the gain stage's nominal gain, for predicting where the trip lies


def predicted_slope(a, temp_c):
    """dVD/dVp near amplitude a from formula (1) with n = 1: where to look, not a figure."""
    h = 1e-4
    return G * (rectifier.dv_formula(a + h, 1.0, temp_c)
                - rectifier.dv_formula(a - h, 1.0, temp_c)) / (2 * h)


def find_trip(hdr, code, vdd, freq=1e6, tag="sweep", start=(0.045, 0.060), near=None,
              temp_c=27.0):
    """Trip amplitude (V) at `code` and `freq`, with the confirming flag counts.

    With `near` (an amplitude where the trip is expected), one run there and the margin's
    predicted slope place the next two runs 1.5% either side of the predicted trip.
    """
    pts, runs = [], {}

    def at(a):
        key = round(a * 1e6)
        if key not in runs:
            r = tb.tone_run(f"{tag}_{key}uV", hdr, code, a, freq=freq, vdd=vdd)
            runs[key] = r
            pts.append((a, r["margin"]))
        return runs[key]

    if near is not None:
        m0 = at(near)["margin"]
        guess = near - m0 / predicted_slope(near, temp_c)
        start = (guess * 0.985, guess * 1.015)
    for a in start:
        at(a)
    # widen the bracket if the first two amplitudes do not straddle the trip
    lo, hi = min(start), max(start)
    for _ in range(3):
        if any(m < 0 for _, m in pts) and any(m >= 0 for _, m in pts):
            break
        if all(m < 0 for _, m in pts):
            hi *= 1.5
            at(hi)
        else:
            lo /= 1.5
            at(lo)
    est = trip.interpolate(pts)
    # the runs nearest the estimate on either side confirm it if they lie within 3% of it
    lo_a = max(a for a, m in pts if m < 0)
    hi_a = min(a for a, m in pts if m >= 0)
    if lo_a < est * 0.97:
        lo_a = est * 0.97
    if hi_a > est * 1.03:
        hi_a = est * 1.03
    below, above = at(lo_a), at(hi_a)
    fb, fa = below["flags"], above["flags"]
    # FLAG is the judge: narrow on it if it disagrees with the margin
    for _ in range(4):
        if trip.confirmed(fb, fa):
            break
        if fb > 0:
            hi_a, lo_a = lo_a, lo_a * 0.95
            fa, fb = fb, at(lo_a)["flags"]
        else:
            lo_a, hi_a = hi_a, hi_a * 1.05
            fb, fa = fa, at(hi_a)["flags"]
    if not trip.confirmed(fb, fa):
        raise tb.BenchError(f"FLAG does not confirm a trip near {est * 1e3:.2f} mV")
    ok = [(a, m) for a, m in pts if lo_a <= a <= hi_a]
    try:
        est = trip.interpolate(ok)
    except trip.TripError:
        # the margin does not cross inside FLAG's bracket: FLAG's bracket is the answer
        est = (lo_a + hi_a) / 2
    return est, fb, fa


def main():
    c = tb.corner()
    hdr = tb.header()
    t, fb, fa = find_trip(hdr, CODE, c["vdd"])
    print(f"trip_mv = {t * 1e3:.4g}")
    print(f"flags_below = {fb}")
    print(f"flags_above = {fa}")
    return 0


if __name__ == "__main__":
    tb.command("sweep", main)
