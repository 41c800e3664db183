"""Tests of the macro benches' node names: which cell signoff's netlist holds, and how a net
inside it is named in ngspice."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import howrip_tb as tb  # noqa: E402
import stab  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


@pytest.fixture
def netlist(monkeypatch):
    def use(name):
        monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(CASES, name))
        tb._DUT.clear()
    yield use
    tb._DUT.clear()


def test_extracted_macro(netlist):
    netlist("netlist_macro_extracted.spice")
    assert tb.node("xk", "vom") == "xdut.xk_vom"
    assert tb.node("xk", "xa", "sa") == "xdut.xk_xa_sa"
    assert tb.node("vth") == "xdut.vth"
    assert tb.node("vd") == "vd"          # a port of the leaf: the bench's net
    assert tb.dut_line().endswith(" flag vd vd macro")


def test_schematic_macro(netlist):
    netlist("netlist_macro_schematic.spice")
    assert tb.node("xk", "vom") == "xdut.xk.vom"
    assert tb.probe("vor") == "v(xdut.xk.vor)"
    assert tb.probe("vd") == "v(vd)"


def test_extracted_howrip(netlist):
    netlist("netlist_howrip_extracted.spice")
    assert tb.node("xk", "vom") == "xdut.xm_xk_vom"
    assert tb.dut_line().endswith(" flag howrip")


def test_netlist_without_the_macro_fails(netlist):
    netlist("netlist_core_only.spice")
    with pytest.raises(tb.BenchError):
        tb.node("xk", "vom")


def test_missing_netlist_fails(netlist, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(tb.BenchError):
        tb.dut()


def test_unknown_probe_fails(netlist):
    netlist("netlist_macro_extracted.spice")
    with pytest.raises(tb.BenchError):
        tb.probe("vx")


def test_vd_wiring_leaves_out_vda(netlist):
    netlist("netlist_macro_extracted.spice")
    # 0.2 fF from VD to the pair source counts; 0.1 fF from VD to VDA does not
    assert stab.vd_wiring() == pytest.approx(2e-16)


def test_vd_wiring_needs_the_macro(netlist):
    netlist("netlist_howrip_extracted.spice")
    with pytest.raises(tb.BenchError):
        stab.vd_wiring()
