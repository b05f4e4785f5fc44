#!/usr/bin/env python3
"""Double-sideband noise figure estimate of the sampling mixer from the
switches' conductance over one LO period.

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so this is an estimate. The hold node (capacitance c_hold) is
charged from the source's Thevenin resistance r_source at the switches'
input through the switch conductance g(t):

    C dv/dt = G(t) (u(t) - v) + i_n(t),    G = g / (1 + g r_source)

with i_n white, of two-sided density 2 k G (T_switch + T0 g r_source) / (1 + g r_source).
A charge landing on the node at t adds H(t) to the time integral of v,
within its period and in every later one. At an IF far below the LO the
node's noise is then 2/T times the period integral of H^2 times that density,
every folded band included; the RF at 4 f_LO reaches the IF with the
conversion |int H G exp(j w t) dt| / T; and a current at the node sees
r_hold = int H dt / T. The source's own noise in the two sidebands around
4 f_LO is the reference of the DSB noise figure, and the IF amplifier adds
its input noise voltage and its noise current across r_hold. The input
network's loss is not counted.
"""

import argparse
import math
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
T_REFERENCE = 290.0


class NoiseError(Exception):
    pass


def read_conductance(path):
    try:
        rows = []
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if not words or words[0].startswith(("#", "time")):
                    continue
                if len(words) < 2:
                    raise NoiseError(f"{path}: a line with fewer than two columns")
                rows.append((float(words[0]), float(words[1])))
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}")
    except ValueError:
        raise NoiseError(f"{path}: a line that is not numbers")
    if len(rows) < 16:
        raise NoiseError(f"{path}: fewer than 16 points")
    data = np.array(rows)
    time, conductance = data[:, 0] - data[0, 0], data[:, 1]
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(conductance)):
        raise NoiseError(f"{path}: time does not rise or a conductance is not finite")
    return time, np.maximum(conductance, 0.0)


def one_period(time, conductance, period):
    """The last whole LO period of the record, on a uniform grid fine enough
    for the narrowest window."""
    if time[-1] < period * 0.999:
        raise NoiseError(f"the record spans {time[-1]:.4g} s, less than one LO period of {period:.4g} s")
    start = time[-1] - period
    points = max(4096, int(8 * period / np.min(np.diff(time))))
    grid = np.linspace(start, time[-1], points)
    return grid - start, np.interp(grid, time, conductance)


def integrate(time, values):
    return np.sum((values[:-1] + values[1:]) / 2 * np.diff(time)).item()


def cumulative(time, values):
    return np.concatenate([[0.0], np.cumsum((values[:-1] + values[1:]) / 2 * np.diff(time))])


def impulse_weights(time, total, c_hold):
    """H(t): the time integral of the hold node's voltage, over this period and
    every later one, after a unit charge lands on it at t; and a, the decay
    over a whole period."""
    exponent = cumulative(time, total / c_hold)
    a = math.exp(-exponent[-1])
    if a >= 1 - 1e-12:
        raise NoiseError("the switches never conduct over the LO period")
    rest = cumulative(time, np.exp(-exponent))
    within = np.exp(exponent) * (rest[-1] - rest)
    to_end = np.exp(exponent - exponent[-1])
    return (within + to_end * rest[-1] / (1 - a)) / c_hold, a


def conversion_of(time, weights, total, f_lo):
    """IF amplitude at the hold node per volt of the RF at 4 f_LO, at its best phase."""
    omega = 2 * math.pi * 4 * f_lo
    return abs(integrate(time, weights * total * np.exp(1j * omega * time))) * f_lo


def estimate(time, conductance, f_lo, c_hold, r_source, t_switch, e_noise=0.0, i_noise=0.0,
             g_load=0.0, measured_db=None):
    """Noise figure and its parts. Every density here is one-sided at an IF
    far below the LO, and a period average of H gives the DC response.
    g_load is the IF amplifier's input conductance at the hold node, whose
    noise is in e_noise and i_noise. measured_db, the conversion that a
    transient gives from an ideal source at the switches' input to the hold
    node, scales the signal where the conductance model is too quick at RF."""
    if min(f_lo, c_hold) <= 0 or r_source <= 0 or t_switch <= 0 or g_load < 0:
        raise NoiseError("f_lo, c_hold, r_source and t_switch must be positive, g_load not negative")
    period = 1 / f_lo
    time, conductance = one_period(time, conductance, period)
    share = 1 / (1 + conductance * r_source)
    total = conductance * share
    weights, _ = impulse_weights(time, total + g_load, c_hold)

    density = 2 * BOLTZMANN * total * (t_switch * share + T_REFERENCE * conductance * r_source * share)
    hold_noise = 2 * integrate(time, weights ** 2 * density) / period

    conversion = conversion_of(time, weights, total, f_lo)
    if conversion == 0:
        raise NoiseError("no conversion at 4 f_LO")
    source_dsb = 2 * conversion ** 2 * 4 * BOLTZMANN * T_REFERENCE * r_source

    r_hold = float(integrate(time, weights)) / period
    amplifier = e_noise ** 2 + (i_noise * r_hold) ** 2
    factor = (hold_noise + amplifier) / source_dsb
    figures = {
        "nf_dsb_db": 10 * math.log10(factor),
        "conversion_emf_db": 20 * math.log10(conversion),
        "hold_noise_v2_hz": hold_noise,
        "hold_resistance_ohm": r_hold,
        "share_sampling": hold_noise / (hold_noise + amplifier),
        "share_if_amplifier": amplifier / (hold_noise + amplifier),
        "window_fraction": float(np.mean(conductance > 0.1 * np.max(conductance))),
    }
    if measured_db is not None:
        ideal_weights, _ = impulse_weights(time, conductance + g_load, c_hold)
        model_db = 20 * math.log10(conversion_of(time, ideal_weights, conductance, f_lo))
        figures["conversion_ideal_source_model_db"] = model_db
        figures["conversion_shortfall_db"] = model_db - measured_db
        figures["nf_dsb_transient_db"] = figures["nf_dsb_db"] + model_db - measured_db
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("conductance", help="two columns: time in s, switch conductance in S, over at least one LO period")
    parser.add_argument("--f-lo", type=float, required=True)
    parser.add_argument("--c-hold", type=float, required=True, help="hold node capacitance in F")
    parser.add_argument("--r-source", type=float, required=True, help="source resistance at the switches' input in ohm")
    parser.add_argument("--temperature", type=float, default=27.0, help="switch temperature in C")
    parser.add_argument("--e-noise", type=float, default=0.0, help="IF amplifier input noise voltage in V/sqrt(Hz)")
    parser.add_argument("--i-noise", type=float, default=0.0, help="IF amplifier input noise current in A/sqrt(Hz)")
    parser.add_argument("--g-load", type=float, default=0.0, help="IF amplifier input conductance at the hold node in S")
    parser.add_argument("--measured-conversion-db", type=float,
                        help="hold-node IF per volt at the switches' input from a transient with an ideal source")
    arguments = parser.parse_args(argv)
    try:
        time, conductance = read_conductance(arguments.conductance)
        figures = estimate(time, conductance, arguments.f_lo, arguments.c_hold, arguments.r_source,
                           arguments.temperature + 273.15, arguments.e_noise, arguments.i_noise,
                           arguments.g_load, arguments.measured_conversion_db)
    except NoiseError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
