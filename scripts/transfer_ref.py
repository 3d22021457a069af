#!/usr/bin/env python3
"""Ideal translinear reference for the normalizer transfer, IB (I1 - I2) / (I1 + I2)."""

import argparse
import csv
import math
import sys

COLUMNS = ("level", "i1", "i2", "isum", "ib")


class SweepError(Exception):
    pass


def ideal_output(i1, i2, ib):
    return ib * (i1 - i2) / (i1 + i2)


def read_sweep(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise SweepError(f"cannot read sweep file {path}: {error.strerror}") from error

    if not rows or tuple(cell.strip() for cell in rows[0]) != COLUMNS:
        raise SweepError(f"{path}: header must be {','.join(COLUMNS)}")

    points = []
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(COLUMNS):
            raise SweepError(f"{path}:{number}: expected {len(COLUMNS)} fields, found {len(row)}")
        try:
            values = [float(cell) for cell in row]
        except ValueError as error:
            raise SweepError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}:{number}: value is not finite")
        level, i1, i2, isum, ib = values
        if i1 <= 0 or i2 <= 0 or ib <= 0:
            raise SweepError(f"{path}:{number}: I1, I2 and IB must be positive")
        points.append(dict(zip(COLUMNS, values)))

    if not points:
        raise SweepError(f"{path}: no sweep points")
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
