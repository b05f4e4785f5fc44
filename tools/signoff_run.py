"""Readers of what a signoff run leaves: values.csv, the line of signoff sim and the benches' own logs."""

import csv
import math
import re
from collections import namedtuple
from pathlib import Path

NAME = r"[A-Za-z_][A-Za-z0-9_]*"
LOG_NAMES = ("run.log", "command.log")

Record = namedtuple("Record", "row where value unit netlist")


class RunError(Exception):
    pass


def read_lines(path):
    # A stray byte in a simulator's log is no reason to lose the figures around it
    try:
        return Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}")


def read_values(path):
    """Records of one values.csv."""
    records = []
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise RunError(f"{path}: not a values.csv (columns {reader.fieldnames})")
            for record in reader:
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise RunError(f"{path}: value '{record['value']}' of {record['row']} is not a number")
                if not math.isfinite(value):
                    raise RunError(f"{path}: value of {record['row']} is not finite")
                records.append(Record(record["row"], record["where"], value,
                                      record.get("unit") or "", record.get("netlist") or ""))
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}")
    except (csv.Error, UnicodeDecodeError) as error:
        raise RunError(f"{path}: not a values.csv ({error})")
    if not records:
        raise RunError(f"no figures in {path}")
    return records


def netlist_cells(path):
    """Extracted and schematic cells of a run, from the comment lines of its cells.spice."""
    extracted, schematic = [], []
    for line in read_lines(path):
        match = re.fullmatch(r"\* (\w+)(, extracted by Magic)?", line)
        if match:
            (extracted if match.group(2) else schematic).append(match.group(1))
    if not extracted and not schematic:
        raise RunError(f"{path}: no cell named in its comment lines")
    return extracted, schematic


def source_words(extracted, schematic):
    """What a run simulated, in the words of the datasheet."""
    extracted, schematic = sorted(extracted), sorted(schematic)
    if not extracted:
        return f"schematic of every cell ({', '.join(schematic)})"
    if not schematic:
        return f"extracted layout of every cell ({', '.join(extracted)})"
    return f"extracted layout of {', '.join(extracted)}, schematic of {', '.join(schematic)}"


def summary_figures(path, bench, corner):
    """{name: value} from the line 'BENCH CORNER: name=value, ...' of a signoff sim log."""
    prefix = f"{bench} {corner}: "
    found = [line[len(prefix):] for line in read_lines(path) if line.startswith(prefix)]
    if len(found) != 1:
        raise RunError(f"{path}: {len(found)} figure lines for {bench} at {corner}, expected one")

    # signoff ends a long list with ' and N more'
    figures = {}
    for pair in re.sub(r" and \d+ more$", "", found[0]).split(", "):
        match = re.fullmatch(rf"({NAME})=(\S+)", pair.strip())
        if not match:
            raise RunError(f"{path}: run gave no figures: {found[0][:300]}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{path}: {name} is not a number: {text}")
        if math.isnan(value):
            raise RunError(f"{path}: {name} is nan")
        figures[name] = value
    return figures


def log_figures(path, names=None):
    """{name: value} of the 'name = value' lines of a bench's run.log or command.log, or of the given names only."""
    figures = {}
    for line in read_lines(path):
        match = re.fullmatch(rf"({NAME}) = (\S+)", line.strip())
        if not match:
            continue
        name, text = match.groups()
        if names is not None and name not in names:
            continue
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{path}: {name} is not a number: {text}")
        if not math.isfinite(value):
            raise RunError(f"{path}: {name} is not finite")
        if name in figures:
            raise RunError(f"{path}: {name} printed twice")
        figures[name] = value
    return figures


def log_notes(path):
    """The bench's note lines, which say why a figure is missing."""
    try:
        lines = read_lines(path)
    except RunError:
        return []
    return [line[len("note: "):] for line in lines if line.startswith("note: ")]


def bench_runs(folder):
    """(fault, bench, where, log) of every simulation of a run folder, the rows' own (fault None) first."""
    folder = Path(folder)
    trees = [(None, folder / "spec")]
    trees += [(fault.name, fault / "run" / "spec") for fault in sorted((folder / "faults").glob("*")) if fault.is_dir()]
    runs = []
    for fault, spec in trees:
        for bench in sorted(path for path in spec.glob("*") if path.is_dir()):
            for where in sorted(path for path in bench.glob("*") if path.is_dir()):
                # A command bench may leave its simulator's own run.log beside command.log
                logs = [where / name for name in LOG_NAMES[::-1] if (where / name).is_file()]
                if not logs:
                    raise RunError(f"{where}: no run.log or command.log")
                runs.append((fault, bench.name, where.name, logs[0]))
    return runs


def list_table(comment, header, rows):
    """A reStructuredText list-table under a comment line, for the generated tables of the docs."""
    lines = [f".. {comment}", "", ".. list-table::", "   :header-rows: 1", ""]
    for record in [header, *rows]:
        lines.append(f"   * - {record[0]}")
        lines.extend(f"     - {cell if cell else ' '}" for cell in record[1:])
    return "\n".join(lines) + "\n"
