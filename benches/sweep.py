"""sweep: the main function. A 1 MHz tone through 50 Ohm, swept in amplitude at trim code 16,
on the channel that the netlist holds (on howrip the core channel, the I/O rail quiet).

Figure: trip_mv, the untrimmed trip amplitude (tone peak at the SENSE or SENSEIO source), interpolated
from the settled margin VD - VTH at the comparator's decision edges at a few amplitudes and
confirmed by FLAG 1.5 to 3% below (no flag) and 1.5 to 3% above (flags): the nearest runs
on either side serve where they lie there, else two more runs are made. Where FLAG disagrees with the
interpolation, the bracket is narrowed on FLAG alone until it is within 2%.
Also printed: flags_below, flags_above (the confirming runs' flag counts).
"""

import howrip_tb as tb
from meas import trip

CODE = 16


def find_trip(hdr, code, vdd, freq=1e6, tag="sweep", start=None, settle=30e-6,
              window=3e-6):
    """Trip amplitude (V) at `code` and `freq`, with the confirming flag counts. The first two
    amplitudes are the core channel's 45 and 60 mV at the judged channel's sense pin unless
    `start` gives them."""
    if start is None:
        start = (0.045 * tb.scale(), 0.060 * tb.scale())
    pts, runs = [], {}

    def run_all(amps):
        new = sorted({round(a * 1e6) for a in amps} - set(runs))
        results = tb.parallel(
            lambda key: tb.tone_run(f"{tag}_{key}uV", hdr, code, key * 1e-6, freq=freq,
                                    vdd=vdd, settle=settle, window=window),
            [(key,) for key in new])
        for key, r in zip(new, results):
            runs[key] = r
            pts.append((key * 1e-6, r["margin"]))
        return [runs[round(a * 1e6)] for a in amps]

    def at(a):
        return run_all([a])[0]

    run_all(start)
    # widen the bracket if the first two amplitudes do not straddle the trip
    # (a narrow start was placed by a prediction: widen it in small steps)
    lo, hi = min(start), max(start)
    step = 1.03 if hi - lo < 0.1 * hi else 1.5
    for _ in range(3):
        if any(m < 0 for _, m in pts) and any(m >= 0 for _, m in pts):
            break
        (a0, m0), (a1, m1) = sorted(pts, key=lambda p: abs(p[1]))[:2]
        if step > 1.03 and m0 != m1 and (m1 - m0) / (a1 - a0) > 0:
            # a wide start missed far off (a planted fault's trip, say): the margin is convex
            # in the amplitude, so the chord's zero lies at or above the trip; run it and a
            # point 10% under it, which bracket the trip unless the curvature is strong (the
            # faulted I/O coupler's chord lands 6% above its trip)
            zero = a0 - m0 * (a1 - a0) / (m1 - m0)
            if zero > 0:
                run_all([zero * 0.9, zero])
                continue
        if all(m < 0 for _, m in pts):
            hi *= step
            at(hi)
        else:
            lo /= step
            at(lo)
    est = trip.interpolate(pts)
    # the runs nearest the estimate on either side confirm it if they lie 1.5 to 3% from it;
    # nearer than that, FLAG may follow the comparator's offset rather than the margin
    lo_a = max(a for a, m in pts if m < 0)
    hi_a = min(a for a, m in pts if m >= 0)
    if not est * 0.97 <= lo_a <= est * 0.985:
        lo_a = est * 0.97
    if not est * 1.015 <= hi_a <= est * 1.03:
        hi_a = est * 1.03
    below, above = run_all([lo_a, hi_a])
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
    # amplitudes are run to the nearest microvolt
    ok = [(a, m) for a, m in pts if lo_a - 1e-6 <= a <= hi_a + 1e-6]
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
