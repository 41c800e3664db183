"""records: the model's trip against code, frequency, temperature and supply, and at tt a
few transistor trips against code, one against frequency and one response waveform, written
as tables into $SIGNOFF_DIR for scripts/records.py. Figure: trip16_mv (the model at code 16,
1 MHz)."""
import csv
import os

import agreement
import howrip_tb as tb
import sweep
from model import howrip as model

FREQS = [10 ** (4 + k / 4) for k in range(17)]     # 10 kHz to 100 MHz
TEMPS = (0.0, 27.0, 85.0)
SUPPLIES = (1.08, 1.2, 1.32)
CODES_ON_TRANSISTORS = (4, 10, 16, 22, 28)
FREQ_ON_TRANSISTORS = 1e5


def write(name, header, rows):
    with open(os.path.join(tb.env("SIGNOFF_DIR"), name), "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(header)
        w.writerows(rows)


def transistor_trip(hdr, p, vdd, code, freq=1e6):
    """The transistors' trip (V) at `code` and `freq`, searched from the model's."""
    guess = model.trip(p, code, freq)
    tag = f"code{code}" if freq == 1e6 else f"code{code}_{freq / 1e3:g}khz"
    # below 1 MHz the window is one tone period, so that it holds a crest whatever its phase
    return sweep.find_trip(hdr, code, vdd, freq=freq, tag=tag, start=(guess * 0.97, guess * 1.03),
                           window=max(3e-6, 1 / freq))[0]


def main():
    c = tb.corner()
    hdr = tb.header()
    p, _ = agreement.parameters(hdr, c["temp"])

    write("codes.csv", ["code", "model_mv"],
          [(k, 1e3 * model.trip(p, k)) for k in range(32)])
    write("frequency.csv", ["freq_hz", "model_mv"],
          [(f, 1e3 * model.trip(p, 16, f)) for f in FREQS])

    rows = []
    for temp in TEMPS:
        for vdd in SUPPLIES:
            tag = f"_t{temp:g}_v{vdd:g}"
            q, _ = agreement.parameters(tb.header(vdd=vdd, temp=temp), temp, tag)
            rows.append((temp, vdd, 1e3 * model.trip(q, 16)))
    write("conditions.csv", ["temp_c", "vdd", "model_mv"], rows)

    if tb.env("SIGNOFF_CORNER") == "tt":
        calls = [(k, 1e6) for k in CODES_ON_TRANSISTORS] + [(16, FREQ_ON_TRANSISTORS)]
        found = tb.parallel(lambda k, f: transistor_trip(hdr, p, c["vdd"], k, f), calls)
        trips = found[:len(CODES_ON_TRANSISTORS)]
        write("codes_transistors.csv", ["code", "trip_mv"],
              [(k, 1e3 * t) for k, t in zip(CODES_ON_TRANSISTORS, trips)])
        write("frequency_transistors.csv", ["freq_hz", "trip_mv"],
              [(FREQ_ON_TRANSISTORS, 1e3 * found[-1])])
        amp = 1.5 * trips[CODES_ON_TRANSISTORS.index(16)]
        t, w = tb.wave_run("response", dict(title="response", hdr=hdr, code=16, tstop=4e-6,
                                            amp=amp, t_on=1e-6),
                           ("flag", "vd", "vth", "vom", "vor", "clk"))
        write("response.csv", ["t_s", "vd", "vth", "flag", "hold_diff"],
              [(a, b, cth, fl, m - r) for a, b, cth, fl, m, r
               in zip(t, w["vd"], w["vth"], w["flag"], w["vom"], w["vor"])])
        print(f"response_tone_mv = {amp * 1e3:.4g}")

    print(f"trip16_mv = {model.trip(p, 16) * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    tb.command("records", main)
