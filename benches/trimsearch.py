"""The trim search on the transistors, by the rule of the trim logic (rtl/howrip_trim.sv):
trim resets to code 16; FLAG is ignored for 256 clocks after start; then from the MSB, each
bit is kept if FLAG is 1 at any falling CLK edge of a 16-clock window; after each bit change
8 clocks are blanked before the next window (design review R6).

It runs as one transient: ngspice stops at each decision, the control script samples FLAG
at the window's falling edges, sets the bit, sets the next trial bit and resumes.
The tone (peak `amp` at 1 MHz) runs from t = 0; the transient starts from the DC operating
point with SENSE at DC, at 27 C and 1.2 V at the corner's process (trimming conditions).
"""
import re

import howrip_tb as tb

IGNORE = 256   # clocks after start
BLANK = 8      # clocks after each bit change
WINDOW = 16    # clocks over which FLAG is read
PERIOD = tb.CLK_PERIOD
# The comparator's clock starts 20 clocks before the first window (its edges fall on the
# grid of a clock running from t = 0): before that the rule ignores FLAG, and the
# comparator rests in reset with its preamplifier loading VD and VTH as in operation.
CLK_START = (IGNORE - 20) * PERIOD


def schedule():
    """(bit, window start clock, decision clock) for bits 4..0."""
    out, clk = [], IGNORE
    for bit in (4, 3, 2, 1, 0):
        out.append((bit, clk, clk + WINDOW))
        clk += WINDOW + BLANK
    return out


def control(vdd):
    lines = ["let b4 = 1", "let b3 = 0", "let b2 = 0", "let b1 = 0", "let b0 = 0"]
    sched = schedule()
    for i, (bit, w0, dec) in enumerate(sched):
        t_dec = dec * PERIOD
        lines.append(f"stop when time = {t_dec:g}")
        lines.append("tran 25n {:g} 0 25n".format(sched[-1][2] * PERIOD + PERIOD) if i == 0
                     else "resume")
        lines.append("let hit = 0")
        for k in range(WINDOW):
            ts = tb.falling(0.0, w0 + k)
            lines += [f"meas tran s{k} find v(flag) at={ts:g}",
                      f"if s{k} > {vdd / 2:g}", "let hit = 1", "end"]
        lines += ["if hit = 0", f"let b{bit} = 0"] + tb.trim_alter(bit, 0) + ["end"]
        if bit > 0:
            lines += [f"let b{bit - 1} = 1"] + tb.trim_alter(bit - 1, 1)
        lines.append(f"echo decided bit {bit}")
    lines.append("let code = 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0")
    lines.append("print code")
    return "\n".join(lines)


def search(amp, name="trim"):
    """The code that the search picks for a 1 MHz tone of peak `amp` volts (27 C, 1.2 V)."""
    hdr = tb.header(vdd=1.2, temp=27)
    text = tb.deck(name, hdr, 16, 1e-6, amp=amp, freq=1e6, probes=("flag",),
                   clk_start=CLK_START)
    # the transient is the control script's own: drop the deck's default tran line
    text = re.sub(r"(?m)^tran .*\n", "", text, count=1)
    text = text.replace(".control\n", ".control\n" + control(1.2) + "\n", 1)
    out = tb.run(text, name)
    if out.count("decided bit") != 5:
        raise tb.BenchError(f"{name}: the search stopped before its last bit")
    m = re.findall(r"(?m)^code\s*=\s*([0-9.eE+-]+)", out)
    if len(m) != 1:
        raise tb.BenchError(f"{name}: no code printed")
    return int(round(float(m[0])))
