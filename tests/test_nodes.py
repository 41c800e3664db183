"""Tests of the benches' node names: which cell signoff's netlist holds, which channel a bench
judges, and how a net inside it is named in ngspice."""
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
        tb._JUDGED.clear()
    yield use
    tb._DUT.clear()
    tb._JUDGED.clear()


def test_extracted_leaf(netlist):
    netlist("netlist_corechan_extracted.spice")
    assert tb.node("xk", "vom") == "xdut.xk_vom"
    assert tb.node("xk", "xa", "sa") == "xdut.xk_xa_sa"
    assert tb.node("vth") == "xdut.vth"
    assert tb.node("vd") == "vd"          # a port of the leaf: the bench's net
    assert tb.dut_line().endswith(" flag vd vd corechan")
    assert tb.channel() == "core"
    assert tb.target() == pytest.approx(0.050)


def test_schematic_leaf(netlist):
    netlist("netlist_corechan_schematic.spice")
    assert tb.node("xk", "vom") == "xdut.xk.vom"
    assert tb.probe("vor") == "v(xdut.xk.vor)"
    assert tb.probe("vd") == "v(vd)"


def test_io_leaf(netlist):
    netlist("netlist_iochan_extracted.spice")
    assert tb.channel() == "io"
    assert tb.node("xk", "vom") == "xdut.xk_vom"
    assert tb.dut_line().endswith(" flag vd vd iochan")
    # the coupler divides by 4/11: 137.5 mV at SENSEIO for the core channel's 50 mV
    assert tb.target() == pytest.approx(0.1375)
    assert tb.scale() == pytest.approx(2.75)


def test_extracted_howrip_core(netlist):
    netlist("netlist_howrip_extracted.spice")
    assert tb.channel() == "core"
    assert tb.node("xk", "vom") == "xdut.xc_xk_vom"
    assert tb.node("vd") == "xdut.vd"
    # the judged channel on the deck's own nets, the other on the second set
    assert tb.dut_line() == ("XDUT avdd 0 sense ibias vref clk t4 t3 t2 t1 t0 flag "
                             "sense2 ibias2 u4 u3 u2 u1 u0 flag2 howrip")


def test_extracted_howrip_io(netlist):
    netlist("netlist_howrip_extracted.spice")
    tb.judge("io")
    assert tb.node("xk", "vom") == "xdut.xi_xk_vom"
    assert tb.node("vd") == "xdut.vdio"
    assert tb.dut_line() == ("XDUT avdd 0 sense2 ibias2 vref clk u4 u3 u2 u1 u0 flag2 "
                             "sense ibias t4 t3 t2 t1 t0 flag howrip")
    assert tb.target() == pytest.approx(0.1375)


def test_unknown_channel_fails(netlist):
    netlist("netlist_howrip_extracted.spice")
    with pytest.raises(tb.BenchError):
        tb.judge("aux")


def test_both_leaves_without_howrip_fail(netlist):
    netlist("netlist_both_leaves.spice")
    with pytest.raises(tb.BenchError):
        tb.dut()


def test_netlist_without_a_leaf_fails(netlist):
    netlist("netlist_core_only.spice")
    with pytest.raises(tb.BenchError):
        tb.node("xk", "vom")


def test_missing_netlist_fails(netlist, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(tb.BenchError):
        tb.dut()


def test_unknown_probe_fails(netlist):
    netlist("netlist_corechan_extracted.spice")
    with pytest.raises(tb.BenchError):
        tb.probe("vx")


def test_vd_wiring_leaves_out_vda(netlist):
    netlist("netlist_corechan_extracted.spice")
    # 0.2 fF from VD to the pair source counts; 0.1 fF from VD to VDA does not
    assert stab.vd_wiring() == pytest.approx(2e-16)


def test_vd_wiring_needs_a_leaf(netlist):
    netlist("netlist_howrip_extracted.spice")
    with pytest.raises(tb.BenchError):
        stab.vd_wiring()
