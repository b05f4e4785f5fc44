#!/usr/bin/env python3
"""Datasheet plots of DASL from signoff run folders.

Writes doc/img/gain.png (S21 of both modes), doc/img/noise.png (noise figure
of both bands) and doc/img/load.png (|Z| of the shared load from
tools/load_design.py at 0.9, 1.0 and 1.1 times nominal capacitance).
"""

import argparse
import math
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import load_design  # noqa: E402
from twoport import DataError, read_wrdata  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
STYLE = {"tt": "-", "ss_cold": "--", "ss_hot": ":", "ff_hot": "-."}


def find(root, bench, corner, name):
    hits = sorted(pathlib.Path(root).glob(f"**/spec/{bench}/{corner}/{name}"))
    if not hits:
        raise DataError(f"no {name} of {bench} at {corner} under {root}")
    return hits[0]


def read_nf(path):
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0] == "frequency":
            continue
        rows.append((float(words[0]), float(words[1])))
    if not rows:
        raise DataError(f"{path}: no data rows")
    return np.array(rows)


def gain_plot(root, out):
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for bench, port, color, label in (("sp24", 1, "tab:blue", "24 GHz mode"), ("sp77", 2, "tab:red", "77 GHz mode")):
        for corner in CORNERS:
            rows = read_wrdata(find(root, bench, corner, "sp.dat"))
            freqs = np.array(sorted(rows))
            gain = [20 * math.log10(abs(rows[f][f"S_3_{port}"])) for f in freqs]
            ax.plot(freqs / 1e9, gain, STYLE[corner], color=color, lw=1.2,
                    label=f"{label}, {corner}")
    ax.axhline(12, color="tab:blue", lw=0.6)
    ax.axhline(8, color="tab:red", lw=0.6)
    ax.set_xlim(1, 110)
    ax.set_ylim(-30, 30)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("S21 (dB)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(out)


def noise_plot(root, out):
    fig, axes = plt.subplots(1, 2, figsize=(6, 3), dpi=100, sharey=True)
    for ax, bench, limit in ((axes[0], "noise24", 4.5), (axes[1], "noise77", 7.0)):
        for corner in CORNERS:
            data = read_nf(find(root, bench, corner, "nf.dat"))
            ax.plot(data[:, 0] / 1e9, data[:, 1], STYLE[corner], color="k", lw=1.2, label=corner)
        ax.axhline(limit, color="tab:red", lw=0.6)
        ax.set_xlabel("frequency (GHz)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("noise figure (dB)")
    axes[1].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out)


def load_plot(args, out):
    loss = {"g0": args.g_parasitic, "c_lossy": args.c_lossy, "r_lossy": args.r_lossy}
    v = load_design.design(args.c_parasitic, args.c2_added, args.c1_ratio, 24.125e9, 79.5e9, 15.0,
                           args.q_loaded, loss)
    freqs = np.linspace(10e9, 110e9, 600)
    fig, ax = plt.subplots(figsize=(6, 3), dpi=100)
    for scale, style in ((0.9, "--"), (1.0, "-"), (1.1, ":")):
        ax.plot(freqs / 1e9, [abs(load_design.impedance(v, f, scale)) for f in freqs], style,
                color="k", lw=1.2, label=f"capacitance x {scale}")
    for low, high in ((24.0, 24.25), (77.0, 81.0)):
        ax.axvspan(low, high, color="tab:orange", alpha=0.2)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|Z| of the load (ohm)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("root", help="folder holding the signoff run folders")
    parser.add_argument("--out", default="doc/img")
    parser.add_argument("--c-parasitic", type=float, required=True)
    parser.add_argument("--c2-added", type=float, required=True)
    parser.add_argument("--g-parasitic", type=float, default=0.0)
    parser.add_argument("--c-lossy", type=float, default=0.0)
    parser.add_argument("--r-lossy", type=float, default=0.0)
    parser.add_argument("--q-loaded", type=float, default=4.0)
    parser.add_argument("--c1-ratio", type=float, default=3.0)
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        gain_plot(args.root, out / "gain.png")
        noise_plot(args.root, out / "noise.png")
        load_plot(args, out / "load.png")
    except (DataError, load_design.DesignError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
