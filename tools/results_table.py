#!/usr/bin/env python3
"""Results table of DASL from the values.csv files that signoff sim leaves."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import signoff_run  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
MODEL_BENCH = "model"


def run_source(values_path):
    """What the runs beside a values.csv simulated, from each run's cells.spice.

    signoff calls a netlist that mixes extracted and schematic cells
    "schematic", so the cells are read from the run itself. The model bench's
    figures compare the SystemVerilog model with those transistors.
    """
    spec = Path(values_path).parent
    words = set()
    benches = set()
    for cells in sorted(spec.glob("*/*/cells.spice")):
        words.add(signoff_run.source_words(*signoff_run.netlist_cells(cells)))
        benches.add(cells.parent.parent.name)
    if not words:
        raise signoff_run.RunError(f"{spec}: no run with a cells.spice")
    if len(words) > 1:
        raise signoff_run.RunError(f"{spec}: runs of other netlists: {'; '.join(sorted(words))}")
    source = words.pop()
    return f"SystemVerilog model against the {source}" if benches == {MODEL_BENCH} else source


def read_values(paths):
    """{row: {where: (value, unit, source)}} from one or more values.csv files."""
    table = {}
    for path in paths:
        try:
            records = signoff_run.read_values(path)
            source = run_source(path)
        except signoff_run.RunError as error:
            raise ValueError(str(error))
        for record in records:
            table.setdefault(record.row, {})[record.where] = (record.value, record.unit, source)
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
                     f" | {'; '.join(others)} | {unit} | {'; '.join(sources)} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+", help="values.csv files of signoff sim, each beside its runs")
    args = parser.parse_args(argv)
    try:
        print(format_table(read_values(args.files)))
    except ValueError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
