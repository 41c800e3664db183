"""Tests of the measurements in meas/: known answers, swapped signs, both orders of unequal
values where a worst is picked, and missing or garbled inputs (which must fail)."""
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import rectifier, trip, wave  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def sine(vp, f=1e6, dc=0.45, n=4000, cycles=4):
    t = [k * cycles / f / n for k in range(n + 1)]
    return t, [dc + vp * math.sin(2 * math.pi * f * x) for x in t]


# --- formula (1): figures typed in from the plan (architecture.md, Principle):
# dV = 5.7, 20.1 and 38.9 mV for Vp = 25, 50 and 75 mV with n*phit about 26 mV at 27 C.
@pytest.mark.parametrize("vp_mv, dv_mv", [(25, 5.7), (50, 20.1), (75, 38.9)])
def test_formula_known_values(vp_mv, dv_mv):
    assert 1e3 * rectifier.dv_formula(vp_mv * 1e-3, 1.0, 27) == pytest.approx(dv_mv, abs=0.06)


def test_formula_small_signal_limit():
    # Vp << n*phit: dV -> Vp^2/(4*n*phit) (I0(x) ~ 1 + x^2/4)
    vp, pt = 1e-3, rectifier.phit(27)
    assert rectifier.dv_formula(vp, 1.0, 27) == pytest.approx(vp * vp / (4 * pt), rel=1e-3)


def test_tone_peak_is_half_the_swing():
    # a 50 mV-peak sine reads 50 mV, not 100 mV (peak against peak-to-peak)
    t, y = sine(0.050)
    assert rectifier.tone_peak(t, y, t[0], t[-1]) == pytest.approx(0.050, rel=1e-3)


def test_rectified_sign_main_minus_replica():
    t = [0.0, 1e-6, 2e-6]
    vom, vor = [0.30, 0.30, 0.30], [0.28, 0.28, 0.28]
    assert rectifier.rectified(t, vom, vor, 0.0, 2e-6) == pytest.approx(0.020)
    # swapped nodes give a negative output, which the law check refuses
    swapped = rectifier.rectified(t, vor, vom, 0.0, 2e-6)
    assert swapped == pytest.approx(-0.020)
    with pytest.raises(rectifier.LawError, match="swapped"):
        rectifier.law_error([(50.0, swapped * 1e3)], 1.0, 27)


def test_law_error_known_and_factor_two():
    rows = [(vp, 1e3 * rectifier.dv_formula(vp * 1e-3, 1.05, 27)) for vp in (25, 50, 75)]
    assert rectifier.law_error(rows, 1.05, 27) == pytest.approx(0.0, abs=1e-9)
    # a table that reports peak-to-peak as the peak: the error is far beyond any bound
    doubled = [(2 * vp, dv) for vp, dv in rows]
    assert rectifier.law_error(doubled, 1.05, 27) < -50


@pytest.mark.parametrize("order", [1, -1])
def test_law_error_worst_in_both_orders(order):
    f = lambda vp: 1e3 * rectifier.dv_formula(vp * 1e-3, 1.0, 27)  # noqa: E731
    rows = [(50.0, f(50) * 1.01), (25.0, f(25) * 0.97)][::order]
    assert rectifier.law_error(rows, 1.0, 27) == pytest.approx(-3.0, abs=1e-6)


def test_table_missing_and_garbled():
    with pytest.raises(rectifier.LawError, match="no table"):
        rectifier.read_table(os.path.join(CASES, "no_such_table.txt"))
    with pytest.raises(rectifier.LawError, match="garbled_table.txt:3"):
        rectifier.read_table(os.path.join(CASES, "garbled_table.txt"))


