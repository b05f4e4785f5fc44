#!/usr/bin/env python3
"""Datasheet plots of DASL from signoff run folders and the compression sweep."""

import argparse
import csv
import math
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from touchstone import TouchstoneError, read_sweeps  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
STYLE = {"tt": "-", "ss_cold": "--", "ss_hot": ":", "ff_hot": "-."}
CORNER_COLOR = {"tt": "k", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_hot": "tab:green"}
BANDS = {"24": (24.00, 24.25), "77": (77.0, 81.0)}
# Index of S_i_j in the row-major matrix of touchstone.NAMES
ACTIVE = {"24": 1, "77": 2}
OUTPUT = 3
SIZE = (7.5, 4.5)
DPI = 100


class PlotError(Exception):
    pass


def find(roots, bench, corner, name):
    """The one file NAME of BENCH at CORNER under the run folders ROOTS.

    A signoff run folder also holds the runs of its planted faults (under
    faults/), which simulate a broken copy and are never plotted.
    """
    hits = []
    for root in roots:
        if not pathlib.Path(root).is_dir():
            raise PlotError(f"no run folder {root}")
        found = pathlib.Path(root).glob(f"**/spec/{bench}/{corner}/{name}")
        hits += sorted(path for path in found if "faults" not in path.relative_to(root).parts)
    if not hits:
        raise PlotError(f"no {name} of {bench} at {corner} under {', '.join(map(str, roots))}")
    if len(hits) > 1:
        raise PlotError(f"{len(hits)} files {name} of {bench} at {corner}: {', '.join(map(str, hits))}")
    return hits[0]


def read_nf(path):
    """Frequency and noise figure columns of the nf.dat that noise24 and noise77 write."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    rows = []
    header = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words == ["frequency", "nf"]:
            header = True
            continue
        if not header:
            raise PlotError(f"{path}:{number}: data before the header 'frequency nf'")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number in '{line.strip()}'")
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}:{number}: not a frequency and a finite noise figure")
        if rows and values[0] <= rows[-1][0]:
            raise PlotError(f"{path}:{number}: frequency does not rise")
        rows.append(values)
    if not rows:
        raise PlotError(f"{path}: no data rows")
    return np.array(rows)


def read_sweep(path):
    """Rows of the compression sweep table: corner, input, output and gain, and each corner's P1dB."""
    try:
        with open(path, newline="") as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    columns = {"corner", "pin_dbm", "pout_dbm", "gain_db", "ip1db_dbm"}
    if not table or not columns <= set(table[0]):
        raise PlotError(f"{path}: not a table with columns {', '.join(sorted(columns))}")
    curves = {}
    for number, row in enumerate(table, 2):
        corner = row["corner"]
        if corner not in CORNERS:
            raise PlotError(f"{path}:{number}: unknown corner '{corner}'")
        curve = curves.setdefault(corner, {"points": [], "ip1db": None})
        if row["pin_dbm"] == "":
            # a corner without figures
            continue
        try:
            point = [float(row[name]) for name in ("pin_dbm", "pout_dbm", "gain_db")]
            ip1db = float(row["ip1db_dbm"]) if row["ip1db_dbm"] != "" else None
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number in {dict(row)}")
        if not all(math.isfinite(value) for value in point):
            raise PlotError(f"{path}:{number}: value is not finite")
        curve["points"].append(point)
        curve["ip1db"] = ip1db
    for corner, curve in curves.items():
        pins = [point[0] for point in curve["points"]]
        if pins != sorted(set(pins)):
            raise PlotError(f"{path}: input levels of {corner} do not rise")
    if not any(curve["points"] for curve in curves.values()):
        raise PlotError(f"{path}: no corner has figures")
    return curves


def save(fig, out):
    """A small PNG: the figure reduced to a palette of 64 colours."""
    fig.canvas.draw()
    image = Image.frombuffer("RGBA", fig.canvas.get_width_height(), fig.canvas.buffer_rgba()).convert("RGB")
    image.quantize(colors=64).save(out, optimize=True)
    plt.close(fig)


def caption(fig, sources):
    fig.text(0.01, 0.01, f"generated by tools/plot_datasheet.py from {sources}", fontsize=6, color="0.35")


def db(values):
    return 20 * np.log10(np.maximum(np.abs(values), 1e-15))


def sparameter_plot(roots, mode, out):
    active = ACTIVE[mode]
    fig, axes = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, gridspec_kw={"width_ratios": [3, 2]})
    wide, band = axes
    sources = []
    for corner in CORNERS:
        path = find(roots, f"sp{mode}", corner, "sp.dat")
        sources.append(path.parent)
        rows = read_sweeps(path)
        freqs = np.array([frequency for frequency, _ in rows]) / 1e9
        matrix = np.array([entries for _, entries in rows])
        curves = {
            "S21": matrix[:, (OUTPUT - 1) * 3 + active - 1],
            "S11": matrix[:, (active - 1) * 3 + active - 1],
            "S22": matrix[:, (OUTPUT - 1) * 3 + OUTPUT - 1],
        }
        for name, color in (("S21", "tab:blue"), ("S11", "tab:orange"), ("S22", "tab:purple")):
            label = f"{name}, {corner}" if corner == "tt" else None
            wide.plot(freqs, db(curves[name]), STYLE[corner], color=color, lw=1.0, label=label)
        low, high = BANDS[mode]
        margin = max(1.0, (high - low))
        near = (freqs >= low - margin) & (freqs <= high + margin)
        for name, color in (("S21", "tab:blue"), ("S11", "tab:orange"), ("S22", "tab:purple")):
            band.plot(freqs[near], db(curves[name][near]), STYLE[corner], color=color, lw=1.0, marker=".", ms=2,
                      label=corner if name == "S21" else None)
    low, high = BANDS[mode]
    for ax in axes:
        ax.axvspan(low, high, color="0.85")
        ax.set_xlabel("frequency (GHz)")
        ax.grid(alpha=0.3)
    wide.set_xlim(1, 110)
    wide.set_ylim(-40, 30)
    wide.set_ylabel("dB")
    wide.set_title(f"{mode} GHz mode, 1 to 110 GHz", fontsize=9)
    band.set_ylim(-25, 25)
    band.set_title(f"near the {mode} GHz band", fontsize=9)
    wide.legend(fontsize=7, loc="lower left")
    handles = [plt.Line2D([], [], color="k", ls=STYLE[corner], lw=1.0) for corner in CORNERS]
    band.legend(handles, CORNERS, fontsize=7, loc="lower right")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    caption(fig, common_folder(sources))
    save(fig, out)


