"""production: the production step. The trim logic (rtl/howrip_trim.sv) runs in Icarus inside
ngspice (d_cosim) against the transistor macro and trims it on a 50 mV-peak 1 MHz tone
through 50 Ohm, at 27 C and 1.2 V at the corner's process.

Case A starts from the DC operating point with the tone on, releases reset and pulses start.
Its logic is built with a shorter wait (WAIT_FROM_OP clocks, the transistor search's lead),
since from the operating point no discharge is pending; case B keeps the logic's own wait.
Case B starts with SENSE at 0 V and ramps the rail to its DC level in 1 us (a fast power-up,
AVDD already up), tone on, and pulses start right after the ramp. The trip before trim (code
16) and after trim (case A's code) are then measured with static codes as in
benches/sweep.py, at 27 C and 1.2 V.
Figures: code, code_ramp, ramp_code_diff = |code_ramp - code|, trip_untrimmed_mv,
trip_trimmed_mv, error_untrimmed_pct and error_trimmed_pct (trip against 50 mV, signed).
"""
import concurrent.futures
import os
import subprocess

import howrip_tb as tb
import sweep
import trimsearch
import trip
from meas import events

TONE = 0.050
UNTRIMMED = 16
VDD = 1.2
RAMP = 1e-6
PERIOD = tb.CLK_PERIOD
RESET_RELEASE = 2.25 * PERIOD
# the tone settles within about 10 us of the operating point, as in benches/trimsearch.py
WAIT_FROM_OP = trimsearch.LEAD
# The logic runs on its own copy of the clock from t = 0, and the macro's CLK pin starts 20
# clocks before the first window, as in benches/trimsearch.py: the logic ignores FLAG until
# then, and the comparator rests in reset with its preamplifier loading VD and VTH as in
# operation. A comparator clocked through the whole wait made a run take some 30 minutes.
LEAD_CLOCKS = 20
OUTPUTS = ("doned", "td4", "td3", "td2", "td1", "td0")

# d_cosim maps one input and one output vector by position, the first node on the top bit
WRAPPER = """`timescale 1ns / 1ps
module production_logic #(
    parameter int WAIT = {wait}
) (
    input  logic [3:0] in,
    output logic [5:0] out
);
    // the bridge reads the output of FLAG's input inverter
    howrip_trim #(.WAIT(WAIT)) search (.clk(in[3]), .rst_n(in[2]), .start(in[1]), .flag(!in[0]),
                        .trim(out[4:0]), .done(out[5]));
endmodule
"""


def search_clocks(wait):
    """Start edge to done: the wait, the first window, then a blank and a window for each bit."""
    return wait + trimsearch.WINDOW + 4 * (trimsearch.BLANK + trimsearch.WINDOW)


def compile_logic(wait):
    """Compile the wrapper with `wait` and the trim logic for Icarus; return the vvp file's path."""
    d = os.path.join(tb.env("SIGNOFF_DIR"), f"logic_wait{wait}")
    os.makedirs(d, exist_ok=True)
    source = os.path.join(d, "production_logic.sv")
    with open(source, "w") as f:
        f.write(WRAPPER.replace("{wait}", str(wait)))
    vvp = os.path.join(d, "production_logic.vvp")
    p = subprocess.run(["iverilog", "-g2012", "-o", vvp, source,
                        os.path.join(tb.ROOT, "rtl", "howrip_trim.sv")],
                       capture_output=True, text=True)
    said = (p.stdout + p.stderr).strip()
    if p.returncode != 0 or said or not os.path.exists(vvp):
        raise tb.BenchError(f"iverilog: {(said.splitlines() or ['exit %d' % p.returncode])[0]}")
    return vvp


