"""The trip amplitude of howrip from its equations.

The comparator flags when VD's peak reaches the selected tap:

    VD,quiet + G*(dV + r) + Vos = VTH(code)

dV is the mean of VO_M - VO_R, formula (1) at the tone's peak on IN_M:

    dV = n*phit * ln I0(Vp,in / (n*phit))

r is the hold ripple's peak after the gain stage: the diode's current pulses at the tone's
crests charge Ch_eff, IL and Is discharge it, and the ripple's harmonics pass through the
closed-loop response H(f)/G. The tone at SENSE is Vp,in over the coupling
network's gain at its frequency. So the trip amplitude at SENSE is

    Vp = dV^-1((VTH(code) - Vos - VD,quiet)/G - r) / |Hc(f)|

(Cardoso, de Carli, Galup-Montoro, Schneider, "Analysis of the rectifier circuit valid down
to its low-voltage limit", IEEE TCAS-I, 2011, for formula (1).)
"""
import cmath
import math
from dataclasses import dataclass
from typing import Callable, Sequence

from meas.rectifier import dv_formula, phit

HARMONICS = 40     # sawtooth harmonics carried through H(f)
PHASES = 400       # points a tone period where the filtered ripple's peak is looked for


class ModelError(ValueError):
    """A parameter is missing, out of its physical range, or the equations have no answer."""


@dataclass(frozen=True)
class Parameters:
    """One corner's parameters, each from a block simulation at that corner."""
    temp_c: float
    n: float                       # DTMOS slope factor (DC bench)
    i_s: float                     # DTMOS scale current Is, A (DC bench)
    i_l: float                     # hold load IL, A (DC bench)
    c_hold: float                  # Ch_eff of the main hold node, F (extracted core, AC)
    gain: float                    # G = VD / (VO_M - VO_R) at low frequency (AC)
    loop: Callable[[float], complex]      # H(f)/G of the gain stage (AC)
    coupling: Callable[[float], complex]  # tone on IN_M over tone at the SENSE source (AC)
    vd_quiet: float                # VD with SENSE quiet, V
    vth: Sequence[float]           # VTH(code) for codes 0..31, V
    v_os: float = 0.0              # comparator offset referred to VD, V

    def check(self):
        for name in ("n", "i_s", "i_l", "c_hold", "gain", "vd_quiet"):
            v = getattr(self, name)
            if not isinstance(v, (int, float)) or not math.isfinite(v):
                raise ModelError(f"parameter {name} is not a number: {v!r}")
        if not 0.8 < self.n < 2.0:
            raise ModelError(f"slope factor n = {self.n:.3g} is not a diode's")
        for name in ("i_s", "i_l", "c_hold", "gain"):
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} = {getattr(self, name):.3g} must be positive")
        if len(self.vth) != 32:
            raise ModelError(f"{len(self.vth)} taps, expected 32")
        if any(b <= a for a, b in zip(self.vth, self.vth[1:])):
            raise ModelError("VTH does not rise with the code")


def dv_inverse(dv, n, temp_c):
    """The tone peak on IN_M whose formula (1) output is dv."""
    if dv <= 0:
        raise ModelError(f"rectified level {dv * 1e3:.3g} mV is not positive: no trip")
    lo, hi = 0.0, 0.5
    if dv_formula(hi, n, temp_c) < dv:
        raise ModelError(f"rectified level {dv * 1e3:.3g} mV needs more than 0.5 V of tone")
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if dv_formula(mid, n, temp_c) < dv else (lo, mid)
    return (lo + hi) / 2


def bessel_i(k, x):
    """Modified Bessel function of the first kind, order k (power series, |x| < 30)."""
    if abs(x) > 30:
        raise ModelError(f"Bessel argument {x:.3g} outside the series' range")
    term = (x / 2) ** k / math.factorial(k)
    total, m = term, 0
    while term > 1e-17 * total:
        m += 1
        term *= (x / 2) ** 2 / (m * (m + k))
        total += term
    return total


def hold_ripple(p, vp_in, freq):
    """Peak of the hold ripple above its mean after the gain stage, referred to dV (V).

    With the hold node nearly still, the diode's current follows the tone as
    (IL + Is)*exp(x cos wt)/I0(x), x = Vp,in/(n*phit), whose k-th harmonic is
    2*(IL + Is)*Ik(x)/I0(x). On Ch_eff it makes a ripple of that over k*w*Ch_eff, and each
    harmonic is scaled and turned by H(k f)/G before the comparator sees it.
    """
    x = vp_in / (p.n * phit(p.temp_c))
    i0 = bessel_i(0, x)
    terms = []
    for k in range(1, HARMONICS + 1):
        amplitude = 2 * (p.i_l + p.i_s) * bessel_i(k, x) / i0 / (2 * math.pi * k * freq * p.c_hold)
        terms.append((amplitude, p.loop(k * freq)))
    peak = 0.0
    for j in range(PHASES):
        theta = 2 * math.pi * j / PHASES
        y = sum(a * abs(g) * math.sin(k * theta + cmath.phase(g))
                for k, (a, g) in enumerate(terms, 1))
        peak = max(peak, y)
    return peak


def trip_level(p, code):
    """The mean plus ripple of VO_M - VO_R at which VD's peak reaches VTH(code) (V)."""
    if not 0 <= code <= 31:
        raise ModelError(f"trim code {code} outside 0..31")
    return (p.vth[code] - p.v_os - p.vd_quiet) / p.gain


def trip(p, code, freq=1e6):
    """Trip amplitude, the tone's peak at the SENSE source (V).

    dV + r grows with the tone's peak, so the peak on IN_M is found by bisection.
    """
    p.check()
    level = trip_level(p, code)
    if level <= 0:
        raise ModelError(f"VTH({code}) lies below VD quiet: the macro flags with no tone")
    lo, hi = 0.0, dv_inverse(level, p.n, p.temp_c)
    for _ in range(50):
        mid = (lo + hi) / 2
        if dv_formula(mid, p.n, p.temp_c) + hold_ripple(p, mid, freq) < level:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2 / abs(p.coupling(freq))


def discharge_time(p, v_start, v_quiet, code):
    """Time for the main hold node to fall from v_start until FLAG drops at `code` (s).

    After a fast ramp of the core rail the hold node is charged towards the peak of IN_M
    and only IL brings it back; FLAG stays high while VO_M - VO_R is above the trip level.
    The diode's reverse current Is, which helps, is left out, so the time is an upper bound.
    """
    p.check()
    drop = v_start - v_quiet - trip_level(p, code)
    if drop <= 0:
        return 0.0
    return p.c_hold * drop / p.i_l
