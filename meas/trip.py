"""The trip point of the macro, read the way its comparator and trim logic read it.

The comparator decides on each rising CLK edge and holds FLAG for the cycle; the trim logic
samples FLAG on the falling edge. So
- margin: VD - VTH at the rising edges of a settled window, its largest value (the
  comparator trips on the residual ripple's peaks, not on the mean);
- flags: how many falling edges of the window find FLAG above half the supply.
A trip amplitude is interpolated where the margin crosses zero between two amplitudes and
is confirmed by FLAG: no flag just below it, flags just above it.
"""
from meas import wave


class TripError(ValueError):
    """No trip can be read from these runs."""


def margin(t, vd, vth, at):
    """Largest VD - VTH over the sample times `at`, in volts."""
    return max(wave.sample(t, vd, s) - wave.sample(t, vth, s) for s in at)


def flags(t, flag, at, vdd):
    """How many of the sample times `at` find FLAG above vdd/2."""
    return sum(1 for s in at if wave.sample(t, flag, s) > vdd / 2)


def interpolate(points):
    """Amplitude where the margin crosses zero upward, from (amplitude, margin) pairs.

    The pairs may come in any order. The crossing between the two nearest amplitudes that
    bracket zero (margin < 0 below, >= 0 above) is interpolated linearly. A set that never
    crosses, or crosses downward only, is an error.
    """
    pts = sorted(points)
    if len(pts) < 2:
        raise TripError("need at least two amplitudes")
    if len({a for a, _ in pts}) != len(pts):
        raise TripError("an amplitude appears twice")
    for (a0, m0), (a1, m1) in zip(pts, pts[1:]):
        if m0 < 0 <= m1:
            return a0 + (a1 - a0) * (-m0) / (m1 - m0)
    if all(m < 0 for _, m in pts):
        raise TripError(f"no trip up to {pts[-1][0]:.4g}: margin stays negative")
    if all(m >= 0 for _, m in pts):
        raise TripError(f"trips already at {pts[0][0]:.4g}: margin never negative")
    raise TripError("margin falls with amplitude: VD and VTH swapped, or the circuit fails")


def confirmed(flags_below, flags_above):
    """A trip is confirmed when no flag is raised just below it and some just above."""
    return flags_below == 0 and flags_above > 0
