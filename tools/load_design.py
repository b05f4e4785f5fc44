#!/usr/bin/env python3
"""Pole placement and corner check for the shared fourth-order dual-band load."""

import argparse
import math
import sys

import numpy as np

TWO_PI = 2.0 * math.pi
CORNER_SCALES = (0.9, 1.0, 1.1)
REPORT_FREQUENCIES = (24.00e9, 24.25e9, 77e9, 81e9)


class DesignError(Exception):
    pass


def lossless_values(f_low, f_high, c1, c2):
    """L1 and L2 of the ladder whose poles sit at f_low and f_high.

    Z(s) = s (L1 + L2 + s^2 L1 L2 C1) / (s^4 L1 L2 C1 C2 + s^2 (L1 C1 + L1 C2 + L2 C2) + 1),
    so the pole product is 1/(L1 L2 C1 C2) and the pole sum is
    (L1 (C1 + C2) + L2 C2)/(L1 L2 C1 C2).  L1 follows from a quadratic that has a
    real root only while C2/C1 <= (r + 1/r)^2/4 - 1 with r = f_high/f_low.
    """
    if not (0 < f_low < f_high) or c1 <= 0 or c2 <= 0:
        raise DesignError("need 0 < f_low < f_high and positive C1, C2")
    w_low, w_high = TWO_PI * f_low, TWO_PI * f_high
    product = (w_low * w_high) ** 2
    total = w_low ** 2 + w_high ** 2
    lp = 1.0 / (product * c1 * c2)
    sum_term = total / product
    disc = sum_term ** 2 - 4.0 * (c1 + c2) * c2 * lp
    if disc < 0:
        limit = (f_high / f_low + f_low / f_high) ** 2 / 4.0 - 1.0
        raise DesignError(
            "no real solution: C2/C1 = %.3f exceeds %.3f for poles at %.2f and %.2f GHz"
            % (c2 / c1, limit, f_low / 1e9, f_high / 1e9))
    # larger root keeps L2 the smaller coil, which sets the upper pole with C2
    l1 = (sum_term + math.sqrt(disc)) / (2.0 * (c1 + c2))
    l2 = lp / l1
    return l1, l2


def coil_losses(inductance, q, f_a=24e9, f_b=81e9):
    """Series and shunt resistance of a coil with quality factor q at f_a and f_b."""
    w_a, w_b = TWO_PI * f_a, TWO_PI * f_b
    r_series = inductance * w_a * w_b / (q * (w_a + w_b))
    r_shunt = inductance * q * (w_a + w_b)
    return r_series, r_shunt


def state_matrices(v, scale=1.0):
    """State model with node voltages (load, mid), coil currents (L2, L1) and
    the voltage on the lossy part of the load node's parasitic capacitance.

    The devices on the load node are a constant conductance g0 and a branch
    c_lossy in series with r_lossy (the buffer input and the cascode
    collectors), so that their conductance grows with frequency as measured.
    c_lossy is part of c2 and follows the same corner scale.
    """
    c1, c2 = v["c1"] * scale, v["c2"] * scale
    c_lossy, r_lossy = v.get("c_lossy", 0.0) * scale, v.get("r_lossy", 0.0)
    c_plain = c2 - c_lossy
    g2 = v["g2"]
    g1 = v["g1"]
    g0 = v.get("g0", 0.0)
    a = np.zeros((5, 5))
    a[0, :4] = [-(g2 + g0) / c_plain, g2 / c_plain, -1.0 / c_plain, 0.0]
    a[1, :4] = [g2 / c1, -(g1 + g2) / c1, 1.0 / c1, -1.0 / c1]
    a[2, :4] = [1.0 / v["l2"], -1.0 / v["l2"], -v["rs2"] / v["l2"], 0.0]
    a[3, :4] = [0.0, 1.0 / v["l1"], 0.0, -v["rs1"] / v["l1"]]
    if c_lossy > 0:
        a[0, 0] -= 1.0 / (r_lossy * c_plain)
        a[0, 4] = 1.0 / (r_lossy * c_plain)
        a[4, 0] = 1.0 / (r_lossy * c_lossy)
        a[4, 4] = -1.0 / (r_lossy * c_lossy)
    else:
        a[4, 4] = -1.0
    b = np.array([1.0 / c_plain, 0.0, 0.0, 0.0, 0.0])
    return a, b


