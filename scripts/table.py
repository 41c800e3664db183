"""Reads the figures that signoff leaves (spec/values.csv) and the rows' limits."""
import csv
import tomllib


WHOLE = {"howrip": "howrip", "corechan": "core channel", "iochan": "I/O channel"}


def rows_of(config):
    """The [[spec]] rows of a configuration and of the files it includes, by name."""
    with open(config, "rb") as f:
        data = tomllib.load(f)
    rows = {}
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        rows.update(rows_of(path))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def corners_of(config):
    with open(config, "rb") as f:
        data = tomllib.load(f)
    names = [c["name"] for c in data.get("corner", [])]
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        names += corners_of(path)
    return names


def read_values(path):
    """{row: {corner: [(point, value, netlist)]}} from a values.csv."""
    out = {}
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise SystemExit(f"{path}: not a signoff values table")
        for rec in reader:
            where = rec["where"].split()
            if not where:
                raise SystemExit(f"{path}: a row without a corner: {rec}")
            try:
                value = float(rec["value"])
            except ValueError:
                raise SystemExit(f"{path}: not a number: {rec['value']!r}") from None
            out.setdefault(rec["row"], {}).setdefault(where[0], []).append(
                (" ".join(where[1:]), value, rec["netlist"]))
    return out


def limit_text(row):
    lo, hi = row.get("min"), row.get("max")
    unit = (" " + row["unit"]) if row.get("unit") else ""
    if lo is not None and hi is not None:
        return f">= {lo:g} and <= {hi:g}{unit}"
    if lo is not None:
        return f">= {lo:g}{unit}"
    return f"<= {hi:g}{unit}"


def within(row, value):
    lo, hi = row.get("min"), row.get("max")
    return (lo is None or value >= lo) and (hi is None or value <= hi)


def cell(row, points):
    """One corner's figure: the value, or the range over its points and how many met."""
    values = [v for _, v, _ in points]
    if len(values) == 1:
        return f"{values[0]:.4g}"
    met = sum(within(row, v) for v in values)
    text = f"{min(values):.4g} to {max(values):.4g}"
    return text if met == len(values) else f"{text} ({met} of {len(values)} met)"


# command benches whose figures come from the model
MODEL_BENCHES = ("model", "noise")


def netlists_of(config):
    """{bench: words} saying what each bench simulates: 'extracted' and the drawn blocks (cells
    with a layout key) that it instantiates (a command bench lists them in `cell`, a deck has
    an instance of them), else 'schematic'."""
    import re
    with open(config, "rb") as f:
        data = tomllib.load(f)
    drawn = {c["name"] for c in data.get("cell", []) if c.get("layout")}
    out = {}
    for bench in data.get("bench", []):
        cells = bench.get("cell", [])
        cells = [cells] if isinstance(cells, str) else cells
        if "deck" in bench:
            with open(bench["deck"]) as f:
                used = set(re.findall(r"(?mi)^x\S*(?:[ \t]+\S+)+[ \t]+(\w+)[ \t]*$", f.read()))
        else:
            used = set(cells)
        blocks = sorted(drawn & used)
        if bench["name"] in MODEL_BENCHES:
            out[bench["name"]] = "model, parameters from the extracted core channel"
        elif "command" in bench and not cells:
            out[bench["name"]] = "RTL"
        elif set(blocks) & set(WHOLE):
            # a leaf or the delivered cell whole, and a drawn block alone where a part of the
            # bench needs one
            whole = [b for b in blocks if b in WHOLE][0]
            alone = [b for b in blocks if b not in WHOLE]
            out[bench["name"]] = f"extracted {WHOLE[whole]}" + (f"; {', '.join(alone)} alone" if alone else "")
        else:
            out[bench["name"]] = f"extracted {', '.join(blocks)}" if blocks else "schematic"
    return out
