#!/usr/bin/env python3
"""Ideal translinear reference for the normalizer transfer, IB (I1 - I2) / (I1 + I2)."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_fit import FitError, read_table  # noqa: E402

COLUMNS = ("level", "i1", "i2", "isum", "ib")


class SweepError(Exception):
    pass


def ideal_output(i1, i2, ib):
    return ib * (i1 - i2) / (i1 + i2)


def read_sweep(path):
    try:
        points = read_table(path, COLUMNS)
    except FitError as error:
        raise SweepError(f"sweep file: {error}") from error
    for number, point in enumerate(points, start=2):
        if point["i1"] <= 0 or point["i2"] <= 0 or point["ib"] <= 0:
            raise SweepError(f"{path}: point {number - 1}: I1, I2 and IB must be positive")
    return points


def worst_error(points):
    """Largest |isum - ideal| in % of IB, with the point where it occurs."""
    worst = None
    for point in points:
        error = 100.0 * (point["isum"] - ideal_output(point["i1"], point["i2"], point["ib"])) / point["ib"]
        if worst is None or abs(error) > abs(worst[0]):
            worst = (error, point)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", required=True, help="CSV written by the transfer bench")
    args = parser.parse_args(argv)

    try:
        points = read_sweep(args.sweep)
    except SweepError as error:
        print(f"transfer_ref: {error}", file=sys.stderr)
        return 1

    error, point = worst_error(points)
    print(f"error_pct = {abs(error):.4g}")
    print(f"signed_error_pct = {error:.4g}")
    print(f"worst_level_na = {point['level'] * 1e9:.4g}")
    print(f"points = {len(points)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
