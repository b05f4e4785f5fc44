#!/usr/bin/env python3
"""Two-port figures of DASL from ngspice's three-port .sp data.

The benches write S_i_j of ports 1 (rfin24), 2 (rfin77) and 3 (rfout) with
wrdata. The idle input stays in its 50 ohm port, which is the reference
impedance, so the active pair is the 2x2 submatrix of the active input and
the output, and K and delta follow from it.
"""

import argparse
import math
import sys

PORTS = {"24": 1, "77": 2}
OUTPUT = 3
BANDS = {"24": (24.00e9, 24.25e9), "77": (77e9, 81e9)}
WIDE = (1e9, 110e9)

# Where the 77 GHz mode's path still has the lower pole of the shared load
LOWER_POLE = (20e9, 30e9)

# Gain limits of the specification, for the yield bench's pass count
S21_24_LIMIT_DB = 12.0
S21_77_LIMIT_DB = 8.0


class DataError(Exception):
    pass


def wrdata_lines(path):
    """(line number, column names, entries) of each header and data row of a wrdata file.

    The file is written with wr_vecnames and wr_singlescale and may hold
    several sweeps, each under its own header. A header comes with entries
    None, a data row with its frequency and {name: complex}.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}")
    names = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "frequency":
            pairs = words[1:]
            if len(pairs) % 2 or pairs[0::2] != pairs[1::2]:
                raise DataError(f"{path}:{number}: header is not pairs of real and imaginary columns")
            names = pairs[0::2]
            yield number, names, None
            continue
        if names is None:
            raise DataError(f"{path}:{number}: data before any header")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in '{line.strip()}'")
        if len(values) != 1 + 2 * len(names):
            raise DataError(f"{path}:{number}: {len(values)} columns, header has {1 + 2 * len(names)}")
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}:{number}: value is not finite")
        yield number, names, (values[0], {name: complex(values[1 + 2 * k], values[2 + 2 * k])
                                           for k, name in enumerate(names)})


def read_wrdata(path):
    """Rows of {name: complex} keyed by frequency, from wrdata with wr_vecnames and wr_singlescale."""
    rows = {}
    for _, _, entries in wrdata_lines(path):
        if entries is not None:
            frequency, row = entries
            rows.setdefault(frequency, {}).update(row)
    if not rows:
        raise DataError(f"{path}: no data rows")
    return rows


def element(row, i, j, frequency):
    name = f"S_{i}_{j}"
    if name not in row:
        raise DataError(f"{name} missing at {frequency:.6g} Hz")
    return row[name]


def pair(row, active, frequency):
    """S11, S12, S21, S22 of the active input (1) against the output (2)."""
    return (element(row, active, active, frequency), element(row, active, OUTPUT, frequency),
            element(row, OUTPUT, active, frequency), element(row, OUTPUT, OUTPUT, frequency))


def rollett(s11, s12, s21, s22):
    """Rollett K and |delta|. A pair with no transmission either way counts as K = 1e6."""
    delta = s11 * s22 - s12 * s21
    loop = abs(s12 * s21)
    if loop == 0:
        return 1e6, abs(delta)
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * loop)
    return k, abs(delta)


def db(value):
    return 20 * math.log10(max(abs(value), 1e-15))


def within(rows, band, least=2):
    low, high = band
    found = sorted(f for f in rows if low * (1 - 1e-9) <= f <= high * (1 + 1e-9))
    if len(found) < least:
        raise DataError(f"{len(found)} points from {low / 1e9:g} to {high / 1e9:g} GHz, need {least}")
    return found


def wide_sweep(rows):
    """Points of the stability sweep, which must reach both ends of 1 to 110 GHz."""
    wide = within(rows, WIDE, least=20)
    low, high = WIDE
    if wide[0] > low * (1 + 1e-6) or wide[-1] < high * (1 - 1e-6):
        raise DataError(f"the sweep spans {wide[0] / 1e9:.4g} to {wide[-1] / 1e9:.4g} GHz, "
                        f"so K and delta are not judged over {low / 1e9:g} to {high / 1e9:g} GHz")
    return wide


def mode_figures(rows, band_name):
    active = PORTS[band_name]
    band = within(rows, BANDS[band_name])
    wide = wide_sweep(rows)
    figures = {
        "s21_min_db": min(db(element(rows[f], OUTPUT, active, f)) for f in band),
        "s11_max_db": max(db(element(rows[f], active, active, f)) for f in band),
        # output reflection with the idle input in its 50 ohm port: S of the output port alone
        "s22_max_db": max(db(element(rows[f], OUTPUT, OUTPUT, f)) for f in band),
    }
    stability = [rollett(*pair(rows[f], active, f)) for f in wide]
    figures["k_min"] = min(k for k, _ in stability)
    figures["delta_max"] = max(delta for _, delta in stability)
    if band_name == "77":
        for label, other in (("24g", BANDS["24"]), ("77g", BANDS["77"])):
            points = within(rows, other)
            figures[f"off_gain_{label}_db"] = max(db(element(rows[f], OUTPUT, PORTS["24"], f)) for f in points)

    # Out-of-band gain of the active path: no rows, datasheet figures
    other = "24" if band_name == "77" else "77"
    figures[f"out_gain_{other}g_db"] = max(db(element(rows[f], OUTPUT, active, f)) for f in within(rows, BANDS[other]))
    if band_name == "77":
        lower = within(rows, LOWER_POLE, least=20)
        peak = max(lower, key=lambda f: abs(element(rows[f], OUTPUT, active, f)))
        figures["out_peak_20_30g_db"] = db(element(rows[peak], OUTPUT, active, peak))
        figures["out_peak_20_30g_ghz"] = peak / 1e9
    return figures


def yield_figures(rows24, rows77):
    s21_24 = min(db(element(rows24[f], OUTPUT, PORTS["24"], f)) for f in within(rows24, BANDS["24"]))
    s21_77 = min(db(element(rows77[f], OUTPUT, PORTS["77"], f)) for f in within(rows77, BANDS["77"]))
    met = s21_24 >= S21_24_LIMIT_DB and s21_77 >= S21_77_LIMIT_DB
    return {"s21_24_db": s21_24, "s21_77_db": s21_77, "both_gains_met": int(met)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=["mode24", "mode77", "yield"])
    parser.add_argument("files", nargs="+", help="wrdata files: one per mode, or the 24 and 77 GHz ones for yield")
    args = parser.parse_args(argv)
    try:
        if args.mode == "yield":
            if len(args.files) != 2:
                raise DataError("yield takes the 24 GHz mode file and the 77 GHz mode file")
            figures = yield_figures(*(read_wrdata(path) for path in args.files))
        else:
            if len(args.files) != 1:
                raise DataError(f"{args.mode} takes one file")
            figures = mode_figures(read_wrdata(args.files[0]), args.mode[4:])
    except DataError as error:
        print(f"twoport: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
