"""Noise of the trip amplitude, an estimate from small-signal .noise runs.

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the
noise of this clocked, crest-rectifying circuit is estimated from .noise at operating
points that stand for the trip (benches/noise.py says which and why).

The comparator decides on VD - VTH at each rising CLK edge. Referred to VD - VTH, with
densities one-sided in V^2/Hz:

    s_rect^2 = int |G H(f)|^2 Shold(f) W(f) df       hold difference VO_M - VO_R
    s_gain^2 = int Sdec(f) W(f) df - s_rect^2        the rest of VD - VTH (gain stage, string)
    s_pre^2  = int Spre(f) df / A0^2                 preamplifier outputs, back to its input
    W(f)     = |A(f) / A0|^2                         the preamplifier's response

G H(f) carries the hold difference to VD and A(f) is the preamplifier's gain. A change d of
the tone's peak at the SENSE source moves dV by (I1/I0)(x) |Hc| d, the slope of formula (1)
at x = Vp,in/(n*phit) and the coupling's gain at the tone, and VD by G times that. So each
contribution is referred to the tone's peak at SENSE as

    s / (G * I1(x)/I0(x) * |Hc|)

and the trip amplitude's sigma is the root sum square of the three. The hold ripple also
grows with the tone, so the true slope is a little steeper and this sigma a little high.

A tone at 90% of the trip leaves the crest of VD short of VTH by

    m = G * (dV(Vp,in) - dV(0.9 Vp,in))

Successive decisions are two samples of one stationary Gaussian noise, T = 100 ns apart.
Its part below the decision rate makes them correlated, by rho = R(T)/R(0) with
R(t) = int S(f) cos(2 pi f t) df, so they are not counted as independent trials. A false
flag is a decision above the threshold after one below it (FLAG rises; the decisions that
keep it up in the same excursion are not counted again), and the expected count in an
hour is

    N = 3600 s * fclk * P(x[k] <= m < x[k+1])

with x[k], x[k+1] of sigma s and correlation rho. Every decision is taken at the crest's
shortfall m, and those between the crests have more, so N is an upper bound. While N is
small it is also the probability of a false flag within the hour.
"""
import math
from dataclasses import dataclass
from typing import Sequence

from meas.rectifier import dv_formula, phit
from model.howrip import ModelError, bessel_i

HOUR = 3600.0
FRACTION = 0.9     # tone at 90% of the trip


class NoiseError(ValueError):
    """A spectrum is missing, garbled or inconsistent, or the estimate has no answer."""


def read_spectra(path, names):
    """(freq, {name: density}) from a wrdata file of real vectors over frequency.

    wrdata writes each vector beside its own copy of the frequency: `f a f b ...`.
    Densities are ngspice's, V/sqrt(Hz) one-sided.
    """
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise NoiseError(f"no spectrum file {path}: {e.strerror}") from None
    freq, out = [], {n: [] for n in names}
    for k, line in enumerate(lines, 1):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 2 * len(names):
            raise NoiseError(f"{path}:{k}: {len(parts)} columns, expected {2 * len(names)}")
        try:
            v = [float(p) for p in parts]
        except ValueError:
            raise NoiseError(f"{path}:{k}: not a number: {line.strip()[:60]}") from None
        if any(not math.isfinite(x) for x in v):
            raise NoiseError(f"{path}:{k}: nan or inf")
        if any(v[2 * i] != v[0] for i in range(len(names))):
            raise NoiseError(f"{path}:{k}: the vectors' frequencies differ")
        freq.append(v[0])
        for i, n in enumerate(names):
            out[n].append(v[2 * i + 1])
    check_sweep(freq, path)
    for n in names:
        if any(d < 0 for d in out[n]):
            raise NoiseError(f"{path}: negative density in {n}")
    return freq, out


def check_sweep(freq, where="spectrum"):
    if len(freq) < 10:
        raise NoiseError(f"{where}: {len(freq)} frequencies")
    if freq[0] <= 0 or any(b <= a for a, b in zip(freq, freq[1:])):
        raise NoiseError(f"{where}: frequencies not positive and rising")


def segment(f1, f2, s1, s2):
    """Integral of a power law through (f1, s1) and (f2, s2), ngspice's own rule."""
    if s1 <= 0 or s2 <= 0:
        return (s1 + s2) / 2 * (f2 - f1)
    a = math.log(s2 / s1) / math.log(f2 / f1)
    if abs(a + 1) < 1e-9:
        return s1 * f1 * math.log(f2 / f1)
    return s1 * f1 / (a + 1) * ((f2 / f1) ** (a + 1) - 1)


