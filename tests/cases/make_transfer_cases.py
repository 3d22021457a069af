#!/usr/bin/env python3
"""Writes the transfer_*.csv cases beside this file; rerun after changing it."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
IB = 10e-9
LEVELS = (20e-9, 63e-9, 200e-9)
RATIOS = (0.2, 0.5, 1.0, 2.0, 5.0)
HEADER = "level,i1,i2,isum,ib"


def ideal(i1, i2, ib):
    return ib * (i1 - i2) / (i1 + i2)


def points():
    for level in LEVELS:
        for ratio in RATIOS:
            yield level, level * ratio, level


def write(name, rows):
    lines = [HEADER] + [",".join(f"{value:.9e}" for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    # exact transfer with one point 0.3 nA high: 3% of IB
    exact = []
    for level, i1, i2 in points():
        isum = ideal(i1, i2, IB)
        if level == 63e-9 and i1 == 2 * level:
            isum += 0.3e-9
        exact.append((level, i1, i2, isum, IB))
    write("transfer_known.csv", exact)

    # the circuit's inputs swapped: output has the wrong sign
    write("transfer_swapped.csv",
          [(level, i1, i2, ideal(i2, i1, IB), IB) for level, i1, i2 in points()])

    # a tail twice the stated IB
    write("transfer_ib_doubled.csv",
          [(level, i1, i2, ideal(i1, i2, 2 * IB), IB) for level, i1, i2 in points()])

    # two errors of opposite sign, the larger one negative, in both orders
    first = (20e-9, 40e-9, 20e-9, ideal(40e-9, 20e-9, IB) + 0.2e-9, IB)
    second = (200e-9, 400e-9, 200e-9, ideal(400e-9, 200e-9, IB) - 0.5e-9, IB)
    write("transfer_worst_last.csv", [first, second])
    write("transfer_worst_first.csv", [second, first])

    (HERE / "transfer_garbled.csv").write_text(HEADER + "\n2e-08,4e-08,2e-08,3.3x-09,1e-08\n")
    (HERE / "transfer_bad_header.csv").write_text("i1,i2,isum\n4e-08,2e-08,3.3e-09\n")
    (HERE / "transfer_short_row.csv").write_text(HEADER + "\n2e-08,4e-08,2e-08,3.3e-09\n")


if __name__ == "__main__":
    main()