def impedance(v, freq, scale=1.0):
    a, b = state_matrices(v, scale)
    x = np.linalg.solve(1j * TWO_PI * freq * np.eye(5) - a, b)
    return x[0]


def poles(v, scale=1.0):
    a, _ = state_matrices(v, scale)
    eig = [e for e in np.linalg.eigvals(a) if e.imag > 0]
    eig.sort(key=lambda e: e.imag)
    return [(abs(e) / TWO_PI, abs(e) / (-2.0 * e.real) if e.real < 0 else math.inf) for e in eig]


def peaks(v, scale=1.0, f_start=5e9, f_stop=150e9, points=6000):
    freqs = np.geomspace(f_start, f_stop, points)
    mags = np.array([abs(impedance(v, f, scale)) for f in freqs])
    found = []
    for i in range(1, len(mags) - 1):
        if mags[i] > mags[i - 1] and mags[i] >= mags[i + 1]:
            lo, hi = freqs[i - 1], freqs[i + 1]
            for _ in range(60):
                m1, m2 = lo + (hi - lo) / 3, hi - (hi - lo) / 3
                if abs(impedance(v, m1, scale)) < abs(impedance(v, m2, scale)):
                    lo = m1
                else:
                    hi = m2
            f = 0.5 * (lo + hi)
            found.append((f, abs(impedance(v, f, scale))))
    return found


def network(l1, l2, c1, c2, q, r_mid, r_load, loss=None):
    rs1, rp1 = coil_losses(l1, q)
    rs2, rp2 = coil_losses(l2, q)
    g1 = 1.0 / rp1 + (1.0 / r_mid if r_mid else 0.0)
    g2 = 1.0 / rp2 + (1.0 / r_load if r_load else 0.0)
    v = {"l1": l1, "l2": l2, "c1": c1, "c2": c2, "rs1": rs1, "rs2": rs2,
         "g1": g1, "g2": g2, "r_mid": r_mid, "r_load": r_load}
    v.update(loss or {})
    return v


def size_shunts(l1, l2, c1, c2, q, q_target, loss=None):
    """Find rppd shunts across L1 (r_mid) and L2 (r_load) for loaded Q q_target."""
    x = np.array([math.log(500.0), math.log(500.0)])
    for _ in range(60):
        def err(y):
            p = poles(network(l1, l2, c1, c2, q, math.exp(y[0]), math.exp(y[1]), loss))
            return np.array([math.log(p[0][1] / q_target), math.log(p[1][1] / q_target)])
        e = err(x)
        if np.max(np.abs(e)) < 1e-6:
            break
        jac = np.zeros((2, 2))
        for k in range(2):
            dx = np.zeros(2)
            dx[k] = 1e-4
            jac[:, k] = (err(x + dx) - e) / 1e-4
        step = np.linalg.lstsq(jac, -e, rcond=None)[0]
        x = x + np.clip(step, -1.0, 1.0)
    r_mid, r_load = math.exp(x[0]), math.exp(x[1])
    p = poles(network(l1, l2, c1, c2, q, r_mid, r_load, loss))
    if abs(p[0][1] - q_target) > 0.05 * q_target or abs(p[1][1] - q_target) > 0.05 * q_target:
        raise DesignError("loaded Q %.1f cannot be reached with shunts on coil Q %.1f" % (q_target, q))
    return r_mid, r_load


def design(c_parasitic, c2_added, c1_ratio, f_low, f_high, q, q_target, loss=None):
    c2 = c_parasitic + c2_added
    c1 = c1_ratio * c2
    target_low, target_high = f_low, f_high
    for _ in range(20):
        l1, l2 = lossless_values(target_low, target_high, c1, c2)
        r_mid, r_load = size_shunts(l1, l2, c1, c2, q, q_target, loss)
        v = network(l1, l2, c1, c2, q, r_mid, r_load, loss)
        found = peaks(v)
        if len(found) != 2:
            raise DesignError("loaded network shows %d peaks instead of 2" % len(found))
        err_low, err_high = f_low / found[0][0], f_high / found[1][0]
        if abs(err_low - 1) < 1e-4 and abs(err_high - 1) < 1e-4:
            break
        target_low *= err_low
        target_high *= err_high
    return v