def test_cli_fails_clearly_on_garbled_table():
    p = subprocess.run([sys.executable, "-m", "meas.rectifier",
                        os.path.join(CASES, "garbled_table.txt"), "--n", "1", "--temp", "27"],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode != 0
    assert "expected 'vp_mv dv_mv'" in p.stderr
    assert "error_pct" not in p.stdout


def test_wave_missing_and_garbled():
    with pytest.raises(wave.WaveError, match="no waveform"):
        wave.read_wrdata(os.path.join(CASES, "no_such_wave.txt"), ["a", "b"])
    with pytest.raises(wave.WaveError, match="columns"):
        wave.read_wrdata(os.path.join(CASES, "short_row_wave.txt"), ["a", "b"])
    with pytest.raises(wave.WaveError, match="backwards"):
        wave.read_wrdata(os.path.join(CASES, "backwards_wave.txt"), ["a", "b"])


def test_average_and_sample_known():
    t, y = [0.0, 1.0, 2.0], [0.0, 2.0, 2.0]
    assert wave.sample(t, y, 0.5) == pytest.approx(1.0)
    assert wave.average(t, y, 0.0, 2.0) == pytest.approx(1.5)
    with pytest.raises(wave.WaveError):
        wave.sample(t, y, 3.0)


# --- trip
@pytest.mark.parametrize("order", [1, -1])
def test_interpolate_known_crossing_both_orders(order):
    # margin = 3.4*(a - 0.0500): crossing at 50.0 mV; extra points on both sides
    pts = [(a, 3.4 * (a - 0.050)) for a in (0.040, 0.047, 0.052, 0.065)][::order]
    assert trip.interpolate(pts) == pytest.approx(0.050, rel=1e-9)


def test_interpolate_refuses_swapped_sign_and_no_crossing():
    # VD and VTH swapped: margin falls with amplitude
    with pytest.raises(trip.TripError, match="falls"):
        trip.interpolate([(0.040, 0.01), (0.060, -0.01)])
    with pytest.raises(trip.TripError, match="stays negative"):
        trip.interpolate([(0.040, -0.02), (0.060, -0.01)])
    with pytest.raises(trip.TripError, match="never negative"):
        trip.interpolate([(0.040, 0.01), (0.060, 0.02)])
    with pytest.raises(trip.TripError):
        trip.interpolate([(0.040, -0.01)])


def test_margin_takes_the_largest_sample():
    t = [0.0, 1.0, 2.0, 3.0]
    vd, vth = [0.20, 0.26, 0.20, 0.24], [0.25] * 4
    assert trip.margin(t, vd, vth, [0.0, 1.0, 3.0]) == pytest.approx(0.01)
    assert trip.margin(t, vd, vth, [3.0, 1.0, 0.0]) == pytest.approx(0.01)


def test_flags_counts_samples_above_half_supply():
    t = [0.0, 1.0, 2.0, 3.0]
    flag = [0.0, 1.2, 1.2, 0.0]
    assert trip.flags(t, flag, [0.0, 1.0, 2.0, 3.0], 1.2) == 2
    assert trip.confirmed(0, 2) and not trip.confirmed(1, 2) and not trip.confirmed(0, 0)


# --- wiring capacitance from an extracted netlist
from meas import netcap  # noqa: E402


def test_netcap_known_sums_inside_the_subckt_only():
    caps = netcap.capacitances(os.path.join(CASES, "netcap_core.spice"), "core", ["VOM", "vor"])
    # vom: 20 fF to AVSS and 5 fF to vor; vor: 12 fF and the same 5 fF; the 1 pF in `other`
    # does not count
    assert caps["VOM"] == pytest.approx(25e-15)
    assert caps["vor"] == pytest.approx(17e-15)


def test_netcap_leaves_out_the_nets_apart():
    path = os.path.join(CASES, "netcap_core.spice")
    # the 5 fF between vom and vor leaves both sums, whichever of the two is kept apart
    assert netcap.capacitances(path, "core", ["vom"], apart=["vor"])["vom"] == pytest.approx(20e-15)
    assert netcap.capacitances(path, "core", ["vor"], apart=["VOM"])["vor"] == pytest.approx(12e-15)
    # a net apart that touches nothing of the net changes nothing
    assert netcap.capacitances(path, "core", ["vom"], apart=["VD"])["vom"] == pytest.approx(25e-15)


def test_netcap_missing_and_garbled():
    with pytest.raises(netcap.NetlistError, match="no netlist"):
        netcap.capacitances(os.path.join(CASES, "no_such.spice"), "core", ["vom"])
    with pytest.raises(netcap.NetlistError, match="no subcircuit"):
        netcap.capacitances(os.path.join(CASES, "netcap_core.spice"), "ladder", ["vom"])
    with pytest.raises(netcap.NetlistError, match="not a capacitance"):
        netcap.capacitances(os.path.join(CASES, "netcap_garbled.spice"), "core", ["vom"])


@pytest.mark.parametrize("order", [1, -1])
def test_netcap_spread_in_both_orders(capsys, order):
    nets = ["vom", "vor"][::order]
    assert netcap.main([os.path.join(CASES, "netcap_core.spice"), "core"] + nets) == 0
    out = capsys.readouterr().out
    assert "spread_ff = 8" in out and "vom_ff = 25" in out and "vor_ff = 17" in out


def test_netcap_cli_fails_on_garbled_input(capsys):
    assert netcap.main([os.path.join(CASES, "netcap_garbled.spice"), "core", "vom"]) != 0
    assert "_ff" not in capsys.readouterr().out


# --- FLAG pulse count of the comparator bench (its post script)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import cmp_pulse  # noqa: E402


def flag_wave(pulses, vdd=1.2, step=1e-9, length=2e-6):
    """FLAG low, with (start, width, height) pulses; time on a 1 ns grid."""
    t = [k * step for k in range(int(length / step) + 1)]
    y = [0.0] * len(t)
    for start, width, height in pulses:
        for k, x in enumerate(t):
            if start <= x < start + width:
                y[k] = height * vdd
    return t, y


def test_pulse_count_known_and_long_edges_not_counted():
    t, y = flag_wave([(0.8e-6, 20e-9, 1.0), (1.2e-6, 200e-9, 1.0)])
    assert cmp_pulse.count_pulses(t, y, 1.2, 0.5e-6) == 1
    # 60 ns is longer than half a 100 ns clock: not a pulse (catches a period taken for half)
    t, y = flag_wave([(0.8e-6, 60e-9, 1.0)])
    assert cmp_pulse.count_pulses(t, y, 1.2, 0.5e-6) == 0
    # a runt that never reaches half the supply still counts, at the 20% level
    t, y = flag_wave([(0.8e-6, 10e-9, 0.3)])
    assert cmp_pulse.count_pulses(t, y, 1.2, 0.5e-6) == 1
    # a pulse before the start is left out
    t, y = flag_wave([(0.2e-6, 20e-9, 1.0)])
    assert cmp_pulse.count_pulses(t, y, 1.2, 0.5e-6) == 0


def test_pulse_bench_fails_without_its_waveform(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(cmp_pulse.wave.WaveError, match="no waveform"):
        cmp_pulse.main()
    assert "pulses" not in capsys.readouterr().out


# --- the trim logic's outputs printed by eprint (production bench)
from meas import events  # noqa: E402

OUTPUTS = ["doned", "td4", "td3", "td2", "td1", "td0"]


def eprint_case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_eprint_known_code_and_done():
    # a search whose comparator flagged at codes 19 and below: it ends at 10011 with done
    rows = events.read_eprint(eprint_case("eprint_search.txt"), OUTPUTS)
    assert len(rows) == 7 and rows[0][0] == 0.0
    last = events.final(rows)
    assert last["doned"] == "1s"
    assert events.word(last, OUTPUTS[1:]) == 19
    # the first change after the operating point is reset's code 16, done low
    assert events.word(rows[1][1], OUTPUTS[1:]) == 16 and rows[1][1]["doned"] == "0s"


@pytest.mark.parametrize("order", [1, -1])
def test_word_takes_the_first_name_as_the_top_bit(order):
    values = {"a": "1s", "b": "0s", "c": "0s"}
    names = ["a", "b", "c"][::order]
    assert events.word(values, names) == (4 if order == 1 else 1)


def test_eprint_missing_garbled_and_undriven():
    with pytest.raises(events.EventError, match="no eprint block"):
        events.read_eprint("tran simulation interrupted\n", OUTPUTS)
    # the block lists its nodes in another order: never read by position
    with pytest.raises(events.EventError, match="no eprint block"):
        events.read_eprint(eprint_case("eprint_search.txt"), OUTPUTS[::-1])
    with pytest.raises(events.EventError, match="6 fields"):
        events.read_eprint(eprint_case("eprint_garbled.txt"), OUTPUTS)
    with pytest.raises(events.EventError, match="not a driven"):
        events.word({"a": "1s", "b": "Uu"}, ["a", "b"])
    with pytest.raises(events.EventError, match="not a digital value"):
        events.read_eprint("**** Results Data ****\n\nTime or Step\na\n\n\n0.0    2s\n", ["a"])
