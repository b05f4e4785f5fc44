#!/usr/bin/env python3
"""Results table of DASL from the values.csv files that signoff leaves."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import signoff_run  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def read_values(paths):
    """{row: {where: (value, unit, netlist)}} from one or more values.csv files."""
    table = {}
    for path in paths:
        try:
            records = signoff_run.read_values(path)
        except signoff_run.RunError as error:
            raise ValueError(str(error))
        for record in records:
            table.setdefault(record.row, {})[record.where] = (record.value, record.unit, record.netlist)
    if not table:
        raise ValueError("no values.csv given")
    return table


def format_table(table):
    lines = ["| Row | " + " | ".join(CORNERS) + " | Other | Unit | Source |",
             "|---" * (len(CORNERS) + 4) + "|"]
    for row in sorted(table):
        cells = table[row]
        corner_cells = []
        for corner in CORNERS:
            corner_cells.append(f"{cells[corner][0]:.4g}" if corner in cells else "")
        others = [f"{where} {value[0]:.4g}" for where, value in sorted(cells.items()) if where not in CORNERS]
        unit = next(iter(cells.values()))[1]
        sources = sorted({value[2] for value in cells.values()})
        lines.append(f"| {row} | " + " | ".join(corner_cells) +
                     f" | {'; '.join(others)} | {unit} | {', '.join(sources)} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+", help="values.csv files")
    args = parser.parse_args(argv)
    try:
        print(format_table(read_values(args.files)))
    except ValueError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
