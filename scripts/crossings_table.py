#!/usr/bin/env python3
"""Markdown table of the crossing runs (make crossings), one column a corner."""

import csv
import sys
from pathlib import Path

CORNERS = ["ss_hot_lowv", "ff_hot_lowv", "ss_cold_lowrc", "ff_hot_highrc"]


def read_values(paths):
    values, units = {}, {}
    for path in paths:
        if not Path(path).is_file():
            raise ValueError(f"{path}: no values.csv from a crossing run")
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                if set(record) != {"row", "where", "value", "unit", "netlist"}:
                    raise ValueError(f"{path}: unexpected columns {sorted(record)}")
                values[(record["row"], record["where"])] = (float(record["value"]), record["netlist"])
                units[record["row"]] = record["unit"]
    if not values:
        raise ValueError("no figures in the crossing runs")
    return values, units


def rows_in_order(values):
    order = []
    for row, _ in values:
        if row not in order:
            order.append(row)
    return order


def render(values, units):
    lines = ["| Row | Unit | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 2) + "|"]
    for row in rows_in_order(values):
        cells = []
        for corner in CORNERS:
            value = values.get((row, corner))
            cells.append("" if value is None else f"{value[0]:.4g}")
        lines.append(f"| {row} | {units[row]} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 2:
        print("usage: crossings_table.py VALUES.csv [...]", file=sys.stderr)
        return 2
    try:
        values, units = read_values(argv[1:])
    except (ValueError, KeyError) as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(render(values, units))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
