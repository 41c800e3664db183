#!/usr/bin/env python3
"""Writes the README's results table from the figures of a whole sign-off run.

Usage: scripts/results.py VALUES_CSV README.md RUN_NAME
The table replaces the lines between the two results markers in README.md.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import table  # noqa: E402

CONFIG = "signoff/howrip.toml"
BEGIN = "<!-- results: written by scripts/results.py -->"
END = "<!-- end of results -->"


def pending_keys():
    keys = set()
    with open("signoff/pending") as f:
        for line in f:
            if line.strip() and not line.startswith("#"):
                keys.add(line.split()[0])
    return keys


def main(values_csv, readme, run_name):
    rows = table.rows_of(CONFIG)
    corners = table.corners_of(CONFIG)
    values = table.read_values(values_csv)
    pending = pending_keys()
    simulated = table.netlists_of(CONFIG)
    lines = [BEGIN, "",
             f"Figures from {run_name}; each cell is the worst-case range over the row's supply and",
             "temperature points at that corner. The netlist column names the drawn blocks",
             "whose extracted layout the bench simulated (the other blocks are schematics), or",
             "says schematics only.", "",
             "| row | limit | " + " | ".join(corners) + " | netlist | status |",
             "|---|---|" + "---|" * len(corners) + "---|---|"]
    for name, row in rows.items():
        got = values.get(name, {})
        wanted = row.get("corners", corners)
        cells, ok, netlists = [], True, set()
        for corner in corners:
            points = got.get(corner)
            if corner not in wanted:
                cells.append("")
            elif not points:
                cells.append("not measured")
                ok = False
            else:
                cells.append(table.cell(row, points))
                ok = ok and all(table.within(row, v) for _, v, _ in points)
                netlists.update(n for _, _, n in points)
        if not got:
            status = "not built" if f"howrip:spec:{name}" in pending else "not measured"
        else:
            status = "met" if ok else "missed"
            if f"howrip:spec:{name}" in pending:
                status += ", pending"
        if row.get("stretch"):
            status += " (stretch, gates nothing)"
        bench = row["figure"].split(".")[0]
        netlist = simulated.get(bench, "-") if got else "-"
        lines.append(f"| {name} | {table.limit_text(row)} | " + " | ".join(cells)
                     + f" | {netlist} | {status} |")
    lines += ["", END]
    with open(readme) as f:
        text = f.read()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"{readme}: no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    with open(readme, "w") as f:
        f.write(head + "\n".join(lines) + tail)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: scripts/results.py VALUES_CSV README.md RUN_NAME")
    main(*sys.argv[1:])
