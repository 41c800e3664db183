"""Wiring capacitance of a net in an extracted SPICE netlist.

The extraction writes each capacitance as a two-terminal C element, `Cname a b value`; a
net's wiring capacitance is the sum of every C element with the net at either end (to the
substrate and to other nets alike).

Usage: python3 -m meas.netcap NETLIST SUBCKT NET [NET ...]
Prints `NET_ff = value` for each net, in the order given, and with two nets or more
`spread_ff`, the largest less the smallest.
"""
import re
import sys

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    """The netlist is missing, has no such subcircuit, or holds an unreadable capacitor."""


def value(text):
    m = re.fullmatch(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)[a-zA-Z]*", text)
    if not m or m.group(2).lower() not in SCALE:
        raise NetlistError(f"not a capacitance: {text!r}")
    return float(m.group(1)) * SCALE[m.group(2).lower()]


def capacitances(path, subckt, nets, apart=()):
    """{net: farads} summed over the C elements of `subckt` that touch each net, those between
    a net and one of the nets `apart` left out."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise NetlistError(f"no netlist {path}: {e.strerror}") from None
    inside, found = False, False
    total = {n.lower(): 0.0 for n in nets}
    skip = {n.lower() for n in apart}
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            inside, found = True, True
            continue
        if head == ".ends" and inside:
            inside = False
            continue
        if inside and head.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"short capacitor line: {line.strip()}")
            farads = value(words[3])
            ends = {words[1].lower(), words[2].lower()}
            for net in ends:
                if net in total and not ends & skip:
                    total[net] += farads
    if not found:
        raise NetlistError(f"{path}: no subcircuit {subckt}")
    return {n: total[n.lower()] for n in nets}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3:
        print("usage: python3 -m meas.netcap NETLIST SUBCKT NET [NET ...]", file=sys.stderr)
        return 2
    try:
        caps = capacitances(argv[0], argv[1], argv[2:])
    except NetlistError as e:
        print(f"meas.netcap: {e}", file=sys.stderr)
        return 2
    for net, farads in caps.items():
        print(f"{net.lower()}_ff = {farads * 1e15:.4g}")
    if len(caps) > 1:
        print(f"spread_ff = {(max(caps.values()) - min(caps.values())) * 1e15:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
