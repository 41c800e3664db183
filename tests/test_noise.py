"""Tests of the noise estimate in model/noise.py: known answers, factors of 2 (one-sided
against two-sided density, peak against rms), swapped signs, and missing or garbled
spectra, which must fail."""
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import rectifier  # noqa: E402
from model import noise  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
K = 1.380649e-23
T = 300.15
PERIOD = 100e-9


def sweep(start=1e-3, stop=1e12, per_decade=20):
    n = round(math.log10(stop / start) * per_decade)
    return [start * 10 ** (k / per_decade) for k in range(n + 1)]


def single_pole(freq, r, c):
    """One-sided 4kTR density (V^2/Hz) of R behind C: its variance is kT/C."""
    fc = 1 / (2 * math.pi * r * c)
    return [4 * K * T * r / (1 + (f / fc) ** 2) for f in freq]


# --- integration: one-sided densities over 0..inf give kT/C, not 2kT/C or kT/2C
def test_power_of_rc_is_kt_over_c():
    f = sweep()
    assert noise.power(f, single_pole(f, 1e6, 1e-12)) == pytest.approx(K * T / 1e-12, rel=2e-3)


def test_power_of_white_band_is_exact():
    f = sweep(1e3, 1e6)
    assert noise.power(f, [4e-18] * len(f)) == pytest.approx(4e-18 * (1e6 - 1e3), rel=1e-12)


def test_power_of_flicker_is_logarithmic():
    f = sweep(1, 1e4)
    assert noise.power(f, [1e-12 / x for x in f]) == pytest.approx(1e-12 * math.log(1e4), rel=1e-9)


# --- correlation of successive decisions
def test_correlation_of_single_pole_is_exponential():
    f = sweep()
    for r in (1e6, 1e5):
        fc = 1 / (2 * math.pi * r * 1e-12)
        rho = noise.correlation(f, single_pole(f, r, 1e-12), PERIOD)
        assert rho == pytest.approx(math.exp(-2 * math.pi * fc * PERIOD), abs=2e-3)


def test_correlation_of_wideband_noise_is_small():
    f = sweep()
    assert abs(noise.correlation(f, single_pole(f, 1e3, 1e-13), PERIOD)) < 1e-3


# --- slope of formula (1): the tone's peak, not its rms or peak-to-peak
def test_slope_at_50mv_peak():
    # d(dV)/dVp = I1/I0 = 0.67 to 0.69 at 50 mV with n*phit about 26 mV (architecture)
    assert 0.67 <= noise.slope(0.050, 1.0, 27) <= 0.69
    assert noise.slope(0.050 / math.sqrt(2), 1.0, 27) < 0.6     # the rms taken for the peak
    assert noise.slope(0.100, 1.0, 27) > 0.8                    # the peak-to-peak


def test_slope_is_the_derivative_of_formula_1():
    vp, h = 0.048, 1e-6
    dv = rectifier.dv_formula
    numeric = (dv(vp + h, 1.1, 85) - dv(vp - h, 1.1, 85)) / (2 * h)
    assert noise.slope(vp, 1.1, 85) == pytest.approx(numeric, rel=1e-6)


def test_shortfall_at_90_percent():
    vp = 0.050
    expected = 5 * (rectifier.dv_formula(vp, 1.0, 27) - rectifier.dv_formula(0.045, 1.0, 27))
    assert noise.shortfall(vp, 1.0, 27, 5.0) == pytest.approx(expected, rel=1e-12)
    assert 5 * 0.6 * 0.005 < noise.shortfall(vp, 1.0, 27, 5.0) < 5 * 0.7 * 0.005


# --- swapped signs
def test_negative_tone_peak_fails():
    # main and replica swapped read as a negative rectified tone
    with pytest.raises(noise.NoiseError, match="not positive"):
        noise.slope(-0.050, 1.0, 27)
    with pytest.raises(noise.NoiseError, match="not positive"):
        noise.shortfall(-0.050, 1.0, 27, 5.0)


def test_tone_above_trip_fails():
    with pytest.raises(noise.NoiseError, match="does not lie below"):
        noise.shortfall(0.050, 1.0, 27, 5.0, fraction=1.1)
    with pytest.raises(noise.NoiseError, match="at or above the trip"):
        noise.log10_upcrossing(-3.0, 0.5)


# --- false flags per hour
def test_independent_decisions():
    u = 3.0
    q = 0.5 * math.erfc(u / math.sqrt(2))
    assert 10 ** noise.log10_upcrossing(u, 0.0) == pytest.approx(q * (1 - q), rel=1e-6)
    expected = math.log10(3600 * 1e7 * q * (1 - q))
    assert noise.log10_flags_per_hour(3e-3, 1e-3, 0.0, 1e7) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("u, gap", [(3.0, 1e-6), (0.5, 1e-8)])
def test_correlated_decisions_meet_rice(u, gap):
    # slow noise: up-crossings per decision approach Rice's rate times the period
    rice = math.sqrt(2 * gap) / (2 * math.pi) * math.exp(-u * u / 2)
    assert 10 ** noise.log10_upcrossing(u, 1 - gap) == pytest.approx(rice, rel=0.02)


