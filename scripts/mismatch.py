#!/usr/bin/env python3
"""Writes doc/mismatch.md, and the untrimmed spread in doc/datasheet.md, from make mismatch.

Usage:
  scripts/mismatch.py extremes RUN_DIR         the two tt samples whose codes lie furthest from 16
  scripts/mismatch.py write RUN_DIR OUT.md     the record, from RUN_DIR's trim, sweep and
                                               production_SAMPLE runs
"""
import math
import os
import re
import subprocess
import sys

CORNERS = ("tt", "slow", "fast")
LOW, HIGH = 2, 29
UNTRIMMED = 16
TONE_MV = 50.0
DATASHEET = "doc/datasheet.md"


def per_sample(bench_dir, corner, figure, failure):
    """{sample: value, or the failure line} of `figure` printed in each sample's folder."""
    found = {}
    if not os.path.isdir(bench_dir):
        raise SystemExit(f"mismatch: {bench_dir}: no such run")
    for entry in os.listdir(bench_dir):
        m = re.fullmatch(rf"{corner}_sample_(\d+)", entry)
        if not m:
            continue
        log = os.path.join(bench_dir, entry, "command.log")
        try:
            text = open(log).read()
        except OSError as e:
            raise SystemExit(f"mismatch: {log}: {e.strerror}")
        values = re.findall(rf"(?m)^{figure} = (\S+)$", text)
        if len(values) == 1:
            found[int(m.group(1))] = float(values[0])
            continue
        said = re.search(rf"(?m)^{failure}: .*$", text)
        if not said:
            raise SystemExit(f"mismatch: {log}: neither {figure} nor a failure")
        found[int(m.group(1))] = said.group(0)
    if not found:
        raise SystemExit(f"mismatch: no samples of {corner} in {bench_dir}")
    return found


def codes(run_dir, corner):
    return {k: (int(v) if not isinstance(v, str) else v)
            for k, v in per_sample(os.path.join(run_dir, "trim", "spec", "trim"), corner,
                                   "code", "trim").items()}


def trips(run_dir, corner):
    return per_sample(os.path.join(run_dir, "sweep", "spec", "sweep"), corner, "trip_mv",
                      "sweep")


def extremes(picked):
    """The two samples whose codes lie furthest from 16; on a tie the lower sample, and the
    second from the other side of 16 where one lies as far."""
    good = {k: c for k, c in picked.items() if not isinstance(c, str)}
    if len(good) < 2:
        raise SystemExit("mismatch: fewer than two tt samples with a code")
    order = sorted(good, key=lambda k: (-abs(good[k] - UNTRIMMED), k))
    first = order[0]
    rest = order[1:]
    far = abs(good[rest[0]] - UNTRIMMED)
    other = [k for k in rest if abs(good[k] - UNTRIMMED) == far
             and (good[k] - UNTRIMMED) * (good[first] - UNTRIMMED) < 0]
    return first, (other[0] if other else rest[0])


def stats(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((x - mean) ** 2 for x in values) / (len(values) - 1))
    return mean, sigma


def production(run_dir, sample):
    log = os.path.join(run_dir, f"production_{sample}", "spec", "production", "tt", "command.log")
    try:
        text = open(log).read()
    except OSError as e:
        raise SystemExit(f"mismatch: {log}: {e.strerror}")
    out = {}
    for name in ("code", "code_ramp", "trip_untrimmed_mv", "error_untrimmed_pct",
                 "trip_trimmed_mv", "error_trimmed_pct"):
        m = re.findall(rf"(?m)^{name} = (\S+)$", text)
        if len(m) != 1:
            said = re.search(r"(?m)^production: .*$", text)
            return said.group(0) if said else f"{log}: no {name}"
        out[name] = float(m[0])
    return out


