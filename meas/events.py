"""Digital node values printed by ngspice's `eprint`, read strictly.

`eprint a b` prints a block: "Time or Step", the node names one a line, then one row per
change, the time (DCOP for the operating point) and each node's value as XSPICE writes it:
the state (0, 1 or U) followed by the strength (s, r, z or u). A missing block, a block that
names other nodes, or a row that cannot be read is an error.
"""

STATES = {"0", "1", "U"}
STRENGTHS = {"s", "r", "z", "u"}


class EventError(ValueError):
    """The eprint block is missing or garbled, or a word holds an undriven bit."""


def read_eprint(text, names):
    """Rows (time, {name: value}) of the eprint block that lists exactly `names`.

    The operating point's row has time None; values are as printed ('1s', '0s', 'Uz', ...).
    """
    names = list(names)
    lines = text.splitlines()
    starts = [k for k, ln in enumerate(lines) if ln.strip() == "**** Results Data ****"]
    for k in starts:
        head = [ln.strip() for ln in lines[k + 1:k + 3 + len(names)] if ln.strip()]
        if head[:1] == ["Time or Step"] and [h.lower() for h in head[1:]] == \
                [n.lower() for n in names]:
            return _rows(lines[k + 3 + len(names):], names)
    raise EventError(f"no eprint block of {' '.join(names)}")


def _rows(lines, names):
    rows = []
    for ln in lines:
        parts = ln.split()
        if not parts:
            if rows:
                break
            continue
        if len(parts) != len(names) + 1:
            raise EventError(f"eprint row with {len(parts)} fields, expected "
                             f"{len(names) + 1}: {ln.strip()[:60]}")
        if parts[0] == "DCOP":
            if rows:
                raise EventError("operating point row after a transient row")
            when = None
        else:
            try:
                when = float(parts[0])
            except ValueError:
                raise EventError(f"eprint time is not a number: {parts[0][:20]}") from None
            if rows and rows[-1][0] is not None and when < rows[-1][0]:
                raise EventError("eprint time goes backwards")
        for v in parts[1:]:
            if len(v) != 2 or v[0] not in STATES or v[1] not in STRENGTHS:
                raise EventError(f"not a digital value: {v[:20]}")
        rows.append((when, dict(zip(names, parts[1:]))))
    if not rows:
        raise EventError("eprint block without rows")
    return rows


def final(rows):
    """Each node's value after the last change."""
    return dict(rows[-1][1])


def word(values, names):
    """The unsigned integer whose bits, most significant first, are the nodes `names`.

    Each bit must be driven strongly to 0 or 1: an unknown or high-impedance bit is an error.
    """
    out = 0
    for n in names:
        v = values[n]
        if v not in ("0s", "1s"):
            raise EventError(f"{n} is {v}, not a driven 0 or 1")
        out = 2 * out + int(v[0])
    return out
