#!/usr/bin/env python3
"""Writes doc/records.md and the datasheet's curves (doc/*.png) from a run of the records
bench (records/records.toml) and a sign-off run's hf figures.

Usage: scripts/records.py RECORDS_DIR VALUES_CSV RUN_NAME HF_RUN_NAME
RECORDS_DIR holds one `signoff sim --out` folder a corner (tt, slow, fast); VALUES_CSV is
the values.csv of the sign-off run named HF_RUN_NAME.
"""
import csv
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow", "fast")


def table(path):
    try:
        with open(path, newline="") as f:
            rows = list(csv.reader(f))
    except OSError as e:
        raise SystemExit(f"{path}: {e.strerror}")
    if len(rows) < 2:
        raise SystemExit(f"{path}: no rows")
    try:
        return rows[0], [[float(x) for x in r] for r in rows[1:]]
    except ValueError:
        raise SystemExit(f"{path}: a value that is not a number")


def corner_dir(base, corner):
    path = os.path.join(base, corner, "spec", "records", corner)
    if not os.path.isdir(path):
        raise SystemExit(f"{path}: no run at {corner}")
    return path


def hf_points(values_csv):
    """The transistor trips at 1, 50 and 100 MHz (code 16) from the CI run's hf bench."""
    out = {}
    with open(values_csv, newline="") as f:
        for rec in csv.DictReader(f):
            if rec["row"] in ("hf_50mhz", "hf_100mhz"):
                out.setdefault(rec["where"].split()[0], {})[rec["row"]] = float(rec["value"])
    return out


def main(base, values_csv, run, hf_run):
    data = {c: {} for c in CORNERS}
    for c in CORNERS:
        d = corner_dir(base, c)
        for name in ("codes", "frequency", "conditions"):
            data[c][name] = table(os.path.join(d, name + ".csv"))[1]
    tt = corner_dir(base, "tt")
    transistors = table(os.path.join(tt, "codes_transistors.csv"))[1]
    tones = table(os.path.join(tt, "frequency_transistors.csv"))[1]
    missing = [f for f, _ in tones
               if not any(abs(f / r[0] - 1) < 1e-6 for r in data["tt"]["frequency"])]
    if missing:
        raise SystemExit(f"transistor tones at {missing} Hz have no row of the model's")
    response = table(os.path.join(tt, "response.csv"))[1]

    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for c in CORNERS:
        rows = data[c]["codes"]
        ax.plot([r[0] for r in rows], [r[1] for r in rows], label=f"model, {c}")
    ax.plot([r[0] for r in transistors], [r[1] for r in transistors], "ko",
            label="transistors, tt (extracted core)")
    ax.axhline(50, color="grey", lw=0.6)
    ax.set_xlabel("TRIM code")
    ax.set_ylabel("1 MHz trip amplitude (mV peak)")
    ax.set_title(f"Trip against code\n{run}", fontsize=8)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig("doc/trip-code.png")

    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for c in CORNERS:
        rows = data[c]["frequency"]
        ax.semilogx([r[0] for r in rows], [r[1] for r in rows], label=f"model, {c}")
    ax.semilogx([r[0] for r in tones], [r[1] for r in tones], "ko",
                label="transistors, tt (extracted core)")
    ax.set_xlabel("tone frequency (Hz)")
    ax.set_ylabel("trip amplitude at code 16 (mV peak)")
    ax.set_title(f"Trip against frequency\n{run}", fontsize=8)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig("doc/trip-frequency.png")

    t0 = 1e-6
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=110, sharex=True)
    ts = [(r[0] - t0) * 1e6 for r in response]
    a1.plot(ts, [r[1] * 1e3 for r in response], label="VD")
    a1.plot(ts, [r[2] * 1e3 for r in response], label="VTH (code 16)")
    a1.set_ylabel("mV")
    a1.legend(fontsize=7)
    a1.grid(alpha=0.3)
    a2.plot(ts, [r[3] for r in response], color="k", label="FLAG")
    a2.set_ylabel("V")
    a2.set_xlabel("time after the tone starts (us)")
    a2.grid(alpha=0.3)
    a1.set_title(f"Response to a 1 MHz tone 1.5x the trip, tt, extracted core\n{run}", fontsize=8)
    fig.tight_layout()
    fig.savefig("doc/response.png")

    lines = ["# Records", "",
             "This file is written by scripts/records.py from a run of `make records`.", "",
             f"Figures from the model with its parameters from block runs at each point "
             f"(DTMOS DC bench; operating point and small-signal runs of the macro with the "
             f"extracted core), and transistor trips at tt, all from {run}.", "",
             "## Trip against code (1 MHz, mV peak)", "",
             "| code | " + " | ".join(f"model {c}" for c in CORNERS) + " | transistors tt |",
             "|---|" + "---|" * (len(CORNERS) + 1)]
    measured = {int(r[0]): r[1] for r in transistors}
    for k in range(32):
        cells = [f"{data[c]['codes'][k][1]:.2f}" for c in CORNERS]
        cells.append(f"{measured[k]:.2f}" if k in measured else "")
        lines.append(f"| {k} | " + " | ".join(cells) + " |")
    lines += ["", "## Trip against frequency (code 16, mV peak)", "",
              "| frequency | " + " | ".join(f"model {c}" for c in CORNERS) + " | transistors tt |",
              "|---|" + "---|" * (len(CORNERS) + 1)]
    for i, r in enumerate(data["tt"]["frequency"]):
        cells = [f"{data[c]['frequency'][i][1]:.2f}" for c in CORNERS]
        near = [m for f, m in tones if abs(f / r[0] - 1) < 1e-6]
        cells.append(f"{near[0]:.2f}" if near else "")
        lines.append(f"| {r[0]:.3g} Hz | " + " | ".join(cells) + " |")
    hf = hf_points(values_csv)
    if hf:
        lines += ["", "The transistors' 50 and 100 MHz trips over the 1 MHz one (hf bench, "
                  f"extracted core, code 16) in {hf_run}: " +
                  ", ".join(f"{c} {v.get('hf_50mhz', float('nan')):.2f} and "
                            f"{v.get('hf_100mhz', float('nan')):.2f} dB"
                            for c, v in sorted(hf.items())) + "."]
    lines += ["", "## Trip against temperature and supply (code 16, 1 MHz, mV peak, model)", "",
              "| process | temperature | 1.08 V | 1.2 V | 1.32 V |", "|---|---|---|---|---|"]
    for c in CORNERS:
        rows = data[c]["conditions"]
        for temp in sorted({r[0] for r in rows}):
            cells = [f"{r[2]:.2f}" for r in rows if r[0] == temp]
            lines.append(f"| {c} | {temp:g} C | " + " | ".join(cells) + " |")
    lines.append("")
    with open("doc/records.md", "w") as f:
        f.write("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
