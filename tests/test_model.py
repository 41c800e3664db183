"""Tests of the model in model/: known answers from formula (1), the ripple's size, signs
and factors of 2, and missing or garbled parameters (which must fail)."""
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from meas import rectifier  # noqa: E402
from model import howrip as model  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def params(**kw):
    """A corner with G = 5, VD quiet 150 mV and taps 5 mV apart; no ripple unless asked."""
    base = dict(temp_c=27.0, n=1.0, i_s=1e-15, i_l=1e-15, c_hold=1e-12, gain=5.0,
                loop=lambda f: 1.0 + 0j, coupling=lambda f: 1.0 + 0j, vd_quiet=0.150,
                vth=[0.150 + 5 * 0.0201 + 0.005 * (c - 16) for c in range(32)])
    base.update(kw)
    return model.Parameters(**base)


def test_trip_known_answer():
    # VTH(16) - VD quiet = G * 20.1 mV, and formula (1) gives 20.1 mV at 50 mV (n = 1, 27 C)
    assert model.trip(params(), 16) == pytest.approx(0.050, rel=3e-3)


def test_trip_inverts_formula_one():
    p = params()
    vp = model.trip(p, 20)
    assert rectifier.dv_formula(vp, 1.0, 27) == pytest.approx(model.trip_level(p, 20), rel=1e-6)


def test_trip_is_a_peak_not_peak_to_peak():
    # half the coupling's gain needs twice the tone at SENSE, and the answer is the peak:
    # read as peak-to-peak it would be 100 mV
    assert model.trip(params(coupling=lambda f: 0.5 + 0j), 16) == pytest.approx(0.100, rel=3e-3)


def test_trip_rises_with_code():
    p = params()
    assert model.trip(p, 10) < model.trip(p, 16) < model.trip(p, 22)


def test_hold_wave_still_node_is_formula_one():
    # k -> 0 (a large Ch_eff): the hold difference stands at formula (1)
    p = params(i_l=10e-9, c_hold=1e-9)
    wave = model.hold_wave(p, 0.05, 1e6)
    assert sum(wave) / len(wave) == pytest.approx(rectifier.dv_formula(0.05, 1.0, 27), rel=1e-4)
    assert max(wave) - min(wave) < 1e-5


def test_ripple_small_tone_known_answer():
    # x << 1: du/dtheta ~ k*(x*sin(theta) - u'), a sine of peak k*x/sqrt(1 + k^2) in u,
    # that is IL*Vp/(w*Ch_eff*n*phit) volts for small k (peak, not peak-to-peak)
    i_l, c, f, vp = 10e-9, 0.6e-12, 1e6, 1e-3
    p = params(i_l=i_l, i_s=1e-18, c_hold=c)
    npt = rectifier.phit(27)
    k = i_l / (2 * math.pi * f * c * npt)
    wave = model.hold_wave(p, vp, f)
    expected = npt * k * (vp / npt) / math.sqrt(1 + k * k)
    assert (max(wave) - min(wave)) / 2 == pytest.approx(expected, rel=0.01)


def test_ripple_follows_the_loop_and_lowers_the_trip():
    p_flat = params(i_l=10e-9, c_hold=0.6e-12)
    p_cut = params(i_l=10e-9, c_hold=0.6e-12, loop=lambda f: 0.5 + 0j)
    wave = model.hold_wave(p_flat, 0.05, 1e6)
    mean = sum(wave) / len(wave)
    flat = model.seen_level(p_flat, 0.05, 1e6) - mean
    assert flat > 0
    assert model.seen_level(p_cut, 0.05, 1e6) - mean == pytest.approx(flat / 2, rel=1e-6)
    # the ripple's peaks reach VTH early: the trip falls, never rises
    assert model.trip(p_flat, 16) < model.trip(params(), 16)


def test_ripple_falls_with_frequency():
    p = params(i_l=10e-9, c_hold=0.6e-12)
    w1, w50 = model.hold_wave(p, 0.05, 1e6), model.hold_wave(p, 0.05, 50e6)
    assert max(w50) - min(w50) == pytest.approx((max(w1) - min(w1)) / 50, rel=0.1)


def test_decisions_sample_the_tone_phase():
    # at 1 MHz the 10 MHz decisions fall on ten phases 36 degrees apart
    phases = {round(math.degrees(t), 3) for t in model.decision_phases(1e6)}
    assert len(phases) == 10
    assert min(phases) == pytest.approx(0.18, abs=1e-3)


def test_vth_below_vd_quiet_fails():
    # VD and VTH swapped: the macro would flag with no tone
    p = params(vd_quiet=0.400)
    with pytest.raises(model.ModelError):
        model.trip(p, 16)


def test_negative_gain_fails():
    with pytest.raises(model.ModelError):
        model.trip(params(gain=-5.0), 16)


@pytest.mark.parametrize("field, value", [("n", None), ("n", float("nan")), ("i_l", 0.0),
                                          ("c_hold", "0.6p"), ("n", 3.0)])
def test_garbled_parameter_fails(field, value):
    with pytest.raises(model.ModelError):
        model.trip(params(**{field: value}), 16)


def test_taps_missing_or_falling_fail():
    with pytest.raises(model.ModelError):
        model.trip(params(vth=[0.2 + 0.005 * c for c in range(31)]), 16)
    with pytest.raises(model.ModelError):
        model.trip(params(vth=[0.4 - 0.005 * c for c in range(32)]), 16)


def test_code_outside_range_fails():
    with pytest.raises(model.ModelError):
        model.trip(params(), 32)


def test_discharge_known_answer():
    # 0.6 pF from 0.8 V above quiet down to the code-16 level (20.1 mV) at 10 nA
    p = params(i_l=10e-9, c_hold=0.6e-12)
    t = model.discharge_time(p, 1.07, 0.27, 16)
    assert t == pytest.approx(0.6e-12 * (0.8 - 0.0201) / 10e-9, rel=1e-6)
    assert model.discharge_time(p, 0.27, 0.27, 16) == 0.0


def test_ac_file_reads_complex_columns():
    import model as _  # noqa: F401
    bench = load_bench()
    f, v = bench.read_ac(os.path.join(CASES, "model_ac.txt"), ["a", "b"])
    assert f[0] == 1e3 and v["a"][0] == complex(1.0, -0.5) and v["b"][-1] == complex(0.25, 0.0)


def test_ac_file_garbled_or_missing_fails():
    bench = load_bench()
    with pytest.raises(Exception):
        bench.read_ac(os.path.join(CASES, "model_ac_garbled.txt"), ["a", "b"])
    with pytest.raises(Exception):
        bench.read_ac(os.path.join(CASES, "no_such_file.txt"), ["a", "b"])


def load_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("agreement",
                                                  os.path.join(ROOT, "benches", "agreement.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench
