#!/usr/bin/env python3
"""Table of the mixer records (make mixer-records) and the datasheet's plot of
conversion gain across both bands.

Every folder under the records folder is the output of one signoff sim;
each of its runs holds run.sp and run.log, whose figures signoff_run reads,
and the RF frequency of a run is the last .param f_rf of its deck.
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import signoff_run  # noqa: E402

PARAM = re.compile(r"^\.param\b.*?\bf_rf\s*=\s*([0-9.eE+-]+)([a-zA-Z]*)", re.M)
SCALE = {"": 1.0, "g": 1e9, "meg": 1e6, "k": 1e3}
WANTED = ["conversion_gain_db", "match_db", "lo_leak_dbm", "mixer_power_mw", "ip1db_dbm", "stage_ip1db_dbm",
          "p1db_margin_db", "nf_dsb_db", "nf_dsb_transient_db", "conversion_shortfall_db", "c_hold_ff",
          "r_source_ohm", "if_input_noise_nv", "bench_cpu_s"]


class RecordError(Exception):
    pass


def rf_frequency(deck_text):
    values = PARAM.findall(deck_text)
    if not values:
        return None
    number, unit = values[-1]
    unit = unit.lower()
    if unit not in SCALE:
        raise RecordError(f"f_rf with the unit '{unit}'")
    return float(number) * SCALE[unit]


def runs(folder):
    """(bench, where, f_rf, figures) of every run folder, in path order."""
    found = []
    try:
        for sim in sorted(path for path in Path(folder).glob("*") if (path / "spec").is_dir()):
            for _, bench, where, log in signoff_run.bench_runs(sim):
                deck = log.with_name("run.sp")
                if not deck.is_file():
                    raise RecordError(f"{log.parent} has no run.sp")
                found.append((bench, where, rf_frequency(deck.read_text()), signoff_run.log_figures(log)))
    except signoff_run.RunError as error:
        raise RecordError(str(error))
    if not found:
        raise RecordError(f"no run folders under {folder}")
    return found


def table(records):
    lines = ["| Bench | Where | RF (GHz) | " + " | ".join(WANTED) + " |",
             "|---|---|---|" + "---|" * len(WANTED)]
    for bench, where, f_rf, values in records:
        cells = [f"{values[name]:.4g}" if name in values else "" for name in WANTED]
        rf = f"{f_rf / 1e9:.2f}" if f_rf else ""
        lines.append(f"| {bench} | {where} | {rf} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def band_points(records):
    points = {"mixer_band77": [], "mixer_band24": []}
    for bench, _, f_rf, values in records:
        if bench in points and f_rf and "conversion_gain_db" in values:
            points[bench].append((f_rf, values["conversion_gain_db"]))
    return {name: sorted(values) for name, values in points.items()}


def plot(points, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if not all(points.values()):
        raise RecordError("a band has no conversion figure to plot")
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, (name, label) in zip(axes, (("mixer_band24", "24 GHz band, LO near 6 GHz"),
                                          ("mixer_band77", "77 to 81 GHz, LO near 19.5 GHz"))):
        x = [f / 1e9 for f, _ in points[name]]
        y = [g for _, g in points[name]]
        axis.plot(x, y, "o-")
        axis.axhline(2, color="grey", linestyle="--", linewidth=1)
        axis.set_title(label, fontsize=9)
        axis.set_xlabel("RF (GHz)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("conversion gain (dB)")
    figure.suptitle("Mixer conversion gain at tt, schematic (make mixer-records)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    parser.add_argument("--plot", help="PNG of conversion gain across both bands")
    arguments = parser.parse_args(argv)
    try:
        records = runs(arguments.folder)
        print(table(records))
        missing = [f"{bench} {where}" for bench, where, _, values in records if not values.get("bench_cpu_s")]
        if arguments.plot:
            plot(band_points(records), arguments.plot)
    except RecordError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    if missing:
        print("runs that did not finish: " + ", ".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
