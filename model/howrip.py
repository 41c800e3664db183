"""The trip amplitude of howrip from its equations.

The main hold node obeys the rectifier's equation, the replica resting at its quiet level:

    Ch_eff dVO_M/dt = Is*(exp((vin - VO_M)/(n*phit)) - 1) - IL

With u = (VO_M - VO_R)/(n*phit), x = Vp,in/(n*phit) and theta = w*t it reads

    du/dtheta = k*(exp(x*sin(theta) - u) - 1),    k = (IL + Is)/(w*Ch_eff*n*phit)

As k goes to 0 the hold node stands still and u = ln I0(x), formula (1):

    dV = VO_M - VO_R = n*phit * ln I0(Vp,in/(n*phit))                        (1)

At a finite k it ripples about that level. The gain stage passes the hold difference
through its closed-loop response H(f) (G at low frequency), and the comparator flags when
VD reaches the selected tap at one of its decisions:

    VD,quiet + G*max[(H/G) * dV](t_decision) + Vos = VTH(code)

The tone at SENSE is Vp,in over the coupling network's gain Hc(f).

(Cardoso, de Carli, Galup-Montoro, Schneider, "Analysis of the rectifier circuit valid down
to its low-voltage limit", IEEE TCAS-I, 2011, for the equation and formula (1).)
"""
import cmath
import math
from dataclasses import dataclass
from typing import Callable, Sequence

from meas.rectifier import dv_formula, phit

CLOCK_PERIOD = 100e-9
EDGE = 0.5e-9       # a decision instant after the clock's rising edge starts
STEPS = 256         # samples of the hold wave a tone period
HARMONICS = 40      # harmonics of the hold wave carried through H(f)
DECISIONS = 100     # decisions over which the largest VD is looked for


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
        for name in ("temp_c", "n", "i_s", "i_l", "c_hold", "gain", "vd_quiet", "v_os"):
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


def _period(u, x, k):
    """u after one tone period from u (RK4, steps split where the diode conducts hard)."""
    def slope(theta, v):
        return k * (math.exp(x * math.sin(theta) - v) - 1)

    wave = []
    h0 = 2 * math.pi / STEPS
    for j in range(STEPS):
        wave.append(u)
        theta = j * h0
        pieces = max(1, math.ceil(h0 * k * math.exp(min(x - u, 50)) / 0.3))
        h = h0 / pieces
        for _ in range(pieces):
            a = slope(theta, u)
            b = slope(theta + h / 2, u + h * a / 2)
            c = slope(theta + h / 2, u + h * b / 2)
            d = slope(theta + h, u + h * c)
            u += h * (a + 2 * b + 2 * c + d) / 6
            theta += h
    return u, wave


def hold_wave(p, vp_in, freq):
    """VO_M - VO_R over one tone period in its periodic steady state, STEPS samples (V).

    The start value that repeats after a period is found by the secant method.
    """
    npt = p.n * phit(p.temp_c)
    x = vp_in / npt
    k = (p.i_l + p.i_s) / (2 * math.pi * freq * p.c_hold * npt)
    u0 = math.log(bessel_i(0, x))
    if k < 1e-9:
        return [npt * u0] * STEPS
    u1 = u0 + 0.01
    g0 = _period(u0, x, k)[0] - u0
    for _ in range(40):
        end, wave = _period(u1, x, k)
        g1 = end - u1
        if abs(u1 - u0) < 1e-10 or abs(g1) < 1e-14:
            return [npt * v for v in wave]
        if g1 == g0:
            break
        u0, u1, g0 = u1, u1 - g1 * (u1 - u0) / (g1 - g0), g1
    raise ModelError(f"no periodic hold wave at {vp_in * 1e3:.3g} mV, {freq:.3g} Hz")


def comparator_input(p, wave, freq):
    """The hold wave after H(f)/G, as a function of the tone's phase (V, referred to dV)."""
    n = len(wave)
    mean = sum(wave) / n
    terms = []
    for k in range(1, HARMONICS + 1):
        c = 2 / n * sum(w * cmath.exp(-1j * k * 2 * math.pi * j / n) for j, w in enumerate(wave))
        terms.append((k, c * p.loop(k * freq)))
    return lambda theta: mean + sum((c * cmath.exp(1j * k * theta)).real for k, c in terms)


def decision_phases(freq):
    """The tone's phase at the comparator's decisions, for a tone sin(2 pi f t) from t = 0
    and a clock whose rising edges start at multiples of its period."""
    return [2 * math.pi * ((freq * (m * CLOCK_PERIOD + EDGE)) % 1.0) for m in range(DECISIONS)]


def seen_level(p, vp_in, freq):
    """The largest hold difference that the comparator sees at its decisions (V)."""
    y = comparator_input(p, hold_wave(p, vp_in, freq), freq)
    return max(y(theta) for theta in decision_phases(freq))


def trip_level(p, code):
    """The hold difference at which VD reaches VTH(code) (V)."""
    if not 0 <= code <= 31:
        raise ModelError(f"trim code {code} outside 0..31")
    return (p.vth[code] - p.v_os - p.vd_quiet) / p.gain


def trip(p, code, freq=1e6):
    """Trip amplitude, the tone's peak at the SENSE source (V).

    The level seen grows with the tone's peak, so the peak on IN_M is found by bisection;
    formula (1) alone, which leaves out the ripple's peaks, bounds it from above.
    """
    p.check()
    level = trip_level(p, code)
    if level <= 0:
        raise ModelError(f"VTH({code}) lies below VD quiet: the macro flags with no tone")
    lo, hi = 0.0, dv_inverse(level, p.n, p.temp_c) * 1.05
    for _ in range(40):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if seen_level(p, mid, freq) < level else (lo, mid)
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
