#!/usr/bin/env python3
"""Writes doc/ci-time.md: each bench's minutes in a whole sign-off run.

Usage: scripts/minutes.py SPEC_DIR RUN_NAME WALL_MINUTES OUT.md
SPEC_DIR is build/signoff/howrip/spec of that run. signoff's report gives the spec check's
time only, so each run's span is read from its folder: from its command line file to its
last log. A run of a command bench holds several ngspice runs, one thread each; their
minutes, from each deck's writing to its last log, are added up as the bench's ngspice
minutes.
"""
import os
import sys


def spans(spec_dir):
    out = {}
    for bench in sorted(os.listdir(spec_dir)):
        path = os.path.join(spec_dir, bench)
        if not os.path.isdir(path):
            continue
        for run in sorted(os.listdir(path)):
            folder = os.path.join(path, run)
            if not os.path.isdir(folder):
                continue
            files = [os.path.join(folder, f) for f in os.listdir(folder)]
            starts = [os.path.getmtime(f) for f in files if f.endswith(".cmd")]
            ends = [os.path.getmtime(f) for f in files if f.endswith(".log")]
            if not starts or not ends:
                raise SystemExit(f"minutes: {folder} has no command line or log")
            out.setdefault(bench, []).append((min(starts), max(ends)))
    if not out:
        raise SystemExit(f"minutes: no runs in {spec_dir}")
    return out


def ngspice_minutes(spec_dir, bench):
    """Minutes of every ngspice run under a bench's folder, added up."""
    total = 0.0
    for folder, _, files in os.walk(os.path.join(spec_dir, bench)):
        if "run.sp" not in files:
            continue
        logs = [os.path.getmtime(os.path.join(folder, f)) for f in files if f.endswith(".log")]
        if not logs:
            raise SystemExit(f"minutes: {folder} has a deck and no log")
        total += max(logs) - os.path.getmtime(os.path.join(folder, "run.sp"))
    return total / 60


def main(spec_dir, run_name, wall, target):
    runs = spans(spec_dir)
    t0 = min(s for v in runs.values() for s, _ in v)
    rows = sorted(runs.items(), key=lambda kv: -max(e for _, e in kv[1]))
    lines = ["# CI time", "",
             f"Each bench's runs in {run_name}, on 8 cores. The whole CI took {wall} minutes.",
             "A run is one corner, supply and temperature point or mismatch sample; its span is",
             "read from its folder. Written by scripts/minutes.py.", "",
             "| bench | runs | starts (min) | ends (min) | longest run (min) | sum of runs (min) | ngspice (min) |",
             "|---|---|---|---|---|---|---|"]
    for bench, v in rows:
        lines.append(f"| {bench} | {len(v)} | {(min(s for s, _ in v) - t0) / 60:.1f} | "
                     f"{(max(e for _, e in v) - t0) / 60:.1f} | "
                     f"{max(e - s for s, e in v) / 60:.1f} | {sum(e - s for s, e in v) / 60:.1f} | "
                     f"{ngspice_minutes(spec_dir, bench):.1f} |")
    with open(target, "w") as f:
        f.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit("usage: scripts/minutes.py SPEC_DIR RUN_NAME WALL_MINUTES OUT.md")
    main(*sys.argv[1:])
