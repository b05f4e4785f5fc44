#!/usr/bin/env python3
"""Touchstone 1.1 three-port files of DASL from the sp.dat of an sp24 or sp77 run, read back by the two-port check."""

import argparse
import sys
from pathlib import Path

import signoff_run
import twoport
from twoport import DataError, wrdata_lines

PORTS = ("rfin24", "rfin77", "rfout")
NAMES = [f"S_{row}_{column}" for row in range(1, 4) for column in range(1, 4)]
OPTION_LINE = "# HZ S RI R 50"

# Touchstone 1.1 puts at most four pairs on a line, and starts each matrix
# row on a new line; only the two-port file differs (S11 S21 S12 S22)
PAIRS_PER_LINE = 4


# reltol of the sign-off's simulator options, and a floor for entries near zero
RELATIVE_TOLERANCE = 1e-4
ABSOLUTE_FLOOR = 1e-12


class TouchstoneError(Exception):
    pass


def agree(old, new):
    return abs(old - new) <= RELATIVE_TOLERANCE * max(abs(old), abs(new)) + ABSOLUTE_FLOOR


def read_sweeps(path):
    """Frequencies and the nine S entries of every row of an sp.dat, merged.

    sp.dat holds several sweeps appended, each under its own header. Each
    sweep must rise strictly. The sweeps are merged in order of frequency. A
    frequency met again, where the wide sweep meets a band sweep, comes from
    another solution of the operating point, so it must agree with the first
    within the simulator's relative tolerance, and the band sweep's point,
    the later one, is kept, as the two-port check keeps it.
    """
    rows = {}
    previous = None
    try:
        for number, names, entries in wrdata_lines(path):
            if entries is None:
                missing = [name for name in NAMES if name not in names]
                if missing:
                    raise TouchstoneError(f"{path}:{number}: no column {', '.join(missing)}")
                previous = None
                continue
            frequency, row = entries
            if frequency <= 0:
                raise TouchstoneError(f"{path}:{number}: frequency {frequency:g} Hz is not positive")
            if previous is not None and frequency <= previous:
                raise TouchstoneError(f"{path}:{number}: frequency {frequency:.10g} Hz does not rise")
            previous = frequency
            matrix = [row[name] for name in NAMES]
            if frequency in rows and not all(agree(old, new) for old, new in zip(rows[frequency], matrix)):
                raise TouchstoneError(f"{path}:{number}: {frequency:.10g} Hz again with other values")
            rows[frequency] = matrix
    except DataError as error:
        raise TouchstoneError(str(error))
    if not rows:
        raise TouchstoneError(f"{path}: no data rows")
    return sorted(rows.items())


def check_log(log_path):
    """A run whose ngspice log has an error line, such as a refused operating point, gives no file."""
    try:
        lines = Path(log_path).read_text().splitlines()
    except OSError as error:
        raise TouchstoneError(f"cannot read {log_path}: {error.strerror}")
    errors = [line.strip() for line in lines if line.lstrip().lower().startswith("error")]
    if errors:
        raise TouchstoneError(f"{log_path}: {errors[0]}")


def conditions_of(deck_path):
    """Process, supply and temperature from the title line of a run's run.sp."""
    try:
        title = Path(deck_path).read_text().splitlines()[0]
    except (OSError, IndexError):
        raise TouchstoneError(f"cannot read the title line of {deck_path}")
    if not title.startswith("* run at "):
        raise TouchstoneError(f"{deck_path}: title line '{title}' names no corner")
    return title[len("* run at "):]


def data_lines(frequency, matrix, ports=3):
    """Lines of one frequency: each matrix row on its own lines, four pairs at most per line."""
    lines = []
    for row in range(ports):
        entries = matrix[row * ports:(row + 1) * ports]
        for first in range(0, ports, PAIRS_PER_LINE):
            words = [f"{entry.real: .10e} {entry.imag: .10e}" for entry in entries[first:first + PAIRS_PER_LINE]]
            lead = f"{frequency:.10e}" if row == 0 and first == 0 else " " * 16
            lines.append(lead + "  " + "  ".join(words))
    return lines


def write(path, rows, comments):
    text = [f"! {line}" for line in comments] + [OPTION_LINE]
    text.append("! freq  re/im S11 S12 S13, then S21 S22 S23, then S31 S32 S33")
    for frequency, matrix in rows:
        text.extend(data_lines(frequency, matrix))
    Path(path).write_text("\n".join(text) + "\n")


