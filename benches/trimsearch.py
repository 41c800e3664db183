"""The trim search on the transistors, by the rule of the trim logic (rtl/howrip_trim.sv):
trim resets to code 16; FLAG is ignored for WAIT clocks after start; then from the MSB, each
bit is kept if FLAG is 1 at any falling CLK edge of a WINDOW-clock window; after each bit
change BLANK clocks are blanked before the next window (design review R6). The three counts
are read from the logic's source, so bench and logic cannot drift apart.

It runs as one transient: ngspice stops at each decision, the control script samples FLAG
at the window's falling edges, sets the bit, sets the next trial bit and resumes.
The tone (peak `amp` at 1 MHz) runs from t = 0; the transient starts from the DC operating
point with SENSE at DC, at 27 C and 1.2 V at the corner's process (trimming conditions).
"""
import os
import re

import howrip_tb as tb


def rule():
    """WAIT, BLANK and WINDOW from rtl/howrip_trim.sv."""
    path = os.path.join(tb.ROOT, "rtl", "howrip_trim.sv")
    with open(path) as f:
        text = f.read()
    out = {}
    for name in ("WAIT", "BLANK", "WINDOW"):
        m = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if len(m) != 1:
            raise tb.BenchError(f"{path}: no single {name} parameter")
        out[name] = int(m[0])
    return out


RULE = rule()
WAIT, BLANK, WINDOW = RULE["WAIT"], RULE["BLANK"], RULE["WINDOW"]
# The wait covers the hold node's discharge after a fast power-up. A run that starts from the
# DC operating point has none pending, and the tone settles within about 10 us (Rb*Cc and the
# hold node's attack), so the transient runs only the last LEAD clocks of the wait.
LEAD = 256
PERIOD = tb.CLK_PERIOD
# The comparator's clock starts 20 clocks before the first window (its edges fall on the
# grid of a clock running from t = 0): before that the rule ignores FLAG, and the
# comparator rests in reset with its preamplifier loading VD and VTH as in operation.
CLK_START = (LEAD - 20) * PERIOD


def schedule():
    """(bit, window start clock, decision clock) for bits 4..0."""
    if WAIT < LEAD:
        raise tb.BenchError(f"the logic waits {WAIT} clocks, fewer than the bench's {LEAD}")
    out, clk = [], LEAD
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
