"""Tests of the macro benches' header rewrite for one chosen mismatch sample."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import howrip_tb as tb  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def nominal():
    with open(os.path.join(CASES, "header_tt.spice")) as f:
        return f.read()


def test_sample_sections_and_seed():
    text = tb.as_sample(nominal(), 23)
    lines = text.splitlines()
    assert ".option seed=23 method=gear" in lines
    for lib, section in [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"),
                         ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"),
                         ("cornerHBT.lib", "hbt_typ")]:
        assert any(ln.endswith(f"/{lib} {section}_mismatch") for ln in lines)
    # the diode library has no mismatch section and stays nominal
    assert any(ln.endswith("/cornerDIO.lib dio_tt") for ln in lines)
    assert text.count("_mismatch") == 5


def test_sample_already_drawn_fails():
    with pytest.raises(tb.BenchError):
        tb.as_sample(tb.as_sample(nominal(), 2), 3)


def test_header_without_a_library_fails():
    text = "\n".join(ln for ln in nominal().splitlines() if "cornerRES" not in ln)
    with pytest.raises(tb.BenchError):
        tb.as_sample(text, 2)


def test_header_without_seed_fails():
    text = "\n".join(ln for ln in nominal().splitlines() if "seed" not in ln)
    with pytest.raises(tb.BenchError):
        tb.as_sample(text, 2)
