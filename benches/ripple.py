"""ripple: a 60 mV peak-to-peak 1 MHz square with 10 ns edges on AVDD, SENSE quiet, code 2.

Two runs, the square's edges at two phases against CLK (on a rising edge, and a quarter
period later), each 12 us from the DC operating point with the clock running.
Figures:
  shift_pct  peak move of VO_M - VO_R from its quiet value (edge spikes included), over the
             whole run, as a share of its value at trip: the mean of VO_M - VO_R under a
             50 mV-peak 1 MHz tone (the trimmed trip), measured in a third run;
  flags      falling CLK edges that find FLAG high after 4 us (settled), both runs;
  move_mv    that peak move; base_mv its base.
"""

import howrip_tb as tb
from meas import rectifier, trip

CODE = 2
TSTOP = 12e-6
SETTLED = 4e-6


def main():
    c = tb.corner()
    hdr = tb.header()
    base = tb.tone_run("ripple_base", hdr, CODE, 0.050, vdd=c["vdd"],
                       probes=("flag", "vd", "vth", "vom", "vor"))
    tb_, wb = base["t"], base["w"]
    t1 = tb_[-1]
    dv_trip = rectifier.rectified(tb_, wb["vom"], wb["vor"], t1 - 3e-6, t1)
    if dv_trip <= 0:
        raise tb.BenchError("no rectified output under the 50 mV tone")
    move, flags = 0.0, 0
    for k, delay in enumerate((0.0, 0.25 * tb.CLK_PERIOD)):
        name = f"ripple_{k}"
        t, w = tb.wave_run(name, dict(title=name, hdr=hdr, code=CODE, tstop=TSTOP,
                                      ripple_pp=0.060, ripple_delay=delay),
                           ("flag", "vom", "vor"))
        diff = [a - b for a, b in zip(w["vom"], w["vor"])]
        q = diff[0]
        move = max(move, max(abs(d - q) for d in diff))
        n = int((TSTOP - SETTLED) / tb.CLK_PERIOD) - 1
        fall = [tb.falling(0.0, int(SETTLED / tb.CLK_PERIOD) + i) for i in range(n)]
        flags += trip.flags(t, w["flag"], fall, c["vdd"])
    print(f"shift_pct = {100 * move / dv_trip:.4g}")
    print(f"flags = {flags}")
    print(f"move_mv = {move * 1e3:.4g}")
    print(f"base_mv = {dv_trip * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    tb.command("ripple", main)
