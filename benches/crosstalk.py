"""crosstalk: how far each channel's 1 MHz trip moves when the other input carries a 1.1 MHz
tone at 1.5 times its own trimmed trip (75 mV on SENSE, 206 mV on SENSEIO), on the delivered
cell, both channels at code 16.

For each channel, two runs with a 1 MHz tone at its trimmed trip (50 mV on SENSE, 137.5 mV
on SENSEIO): the other input quiet, then carrying its tone, each from the operating point
with every tone at its DC level and settled for 20 us (the coupler's start-up offset left
is under 0.1% of the tone, the same in both runs). The margin VD - VTH at the
comparator's decision edges (meas.trip.margin) over a 10 us window, a whole period of the
100 kHz beat, moves by the same amount as the trip moves at VD; over the string's step at
VD (VTH at code 17 less VTH at code 16, from two operating points) it is the trip's move in
code steps.
Figures: steps (the larger of the two channels'), core_steps, io_steps, core_shift_mv,
io_shift_mv (margin moves at VD), core_step_mv, io_step_mv.
"""
import re

import howrip_tb as tb
from meas import trip

SETTLE, WINDOW = 20e-6, 10e-6
OTHER_FREQ = 1.1e6


def tap(hdr, code):
    """VTH of the judged channel at `code`, from an operating point."""
    name = f"xt_{tb.channel()}_vth{code}"
    out = tb.run(tb.deck(name, hdr, code, 1e-6, probes=("vth",), analysis="op",
                         control=f"print {tb.probe('vth')}"), name)
    m = re.findall(r"(?m)^v\(\S+\)\s*=\s*([0-9.eE+-]+)", out)
    if len(m) != 1:
        raise tb.BenchError(f"{name}: no VTH printed")
    return float(m[0])


def main():
    hdr = tb.header()
    c = tb.corner()
    figures = {}
    for ch, other in (("core", "io"), ("io", "core")):
        tb.judge(ch)
        loud = {"amp": 1.5 * tb.TARGET[other], "freq": OTHER_FREQ}

        def one(kind):
            if kind in (16, 17):
                return tap(hdr, kind)
            name = f"xt_{ch}_{kind}"
            r = tb.tone_run(name, hdr, 16, tb.target(), settle=SETTLE, window=WINDOW,
                            vdd=c["vdd"], other=loud if kind == "loud" else None)
            return r["margin"]

        quiet, noisy, v16, v17 = tb.parallel(one, [("quiet",), ("loud",), (16,), (17,)])
        step = v17 - v16
        if step <= 0:
            raise tb.BenchError(f"{ch}: VTH does not rise from code 16 to 17 ({step:.3g} V)")
        shift = noisy - quiet
        figures[f"{ch}_steps"] = abs(shift) / step
        figures[f"{ch}_shift_mv"] = shift * 1e3
        figures[f"{ch}_step_mv"] = step * 1e3
    print(f"steps = {max(figures['core_steps'], figures['io_steps']):.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    tb.command("crosstalk", main)
