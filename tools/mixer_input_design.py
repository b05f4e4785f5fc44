#!/usr/bin/env python3
"""Dual-band input network of the mixer, with its trap at twice the LO frequency."""

import argparse
import math
import sys

import numpy as np

TWO_PI = 2.0 * math.pi
Z0 = 50.0
BANDS = {"low": (24.00e9, 24.25e9), "high": (77e9, 81e9)}
SPOT_FREQUENCIES = {"flo": 19.5e9, "4flo": 78e9}
# cap_cmim of the kit: 1.5 fF per um^2 of area and 0.04 fF per um of perimeter
CMIM_AREA, CMIM_PERIM = 1.5e-15, 0.04e-15
CMIM_GRID_UM = 0.01
MIN_TRAP_DB = 10.0


class DesignError(Exception):
    pass


# ---------------------------------------------------------------------------
# Elements
#
# The ladder, from the LNA side:
#
#   in -- Cs -- mid -- Ls --+-----------+------ out
#                           |           |
#                          Lt          Lout     switches (R || C of the band)
#                           |           |
#                   trap -- Ct -- gnd  gnd
#
# Lt and Ct resonate at the trap centre and short `out`, where the switches
# make the 2 f_LO current, to ground there. Below the trap the branch is a
# shunt capacitance, above it a shunt inductance, so with Lout it sets the
# switches' susceptance in each band. Cs (also the DC block) and Ls are the
# series arm, and Lout holds `out` at 0 V. Ls is left out (0) where the two
# bands ask for a falling series reactance.

def coil_impedance(inductance, freqs, q=None, f_a=24e9, f_b=81e9):
    """Coil of spice/coil.spice: L in series with rs, all across rp, Q = q at f_a and f_b."""
    w = TWO_PI * np.asarray(freqs, dtype=float)
    z = 1j * w * inductance
    if q is None or inductance == 0:
        return z
    w_a, w_b = TWO_PI * f_a, TWO_PI * f_b
    r_series = inductance * w_a * w_b / (q * (w_a + w_b))
    r_shunt = inductance * q * (w_a + w_b)
    z = z + r_series
    return z * r_shunt / (z + r_shunt)


def coil_q(freq, q, f_a=24e9, f_b=81e9):
    return q * (f_a + f_b) / (f_a * f_b / freq + freq)


def load_admittance(load, freqs):
    r, c = load
    return 1.0 / r + 1j * TWO_PI * np.asarray(freqs, dtype=float) * c


def branches(v, freqs, q=None):
    """Impedances of the trap branch and the series arm."""
    w = TWO_PI * np.asarray(freqs, dtype=float)
    z_trap = coil_impedance(v["lt"], freqs, q) + 1.0 / (1j * w * v["ct"])
    z_series = coil_impedance(v["ls"], freqs, q) + 1.0 / (1j * w * v["cs"])
    return z_trap, z_series


def out_impedance(v, load, freqs, q=None, trap=True):
    # A lossless trap is a short at its centre, which the lossless notch search hits
    with np.errstate(divide="ignore", invalid="ignore"):
        z_trap, _ = branches(v, freqs, q)
        admittance = load_admittance(load, freqs) + 1.0 / coil_impedance(v["lout"], freqs, q)
        if trap:
            admittance = admittance + 1.0 / z_trap
        return 1.0 / admittance


def input_impedance(v, load, freqs, q=None, trap=True):
    _, z_series = branches(v, freqs, q)
    return z_series + out_impedance(v, load, freqs, q, trap)


def reflection_db(v, load, freqs, q=None):
    z = input_impedance(v, load, freqs, q)
    return 20 * np.log10(np.maximum(np.abs((z - Z0) / (z + Z0)), 1e-15))


def insertion_loss_db(v, load, freqs, q=None):
    """Available power of a 1 V source in Z0 over the power into the switches' R."""
    z_in = input_impedance(v, load, freqs, q)
    z_out = out_impedance(v, load, freqs, q)
    v_out = z_out / (Z0 + z_in)
    delivered = np.abs(v_out) ** 2 / (2 * load[0])
    return 10 * np.log10((1.0 / (8 * Z0)) / delivered)


