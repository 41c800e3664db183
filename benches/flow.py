"""flow: howrip_trim through the kit's stock OpenROAD flow (flow/run.sh), sg13g2_stdcell.
Figures from the flow's own reports: violations (routing DRC plus antenna nets), setup_slack_ns
and hold_slack_ns (worst over the slow and fast corners), routing_drc, antenna_nets, cells.
"""
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STAGES = "ihp-sg13g2/howrip_trim/base"
TIMEOUT = 3600


class BenchError(RuntimeError):
    pass


def text(path):
    try:
        return path.read_text()
    except OSError as e:
        raise BenchError(f"{path}: {e.strerror}") from None


def metrics(path):
    try:
        return json.loads(text(path))
    except ValueError as e:
        raise BenchError(f"{path}: {e}") from None


def number(table, key, path):
    value = table.get(key)
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{path}: {key} is {value!r}")
    return value


def section(report, title, path):
    """The text of one '==== / <title> / ----' section of a report_metrics report."""
    m = re.search(rf"(?m)^{re.escape(title)}\n-+\n(.*?)(?=^=+$|\Z)", report, re.S)
    if not m:
        raise BenchError(f"{path}: no section '{title}'")
    return m.group(1)


def slacks(report, title, path):
    found = [float(s) for s in re.findall(r"(?m)^\s+(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)$",
                                          section(report, title, path))]
    if not found:
        raise BenchError(f"{path}: no slack under '{title}'")
    return found


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        raise BenchError("SIGNOFF_DIR is not set")
    run = Path(work).resolve() / "flow"
    try:
        done = subprocess.run([str(ROOT / "flow" / "run.sh"), str(run)], cwd=work,
                              capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise BenchError(f"flow/run.sh: {e}") from None
    if done.returncode != 0:
        raise BenchError(f"flow/run.sh exited {done.returncode}:\n{done.stderr}")

    logs = run / "logs" / STAGES
    reports = run / "reports" / STAGES

    # routing
    drc_path = reports / "5_route_drc.rpt"
    drc = len(re.findall(r"(?m)^violation type:", text(drc_path)))
    route_path = logs / "5_2_route.json"
    if number(metrics(route_path), "detailedroute__route__drc_errors", route_path) != drc:
        raise BenchError(f"{drc_path}: {drc} violations, unlike the route metrics")
    route_log = logs / "5_2_route.log"
    antenna = re.findall(r"(?m)^\[INFO ANT-0002\] Found (\d+) net violations\.$", text(route_log))
    if not antenna:
        raise BenchError(f"{route_log}: no antenna check")
    antenna = int(antenna[-1])
    if not (reports / "drt_antennas.log").exists():
        raise BenchError(f"{reports / 'drt_antennas.log'}: missing")

    # timing, both corners
    final_log = text(logs / "6_report.log")
    for corner in ("slow", "fast"):
        if not re.search(rf"(?m)^read_liberty -corner {corner} ", final_log):
            raise BenchError(f"{logs / '6_report.log'}: corner {corner} not read")
    final_path = logs / "6_report.json"
    final = metrics(final_path)
    setup = number(final, "finish__timing__setup__ws", final_path)
    hold = number(final, "finish__timing__hold__ws", final_path)
    report_path = reports / "6_finish.rpt"
    report = text(report_path)
    for title, value in (("finish report_checks -path_delay max", setup),
                         ("finish report_checks -path_delay min", hold)):
        if abs(min(slacks(report, title, report_path)) - value) > 0.006:
            raise BenchError(f"{report_path}: '{title}' disagrees with the metrics ({value})")

    print(f"violations = {drc + antenna}")
    print(f"routing_drc = {drc}")
    print(f"antenna_nets = {antenna}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"cells = {int(number(final, 'finish__design__instance__count__stdcell', final_path))}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as e:
        print(f"flow: {e}", file=sys.stderr)
        sys.exit(1)