def power(freq, psd):
    """Integral of a one-sided density (V^2/Hz) over the sweep: a variance (V^2)."""
    check_sweep(freq)
    if len(psd) != len(freq):
        raise NoiseError(f"{len(psd)} densities for {len(freq)} frequencies")
    return sum(segment(freq[i], freq[i + 1], psd[i], psd[i + 1]) for i in range(len(freq) - 1))


def decorrelation(freq, psd, lag):
    """R(0) - R(lag) = int S(f) 2 sin^2(pi f lag) df (V^2).

    Taken directly, not as the difference of two integrals, since most of the noise lies
    far below 1/lag and R(lag) is then nearly R(0). Each segment is split finely enough
    for the sine (20 steps a period, 2% in frequency) and S is a power law within it. A
    segment that spans more than 50 periods takes the sine's mean, 2 sin^2 = 1.
    """
    check_sweep(freq)
    total = 0.0
    for i in range(len(freq) - 1):
        f1, f2, s1, s2 = freq[i], freq[i + 1], psd[i], psd[i + 1]
        if (f2 - f1) * lag > 50:
            total += segment(f1, f2, s1, s2)
            continue
        steps = max(1, math.ceil(math.log(f2 / f1) / math.log(1.02)),
                    math.ceil((f2 - f1) * lag * 20))
        a = math.log(s2 / s1) / math.log(f2 / f1) if s1 > 0 and s2 > 0 else None
        previous = None
        for j in range(steps + 1):
            f = f1 + (f2 - f1) * j / steps
            s = s1 * (f / f1) ** a if a is not None else s1 + (s2 - s1) * (f - f1) / (f2 - f1)
            y = s * 2 * math.sin(math.pi * f * lag) ** 2
            if previous is not None:
                total += (previous[1] + y) / 2 * (f - previous[0])
            previous = (f, y)
    return total


def correlation(freq, psd, lag):
    """rho = R(lag)/R(0) of the noise whose one-sided density is psd."""
    variance = power(freq, psd)
    if variance <= 0:
        raise NoiseError("no noise: the spectrum is zero")
    return 1.0 - decorrelation(freq, psd, lag) / variance


def slope(vp_in, n, temp_c):
    """d(dV)/dVp of formula (1), I1(x)/I0(x) at x = Vp,in/(n*phit), Vp,in the tone's peak."""
    if not vp_in > 0:
        raise NoiseError(f"tone peak on IN_M {vp_in * 1e3:.3g} mV is not positive")
    x = vp_in / (n * phit(temp_c))
    try:
        return bessel_i(1, x) / bessel_i(0, x)
    except ModelError as e:
        raise NoiseError(str(e)) from None


def shortfall(vp_in, n, temp_c, gain, fraction=FRACTION):
    """m: how far the crest of VD stays below VTH with the tone at `fraction` of the trip (V)."""
    if not 0 < fraction < 1:
        raise NoiseError(f"a tone at {fraction:.3g} of the trip does not lie below it")
    if not vp_in > 0:
        raise NoiseError(f"tone peak on IN_M {vp_in * 1e3:.3g} mV is not positive")
    return gain * (dv_formula(vp_in, n, temp_c) - dv_formula(fraction * vp_in, n, temp_c))


def phi(z):
    """Standard normal distribution function."""
    return 0.5 * math.erfc(-z / math.sqrt(2))


def log10_upcrossing(u, rho):
    """log10 P(x[k] <= u < x[k+1]) for unit normal samples of correlation rho.

    P = phi(u) * int_0^inf exp(-u s - s^2/2) Phi((u (1 - rho) - rho s)/sqrt(1 - rho^2)) ds,
    phi the density, Phi the distribution function: the leading factor is kept as its
    logarithm, so margins of many sigma do not underflow.
    """
    if not math.isfinite(u) or u <= 0:
        raise NoiseError(f"margin {u:.3g} sigma is not positive: the tone is at or above the trip")
    if not -1 < rho < 1:
        raise NoiseError(f"correlation {rho!r} outside (-1, 1)")
    c = math.sqrt((1 - rho) * (1 + rho))
    end = -u + math.sqrt(u * u + 120)           # exp(-u s - s^2/2) below e^-60
    scale = 1 / max(u, 1.0)
    if rho > 0:
        end = min(end, (u * (1 - rho) + 40 * c) / rho)
        scale = min(scale, c / rho)
    steps = 2 * math.ceil(end / scale * 20)
    h = end / steps
    total = 0.0
    for j in range(steps + 1):
        s = j * h
        y = math.exp(-u * s - s * s / 2) * phi((u * (1 - rho) - rho * s) / c)
        total += y * (1 if j in (0, steps) else 4 if j % 2 else 2)
    integral = total * h / 3
    return (-u * u / 2 - 0.5 * math.log(2 * math.pi)) / math.log(10) + math.log10(integral)