def transfer_db(v, load, freqs, q=None, trap=True):
    """|V(in)| for 1 mA into `out` with Z0 at `in`, in dB relative to 1 V."""
    _, z_series = branches(v, freqs, q)
    z_out = out_impedance(v, load, freqs, q, trap)
    z_back = z_series + Z0
    with np.errstate(divide="ignore", invalid="ignore"):
        v_out = 1e-3 * z_out * z_back / (z_out + z_back)
        v_in = v_out * Z0 / z_back
    return 20 * np.log10(np.maximum(np.abs(v_in), 1e-15))


# ---------------------------------------------------------------------------
# Two-frequency solution
#
# Seen through the series arm, the switches with the two shunt branches must
# be Z0 + jX at each band centre, so their conductance G asks for a total
# susceptance B = +-sqrt(G/Z0 - G^2) there (the switches' R above Z0). The
# trap's susceptance is -1/(Lt (w - w_t^2/w)) and the return coil's -1/(w Lout),
# both linear in 1/Lt and 1/Lout, so each choice of signs gives one pair.
# The series arm then cancels X at both centres with Ls and Cs, or with Cs
# alone, at its best, where the two centres ask for a falling reactance.

def shunt_pair(loads, f_trap, signs):
    rows, targets = [], []
    for (f, (r, c)), sign in zip(loads, signs):
        w = TWO_PI * f
        g = 1.0 / r
        if g * Z0 >= 1:
            raise DesignError("the switches' R of %.1f ohm at %.2f GHz is not above %.0f ohm" % (r, f / 1e9, Z0))
        slope = w - (TWO_PI * f_trap) ** 2 / w
        rows.append([-1.0 / slope, -1.0 / w])
        targets.append(sign * math.sqrt(g / Z0 - g * g) - w * c)
    inverse_lt, inverse_lout = np.linalg.solve(rows, targets)
    if inverse_lt <= 0 or inverse_lout <= 0:
        return None
    return 1.0 / inverse_lt, 1.0 / inverse_lout


def series_arm(v, loads, q):
    """Ls and Cs that cancel the reactance left at both centres, or Cs alone."""
    needed = []
    for f, load in loads:
        z_out = out_impedance(dict(v, ls=0.0, cs=1.0), load, f)
        needed.append((TWO_PI * f, -float(np.imag(z_out))))
    (w1, x1), (w2, x2) = needed
    ls, inverse_cs = np.linalg.solve([[w1, -1.0 / w1], [w2, -1.0 / w2]], [x1, x2])
    if ls >= 0 and inverse_cs > 0:
        return float(ls), 1.0 / float(inverse_cs)
    if x1 >= 0 or x2 >= 0:
        return None
    best = None
    for cs in np.geomspace(-1.0 / (w1 * x1), -1.0 / (w2 * x2), 400):
        trial = dict(v, ls=0.0, cs=float(cs))
        worst = max(float(reflection_db(trial, load, f, q)) for f, load in loads)
        if best is None or worst < best[0]:
            best = (worst, float(cs))
    return 0.0, best[1]


