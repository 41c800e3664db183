#!/usr/bin/env python3
"""Writes doc/crossings.md from a run of crossings/crossings.toml (make crossings)."""
import os
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import table  # noqa: E402

CONFIG = "crossings/crossings.toml"


def main(values_csv, out):
    rows = table.rows_of(CONFIG)
    corners = table.corners_of(CONFIG)
    values = table.read_values(values_csv)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    lines = ["# Crossings", "",
             "Each block's shortest bench at the crossings of process, supply, temperature and",
             "passives that the operating ranges allow beyond the three sign-off corners, on the",
             "extracted layouts: the drawn blocks alone, the core channel's leaf corechan, and",
             "the delivered cell howrip for the I/O rail's power-up. Made by `make crossings`",
             f"(`signoff run {CONFIG}`) at commit {commit}; this file is written by",
             "scripts/crossings.py from that run. A row that names its crossings is blank at the",
             "others.", "",
             "| corner | process | supply | I/O rail | temperature | resistors and caps |",
             "|---|---|---|---|---|---|"]
    with open(CONFIG, "rb") as f:
        for c in tomllib.load(f)["corner"]:
            rail = c.get("params", {}).get("vio")
            lines.append(f"| {c['name']} | {c['process']} | {c['vdd']:g} V | "
                         f"{f'{rail:g} V' if rail else '-'} | {c['temp']:g} C | {c['res']} |")
    lines += ["", "| row | limit | " + " | ".join(corners) + " |",
              "|---|---|" + "---|" * len(corners)]
    missed = []
    for name, row in rows.items():
        got = values.get(name, {})
        cells = []
        for corner in corners:
            points = got.get(corner)
            if corner not in row.get("corners", corners):
                cells.append("")
            elif not points:
                cells.append("not measured")
            else:
                text = table.cell(row, points)
                ok = all(table.within(row, v) for _, v, _ in points)
                cells.append(text if ok else f"{text} (missed)")
                if not ok:
                    missed.append(f"{name} at {corner}")
        lines.append(f"| {name} | {table.limit_text(row)} | " + " | ".join(cells) + " |")
    unmeasured = sum(1 for name, row in rows.items() for corner in row.get("corners", corners)
                     if not values.get(name, {}).get(corner))
    if missed or unmeasured:
        lines += ["", f"Missed: {', '.join(missed) or 'none'}; cells not measured: {unmeasured}."]
    else:
        lines += ["", "Every row is met at every crossing."]
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: scripts/crossings.py VALUES_CSV OUT.md")
    main(*sys.argv[1:])
