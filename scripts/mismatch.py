#!/usr/bin/env python3
"""Writes doc/mismatch.md from a mismatch run of the trim bench (make mismatch)."""
import math
import os
import re
import subprocess
import sys

CORNERS = ("tt", "slow", "fast")
LOW, HIGH = 2, 29


def codes(run_dir, corner):
    found = {}
    for entry in os.listdir(run_dir):
        m = re.fullmatch(rf"{corner}_sample_(\d+)", entry)
        if not m:
            continue
        log = os.path.join(run_dir, entry, "command.log")
        try:
            text = open(log).read()
        except OSError as e:
            raise SystemExit(f"mismatch: {log}: {e.strerror}")
        values = re.findall(r"(?m)^code = (\d+)$", text)
        if len(values) == 1:
            found[int(m.group(1))] = int(values[0])
            continue
        failure = re.search(r"(?m)^trim: .*$", text)
        if not failure:
            raise SystemExit(f"mismatch: {log}: neither a code nor a failure")
        found[int(m.group(1))] = failure.group(0)
    if not found:
        raise SystemExit(f"mismatch: no samples of {corner} in {run_dir}")
    return [found[k] for k in sorted(found)]


def main(run_dir, out):
    # the run's commit, where the table is written later than the run
    commit = os.environ.get("COMMIT") or subprocess.run(
        ["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    rows = []
    failed = []
    for corner in CORNERS:
        picked = codes(run_dir, corner)
        failed += [(corner, k + 1, x) for k, x in enumerate(picked) if isinstance(x, str)]
        c = [x for x in picked if not isinstance(x, str)]
        mean = sum(c) / len(c)
        sigma = math.sqrt(sum((x - mean) ** 2 for x in c) / (len(c) - 1))
        rows.append((corner, picked, mean, sigma))
    lines = [
        "# Trim codes under mismatch",
        "",
        "The code that the trim search picks for a 50 mV-peak 1 MHz tone at 27 C and 1.2 V, on the",
        f"schematic, for {len(rows[0][1])} fixed-seed mismatch samples at each process corner. Made by",
        f"`make mismatch` at commit {commit} (`signoff sim signoff/howrip.toml trim --schematic --samples 30`",
        "at each corner); this file is written by scripts/mismatch.py from that run.",
        "",
        "| corner | samples | mean code | sigma (codes) | sigma to code 2 | sigma to code 29 | lowest | highest |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, picked, mean, sigma in rows:
        c = [x for x in picked if not isinstance(x, str)]
        lines.append(f"| {corner} | {len(c)} | {mean:.2f} | {sigma:.2f} | {(mean - LOW) / sigma:.1f} | "
                     f"{(HIGH - mean) / sigma:.1f} | {min(c)} | {max(c)} |")
    lines += ["", "Codes, sample 1 first (a dash is a sample whose search stopped):", ""]
    for corner, picked, _, _ in rows:
        lines.append(f"- {corner}: {', '.join('-' if isinstance(x, str) else str(x) for x in picked)}")
    if failed:
        lines += ["", "Samples whose search stopped, left out of the figures above:", ""]
        lines += [f"- {corner} sample {k}: {reason}" for corner, k, reason in failed]
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: scripts/mismatch.py RUN_DIR OUT.md")
    main(sys.argv[1], sys.argv[2])
