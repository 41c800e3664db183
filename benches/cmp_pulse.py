"""Post script of cmp_pulse.sp: FLAG pulses shorter than half a clock period, and FLAG's delay.

A pulse is two successive crossings of one level, 20, 50 or 80% of AVDD, less than 50 ns
apart; the count is the largest over the three levels, so a runt that never reaches half
the supply counts too. The first 0.5 us are left out (the SR latch starts from the
operating point). The delay runs from the rising CLK edge at the pin to each FLAG edge at
half the supply. FLAG must sit low at the end of each hold below VTH and high at the end of
the hold above it, or the ramps have not tested the comparator and the run fails.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas import wave  # noqa: E402

HALF_PERIOD = 50e-9
START = 0.5e-6
STATES = ((3e-6, 0), (12e-6, 1), (21e-6, 0))


def crossings(t, y, level, start):
    """Times at which y crosses level after start, linearly interpolated."""
    found = []
    for k in range(1, len(t)):
        if t[k] < start:
            continue
        a, b = y[k - 1] - level, y[k] - level
        if (a < 0) != (b < 0):
            found.append(t[k - 1] + (t[k] - t[k - 1]) * a / (a - b))
    return found


def count_pulses(t, flag, vdd, start):
    """Largest count, over levels at 20, 50 and 80% of vdd, of successive crossings of one
    level less than half a clock period apart."""
    pulses = 0
    for fraction in (0.2, 0.5, 0.8):
        edges = crossings(t, flag, fraction * vdd, start)
        pulses = max(pulses, sum(1 for a, b in zip(edges, edges[1:]) if b - a < HALF_PERIOD))
    return pulses


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    path = os.path.join(os.environ["SIGNOFF_DIR"], "cmp_pulse.txt")
    t, w = wave.read_wrdata(path, ["flag", "clk"])
    if t[-1] < STATES[-1][0] * 0.999:
        raise wave.WaveError(f"the record ends at {t[-1] * 1e6:.3f} us")

    for at, state in STATES:
        level = wave.sample(t, w["flag"], min(at, t[-1]))
        if (level > vdd / 2) != bool(state):
            raise wave.WaveError(f"FLAG is {level:.3f} V at {at * 1e6:g} us, expected "
                                 f"{'high' if state else 'low'}")

    pulses = count_pulses(t, w["flag"], vdd, START)

    clock = [c for c in crossings(t, w["clk"], vdd / 2, 0.0)
             if wave.sample(t, w["clk"], c + 0.2e-9) > vdd / 2]
    delays = []
    for edge in crossings(t, w["flag"], vdd / 2, START):
        before = [c for c in clock if c <= edge]
        if not before:
            raise wave.WaveError(f"FLAG edge at {edge * 1e6:.4f} us before any clock edge")
        delays.append(edge - before[-1])
    if not delays:
        raise wave.WaveError("FLAG never changed")

    print(f"pulses = {pulses}")
    print(f"delay_ns = {max(delays) * 1e9:.4g}")
    print(f"delay_min_ns = {min(delays) * 1e9:.4g}")
    print(f"flag_edges = {len(delays)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, ValueError) as e:
        print(f"cmp_pulse: {e}", file=sys.stderr)
        sys.exit(1)
