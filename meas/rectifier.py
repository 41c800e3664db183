"""The weak-inversion rectifier law, formula (1), and its check on simulated hold nodes.

For a tone of peak Vp on the diode's input, the replica-subtracted hold voltage is

    dV = VO_M - VO_R = n*phit * ln I0(Vp / (n*phit))                          (1)

(Cardoso, de Carli, Galup-Montoro, Schneider, "Analysis of the rectifier circuit valid down
to its low-voltage limit", IEEE TCAS-I, 2011; the half-wave rectifier with IL, there for a
square wave with cosh in place of I0). Vp is the tone's peak (half its peak-to-peak), phit =
kT/q, n the diode's slope factor from the DC bench (benches/dtmos_dc.sp).

Usage: python3 -m meas.rectifier TABLE --n N --temp C
TABLE holds one line per amplitude: `vp_mv dv_mv` (measured input peak, measured mean of
VO_M - VO_R). Prints `error_pct = ...`: the worst (largest in magnitude) relative error of
the measured dV against (1), with its sign.
"""
import argparse
import math
import sys

from meas import wave

K_OVER_Q = 8.617333262e-5  # Boltzmann constant over the electron charge, V/K


class LawError(ValueError):
    """The rectified output cannot be checked against formula (1)."""


def phit(temp_c):
    """Thermal voltage kT/q in volts at temp_c degrees Celsius."""
    return K_OVER_Q * (temp_c + 273.15)


def bessel_i0(x):
    """Modified Bessel function of the first kind, order 0 (power series, |x| < 30)."""
    if abs(x) > 30:
        raise LawError(f"I0 argument {x:.3g} outside the series' range")
    term, total, k = 1.0, 1.0, 0
    while term > 1e-16 * total:
        k += 1
        term *= (x / 2) ** 2 / (k * k)
        total += term
    return total


def dv_formula(vp, n, temp_c):
    """Formula (1): the replica-subtracted hold voltage in volts for a tone of peak vp volts."""
    if vp < 0 or n <= 0:
        raise LawError(f"peak {vp} V and slope factor {n} must be positive")
    npt = n * phit(temp_c)
    return npt * math.log(bessel_i0(vp / npt))


def tone_peak(t, y, t0, t1):
    """A tone's peak amplitude over [t0, t1]: half its peak-to-peak swing."""
    return (wave.extreme(t, y, t0, t1, max) - wave.extreme(t, y, t0, t1, min)) / 2


def rectified(t, vom, vor, t0, t1):
    """Mean of VO_M - VO_R over [t0, t1] (main minus replica)."""
    return wave.average(t, [a - b for a, b in zip(vom, vor)], t0, t1)


def read_table(path):
    """Rows (vp_mv, dv_mv) from TABLE; anything else in it is an error."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise LawError(f"no table {path}: {e.strerror}") from None
    rows = []
    for k, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split()
        try:
            if len(parts) != 2:
                raise ValueError
            vp, dv = float(parts[0]), float(parts[1])
        except ValueError:
            raise LawError(f"{path}:{k}: expected 'vp_mv dv_mv', got: {line.strip()[:60]}") from None
        if not (math.isfinite(vp) and math.isfinite(dv)):
            raise LawError(f"{path}:{k}: nan or inf")
        rows.append((vp, dv))
    if not rows:
        raise LawError(f"{path}: no rows")
    return rows


def law_error(rows, n, temp_c):
    """Worst relative error in percent of measured dV against (1), signed.

    A non-positive measured dV means the hold nodes are swapped (VO_R - VO_M) or the
    rectifier does not work: an error, never a figure.
    """
    worst = None
    for vp_mv, dv_mv in rows:
        if vp_mv <= 0:
            raise LawError(f"tone peak {vp_mv} mV is not positive")
        if dv_mv <= 0:
            raise LawError(f"rectified output {dv_mv} mV at {vp_mv} mV is not positive: "
                           "main and replica swapped, or no rectification")
        ref = 1e3 * dv_formula(vp_mv * 1e-3, n, temp_c)
        err = 100.0 * (dv_mv - ref) / ref
        if worst is None or abs(err) > abs(worst):
            worst = err
    return worst


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("table")
    ap.add_argument("--n", type=float, required=True, help="slope factor from the DC bench")
    ap.add_argument("--temp", type=float, required=True, help="temperature, C")
    a = ap.parse_args(argv)
    try:
        err = law_error(read_table(a.table), a.n, a.temp)
    except LawError as e:
        print(f"meas.rectifier: {e}", file=sys.stderr)
        return 2
    print(f"error_pct = {err:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
