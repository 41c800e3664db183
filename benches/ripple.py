"""ripple: a 60 mV peak-to-peak 1 MHz square with 10 ns edges on AVDD, the sense pin quiet,
code 2, on the channel that the netlist holds.

Two runs, the square's edges at two phases against CLK (on a rising edge, and a quarter
period later), each 12 us from the DC operating point with the clock running. A third run
gives the base, a 1 MHz tone at the trimmed trip (50 mV peak on SENSE, 137.5 mV on SENSEIO)
with AVDD quiet.
Figures:
  shift_pct     peak of |VD - VD quiet| over both runs (edge spikes included), as a share of
                VD at trip less VD quiet, where the replica is subtracted and the comparator
                looks; VD quiet is VD at the quiet operating point
  flags         falling CLK edges that find FLAG high after 4 us (settled), both runs
  move_mv       that peak move of VD; base_mv its base
  hold_move_uv  peak move of VO_M - VO_R from its quiet value, both runs
  hold_base_mv  mean VO_M - VO_R under the base tone
"""

import howrip_tb as tb
from meas import rectifier, trip, wave

CODE = 2
TSTOP = 12e-6
SETTLED = 4e-6


def main():
    c = tb.corner()
    hdr = tb.header()

    def one(name, delay):
        if name == "ripple_base":
            return tb.tone_run(name, hdr, CODE, tb.target(), vdd=c["vdd"],
                               probes=("flag", "vd", "vth", "vom", "vor"))
        return tb.wave_run(name, dict(title=name, hdr=hdr, code=CODE, tstop=TSTOP,
                                      ripple_pp=0.060, ripple_delay=delay),
                           ("flag", "vd", "vom", "vor"))

    # the square's edges on a rising CLK edge and a quarter period later
    runs = tb.parallel(one, [("ripple_base", 0.0), ("ripple_0", 0.0),
                             ("ripple_1", 0.25 * tb.CLK_PERIOD)])
    base = runs[0]
    tb_, wb = base["t"], base["w"]
    t1 = tb_[-1]
    vd_quiet = wb["vd"][0]
    vd_base = wave.average(tb_, wb["vd"], t1 - 3e-6, t1) - vd_quiet
    hold_base = rectifier.rectified(tb_, wb["vom"], wb["vor"], t1 - 3e-6, t1)
    if vd_base <= 0 or hold_base <= 0:
        raise tb.BenchError("no rectified output under the 50 mV tone")
    move, hold_move, flags = 0.0, 0.0, 0
    for t, w in runs[1:]:
        move = max(move, max(abs(v - vd_quiet) for v in w["vd"]))
        diff = [a - b for a, b in zip(w["vom"], w["vor"])]
        hold_move = max(hold_move, max(abs(d - diff[0]) for d in diff))
        n = int((TSTOP - SETTLED) / tb.CLK_PERIOD) - 1
        fall = [tb.falling(0.0, int(SETTLED / tb.CLK_PERIOD) + i) for i in range(n)]
        flags += trip.flags(t, w["flag"], fall, c["vdd"])
    print(f"shift_pct = {100 * move / vd_base:.4g}")
    print(f"flags = {flags}")
    print(f"move_mv = {move * 1e3:.4g}")
    print(f"base_mv = {vd_base * 1e3:.4g}")
    print(f"hold_move_uv = {hold_move * 1e6:.4g}")
    print(f"hold_base_mv = {hold_base * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    tb.command("ripple", main)
