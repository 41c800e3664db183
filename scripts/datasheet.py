#!/usr/bin/env python3
"""Writes the datasheet's characteristics tables (doc/datasheet.md, between its markers)
from a whole sign-off run: the rows' figures (spec/values.csv) and the other figures that
the command benches printed (spec/BENCH/WHERE/command.log).

Usage: scripts/datasheet.py SPEC_DIR RUN_NAME
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import table  # noqa: E402

CONFIG = "signoff/howrip.toml"
TARGET = "doc/datasheet.md"
CORNERS = ("tt", "slow", "fast")

# parameter, conditions, figure (row name, or bench.figure printed by a command bench), unit
CHARACTERISTICS = [
    ("Trip amplitude, untrimmed (code 16)", "1 MHz tone, at each corner's supply and temperature", "function", "mV"),
    ("Trip amplitude, trimmed", "1 MHz; trimmed at 27 C and 1.2 V; 0 to 85 C, 1.08 to 1.32 V", "trip_trimmed", "mV"),
    ("Trip error before trim (code 16)", "1 MHz, 27 C, 1.2 V, production step", "production.error_untrimmed_pct", "%"),
    ("Trip error after trim", "1 MHz, 27 C, 1.2 V, production step", "production.error_trimmed_pct", "%"),
    ("Trim code for a 50 mV tone", "27 C, 1.2 V, 8 mismatch samples a corner", "trim_range", ""),
    ("50 MHz trip over 1 MHz trip", "code 16", "hf_50mhz", "dB"),
    ("100 MHz trip over 1 MHz trip", "code 16", "hf_100mhz", "dB"),
    ("Response time", "1 MHz tone at 1.5x its trip, trimmed code, worst start and clock phase", "response", "us"),
    ("Response time, tone starting downward", "as above, tone start phase 180 deg", "response_downward_start", "us"),
    ("Supply ripple: output shift", "60 mV p-p 1 MHz square on AVDD, SENSE quiet, code 2", "supply_ripple_shift", "%"),
    ("Supply ripple: flags", "as above", "supply_ripple_no_trip", ""),
    ("Trip noise (sigma)", "1 MHz, code 16, at SENSE", "trip_noise", "uV"),
    ("False flags per hour", "tone at 90% of the trip, 10 MHz decisions", "noise.false_flags_per_hour", ""),
    ("Supply current, AVDD + VREF + IBIAS", "10 MHz clock, ladder included", "supply_current", "uA"),
    ("Model against transistors", "1 MHz trip at code 16", "model_agreement", "%"),
    ("Trim wait over hold discharge", "after a fast ramp of the core rail", "trim_wait", "us"),
    ("Gain stage phase margin", "loop broken between VDA and VD", "gain_stage_stability", "deg"),
    ("Comparator input offset", "typical process, 1.08 and 1.32 V, 0 and 85 C", "comparator_offset", "mV"),
]


def printed(spec_dir, bench, figure):
    """{corner: [values]} of `figure` printed by `bench` in each run folder."""
    out = {}
    base = os.path.join(spec_dir, bench)
    if not os.path.isdir(base):
        raise SystemExit(f"{base}: no runs of {bench}")
    for where in sorted(os.listdir(base)):
        log = os.path.join(base, where, "command.log")
        if not os.path.isfile(log):
            continue
        with open(log) as f:
            found = re.findall(rf"(?m)^{re.escape(figure)}\s*=\s*(\S+)\s*$", f.read())
        if len(found) != 1:
            raise SystemExit(f"{log}: {figure} printed {len(found)} times")
        corner = where.split("_temp_")[0]
        out.setdefault(corner, []).append(float(found[0]))
    if not out:
        raise SystemExit(f"{base}: no run printed {figure}")
    return out


def number(v):
    return f"{v:.3g}" if abs(v) < 1e-3 or abs(v) >= 1e4 else f"{v:.4g}"


def characteristics(spec_dir, run):
    rows = table.rows_of(CONFIG)
    values = table.read_values(os.path.join(spec_dir, "values.csv"))
    netlists = table.netlists_of(CONFIG)
    lines = ["| parameter | conditions | min | typ | max | unit | from |",
             "|---|---|---|---|---|---|---|"]
    for label, conditions, figure, unit in CHARACTERISTICS:
        if "." in figure:
            bench, name = figure.split(".", 1)
            got = printed(spec_dir, bench, name)
        else:
            if figure not in values:
                raise SystemExit(f"{figure}: no figure in the run")
            bench = rows[figure]["figure"].split(".")[0]
            got = {c: [v for _, v, _ in pts] for c, pts in values[figure].items()}
        everything = [v for vs in got.values() for v in vs]
        typ = got.get("tt", [])
        typ_text = number(typ[0]) if len(typ) == 1 else ""
        source = netlists.get(bench, "schematic")
        lines.append(f"| {label} | {conditions} | {number(min(everything))} | {typ_text} | "
                     f"{number(max(everything))} | {unit} | {source} |")
    lines += ["", f"Figures from {run}. Min and max are taken over the corners tt, slow and "
              "fast (and over the supply and temperature points or mismatch samples of the "
              "row); typ is tt at 1.2 V and 27 C where the row has that point."]
    return lines


def production(spec_dir):
    lines = ["| corner | code picked | code after a fast rail ramp | trip before trim (mV) | "
             "error before trim | trip after trim (mV) | error after trim |",
             "|---|---|---|---|---|---|---|"]
    figures = {name: printed(spec_dir, "production", name)
               for name in ("code", "code_ramp", "trip_untrimmed_mv", "error_untrimmed_pct",
                            "trip_trimmed_mv", "error_trimmed_pct")}
    for c in CORNERS:
        f = {k: v[c][0] for k, v in figures.items()}
        lines.append(f"| {c} | {f['code']:.0f} | {f['code_ramp']:.0f} | "
                     f"{f['trip_untrimmed_mv']:.4g} | {f['error_untrimmed_pct']:+.2f}% | "
                     f"{f['trip_trimmed_mv']:.4g} | {f['error_trimmed_pct']:+.2f}% |")
    return lines


def replace(text, tag, lines):
    begin = f"<!-- {tag}: written by scripts/datasheet.py -->"
    end = f"<!-- end of {tag} -->"
    if begin not in text or end not in text:
        raise SystemExit(f"{TARGET}: no {tag} markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + begin + "\n\n" + "\n".join(lines) + "\n\n" + end + tail


def main(spec_dir, run):
    with open(TARGET) as f:
        text = f.read()
    text = replace(text, "characteristics", characteristics(spec_dir, run))
    text = replace(text, "production", production(spec_dir))
    with open(TARGET, "w") as f:
        f.write(text)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
