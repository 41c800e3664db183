"""Waveforms written by ngspice's `wrdata`, read strictly.

`wrdata FILE v(a) v(b)` writes one row per time point: t a t b (each vector with its own
time column). A missing file, a short or non-numeric row, or time that goes backwards is an
error: a waveform that cannot be read is never taken as quiet.
"""
import math


class WaveError(ValueError):
    """The waveform file is missing, empty or garbled."""


def read_wrdata(path, names):
    """Return (t, {name: values}) from a wrdata file holding the vectors `names` in order."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise WaveError(f"no waveform file {path}: {e.strerror}") from None
    t, cols = [], {n: [] for n in names}
    for k, line in enumerate(lines, 1):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 2 * len(names):
            raise WaveError(f"{path}:{k}: {len(parts)} columns, expected {2 * len(names)}")
        try:
            vals = [float(p) for p in parts]
        except ValueError:
            raise WaveError(f"{path}:{k}: not a number: {line.strip()[:60]}") from None
        if any(math.isnan(v) or math.isinf(v) for v in vals):
            raise WaveError(f"{path}:{k}: nan or inf")
        if t and vals[0] < t[-1]:
            raise WaveError(f"{path}:{k}: time goes backwards")
        t.append(vals[0])
        for i, n in enumerate(names):
            cols[n].append(vals[2 * i + 1])
    if len(t) < 2:
        raise WaveError(f"{path}: fewer than two time points")
    return t, cols


def sample(t, y, at):
    """Linear interpolation of y(t) at the time `at` (inside the record)."""
    if not t[0] <= at <= t[-1]:
        raise WaveError(f"time {at:.4g} s outside the record {t[0]:.4g} to {t[-1]:.4g} s")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= at:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return y[hi]
    return y[lo] + (y[hi] - y[lo]) * (at - t[lo]) / (t[hi] - t[lo])


def average(t, y, t0, t1):
    """Time average of y over [t0, t1] (trapezoids on the simulator's own points)."""
    if not t[0] <= t0 < t1 <= t[-1]:
        raise WaveError(f"window {t0:.4g} to {t1:.4g} s outside the record")
    pts = [(t0, sample(t, y, t0))]
    pts += [(a, b) for a, b in zip(t, y) if t0 < a < t1]
    pts.append((t1, sample(t, y, t1)))
    area = sum((pts[i + 1][0] - pts[i][0]) * (pts[i + 1][1] + pts[i][1]) / 2
               for i in range(len(pts) - 1))
    return area / (t1 - t0)


def extreme(t, y, t0, t1, pick=max):
    """Largest (pick=max) or smallest (pick=min) value of y over [t0, t1]."""
    if not t[0] <= t0 < t1 <= t[-1]:
        raise WaveError(f"window {t0:.4g} to {t1:.4g} s outside the record")
    vals = [sample(t, y, t0), sample(t, y, t1)] + [b for a, b in zip(t, y) if t0 < a < t1]
    return pick(vals)
