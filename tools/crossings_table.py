#!/usr/bin/env python3
"""One table of the figures of the crossing runs, from their signoff sim logs.

Each run leaves FOLDER/BENCH.CORNER.log. A run whose log is missing, or
whose figure line is absent or not made of name=number pairs, is a failed
run: it reads FAIL in the table and the script exits with 1 after printing.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import signoff_run  # noqa: E402


class CrossingError(Exception):
    pass


def read_figures(path, bench, corner):
    """{figure: value} from the line 'BENCH CORNER: name=value, ...' of one log."""
    try:
        return signoff_run.summary_figures(path, bench, corner)
    except signoff_run.RunError as error:
        raise CrossingError(str(error))


def read_rows(path):
    """The row verdict lines that signoff sim printed, without the leading 'row '."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        return []
    return [line[4:] for line in lines if line.startswith("row ")]


def build(folder, benches, corners):
    """Markdown of the figures and row verdicts, and the list of failed runs."""
    failures, table, verdicts = [], {}, []
    for bench in benches:
        for corner in corners:
            path = Path(folder) / f"{bench}.{corner}.log"
            try:
                for name, value in read_figures(path, bench, corner).items():
                    table.setdefault((bench, name), {})[corner] = value
            except CrossingError as error:
                failures.append(str(error))
                table.setdefault((bench, "run"), {})[corner] = None
            verdicts += [f"| {bench} | {corner} | {row} |" for row in read_rows(path)]

    lines = ["| Bench | Figure | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for (bench, name), cells in table.items():
        texts = []
        for corner in corners:
            if corner not in cells:
                texts.append("")
            elif cells[corner] is None:
                texts.append("FAIL")
            else:
                texts.append(f"{cells[corner]:.5g}")
        lines.append(f"| {bench} | {name} | " + " | ".join(texts) + " |")
    if verdicts:
        lines += ["", "| Bench | Corner | Row |", "|---|---|---|"] + verdicts
    return "\n".join(lines), failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--benches", required=True, help="comma-separated bench names")
    parser.add_argument("--corners", required=True, help="comma-separated corner names")
    args = parser.parse_args(argv)
    benches = [name for name in args.benches.split(",") if name]
    corners = [name for name in args.corners.split(",") if name]
    if not benches or not corners:
        print("crossings_table: no benches or no corners", file=sys.stderr)
        return 2
    text, failures = build(args.folder, benches, corners)
    print(text)
    for failure in failures:
        print(f"crossings_table: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
