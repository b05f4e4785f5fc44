#!/usr/bin/env python3
"""Table of the compression sweep at every corner, from the logs of make p1db-sweep.

Each corner leaves FOLDER/CORNER.log (signoff sim) and the run's own
run.log under FOLDER/CORNER. A corner whose run gave no figures, lacks a
level or gives no input P1dB is recorded as such, and the script exits
with 1 after writing the tables.
"""

import argparse
import csv
import math
import re
import sys
import textwrap
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import signoff_run  # noqa: E402

BENCH = "p1db_sweep"


class SweepError(Exception):
    pass


def level_name(dbm):
    magnitude = round(abs(dbm))
    return f"m{magnitude}" if dbm < 0 else f"p{magnitude}"


def parse_levels(text):
    """Levels in dBm from 'A,B:C' lists, where B:C runs in 1 dB steps."""
    levels = []
    try:
        for part in text.split(","):
            if ":" in part:
                low, high = (int(word) for word in part.split(":"))
                if high < low:
                    raise SweepError(f"range {part} falls")
                levels += list(range(low, high + 1))
            else:
                levels.append(int(part))
    except ValueError:
        raise SweepError(f"levels '{text}' are not whole dBm")
    if levels != sorted(set(levels)):
        raise SweepError(f"levels '{text}' do not rise")
    return levels


def read_figures(sim_log, run_log, corner):
    """{figure: value} of one corner's run.

    signoff sim's line 'p1db_sweep CORNER: name=value, ...' says whether the
    run gave figures, but shortens a long list, so the figures are read
    from the name = value lines of the run's own log and must agree with
    those that signoff printed.
    """
    try:
        printed = signoff_run.summary_figures(sim_log, BENCH, corner)
        figures = signoff_run.log_figures(run_log)
    except signoff_run.RunError as error:
        raise SweepError(str(error))
    for name, value in printed.items():
        if name not in figures or not math.isclose(value, figures[name], rel_tol=1e-4, abs_tol=1e-9):
            raise SweepError(f"{name} of {run_log} is not the {value:g} that signoff printed")
    return figures


def corner_points(figures, levels):
    """Rows of input, output and gain at every level, and the input P1dB or None."""
    points = []
    for dbm in levels:
        name = level_name(dbm)
        if f"gain_{name}_db" not in figures or f"pout_{name}_dbm" not in figures:
            raise SweepError(f"no gain or output power at {dbm} dBm")
        gain = figures[f"gain_{name}_db"]
        pout = figures[f"pout_{name}_dbm"]
        if abs(pout - dbm - gain) > 0.01:
            raise SweepError(f"output {pout:.3f} dBm at {dbm} dBm does not match the gain of {gain:.3f} dB")
        points.append((dbm, pout, gain))
    extra = [name for name in figures if re.fullmatch(r"(gain|pout)_[mp]\d+_dbm?", name)
             and int(name.split("_")[1][1:]) * (-1 if name.split("_")[1][0] == "m" else 1) not in levels]
    if extra:
        raise SweepError(f"levels outside the list: {', '.join(sorted(extra))}")
    ip1db = figures.get("ip1db_dbm")
    if ip1db is not None:
        reference = points[0][2]
        below = [point for point in points[1:] if point[0] <= ip1db]
        above = [point for point in points[1:] if point[0] >= ip1db]
        if not below or not above:
            raise SweepError(f"input P1dB {ip1db:.2f} dBm lies outside the swept levels")
        if reference - below[-1][2] > 1.0 + 1e-6 or reference - above[0][2] < 1.0 - 1e-6:
            raise SweepError(f"input P1dB {ip1db:.2f} dBm is not where the gain falls by 1 dB")
    return points, ip1db


def collect(folder, corners, levels):
    """{corner: (points, ip1db, reason)}, where reason says why a corner has no P1dB."""
    results = {}
    for corner in corners:
        run_log = Path(folder) / corner / "spec" / BENCH / corner / "run.log"
        notes = signoff_run.log_notes(run_log)
        try:
            points, ip1db = corner_points(read_figures(Path(folder) / f"{corner}.log", run_log, corner), levels)
        except SweepError as error:
            results[corner] = ([], None, "; ".join(notes + [str(error)]))
            continue
        reason = None if ip1db is not None else "; ".join(notes) or "no ip1db_dbm printed"
        results[corner] = (points, ip1db, reason)
    return results