def logic(vvp, start_at):
    """The trim logic, its bridges, reset and start, and the drivers of TRIM4..0."""
    t1, t2 = start_at, start_at + 2 * PERIOD
    drivers = "\n".join(f"XBT{b} t{b} ta{b} avdd 0 sg13g2_buf_1\nXCT{b} t{b} 0 cparasitic c=50f"
                        for b in (4, 3, 2, 1, 0))
    return f"""* trim logic in Icarus
.model trim_search d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=150p
Alogic [clkd rstd startd flagbd] [{' '.join(OUTPUTS)}] trim_search
.model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p
Ain [lclk rstn start flagb] [clkd rstd startd flagbd] to_logic
.model to_pins dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=100p t_fall=100p
Aout [{' '.join(OUTPUTS)}] [donea ta4 ta3 ta2 ta1 ta0] to_pins
* flip-flop input and its wire
XWB flagb 0 cparasitic c=5f
Vlclk lclk 0 PULSE(0 {{vdd}} 0 1n 1n 49n {PERIOD:g})
Vrst rstn 0 PWL(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + 1e-9:g} {{vdd}})
Vstart start 0 PWL(0 0 {t1:g} 0 {t1 + 1e-9:g} {{vdd}} {t2:g} {{vdd}} {t2 + 1e-9:g} 0)
* output stages of the trim register and the pins' wires
{drivers}
.save v(donea)"""


def search(hdr, wait, name, start_at, sense=None):
    """The code that the trim logic, built with `wait`, leaves on its outputs when done."""
    vvp = compile_logic(wait)
    # the first rising edge with start high, then the whole search and ten clocks spare
    first = int(start_at / PERIOD) + 1
    tstop = (first + search_clocks(wait) + 10) * PERIOD
    control = (f"stop when v(donea) > {VDD / 2:g}\n"
               f"tran 25n {tstop:g} 0 25n\n"
               f"eprint {' '.join(OUTPUTS)}")
    clk_start = (first + wait - LEAD_CLOCKS) * PERIOD
    text = tb.deck(name, hdr, UNTRIMMED, tstop, amp=TONE, freq=1e6, probes=("flag", "vd"),
                   trims=logic(vvp, start_at), sense=sense, analysis=control,
                   clk_start=clk_start, klu=True)
    out = tb.run(text, name)
    values = events.final(events.read_eprint(out, OUTPUTS))
    if values["doned"] != "1s":
        raise tb.BenchError(f"{name}: the trim logic is not done by {tstop * 1e6:.1f} us")
    return events.word(values, OUTPUTS[1:])


def main():
    # three independent searches in a bench that signoff starts last, whose runs take the
    # machine's next free slots before the other benches'
    tb.allow_runs(3)
    tb.first()
    hdr = tb.header(vdd=VDD, temp=27)
    ramp = (f"Vs senses tone PWL(0 0 {RAMP:g} {{vsense}})\n"
            f"Vtone tone 0 SIN(0 {TONE:g} 1e6 0 0 0)")
    # the power-up case is the longest run: the trimmed trip is found while it goes on
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        ramp_job = pool.submit(search, hdr, trimsearch.WAIT, "case_b", RAMP + 0.25 * PERIOD,
                               sense=ramp)
        untrimmed_job = pool.submit(sweep.find_trip, hdr, UNTRIMMED, VDD, tag="untrimmed")
        code = search(hdr, WAIT_FROM_OP, "case_a", 4.25 * PERIOD)
        if code == UNTRIMMED:
            trimmed = untrimmed_job.result()[0]
        else:
            trimmed = sweep.find_trip(hdr, code, VDD, tag="trimmed",
                                      start=trip.predicted(27.0))[0]
        untrimmed = untrimmed_job.result()[0]
        code_ramp = ramp_job.result()
    print(f"code = {code}")
    print(f"code_ramp = {code_ramp}")
    print(f"ramp_code_diff = {abs(code_ramp - code)}")
    print(f"trip_untrimmed_mv = {untrimmed * 1e3:.4g}")
    print(f"trip_trimmed_mv = {trimmed * 1e3:.4g}")
    print(f"error_untrimmed_pct = {(untrimmed / TONE - 1) * 100:.3g}")
    print(f"error_trimmed_pct = {(trimmed / TONE - 1) * 100:.3g}")
    return 0


if __name__ == "__main__":
    tb.command("production", main)
