#!/usr/bin/env python3
"""Writes the model_* cases beside this file; rerun after changing it."""

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
UT = 0.025852

# conveyor law and gains the known sweep is built from
LOG_KAPPA = 0.93
LOG_SPECIFIC = 44e-9
LOG_THRESHOLD = 0.18
COPY_GAIN = 1.15
MEAN_GAIN = 1.12
INPUT_REST = 0.54
INPUT_SLOPE = 0.002
LEVELS = (4e-9, 6.3e-9, 10e-9, 20e-9, 40e-9, 63e-9, 100e-9, 200e-9, 400e-9, 600e-9)


def drive(current, kappa, specific):
    return 2 * UT / kappa * math.log(math.expm1(math.sqrt(current / specific)))


def write(name, text):
    (HERE / name).write_text(text)


def conveyor_rows():
    rows = []
    for level in LEVELS:
        decade = math.log10(level / 20e-9)
        rows.append((level, LOG_THRESHOLD + drive(level, LOG_KAPPA, LOG_SPECIFIC), COPY_GAIN * level,
                     MEAN_GAIN * level, INPUT_REST + INPUT_SLOPE * decade))
    return rows


def main():
    header = "ienv,vlog,i1,i2,input\n"
    rows = conveyor_rows()
    write("model_conveyor_known.csv", header + "".join(",".join(f"{v:.9e}" for v in row) + "\n" for row in rows))
    write("model_conveyor_garbled.csv", header + "2e-08,0.18x,2.3e-08,2.24e-08,0.54\n")
    write("model_conveyor_short_row.csv", header + "2e-08,0.18,2.3e-08,2.24e-08\n")

    # wrdata: the scale before each trace, a kappa of 0.7 over 11 points
    lines = []
    for k in range(11):
        gate = 0.145 + k * 1e-3
        lines.append(f" {gate:.10e}  {-20e-9 * math.exp(0.7 * (gate - 0.15) / UT):.10e} \n")
    write("model_wrdata_known.txt", "".join(lines))
    write("model_wrdata_garbled.txt", " 1.45e-01  -1.9x-08 \n")
    write("model_wrdata_short_row.txt", " 1.45e-01 \n")

    # the model's parameter file
    write("model_params_known.txt", "# normalizer at 27 C\n"
          f"ut {UT}\ndiode_kappa_weak 0.88\ndiode_specific 6.5e-7\nkappa_pair 0.81\n"
          "ib 9.0e-9\nnormalizer_gain 0.95   # span against 2 IB\nnormalizer_offset -2.0e-10\n"
          "\neta_pair 0.98\n")
    write("model_points.txt", "2e-8 1e-8 2e-8\n2e-8 2e-8 2e-8\n2e-8 4e-8 2e-8\n2e-7 1.2e-6 2e-7\n")
    write("model_params_garbled.txt", "ib 9.0e-9x\n")
    write("model_params_unknown.txt", "ib_tail 9.0e-9\n")

    # a netlist with a drawn pair, one device without L and one with a garbled W
    write("model_netlist.spice", ".subckt pair vdd vss a b\n"
          "XQ1 a a vdd vdd sg13_lv_pmos w=4u l=1u ng=4      ; input diode\n"
          "XQ3 b a t t sg13_lv_pmos w=360u l=1u ng=32\n"
          "XQ7 b a t t sg13_lv_pmos w=360u ng=32\n"
          "XQ8 b a t t sg13_lv_pmos w=3x0u l=1u ng=32\n"
          ".ends pair\n")


if __name__ == "__main__":
    main()