def write_csv(path, results):
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["corner", "pin_dbm", "pout_dbm", "gain_db", "ip1db_dbm", "note"])
        for corner, (points, ip1db, reason) in results.items():
            ip1db_text = f"{ip1db:.3f}" if ip1db is not None else ""
            if not points:
                table.writerow([corner, "", "", "", "", reason])
            for pin, pout, gain in points:
                table.writerow([corner, pin, f"{pout:.3f}", f"{gain:.3f}", ip1db_text, reason or ""])


def markdown(results, levels):
    corners = list(results)
    lines = ["| Input (dBm) | " + " | ".join(f"{corner} output (dBm) | {corner} gain (dB)" for corner in corners) + " |",
             "|---|" + "---|---|" * len(corners)]
    for index, dbm in enumerate(levels):
        cells = []
        for corner in corners:
            points = results[corner][0]
            cells += [f"{points[index][1]:.2f}", f"{points[index][2]:.2f}"] if points else ["", ""]
        lines.append(f"| {dbm} | " + " | ".join(cells) + " |")
    lines += ["", "| Corner | Input P1dB (dBm) | Output P1dB (dBm) | Note |", "|---|---|---|---|"]
    for corner, (points, ip1db, reason) in results.items():
        if ip1db is None:
            lines.append(f"| {corner} | no figure | | {reason} |")
        else:
            lines.append(f"| {corner} | {ip1db:.2f} | {ip1db + points[0][2] - 1:.2f} | |")
    return "\n".join(lines) + "\n"


def netlist_source(folder, corners):
    """Which cells were simulated from their extracted layout, from the first run that names them."""
    for corner in corners:
        try:
            cells = signoff_run.netlist_cells(Path(folder) / corner / "spec" / BENCH / corner / "cells.spice")
        except signoff_run.RunError:
            continue
        return signoff_run.source_words(*cells)
    return None


def record(results, levels, source=None):
    """Text for the record of runs."""
    first, last = levels[1], levels[-1]
    paragraph = (
        f"``make p1db-sweep`` runs the bench p1db_sweep at each corner in 77 GHz mode, with a tone at 79 GHz "
        f"stepped in 1 dB steps from {first} to {last} dBm of available power after a reference at "
        f"{levels[0]} dBm, 40 cycles a level, from the settled bias. The gain is that of the fundamental at "
        "rfout into the mixer input model over the last 30 cycles of each level, and the input P1dB is "
        "interpolated where the gain has fallen 1 dB below the reference gain.")
    if source:
        paragraph += f" Netlist: {source}."
    text = ["Compression sweep at 79 GHz", "~~~~~~~~~~~~~~~~~~~~~~~~~~~", ""]
    text += textwrap.wrap(paragraph, 76, break_on_hyphens=False)
    text += [
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        f"     - Gain at {levels[0]} dBm (dB)",
        "     - Input P1dB (dBm)",
        "     - Output P1dB (dBm)",
    ]
    for corner, (points, ip1db, reason) in results.items():
        text.append(f"   * - {corner}")
        text.append(f"     - {points[0][2]:.2f}" if points else "     - no figure")
        if ip1db is None:
            text += [f"     - no figure ({reason})", "     -"]
        else:
            text += [f"     - {ip1db:.2f}", f"     - {ip1db + points[0][2] - 1:.2f}"]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="folder of make p1db-sweep")
    parser.add_argument("--corners", required=True, help="comma-separated corners")
    parser.add_argument("--levels", required=True, help="levels in dBm, the reference first, for example -40,-30:-10")
    args = parser.parse_args(argv)
    try:
        levels = parse_levels(args.levels)
    except SweepError as error:
        print(f"p1db_table: {error}", file=sys.stderr)
        return 2
    corners = [corner for corner in args.corners.split(",") if corner]
    results = collect(args.folder, corners, levels)
    folder = Path(args.folder)
    write_csv(folder / "table.csv", results)
    (folder / "table.md").write_text(markdown(results, levels))
    (folder / "record.rst").write_text(record(results, levels, netlist_source(folder, corners)))
    sys.stdout.write(markdown(results, levels))
    missing = [corner for corner, (_, ip1db, _) in results.items() if ip1db is None]
    if missing:
        print(f"p1db_table: no input P1dB at {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