def solve(loads, f_trap, q):
    """Every realisable ladder for the two (frequency, (R, C)) loads, best first."""
    loads = sorted(loads)
    if not loads[0][0] < f_trap < loads[1][0]:
        raise DesignError("the trap at %.2f GHz must sit between the bands' centres (%.2f and %.2f GHz)"
                          % (f_trap / 1e9, loads[0][0] / 1e9, loads[1][0] / 1e9))
    found = []
    for signs in ((1, 1), (1, -1), (-1, 1), (-1, -1)):
        pair = shunt_pair(loads, f_trap, signs)
        if pair is None:
            continue
        lt, lout = pair
        v = {"lt": lt, "ct": 1.0 / ((TWO_PI * f_trap) ** 2 * lt), "lout": lout}
        arm = series_arm(v, loads, q)
        if arm is None:
            continue
        v["ls"], v["cs"] = arm
        v["parts"] = [{"f": f, "r_out": float(np.real(out_impedance(v, load, f))),
                       "x_series": float(np.imag(branches(v, f)[1]))} for f, load in loads]
        v["worst_lossy_db"] = max(float(np.max(reflection_db(v, load, np.linspace(*BANDS[band], 21), q)))
                                  for band, (_, load) in zip(("low", "high"), loads))
        found.append(v)
    if not found:
        raise DesignError("no realisable ladder for these loads: every choice of signs needs a negative coil or capacitor")
    # A ladder whose trap coil is large matches well but hardly traps, so
    # ladders whose trap takes at least 10 dB off the 2 f_LO leak come first
    band = np.linspace(f_trap * 0.975, f_trap * 1.025, 21)
    for v in found:
        load = loads[1][1]
        v["trap_db"] = float(np.min(transfer_db(v, load, band, q, trap=False) - transfer_db(v, load, band, q)))
    found.sort(key=lambda v: (v["trap_db"] < MIN_TRAP_DB, v["worst_lossy_db"]))
    return found


# ---------------------------------------------------------------------------
# Figures

def notch(v, load, q, f_low=30e9, f_high=50e9):
    freqs = np.linspace(f_low, f_high, 2001)
    k = int(np.argmin(transfer_db(v, load, freqs, q)))
    low, high = freqs[max(k - 1, 0)], freqs[min(k + 1, len(freqs) - 1)]
    for _ in range(80):
        a, b = low + (high - low) / 3, high - (high - low) / 3
        if transfer_db(v, load, a, q) < transfer_db(v, load, b, q):
            high = b
        else:
            low = a
    f = 0.5 * (low + high)
    return f, float(transfer_db(v, load, f, q))


def cmim_side(capacitance):
    """Side (m) of a square cap_cmim, on a 0.01 um grid."""
    a, p = CMIM_AREA, CMIM_PERIM
    side_um = (-4 * p + math.sqrt(16 * p * p + 4 * a * capacitance)) / (2 * a)
    return round(side_um / CMIM_GRID_UM) * CMIM_GRID_UM * 1e-6


def cmim_value(side):
    side_um = side * 1e6
    return CMIM_AREA * side_um ** 2 + 4 * CMIM_PERIM * side_um


def coil_lines(v):
    lines = [("xltrap", "out", "trap", v["lt"]), ("xlreturn", "out", "gnd", v["lout"])]
    if v["ls"] > 0:
        lines.insert(0, ("xlseries", "mid", "out", v["ls"]))
    return lines