def replace(text, tag, lines, target):
    begin = f"<!-- {tag}: written by scripts/mismatch.py -->"
    end = f"<!-- end of {tag} -->"
    if begin not in text or end not in text:
        raise SystemExit(f"mismatch: {target}: no {tag} markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + begin + "\n\n" + "\n".join(lines) + "\n\n" + end + tail


def write(run_dir, out):
    commit = os.environ.get("COMMIT") or subprocess.run(
        ["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    # the production step may be run again on its own at a later commit
    production_commit = os.environ.get("PRODUCTION_COMMIT") or commit
    failed = []
    code_rows, trip_rows = [], []
    for corner in CORNERS:
        picked = codes(run_dir, corner)
        failed += [(corner, "trim", k, x) for k, x in sorted(picked.items()) if isinstance(x, str)]
        good = [x for x in picked.values() if not isinstance(x, str)]
        mean, sigma = stats(good)
        code_rows.append((corner, picked, mean, sigma, good))
        measured = trips(run_dir, corner)
        failed += [(corner, "sweep", k, x) for k, x in sorted(measured.items())
                   if isinstance(x, str)]
        mv = [x for x in measured.values() if not isinstance(x, str)]
        trip_rows.append((corner, measured, stats(mv), mv))

    n = len(code_rows[0][1])
    lines = [
        "# Trim codes and untrimmed trips under mismatch",
        "",
        f"{n} fixed-seed mismatch samples at each process corner, simulated with the core's",
        "extracted layout (the other blocks as schematics). The code is the one that the trim",
        "search picks for a 50 mV-peak 1 MHz tone at 27 C and 1.2 V; the untrimmed trip is the",
        "1 MHz trip amplitude at code 16 at the corner's own supply and temperature. Made by",
        f"`make mismatch` at commit {commit} (`signoff sim records/mismatch.toml trim --samples 30`",
        "and `sweep --samples 30`); this file is written by",
        "scripts/mismatch.py from that run.",
        "",
        "| corner | samples | mean code | sigma (codes) | sigma to code 2 | sigma to code 29 | lowest | highest |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, picked, mean, sigma, good in code_rows:
        lines.append(f"| {corner} | {len(good)} | {mean:.2f} | {sigma:.2f} | {(mean - LOW) / sigma:.1f} | "
                     f"{(HIGH - mean) / sigma:.1f} | {min(good)} | {max(good)} |")
    spread = [
        "| corner | samples | mean (mV) | sigma (mV) | lowest (mV) | highest (mV) | "
        "mean error | sigma | lowest error | highest error |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, measured, (mean, sigma), mv in trip_rows:
        pct = [100 * (x / TONE_MV - 1) for x in mv]
        spread.append(f"| {corner} | {len(mv)} | {mean:.2f} | {sigma:.2f} | {min(mv):.2f} | "
                      f"{max(mv):.2f} | {100 * (mean / TONE_MV - 1):+.2f}% | "
                      f"{100 * sigma / TONE_MV:.2f}% | {min(pct):+.2f}% | {max(pct):+.2f}% |")
    lines += ["", "Untrimmed trip at code 16 (error against 50 mV):", ""] + spread
    lines += ["", "Codes, sample 1 first (a dash is a sample whose run stopped):", ""]
    for corner, picked, _, _, _ in code_rows:
        lines.append(f"- {corner}: " + ", ".join("-" if isinstance(picked[k], str) else str(picked[k])
                                                  for k in sorted(picked)))
    lines += ["", "Untrimmed trips in mV, sample 1 first:", ""]
    for corner, measured, _, _ in trip_rows:
        lines.append(f"- {corner}: " + ", ".join("-" if isinstance(measured[k], str)
                                                  else f"{measured[k]:.2f}" for k in sorted(measured)))

    tt_codes = code_rows[0][1]
    picked_pair = extremes(tt_codes)
    trimmed = ["| sample | code from the search | code picked by the trim logic | code after a fast rail ramp | "
               "trip before trim (mV) | error before trim | trip after trim (mV) | error after trim |",
               "|---|---|---|---|---|---|---|---|"]
    for k in picked_pair:
        p = production(run_dir, k)
        if isinstance(p, str):
            failed.append(("tt", "production", k, p))
            continue
        trimmed.append(f"| {k} | {tt_codes[k]} | {p['code']:.0f} | {p['code_ramp']:.0f} | "
                       f"{p['trip_untrimmed_mv']:.2f} | {p['error_untrimmed_pct']:+.2f}% | "
                       f"{p['trip_trimmed_mv']:.2f} | {p['error_trimmed_pct']:+.2f}% |")
    lines += ["", "The production step (benches/production.py: the trim logic in Icarus through",
              "d_cosim against the transistors, 27 C, 1.2 V) on the two tt samples whose codes lie",
              "furthest from 16 (`HOWRIP_SAMPLE=k signoff sim records/mismatch.toml production",
              f"--corner tt` at commit {production_commit}):", ""] + trimmed
    if failed:
        lines += ["", "Runs that stopped, left out of the figures above:", ""]
        lines += [f"- {corner} {bench} sample {k}: {reason}" for corner, bench, k, reason in failed]
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")

    with open(DATASHEET) as f:
        text = f.read()
    sheet = spread[:] + ["", f"From `make mismatch` at commit {commit} (doc/mismatch.md), {n} "
                         "samples a corner, extracted core. The production step on the two tt "
                         f"samples whose codes lie furthest from 16, at commit {production_commit}:",
                         ""] + trimmed
    with open(DATASHEET, "w") as f:
        f.write(replace(text, "mismatch", sheet, DATASHEET))


def main(argv):
    if len(argv) == 2 and argv[0] == "extremes":
        print(*extremes(codes(argv[1], "tt")))
    elif len(argv) == 3 and argv[0] == "write":
        write(argv[1], argv[2])
    else:
        raise SystemExit(__doc__)


if __name__ == "__main__":
    main(sys.argv[1:])