def read(path, ports=3):
    """Option line and rows of a Touchstone 1.x S-parameter file in RI format, in Hz.

    Checks the layout this generator writes: each frequency starts a line,
    and each matrix row starts a new line.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TouchstoneError(f"cannot read {path}: {error.strerror}")
    option = None
    rows = []
    pending = []
    expected = [min(PAIRS_PER_LINE, ports - first) * 2 for first in range(0, ports, PAIRS_PER_LINE)] * ports
    expected[0] += 1
    for number, line in enumerate(lines, 1):
        content = line.split("!", 1)[0].strip()
        if not content:
            continue
        if content.startswith("#"):
            if option is None:
                option = content.split()
                if [word.upper() for word in option] != ["#", "HZ", "S", "RI", "R", "50"]:
                    raise TouchstoneError(f"{path}:{number}: option line '{content}' is not '{OPTION_LINE}'")
            continue
        if option is None:
            raise TouchstoneError(f"{path}:{number}: data before the option line")
        try:
            values = [float(word) for word in content.split()]
        except ValueError:
            raise TouchstoneError(f"{path}:{number}: not a number in '{content}'")
        if len(values) != expected[len(pending)]:
            raise TouchstoneError(f"{path}:{number}: {len(values)} numbers, the layout needs {expected[len(pending)]}")
        pending.append(values)
        if len(pending) == len(expected):
            flat = [value for values in pending for value in values]
            frequency = flat[0]
            matrix = [complex(flat[1 + 2 * k], flat[2 + 2 * k]) for k in range(ports * ports)]
            if rows and frequency <= rows[-1][0]:
                raise TouchstoneError(f"{path}:{number}: frequency {frequency:.10g} Hz does not rise")
            rows.append((frequency, matrix))
            pending = []
    if option is None:
        raise TouchstoneError(f"{path}: no option line")
    if pending:
        raise TouchstoneError(f"{path}: last frequency incomplete")
    if not rows:
        raise TouchstoneError(f"{path}: no data")
    return rows


def check_file(path, mode, post_log):
    """The two-port figures of a written file, which must be those the bench printed from its sp.dat."""
    rows = {frequency: dict(zip(NAMES, matrix)) for frequency, matrix in read(path)}
    figures = twoport.mode_figures(rows, mode)
    printed = signoff_run.log_figures(post_log, set(figures))
    for name, value in figures.items():
        if name not in printed:
            raise TouchstoneError(f"{post_log}: no {name} of the bench to compare with")
        # the bench prints six digits
        if abs(value - printed[name]) > 1e-5 * abs(printed[name]) + 1e-9:
            raise TouchstoneError(f"{path}: {name} {value:.6g} from the file, {printed[name]:.6g} from the bench")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of sp24 or sp77, with sp.dat, cells.spice, run.sp, run.log and post.log")
    parser.add_argument("output", help=".s3p file to write")
    parser.add_argument("--mode", required=True, choices=["24", "77"])
    parser.add_argument("--corner", required=True)
    args = parser.parse_args(argv)

    run = Path(args.run)
    try:
        check_log(run / "run.log")
        rows = read_sweeps(run / "sp.dat")
        source = signoff_run.source_words(*signoff_run.netlist_cells(run / "cells.spice"))
        conditions = conditions_of(run / "run.sp")
        comments = [
            f"DASL S-parameters, {args.mode} GHz mode, corner {args.corner} ({conditions})",
            "Ports: 1 rfin24, 2 rfin77, 3 rfout, each 50 ohm, with the 10 fF pad of the mixer input at rfout",
            f"Source: ngspice .sp of bench sp{args.mode}, {source}",
            f"Where two sweeps hold one frequency, they agree within {RELATIVE_TOLERANCE:g} relative "
            "and the band sweep's point is kept",
            f"Generated by tools/touchstone.py from {run / 'sp.dat'}",
        ]
        write(args.output, rows, comments)
        figures = check_file(args.output, args.mode, run / "post.log")
    except (TouchstoneError, signoff_run.RunError, DataError) as error:
        print(f"touchstone: {error}", file=sys.stderr)
        Path(args.output).unlink(missing_ok=True)
        return 1
    print(f"{args.output}: {len(rows)} frequencies from {rows[0][0] / 1e9:g} to {rows[-1][0] / 1e9:g} GHz, "
          + ", ".join(f"{name} {value:.6g}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