def test_correlation_lowers_the_count_and_large_margins_do_not_underflow():
    a = noise.log10_upcrossing(25.0, 0.0)
    b = noise.log10_upcrossing(25.0, 0.99)
    assert b < a < -130
    assert math.isfinite(noise.log10_upcrossing(60.0, 0.999))


# --- the whole estimate on spectra with known variances
def known_runs(scale_hold=1.0):
    f = sweep(1e-2, 1e11)
    g = 5.0
    hold = single_pole(f, 2.6e6, 0.6e-12)           # kT/C of 0.6 pF
    rest = single_pole(f, 1e5, 1e-12)               # kT/C of 1 pF at VD
    pre = single_pole(f, 3e5, 0.05e-12)             # at the preamplifier's outputs, gain 8
    runs = noise.Runs(freq=f,
                      decision=[math.sqrt(g * g * h + r) for h, r in zip(hold, rest)],
                      hold=[math.sqrt(scale_hold * h) for h in hold],
                      hold_gain=[g] * len(f),
                      preamp=[math.sqrt(p) for p in pre], preamp_gain=[8.0] * len(f))
    trip = noise.Trip(gain=g, vp_in=0.05, coupling=0.99, n=1.0, temp_c=27)
    return runs, trip


def test_estimate_known_answer():
    runs, trip = known_runs()
    e = noise.estimate(runs, trip, PERIOD)
    refer = 5.0 * noise.slope(0.05, 1.0, 27) * 0.99
    assert e.rect == pytest.approx(5 * math.sqrt(K * T / 0.6e-12) / refer, rel=5e-3)
    assert e.gain == pytest.approx(math.sqrt(K * T / 1e-12) / refer, rel=5e-3)
    assert e.pre == pytest.approx(math.sqrt(K * T / 0.05e-12) / 8 / refer, rel=5e-3)
    assert e.sigma == pytest.approx(math.sqrt(e.rect ** 2 + e.gain ** 2 + e.pre ** 2), rel=1e-9)
    assert e.sigma_decision == pytest.approx(e.sigma * refer, rel=1e-9)
    assert 0 < e.rho < 1


def test_preamplifier_response_weights_the_macro():
    runs, trip = known_runs()
    fc = 1e6
    slow = [8.0 / math.sqrt(1 + (f / fc) ** 2) for f in runs.freq]
    weighted = noise.estimate(noise.Runs(**{**runs.__dict__, "preamp_gain": slow}), trip, PERIOD)
    plain = noise.estimate(runs, trip, PERIOD)
    # the hold node's 100 kHz noise passes a 1 MHz preamplifier; the 1.6 MHz VD noise does not
    assert weighted.rect == pytest.approx(plain.rect, rel=0.1)
    assert weighted.gain < 0.8 * plain.gain


def test_hold_noise_above_the_decision_fails():
    runs, trip = known_runs(scale_hold=2.0)
    with pytest.raises(noise.NoiseError, match="hold difference carries"):
        noise.estimate(runs, trip, PERIOD)


# --- missing or garbled spectra
def test_spectra_read_known_values():
    f, s = noise.read_spectra(os.path.join(CASES, "noise_spectra.txt"), ["a", "b"])
    assert len(f) == 12 and f[0] == 1.0
    assert s["a"][8] == pytest.approx(5e-8) and s["b"][3] == pytest.approx(2e-7)


def test_spectra_missing_and_garbled():
    with pytest.raises(noise.NoiseError, match="no spectrum file"):
        noise.read_spectra(os.path.join(CASES, "no_such_spectrum.txt"), ["a", "b"])
    with pytest.raises(noise.NoiseError, match="garbled_noise.txt:3"):
        noise.read_spectra(os.path.join(CASES, "garbled_noise.txt"), ["a", "b"])
    with pytest.raises(noise.NoiseError, match="columns"):
        noise.read_spectra(os.path.join(CASES, "noise_spectra.txt"), ["a"])


def test_spectra_inconsistent(tmp_path):
    with open(os.path.join(CASES, "noise_spectra.txt")) as f:
        good = f.read().splitlines()
    bad = tmp_path / "shifted.txt"
    bad.write_text("\n".join(good[:5] + [good[5].replace(" 1.778279e+01  2", " 1.9e+01  2")]
                             + good[6:]) + "\n")
    with pytest.raises(noise.NoiseError, match="frequencies differ"):
        noise.read_spectra(str(bad), ["a", "b"])
    short = tmp_path / "short.txt"
    short.write_text("\n".join(good[:4]) + "\n")
    with pytest.raises(noise.NoiseError, match="4 frequencies"):
        noise.read_spectra(str(short), ["a", "b"])
    runs, trip = known_runs()
    with pytest.raises(noise.NoiseError, match="points for"):
        noise.estimate(noise.Runs(**{**runs.__dict__, "hold": runs.hold[1:]}), trip, PERIOD)
    with pytest.raises(noise.NoiseError, match="negative, nan or inf"):
        noise.estimate(noise.Runs(**{**runs.__dict__, "preamp": [math.nan] * len(runs.freq)}),
                       trip, PERIOD)