def log10_flags_per_hour(margin, sigma, rho, rate):
    """log10 of the expected false flags in an hour of decisions at `rate` (1/s)."""
    if not sigma > 0:
        raise NoiseError(f"noise sigma {sigma!r} is not positive")
    return math.log10(HOUR * rate) + log10_upcrossing(margin / sigma, rho)


@dataclass(frozen=True)
class Runs:
    """Spectra on one frequency sweep: densities in V/sqrt(Hz), gains as magnitudes."""
    freq: Sequence[float]
    decision: Sequence[float]       # VD - VTH, macro at its operating point
    hold: Sequence[float]           # VO_M - VO_R, the same run
    hold_gain: Sequence[float]      # |G H(f)|, hold difference to VD
    preamp: Sequence[float]         # preamplifier outputs, comparator at the trip
    preamp_gain: Sequence[float]    # |A(f)|, its input to its outputs

    def check(self):
        check_sweep(self.freq)
        for name in ("decision", "hold", "hold_gain", "preamp", "preamp_gain"):
            v = getattr(self, name)
            if len(v) != len(self.freq):
                raise NoiseError(f"{name}: {len(v)} points for {len(self.freq)} frequencies")
            if any(not math.isfinite(x) or x < 0 for x in v):
                raise NoiseError(f"{name}: negative, nan or inf")
        for name in ("hold_gain", "preamp_gain"):
            if getattr(self, name)[0] <= 0:
                raise NoiseError(f"{name} is zero at the lowest frequency")


@dataclass(frozen=True)
class Trip:
    """The trip point that the noise is referred to."""
    gain: float          # G
    vp_in: float         # tone peak on IN_M at the trip, V
    coupling: float      # |Hc| at the tone, IN_M over the SENSE source
    n: float
    temp_c: float


@dataclass(frozen=True)
class Estimate:
    rect: float          # contributions, referred to the tone's peak at SENSE (V)
    gain: float
    pre: float
    sigma: float         # their root sum square
    sigma_decision: float   # the same at VD - VTH (V)
    rho: float           # correlation of successive decisions
    margin: float        # crest shortfall at VD - VTH with the tone at 90% of the trip (V)
    log10_flags: float   # log10 false flags per hour at 90% of the trip


def estimate(runs, trip, period):
    runs.check()
    for name in ("gain", "vp_in", "coupling", "n"):
        if not getattr(trip, name) > 0:
            raise NoiseError(f"trip parameter {name} = {getattr(trip, name)!r} is not positive")
    f = runs.freq
    a0 = runs.preamp_gain[0]
    weight = [(a / a0) ** 2 for a in runs.preamp_gain]

    # at VD - VTH
    rect = power(f, [(g * d) ** 2 * w for g, d, w in zip(runs.hold_gain, runs.hold, weight)])
    macro = power(f, [d * d * w for d, w in zip(runs.decision, weight)])
    gain = macro - rect
    if gain <= 0:
        raise NoiseError(f"the hold difference carries {rect / macro:.3g} of VD - VTH's noise "
                         "power: G H(f) or the spectra are wrong")
    pre = power(f, [(d / a0) ** 2 for d in runs.preamp])
    decision = [d * d * w + (p / a0) ** 2 for d, p, w in zip(runs.decision, runs.preamp, weight)]
    sigma = math.sqrt(rect + gain + pre)
    rho = correlation(f, decision, period)

    # to the tone's peak at SENSE
    refer = trip.gain * slope(trip.vp_in, trip.n, trip.temp_c) * trip.coupling
    margin = shortfall(trip.vp_in, trip.n, trip.temp_c, trip.gain)
    return Estimate(
        rect=math.sqrt(rect) / refer, gain=math.sqrt(gain) / refer, pre=math.sqrt(pre) / refer,
        sigma=sigma / refer, sigma_decision=sigma, rho=rho, margin=margin,
        log10_flags=log10_flags_per_hour(margin, sigma, rho, 1 / period))
