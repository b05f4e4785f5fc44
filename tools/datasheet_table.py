#!/usr/bin/env python3
"""Results table of the datasheet, as reStructuredText, from a signoff run.

Each values.csv is given with the source of its figures, for example
build/signoff/dasl/spec/values.csv="extracted core". Limits come from the
configurations, status from the pending list. With --model, the table of
the model's fitted parameters at each corner is written instead, from the
logs of the model bench (spec/model/CORNER/command.log of a signoff run),
and with --out-of-band the table of each mode's gain at the other band,
from the two-port check of the sp benches (spec/sp24 and spec/sp77).
"""

import argparse
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import signoff_run  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
MODEL_SOURCE = "model against the extracted core"
DEFAULTS_SOURCE = "model's defaults against its tt fit to the extracted core"
MODEL_PARAMETERS = [
    ("f0_77_ghz", "centre frequency, 77 GHz band", "GHz"),
    ("gain_77_db", "peak gain, 77 GHz band", "dB"),
    ("q_77", "quality factor, 77 GHz band", ""),
    ("nf_77_db", "noise figure, 77 to 81 GHz", "dB"),
    ("f0_24_ghz", "centre frequency, 24 GHz band", "GHz"),
    ("gain_24_db", "peak gain, 24 GHz band", "dB"),
    ("q_24", "quality factor, 24 GHz band", ""),
    ("nf_24_db", "noise figure, 24.00 to 24.25 GHz", "dB"),
    ("ip1db_dbm", "input P1dB at 79 GHz", "dBm"),
    ("tau_band_ns", "band-change time constant", "ns"),
    ("tau_pd_ns", "pd-release time constant", "ns"),
    ("gain_error_77g_db", "largest gap to the transistors, 77 to 81 GHz", "dB"),
    ("gain_error_24g_db", "largest gap to the transistors, 24.00 to 24.25 GHz", "dB"),
]

# Out-of-band gain of each mode's active path, from the two-port check of the
# sp benches (post.log), in the order of the datasheet's table
OUT_OF_BAND = [
    ("sp77", "out_gain_24g_db", "77 GHz mode, rfin77 to rfout, highest over 24.00 to 24.25 GHz", "dB"),
    ("sp77", "out_peak_20_30g_db", "77 GHz mode, rfin77 to rfout, peak over 20 to 30 GHz", "dB"),
    ("sp77", "out_peak_20_30g_ghz", "77 GHz mode, frequency of that peak", "GHz"),
    ("sp24", "out_gain_77g_db", "24 GHz mode, rfin24 to rfout, highest over 77 to 81 GHz", "dB"),
]


class TableError(Exception):
    pass


