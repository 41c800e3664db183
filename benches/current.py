"""current: supply current of a leaf or of the delivered cell (both channels), AVDD, VREF and
the bias pins together, averaged over a transient with the 10 MHz clock running, the sense
pins quiet, code 16 (strings, comparators and their clock buffers included). The average is
taken over 2 to 6 us, after the first clock cycles.
Figures: total_ua, avdd_ua, vref_ua, ibias_ua.
"""

import howrip_tb as tb
from meas import wave

IBIAS = 1e-6


def main():
    hdr = tb.header()
    t, w = tb.wave_run("current", dict(title="current", hdr=hdr, code=16, tstop=6e-6),
                       ("iavdd", "ivref"))
    # SPICE gives a source's current flowing into its + node: a supply shows negative
    i_avdd = -wave.average(t, w["iavdd"], 2e-6, 6e-6)
    i_vref = -wave.average(t, w["ivref"], 2e-6, 6e-6)
    if i_avdd <= 0:
        raise tb.BenchError(f"AVDD current {i_avdd:.3g} A is not drawn from the supply")
    ibias = IBIAS * (2 if tb.dut()[0] == "howrip" else 1)
    total = i_avdd + abs(i_vref) + ibias
    print(f"total_ua = {total * 1e6:.4g}")
    print(f"avdd_ua = {i_avdd * 1e6:.4g}")
    print(f"vref_ua = {i_vref * 1e6:.4g}")
    print(f"ibias_ua = {ibias * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    tb.command("current", main)