def figures(v, loads, f_trap, trap_band, q):
    load_low, load_high = loads[0][1], loads[1][1]
    lines = []
    for name, key in (("Lt", "lt"), ("Ct", "ct"), ("Ls", "ls"), ("Cs", "cs"), ("Lout", "lout")):
        lines.append((name, v[key]))
    for band, part in zip(("low", "high"), v["parts"]):
        lines.append(("r_out_%s_ohm" % band, part["r_out"]))
        lines.append(("x_series_%s_ohm" % band, part["x_series"]))
    for name in ("ct", "cs"):
        side = cmim_side(v[name])
        lines.append(("%s_side_um" % name, side * 1e6))
        lines.append(("%s_kit_ff" % name, cmim_value(side) * 1e15))

    for band, load in (("low", load_low), ("high", load_high)):
        freqs = np.linspace(*BANDS[band], 41)
        lines.append(("s11_%s_worst_lossless_db" % band, float(np.max(reflection_db(v, load, freqs)))))
        lines.append(("s11_%s_worst_db" % band, float(np.max(reflection_db(v, load, freqs, q)))))
    for band, (f, load) in zip(("low", "high"), loads):
        lines.append(("s11_%s_centre_lossless_db" % band, float(reflection_db(v, load, f))))
        lines.append(("s11_%s_centre_db" % band, float(reflection_db(v, load, f, q))))
        lines.append(("loss_%s_centre_db" % band, float(insertion_loss_db(v, load, f, q))))

    # The 2 f_LO leak comes with the 77 GHz mode's LO, so the switches are
    # taken as they are in the upper band
    trap_freqs = np.linspace(*trap_band, 41)
    with_trap = transfer_db(v, load_high, trap_freqs, q)
    without = transfer_db(v, load_high, trap_freqs, q, trap=False)
    lines.append(("trap_coil_q", coil_q(f_trap, q)))
    lines.append(("trap_width_ghz", f_trap / coil_q(f_trap, q) / 1e9))
    lines.append(("transfer_trap_centre_db", float(transfer_db(v, load_high, f_trap, q))))
    lines.append(("transfer_notrap_centre_db", float(transfer_db(v, load_high, f_trap, q, trap=False))))
    lines.append(("transfer_trap_worst_db", float(np.max(with_trap))))
    lines.append(("transfer_notrap_worst_db", float(np.max(without))))
    lines.append(("trap_attenuation_centre_db", float(transfer_db(v, load_high, f_trap, q, trap=False)
                                                      - transfer_db(v, load_high, f_trap, q))))
    lines.append(("trap_attenuation_worst_db", float(np.min(without - with_trap))))
    lines.append(("notch_lossless_ghz", notch(v, load_high, None)[0] / 1e9))
    f, depth = notch(v, load_high, q)
    lines.append(("notch_lossy_ghz", f / 1e9))
    lines.append(("transfer_notch_db", depth))
    for label, f in SPOT_FREQUENCIES.items():
        lines.append(("transfer_%s_db" % label, float(transfer_db(v, load_high, f, q))))
    return lines


def positive_float(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError("must be a positive number: %r" % text)
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError("must be a positive number: %r" % text)
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--r-low", type=positive_float, default=56.7,
                        help="switches' parallel R at the low band centre (ohm)")
    parser.add_argument("--c-low", type=positive_float, default=37.2e-15,
                        help="switches' parallel C at the low band centre (F)")
    parser.add_argument("--r-high", type=positive_float, default=69.8,
                        help="switches' parallel R at the high band centre (ohm)")
    parser.add_argument("--c-high", type=positive_float, default=28.8e-15,
                        help="switches' parallel C at the high band centre (F)")
    parser.add_argument("--f-low", type=positive_float, default=24.1e9)
    parser.add_argument("--f-high", type=positive_float, default=79e9)
    parser.add_argument("--trap-low", type=positive_float, default=38.5e9)
    parser.add_argument("--trap-high", type=positive_float, default=40.5e9)
    parser.add_argument("--coil-q", type=positive_float, default=15.0,
                        help="coil Q at 24 and 81 GHz, as in spice/coil.spice")
    args = parser.parse_args(argv)

    if not args.f_low < args.f_high:
        print("error: --f-low must lie below --f-high", file=sys.stderr)
        return 2
    if not args.trap_low < args.trap_high:
        print("error: --trap-low must lie below --trap-high", file=sys.stderr)
        return 2
    f_trap = 0.5 * (args.trap_low + args.trap_high)
    loads = [(args.f_low, (args.r_low, args.c_low)), (args.f_high, (args.r_high, args.c_high))]
    try:
        found = solve(loads, f_trap, args.coil_q)
    except DesignError as exc:
        print("error: %s" % exc, file=sys.stderr)
        return 2

    v = found[0]
    print("solutions = %d" % len(found))
    print("f_trap_ghz = %.4g" % (f_trap / 1e9))
    for name, value in figures(v, loads, f_trap, (args.trap_low, args.trap_high), args.coil_q):
        print("%s = %.5g" % (name, value))
    print()
    for name, a, b, value in coil_lines(v):
        print("%s %s %s coil l=%.2fp" % (name, a, b, value * 1e12))
    return 0


if __name__ == "__main__":
    sys.exit(main())