def read_rows(config, seen=None):
    """{name: spec} of every [[spec]] in a configuration and its includes."""
    seen = set() if seen is None else seen
    path = Path(config)
    if path in seen:
        return {}
    seen.add(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {config}: {error}")
    rows = {}
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        rows.update(read_rows(name, seen))
    for spec in data.get("spec", []):
        if "name" not in spec or ("min" not in spec and "max" not in spec):
            raise TableError(f"{config}: a [[spec]] without name or limit")
        # Rows outside the locked limits are the project's own
        rows[spec["name"]] = dict(spec, own=not path.name.endswith(".limits.toml"))
    return rows


def read_values(path, source):
    """[(row, where, value, unit, source)] of one values.csv."""
    try:
        records = signoff_run.read_values(path)
    except signoff_run.RunError as error:
        raise TableError(str(error))
    return [(record.row, record.where, record.value, record.unit, source) for record in records]


def read_pending(path):
    """Row names that stand on the pending list (NAME:spec:ROW keys)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}")
    pending = set()
    for line in lines:
        words = line.split()
        if words and not line.startswith("#") and words[0].count(":") == 2:
            pending.add(words[0].split(":")[2])
    return pending


def corner_of(where):
    """Corner name of a 'where' field, which may add conditions or samples."""
    head = where.split(",")[0].split()[0] if where.strip() else ""
    if head not in CORNERS:
        raise TableError(f"unknown corner in '{where}'")
    return head


def margin(spec, value):
    """Distance of a value inside its limits, negative where it misses."""
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    return min(distances)


def limit_text(spec):
    parts = []
    if "min" in spec and "max" in spec and spec["min"] == spec["max"]:
        return f"= {spec['min']:g}"
    if "min" in spec:
        parts.append(f"≥ {spec['min']:g}")
    if "max" in spec:
        parts.append(f"≤ {spec['max']:g}")
    text = ", ".join(parts)
    return text + " (stretch)" if spec.get("stretch") else text


def build(rows, records, pending):
    """Table lines, one per row that has figures, in the order of the configurations."""
    figures = {}
    for row, where, value, unit, source in records:
        if row not in rows:
            raise TableError(f"figure of row {row}, which no configuration holds")
        if rows[row]["figure"].startswith("model.default_"):
            source = DEFAULTS_SOURCE
        elif rows[row]["figure"].startswith("model."):
            source = MODEL_SOURCE
        figures.setdefault(row, []).append((corner_of(where), where, value, unit, source))
    table = []
    for name, spec in rows.items():
        if name not in figures:
            continue
        values = figures[name]
        worst = min(values, key=lambda item: margin(spec, item[2]))
        worst_margin = margin(spec, worst[2])
        by_corner = {}
        for corner, where, value, _, _ in values:
            by_corner.setdefault(corner, []).append(value)
        cells = []
        for corner in CORNERS:
            if corner not in by_corner:
                cells.append("")
            elif len(by_corner[corner]) == 1:
                cells.append(f"{by_corner[corner][0]:.4g}")
            else:
                cells.append(f"{statistic(spec, by_corner[corner]):.4g} ({len(by_corner[corner])} values)")
        if worst_margin >= 0:
            status = "met"
        elif spec.get("stretch"):
            status = "missed, stretch"
        elif name in pending:
            status = "missed, pending"
        else:
            status = "missed"
        label = f"{name} (own)" if spec.get("own") else name
        table.append([label, limit_text(spec), *cells, worst[1], f"{worst_margin:.3g}",
                      spec.get("unit", worst[3]), worst[4], status])
    return table


def statistic(spec, values):
    """Worst of several values at one corner."""
    return min(values, key=lambda value: margin(spec, value))


def format_rst(table, run):
    header = ["Row", "Limit", *CORNERS, "Worst at", "Margin", "Unit", "Source", "Status"]
    return signoff_run.list_table(f"Generated by tools/datasheet_table.py from {run}; do not edit.", header, table)


def read_model_log(path):
    """{name: value} of the 'name = value' lines of one model bench log."""
    try:
        values = signoff_run.log_figures(path)
    except signoff_run.RunError as error:
        raise TableError(str(error))
    missing = [name for name, _, _ in MODEL_PARAMETERS if name not in values]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    return values


def model_table(logs):
    """Table lines of the model's parameters, one column a corner."""
    table = []
    for name, about, unit in MODEL_PARAMETERS:
        table.append([name, about, *[f"{logs[corner][name]:.4g}" if corner in logs else "" for corner in CORNERS], unit])
    return table


def format_model_rst(table, run):
    header = ["Parameter", "Meaning", *CORNERS, "Unit"]
    return signoff_run.list_table(f"Generated by tools/datasheet_table.py --model from {run}; do not edit.",
                                  header, table)


def out_of_band_table(run):
    """Table lines of the out-of-band gain, one column a corner, from the post.log of each sp run."""
    figures = {}
    for bench in sorted({bench for bench, _, _, _ in OUT_OF_BAND}):
        names = {name for owner, name, _, _ in OUT_OF_BAND if owner == bench}
        for corner in CORNERS:
            path = Path(run) / "spec" / bench / corner / "post.log"
            try:
                found = signoff_run.log_figures(path, names)
            except signoff_run.RunError as error:
                raise TableError(str(error))
            missing = sorted(names - set(found))
            if missing:
                raise TableError(f"{path}: no {', '.join(missing)}")
            figures[bench, corner] = found
    return [[about, *[f"{figures[bench, corner][name]:.4g}" for corner in CORNERS], unit]
            for bench, name, about, unit in OUT_OF_BAND]


def format_out_of_band_rst(table, run):
    header = ["Gain", *CORNERS, "Unit"]
    return signoff_run.list_table(f"Generated by tools/datasheet_table.py --out-of-band from {run}; do not edit.",
                                  header, table)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="*", help="values.csv=source")
    parser.add_argument("--config", action="append", help="signoff configuration")
    parser.add_argument("--pending", help="the pending list")
    parser.add_argument("--model", help="signoff run folder whose spec/model/CORNER/command.log are read")
    parser.add_argument("--out-of-band", help="signoff run folder whose spec/sp24 and spec/sp77 post.log are read")
    parser.add_argument("--run", required=True, help="name of the run, for the header")
    args = parser.parse_args(argv)
    try:
        if args.out_of_band:
            print(format_out_of_band_rst(out_of_band_table(args.out_of_band), args.run), end="")
            return 0
        if args.model:
            logs = {corner: read_model_log(Path(args.model) / "spec" / "model" / corner / "command.log")
                    for corner in CORNERS}
            print(format_model_rst(model_table(logs), args.run), end="")
            return 0
        if not args.values or not args.config or not args.pending:
            raise TableError("values, --config and --pending are needed for the results table")
        rows = {}
        for config in args.config:
            rows.update(read_rows(config))
        records = []
        for item in args.values:
            path, separator, source = item.partition("=")
            if not separator or not source:
                raise TableError(f"'{item}' has no source (values.csv=source)")
            records.extend(read_values(path, source))
        print(format_rst(build(rows, records, read_pending(args.pending)), args.run), end="")
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