def noise_plot(roots, out):
    fig, axes = plt.subplots(1, 2, figsize=(SIZE[0], 3.6), dpi=DPI, sharey=True)
    sources = []
    for ax, bench, mode in ((axes[0], "noise24", "24"), (axes[1], "noise77", "77")):
        for corner in CORNERS:
            path = find(roots, bench, corner, "nf.dat")
            sources.append(path.parent)
            data = read_nf(path)
            ax.plot(data[:, 0] / 1e9, data[:, 1], STYLE[corner], color=CORNER_COLOR[corner], lw=1.2, label=corner)
        ax.set_title(f"{mode} GHz mode", fontsize=9)
        ax.set_xlabel("frequency (GHz)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("noise figure (dB)")
    axes[1].legend(fontsize=7)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    caption(fig, common_folder(sources))
    save(fig, out)


def compression_plot(sweep, out):
    curves = read_sweep(sweep)
    fig, axes = plt.subplots(1, 2, figsize=(SIZE[0], 3.6), dpi=DPI, sharex=True)
    power, gain = axes
    for corner in CORNERS:
        curve = curves.get(corner)
        if not curve or not curve["points"]:
            continue
        points = np.array(curve["points"])
        ip1db = curve["ip1db"]
        label = f"{corner}, P1dB {ip1db:.1f} dBm" if ip1db is not None else f"{corner}, no P1dB"
        power.plot(points[:, 0], points[:, 1], STYLE[corner], color=CORNER_COLOR[corner], lw=1.2, marker=".", ms=3,
                   label=label)
        gain.plot(points[:, 0], points[:, 2], STYLE[corner], color=CORNER_COLOR[corner], lw=1.2, marker=".", ms=3,
                  label=label)
        if ip1db is not None:
            at = np.interp(ip1db, points[:, 0], points[:, 2])
            gain.plot([ip1db], [at], "o", color=CORNER_COLOR[corner], ms=4)
    power.set_ylabel("output power (dBm)")
    gain.set_ylabel("gain (dB)")
    for ax in axes:
        ax.set_xlabel("available input power at 79 GHz (dBm)")
        ax.grid(alpha=0.3)
    gain.legend(fontsize=7)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    caption(fig, sweep)
    save(fig, out)


def common_folder(paths):
    """The shortest folder that holds every path, for the caption."""
    parts = [pathlib.Path(path).parts for path in paths]
    shared = []
    for names in zip(*parts):
        if len(set(names)) > 1:
            break
        shared.append(names[0])
    return pathlib.Path(*shared) if shared else pathlib.Path(".")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="run folders holding spec/BENCH/CORNER of sp24, sp77, noise24 and noise77")
    parser.add_argument("--sweep", required=True, help="table.csv of make p1db-sweep")
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        sparameter_plot(args.runs, "24", out / "sparams_24mode.png")
        sparameter_plot(args.runs, "77", out / "sparams_77mode.png")
        noise_plot(args.runs, out / "noise.png")
        compression_plot(args.sweep, out / "compression.png")
    except (PlotError, TouchstoneError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