def corner_report(v):
    rows = []
    worst = 0.0
    for f in REPORT_FREQUENCIES:
        nominal = 20 * math.log10(abs(impedance(v, f, 1.0)))
        row = []
        for s in CORNER_SCALES:
            db = 20 * math.log10(abs(impedance(v, f, s)))
            row.append(db)
            worst = max(worst, nominal - db)
        rows.append((f, row))
    return rows, worst


def positive_float(text):
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError("must be a positive number: %r" % text)
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--c-parasitic", type=positive_float, default=116e-15,
                        help="capacitance on the load node besides C2 (F)")
    parser.add_argument("--c2-added", type=positive_float, default=20e-15,
                        help="cap_cmim part of C2 (F)")
    parser.add_argument("--c1-ratio", type=positive_float, default=3.0,
                        help="C1 over the total C2")
    parser.add_argument("--coil-q", type=positive_float, default=15.0,
                        help="coil Q at 24 and 81 GHz")
    parser.add_argument("--q-loaded", type=positive_float, default=4.0)
    parser.add_argument("--f-low", type=positive_float, default=24.125e9)
    parser.add_argument("--f-high", type=positive_float, default=79.5e9)
    parser.add_argument("--max-fall-db", type=positive_float, default=1.5)
    parser.add_argument("--g-parasitic", type=float, default=0.0,
                        help="constant conductance of the devices on the load node (S)")
    parser.add_argument("--c-lossy", type=float, default=0.0,
                        help="part of c_parasitic that sits behind a series resistance (F)")
    parser.add_argument("--r-lossy", type=float, default=0.0,
                        help="series resistance of that part (ohm)")
    args = parser.parse_args(argv)
    if min(args.g_parasitic, args.c_lossy, args.r_lossy) < 0 or args.c_lossy >= args.c_parasitic \
            or (args.c_lossy > 0) != (args.r_lossy > 0):
        print("error: need 0 <= c_lossy < c_parasitic, and r_lossy > 0 exactly when c_lossy is", file=sys.stderr)
        return 2
    loss = {"g0": args.g_parasitic, "c_lossy": args.c_lossy, "r_lossy": args.r_lossy}

    try:
        v = design(args.c_parasitic, args.c2_added, args.c1_ratio, args.f_low,
                   args.f_high, args.coil_q, args.q_loaded, loss)
    except DesignError as exc:
        print("error: %s" % exc, file=sys.stderr)
        return 2

    c2_total = v["c2"]
    print("c_parasitic = %.4g" % args.c_parasitic)
    print("c2_total = %.4g" % c2_total)
    print("C2 = %.4g" % (c2_total - args.c_parasitic))
    print("C1 = %.4g" % v["c1"])
    print("L1 = %.4g" % v["l1"])
    print("L2 = %.4g" % v["l2"])
    print("R_mid = %.4g" % v["r_mid"])
    print("R_load = %.4g" % v["r_load"])
    for i, (f, q) in enumerate(poles(v)):
        print("pole%d_ghz = %.3f" % (i + 1, f / 1e9))
        print("pole%d_q = %.2f" % (i + 1, q))
    for i, (f, z) in enumerate(peaks(v)):
        print("peak%d_ghz = %.3f" % (i + 1, f / 1e9))
        print("peak%d_ohm = %.1f" % (i + 1, z))

    rows, worst = corner_report(v)
    for f, row in rows:
        for s, db in zip(CORNER_SCALES, row):
            print("z_%.2fghz_c%.1f_ohm = %.1f" % (f / 1e9, s, 10 ** (db / 20)))
    print("worst_fall_db = %.2f" % worst)
    if worst > args.max_fall_db:
        print("error: corner fall %.2f dB exceeds %.2f dB" % (worst, args.max_fall_db), file=sys.stderr)
        return 3
    return 0


if __name__ == "__main__":
    sys.exit(main())
