"""logic: the trim search (rtl/howrip_trim.sv) in Icarus, against a behavioural FLAG for every
true code and after a power-up, and through resets.
Figures: failures (both benches' failed checks), unknowns (output samples with X or Z),
worst_error_codes, reset_samples.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "howrip_trim.sv"
BENCHES = {
    "search": ROOT / "benches" / "howrip_trim_tb.sv",
    "reset": ROOT / "benches" / "howrip_trim_reset_tb.sv",
}
TIMEOUT = 600


class BenchError(RuntimeError):
    pass


def tool(*args, cwd):
    try:
        done = subprocess.run(args, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise BenchError(f"{args[0]}: {e}") from None
    if done.returncode != 0:
        raise BenchError(f"{' '.join(map(str, args))} exited {done.returncode}:\n"
                         f"{done.stdout}{done.stderr}")
    return done.stdout


def version_check(work):
    out = tool("iverilog", "-V", cwd=work)
    m = re.match(r"Icarus Verilog version (\d+)", out)
    if not m or int(m.group(1)) < 13:
        raise BenchError(f"Icarus Verilog 13 or later needed, found: {out.splitlines()[:1]}")


def simulate(name, work):
    image = work / f"{name}.vvp"
    tool("iverilog", "-g2012", "-o", str(image), str(RTL), str(BENCHES[name]), cwd=work)
    out = tool("vvp", "-n", str(image), cwd=work)
    (work / f"{name}.log").write_text(out)
    if not re.search(r"(?m)^\S+:\d+: \$finish called", out):
        raise BenchError(f"{name}: the bench did not reach its end")
    return out


def figure(out, name, bench):
    m = re.findall(rf"(?m)^{name} = (-?\d+)$", out)
    if len(m) != 1:
        raise BenchError(f"{bench}: {name} printed {len(m)} times")
    return int(m[0])


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        raise BenchError("SIGNOFF_DIR is not set")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    version_check(work)

    search = simulate("search", work)
    reset = simulate("reset", work)
    picks = re.findall(r"(?m)^true \d+ picked \d+ error \d+", search)
    sys.stdout.write("".join(line + "\n" for line in picks))
    for line in re.findall(r"(?m)^(?:FAIL|UNKNOWN) .*", search + reset):
        print(line, file=sys.stderr)

    failures = figure(search, "failures", "search") + figure(reset, "failures", "reset")
    print(f"failures = {failures}")
    print(f"unknowns = {figure(reset, 'unknowns', 'reset')}")
    print(f"worst_error_codes = {figure(search, 'worst_error_codes', 'search')}")
    print(f"reset_samples = {figure(reset, 'samples', 'reset')}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as e:
        print(f"logic: {e}", file=sys.stderr)
        sys.exit(1)
