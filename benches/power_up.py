"""power_up: the I/O rail switched on and off under a working core channel, on the delivered
cell (design review R40, R43, R44).

Two runs from the operating point: VIO from 0 V to the corner's vio in 1 us (up), and from
vio to 0 V in 1 us (down), the step starting at T_STEP. SENSE carries a 1 MHz tone at 0.9
times the core channel's trimmed trip (45 mV) from t = 0 to the end of FLAG's window, both
channels at code 16. The comparators are clocked only in the windows that are judged, since
the latches' decisions take most of the run's steps: FLAG from 0.5 us before the step to
10 us after it, by when the I/O coupler's IN has come back to within 0.21 V of VB at slow
from its 0.9 V step, and FLAGIO from 197 to 200 us after it (the trim logic waits 204.8 us).
Figures:
  in_low_v, in_high_v  lowest and highest IN of the I/O couplers, main and replica
  diode_v      largest hold node less IN of the I/O channel's DTMOS diodes (their gate to
               source), either sign
  flags        falling CLK edges in FLAG's window that find FLAG high, both runs
  flagsio_late falling CLK edges in FLAGIO's window that find FLAGIO high, both runs
  flagsio_us   last falling edge after the up step's that finds FLAGIO high (0 if none)
"""
import howrip_tb as tb
from meas import trip, wave

T_STEP = 35e-6
RAMP = 1e-6
CORE_WINDOW = (-0.5e-6, 10e-6)
IO_WINDOW = (197e-6, 200e-6)
TSTOP = T_STEP + IO_WINDOW[1] + 0.2e-6
TONE = 0.9 * tb.TARGET["core"]
# The tone sits 6 to 14% under the core channel's trip at code 16 (47.9 to 52.2 mV at the
# three corners), far beyond what a 100 ns step moves, and between the windows neither the
# tone nor the clock runs: 100 ns at most, shorter where ngspice's error control needs it
STEP = 100e-9
TONE_END = T_STEP + CORE_WINDOW[1] + 1e-6


def edges(window):
    """Clock periods (from t = 0) inside a window after the step."""
    k0 = int((T_STEP + window[0]) / tb.CLK_PERIOD) + 1
    k1 = int((T_STEP + window[1]) / tb.CLK_PERIOD)
    return range(k0, k1)


def gated_clock():
    """CLK 10 MHz inside the judged windows and low outside them: a PWL of each edge."""
    points = [(0.0, 0.0)]
    for window in (CORE_WINDOW, IO_WINDOW):
        for k in edges(window):
            t0 = k * tb.CLK_PERIOD
            points += [(t0, 0.0), (t0 + 1e-9, 1.0), (t0 + 50e-9, 1.0), (t0 + 51e-9, 0.0)]
    pwl = " ".join(f"{t:.10g} {{vdd}}" if v else f"{t:.10g} 0" for t, v in points)
    return f"Vclk clks 0 PWL({pwl})"


def vio_source(direction):
    start, end = ("0", "{vio}") if direction == "up" else ("{vio}", "0")
    return (f"Vs2 senses2 0 PWL(0 {start} {T_STEP:g} {start} {T_STEP + RAMP:g} {end})")


def main():
    c = tb.corner()
    hdr = tb.header()
    tb.judge("core")
    probes = ("flag", "flag2")
    # the I/O channel's nets, named while it is judged
    tb.judge("io")
    inner = {name: tb.node(*path) for name, path in
             (("inm", ("inm",)), ("inr", ("inr",)), ("vom", ("xk", "vom")), ("vor", ("xk", "vor")))}
    tb.judge("core")

    def one(direction):
        name = f"power_{direction}"
        ctl = "wrdata wave.txt " + " ".join(tb.probe(p) for p in probes) + " " + \
            " ".join(f"v({n})" for n in inner.values())
        # a whole number of tone periods, so the tone ends at a zero crossing
        tone = (f"Bs senses 0 V = vsense + (time < {TONE_END:g} ? {TONE:g}*"
                f"sin(6.283185307*1e6*time) : 0)")
        text = tb.deck(name, hdr, 16, TSTOP, probes=probes, control=ctl, tstep=STEP,
                       sense=tone, clock=gated_clock(), other={"sense": vio_source(direction)})
        text = text.replace(".save ", ".save " + " ".join(f"v({n})" for n in inner.values()) + " ", 1)
        tb.run(text, name)
        return wave.read_wrdata(f"{tb.env('SIGNOFF_DIR')}/{name}/wave.txt",
                                list(probes) + list(inner))

    runs = tb.parallel(one, [("up",), ("down",)])
    in_low = min(min(w["inm"]) for _, w in runs)
    in_low = min(in_low, min(min(w["inr"]) for _, w in runs))
    in_high = max(max(max(w["inm"]), max(w["inr"])) for _, w in runs)
    diode = 0.0
    for _, w in runs:
        for out, inp in (("vom", "inm"), ("vor", "inr")):
            diode = max(diode, max(abs(a - b) for a, b in zip(w[out], w[inp])))
    flags, late, last = 0, 0, 0.0
    for (t, w), direction in zip(runs, ("up", "down")):
        core = [tb.falling(0.0, k) for k in edges(CORE_WINDOW)]
        io = [tb.falling(0.0, k) for k in edges(IO_WINDOW)]
        flags += trip.flags(t, w["flag"], core, c["vdd"])
        late += trip.flags(t, w["flag2"], io, c["vdd"])
        for s in core + io:
            if direction == "up" and wave.sample(t, w["flag2"], s) > c["vdd"] / 2:
                last = max(last, s - T_STEP)
    print(f"in_low_v = {in_low:.4g}")
    print(f"in_high_v = {in_high:.4g}")
    print(f"diode_v = {diode:.4g}")
    print(f"flags = {flags}")
    print(f"flagsio_late = {late}")
    print(f"flagsio_us = {last * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    tb.command("power_up", main)
