#!/usr/bin/env python3
"""Static noise margin of a bitcell from its butterfly curves (Seevinck's inscribed square)."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

FIGURES = ("read_snm", "hold_snm")
DATA_FILE = "butterfly.dat"
MIN_POINTS = 20


class CurveError(Exception):
    pass


def read_curves(path):
    """Return (sweep, q_of_qb, qb_of_q) from the three columns that the deck writes."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error.strerror}") from None

    rows = [line.split() for line in lines if line.strip()]
    if rows and not _numeric(rows[0][0]):
        rows = rows[1:]
    if len(rows) < MIN_POINTS:
        raise CurveError(f"{path} holds {len(rows)} points, fewer than {MIN_POINTS}")

    values = []
    for number, row in enumerate(rows, 1):
        if len(row) != 3 or not all(_numeric(word) for word in row):
            raise CurveError(f"{path}: data row {number} is not three numbers: {' '.join(row)[:80]}")
        values.append([float(word) for word in row])
    table = np.array(values)
    if not np.all(np.isfinite(table)):
        raise CurveError(f"{path} holds a value that is not finite")
    return table[:, 0], table[:, 1], table[:, 2]


def _numeric(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def check_span(sweep, supply, curves):
    if np.any(np.diff(sweep) <= 0):
        raise CurveError("the sweep does not rise monotonically")
    tolerance = 0.01 * supply
    if abs(sweep[0]) > tolerance or abs(sweep[-1] - supply) > tolerance:
        raise CurveError(f"the sweep runs from {sweep[0]:g} to {sweep[-1]:g} V, not from 0 to {supply:g} V")
    for name, curve in curves.items():
        if curve.min() < -0.1 * supply or curve.max() > 1.1 * supply:
            raise CurveError(f"the curve {name} leaves the supply range")
        if curve[0] - curve[-1] < 0.5 * supply:
            raise CurveError(f"the curve {name} does not fall across the sweep as an inverter does")


def noise_margin(sweep, q_of_qb, qb_of_q, steps=20000):
    """Side of the largest square in the smaller eye, in volts.

    The plane has QB on x and Q on y. Curve A is y = q_of_qb(x), curve B is x = qb_of_q(y).
    A diagonal line y = x + c meets each curve once, since both fall. The upper-left eye is
    bounded by B below and A above, so its square side is the largest xA(c) - xB(c); the
    lower-right eye is the other way round.
    """
    offset_a = q_of_qb - sweep
    offset_b = sweep - qb_of_q
    if np.any(np.diff(offset_a) >= 0) or np.any(np.diff(offset_b) <= 0):
        raise CurveError("a curve rises faster than the diagonal, so it is no inverter curve")

    low = max(offset_a.min(), offset_b.min())
    high = min(offset_a.max(), offset_b.max())
    if not low < high:
        raise CurveError("the two curves share no diagonal")
    diagonal = np.linspace(low, high, steps)

    x_a = np.interp(diagonal, offset_a[::-1], sweep[::-1])
    x_b = np.interp(diagonal, offset_b, qb_of_q)
    gap = x_a - x_b
    if not (gap.max() > 0 > gap.min()):
        raise CurveError("the curves do not cross, so the butterfly is incomplete")
    return min(gap.max(), -gap.min())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=FIGURES)
    parser.add_argument("--file", help=f"butterfly data, default $SIGNOFF_DIR/{DATA_FILE}")
    parser.add_argument("--vdd", type=float, help="supply of the sweep, default $SIGNOFF_VDD")
    arguments = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = Path(arguments.file or Path(folder) / DATA_FILE)
    supply = arguments.vdd if arguments.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        if not math.isfinite(supply) or supply <= 0:
            raise CurveError("no supply voltage given (--vdd or SIGNOFF_VDD)")
        sweep, q_of_qb, qb_of_q = read_curves(path)
        check_span(sweep, supply, {"q(qb)": q_of_qb, "qb(q)": qb_of_q})
        margin = noise_margin(sweep, q_of_qb, qb_of_q)
    except CurveError as error:
        print(f"butterfly: error: {error}", file=sys.stderr)
        return 1

    print(f"{arguments.figure} = {margin * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
