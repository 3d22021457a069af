#!/usr/bin/env python3
"""Writes the datasheet's table of specification rows from the output of a whole signoff run.

The table is generated: doc/datasheet_rows.rst is written by this script and is not edited by
hand. Each row shows the worst value at each corner (over its envelope levels, mismatch samples
or loop settings), its limit and where the figure comes from.

    python3 scripts/datasheet_rows.py --run "signoff run of commit 1234abc" \
        --out doc/datasheet_rows.rst build/signoff/slicer build/signoff/conveyor build/signoff/normalizer
"""

import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "slow", "fast")

# SOURCE OF EACH FIGURE
# The model bench fits its parameters to block sweeps of the same netlists as the other benches.
TRANSISTORS = "transistors"
SOURCES = {
    "model_agreement": "model against transistors",
    "model_pattern": "model",
    "tracker_tau": "transistors, fitted by the model bench",
    "logic_bench": "RTL around the model (Icarus)",
    "logic_reset": "RTL (Icarus)",
    "flow_routing": "routed trim logic",
    "flow_setup_slow": "routed trim logic",
    "flow_hold_slow": "routed trim logic",
    "flow_setup_fast": "routed trim logic",
    "flow_hold_fast": "routed trim logic",
    "logic_power": "routed trim logic (OpenSTA)",
}
BLOCK_SOURCES = {"conveyor": "conveyor extracted", "normalizer": "normalizer extracted"}


class TableError(Exception):
    pass


def load_rows(config):
    """Rows of a configuration and of the files it includes, in their order."""
    if not config.is_file():
        raise TableError(f"missing {config}")
    data = tomllib.loads(config.read_text())
    rows = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        # Includes name paths from the project's root; a test's configurations sit side by side.
        path = Path(include) if Path(include).is_file() else config.parent / Path(include).name
        if not path.is_file():
            raise TableError(f"{config} includes {include}, which is missing")
        rows += load_rows(path)
    rows += data.get("spec", [])
    return rows


def corner_of(where):
    corner = where.split()[0]
    if corner not in CORNERS:
        raise TableError(f"unknown corner in '{where}'")
    return corner


def worst(values, row):
    """The value nearest to failing, or past it, under the row's limits."""
    if "max" in row and "min" in row:
        middle = (row["max"] + row["min"]) / 2
        return max(values, key=lambda value: abs(value - middle))
    if "max" in row:
        return max(values)
    if "min" in row:
        return min(values)
    raise TableError(f"row {row['name']} has no limit")


def read_values(path):
    if not path.is_file():
        raise TableError(f"missing {path}")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} lacks the columns row, where and value")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: unreadable value '{record['value']}' of row {record['row']}")
            values.setdefault(record["row"], {}).setdefault(corner_of(record["where"]), []).append(value)
    return values


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def figure_text(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.3g}"


def status_text(row, values):
    met = all(row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))
              for corner_values in values.values() for value in corner_values)
    word = "met" if met else "missed"
    return f"{word} (stretch)" if row.get("stretch") else word


def table_lines(run_folder, config):
    report = run_folder / "report.json"
    if not report.is_file():
        raise TableError(f"missing {report}")
    verdict = json.loads(report.read_text()).get("verdict")
    if verdict is None:
        raise TableError(f"{report} holds no verdict")
    values = read_values(run_folder / "spec" / "values.csv")
    block = config.stem
    lines = []
    for row in load_rows(config):
        name = row["name"]
        if name not in values:
            raise TableError(f"row {name} of {config} has no values in {run_folder}")
        # The logic and the flow run once, and each flow row names the Liberty corner it timed.
        by_corner = dict(values[name])
        for corner in ("slow", "fast"):
            if name.endswith("_" + corner) and set(by_corner) == {"tt"}:
                by_corner = {corner: by_corner["tt"]}
        cells = []
        for corner in CORNERS:
            corner_values = by_corner.get(corner)
            cells.append(figure_text(worst(corner_values, row)) if corner_values else "")
        source = BLOCK_SOURCES.get(block) or SOURCES.get(name, TRANSISTORS)
        lines.append([f"{block}: {name}" if block != "slicer" else name, f"{limit_text(row)} {row['unit']}",
                      *cells, source, status_text(row, values[name])])
    measured = json.loads(report.read_text()).get("checks", {}).get("goals", {}).get("figures", {})
    for goal in tomllib.loads(config.read_text()).get("goal", []):
        name = goal["figure"]
        if name not in measured:
            raise TableError(f"goal {name} of {config} has no figure in {report}")
        value = measured[name]["value"]
        met = goal.get("min", -float("inf")) <= value <= goal.get("max", float("inf"))
        lines.append([f"goal: {name}", limit_text(goal), figure_text(value), "", "",
                      goal.get("value", "measured"), "met" if met else "missed"])
    return verdict, lines


def rst_table(header, lines):
    widths = [max(len(text) for text in column) for column in zip(header, *lines)]
    rule = " ".join("=" * width for width in widths)
    def format_line(cells):
        return " ".join(text.ljust(width) for text, width in zip(cells, widths)).rstrip()
    return [rule, format_line(header), rule, *(format_line(line) for line in lines), rule]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="name of the run, printed under the table")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--configs", default=Path("signoff"), type=Path, help="folder of the configurations")
    parser.add_argument("folders", nargs="+", type=Path, help="build/signoff/NAME of each configuration")
    args = parser.parse_args(argv)

    lines = []
    verdicts = []
    try:
        for folder in args.folders:
            verdict, rows = table_lines(folder, args.configs / f"{folder.name}.toml")
            verdicts.append(f"{folder.name} {verdict}")
            lines += rows
    except TableError as error:
        print(f"datasheet_rows: {error}", file=sys.stderr)
        return 1

    header = ["Row", "Limit", "tt", "slow", "fast", "Source", "Status"]
    text = [
        ".. Generated by scripts/datasheet_rows.py from a whole signoff run; not edited by hand.",
        "",
        *rst_table(header, lines),
        "",
        f"Source: {args.run}, with the verdicts {', '.join(verdicts)}. Each cell is the worst value",
        "at that corner over the row's envelope levels, loop settings or mismatch samples. Transistors",
        "means the conveyor and the normalizer from their extracted layouts (capacitance only) and",
        "every other block from its schematic. The logic rows run once, at the model's typical",
        "parameters, and the flow rows at the Liberty corner that their names give.",
        "",
    ]
    args.out.write_text("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
