#!/usr/bin/env python3
"""Conversion gain, input match, LO leakage and compression of the mixer from
two paced transients whose RF tones have opposite phase.

Each run is fitted on its own time points, window by window, with an offset,
a slope and a sine and cosine at every frequency that the window holds. The
fit is linear in the data, so half the difference of the two runs' phasors is
the part that follows the RF sign (IF, RF), and half their sum the part that
does not (the LO and its harmonics).
"""

import argparse
import math
import sys

import numpy as np

R_PORT = 50.0


class ConversionError(Exception):
    pass


def read_run(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and
    wr_singlescale, by name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ConversionError(f"cannot read {path}: {error.strerror}")
    if not header or header[0] != "time":
        raise ConversionError(f"{path} has no header line beginning with time")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ConversionError(f"{path} holds a line that is not numbers")
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 16:
        raise ConversionError(f"{path} does not hold whole rows of {len(header)} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ConversionError(f"{path} has a value that is not finite or a time that does not rise")
    return {name: data[:, index] for index, name in enumerate(header)}


def column(run, name, path="run"):
    if name not in run:
        raise ConversionError(f"{path} has no column {name}")
    return run[name]


def trapezoid_weights(time):
    steps = np.diff(time)
    weights = np.zeros_like(time)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    return weights


def phasors(time, values, start, stop, frequencies):
    """Phasors C - jS of values = offset + slope t + sum(C cos + S sin) over
    start..stop, by least squares weighted with each point's share of time."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 4 * len(frequencies) + 4:
        raise ConversionError(f"too few points in the window {start:.4g} to {stop:.4g} s")
    t = time[inside]
    if t[0] - start > 0.01 * (stop - start) or stop - t[-1] > 0.01 * (stop - start):
        raise ConversionError(f"the run does not cover the window {start:.4g} to {stop:.4g} s")
    middle = (start + stop) / 2
    columns = [np.ones_like(t), (t - middle) / (stop - start)]
    for frequency in frequencies:
        columns.append(np.cos(2 * math.pi * frequency * t))
        columns.append(np.sin(2 * math.pi * frequency * t))
    basis = np.column_stack(columns)
    root = np.sqrt(trapezoid_weights(t))
    solution, _, rank, _ = np.linalg.lstsq(basis * root[:, None], values[inside] * root, rcond=None)
    if rank < basis.shape[1]:
        raise ConversionError("the window cannot separate the frequencies asked for")
    cosines, sines = solution[2::2], solution[3::2]
    return {frequency: complex(c, -s) for frequency, c, s in zip(frequencies, cosines, sines)}


def odd_even(first, second, name, start, stop, frequencies):
    """Half the difference and half the sum of one signal's phasors in two runs."""
    a = phasors(first["time"], column(first, name), start, stop, frequencies)
    b = phasors(second["time"], column(second, name), start, stop, frequencies)
    odd = {f: (a[f] - b[f]) / 2 for f in frequencies}
    even = {f: (a[f] + b[f]) / 2 for f in frequencies}
    return odd, even


def amplitude(dbm):
    """Open-circuit amplitude of a 50 ohm source of that available power."""
    return 2 * math.sqrt(2 * R_PORT * 1e-3 * 10 ** (dbm / 10))


def dbm_of(volts):
    """Power of a phasor's amplitude across 50 ohm."""
    if volts == 0:
        return -math.inf
    return 10 * math.log10(abs(volts) ** 2 / (2 * R_PORT) / 1e-3)


def gain_db(output, source_dbm):
    """Transducer gain into 50 ohm from a 50 ohm source of source_dbm available."""
    return 20 * math.log10(2 * abs(output) / amplitude(source_dbm))


def match(voltage, current):
    """Input impedance, its parallel R and C, and the reflection against 50 ohm
    from the port's voltage and the current into it."""
    if current == 0:
        raise ConversionError("no current into the port at the RF")
    impedance = voltage / current
    reflection = (impedance - R_PORT) / (impedance + R_PORT)
    return impedance, reflection


def interpolated_p1db(levels, gains):
    """Input level where the gain first falls 1 dB below the first level's
    (the small-signal reference), linear between the level that first drops by
    1 dB and the one below. None if the second level has already dropped, since
    the reference lies far below it."""
    drops = [gains[0] - gain for gain in gains]
    if len(levels) < 3 or drops[1] >= 1:
        return None
    for index in range(2, len(levels)):
        if drops[index] >= 1:
            below = index - 1
            return levels[below] + (levels[index] - levels[below]) * (1 - drops[below]) / (drops[index] - drops[below])
    return None


def windows(text):
    spans = []
    for part in text.split(","):
        try:
            start, stop = (float(value) for value in part.split(":"))
        except ValueError:
            raise ConversionError(f"a window is start:stop in seconds, not '{part}'")
        if not 0 <= start < stop:
            raise ConversionError(f"window {part} does not run forward")
        spans.append((start, stop))
    return spans


def numbers(text, what):
    try:
        return [float(value) for value in text.split(",")]
    except ValueError:
        raise ConversionError(f"{what} is a comma-separated list of numbers, not '{text}'")


def report(arguments):
    first, second = read_run(arguments.first), read_run(arguments.second)
    for run, path in ((first, arguments.first), (second, arguments.second)):
        column(run, arguments.output, path)
    spans = windows(arguments.windows)
    levels = numbers(arguments.source_dbm, "--source-dbm")
    if len(levels) != len(spans):
        raise ConversionError(f"{len(spans)} windows but {len(levels)} source levels")
    f_if, f_rf, f_lo = arguments.f_if, arguments.f_rf, arguments.f_lo
    if abs(abs(f_rf - 4 * f_lo) - f_if) > 1e-6 * f_rf:
        raise ConversionError("f_if is not |f_rf - 4 f_lo|")
    harmonics = [k * f_lo for k in (1, 2, 3, 4)]
    frequencies = sorted({f_if, f_rf, *harmonics})
    lines = []

    gains = []
    for index, ((start, stop), level) in enumerate(zip(spans, levels)):
        odd, _ = odd_even(first, second, arguments.output, start, stop, frequencies)
        gains.append(gain_db(odd[f_if], level))
    lines.append(("conversion_gain_db", gains[0]))

    if arguments.port:
        start, stop = spans[0]
        voltage, even = odd_even(first, second, arguments.port, start, stop, frequencies)
        current, _ = odd_even(first, second, arguments.port_current, start, stop, frequencies)
        impedance, reflection = match(voltage[f_rf], current[f_rf])
        admittance = 1 / impedance
        lines.append(("match_db", 20 * math.log10(abs(reflection))))
        lines.append(("input_r_ohm", 1 / admittance.real if admittance.real else math.inf))
        lines.append(("input_c_ff", admittance.imag / (2 * math.pi * f_rf) * 1e15))
        leaks = [dbm_of(even[f]) for f in (f_lo, 2 * f_lo, 4 * f_lo)]
        for order, leak in zip((1, 2, 4), leaks):
            lines.append((f"lo_leak_{order}_dbm", leak))
        lines.append(("lo_leak_dbm", max(leaks)))

    if arguments.stage_output:
        stage = []
        for (start, stop), level in zip(spans, levels):
            odd, _ = odd_even(first, second, arguments.stage_output, start, stop, frequencies)
            stage.append(gain_db(odd[f_rf], level))
        lines.append(("stage_gain_db", stage[0]))
        if len(spans) > 1:
            for level, gain, stage_gain in zip(levels, gains, stage):
                tag = f"m{round(-level)}" if level < 0 else f"p{round(level)}"
                lines.append((f"gain_{tag}_db", gain))
                lines.append((f"stage_gain_{tag}_db", stage_gain))
            chain = interpolated_p1db(levels, gains)
            own = interpolated_p1db(levels, stage)
            if chain is None or own is None:
                which = "the chain" if chain is None else "the stage alone"
                lines.append(("note", f"{which} has no 1 dB compression point between the levels given, no p1db_margin_db"))
            else:
                lines.append(("ip1db_dbm", chain))
                lines.append(("stage_ip1db_dbm", own))
                lines.append(("p1db_margin_db", chain - own))
    return lines


def parse(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("first", help="wrdata file of the run with the RF at phase 0")
    parser.add_argument("second", help="wrdata file of the run with the RF at phase 180")
    parser.add_argument("--f-rf", type=float, required=True)
    parser.add_argument("--f-lo", type=float, required=True)
    parser.add_argument("--f-if", type=float, required=True)
    parser.add_argument("--windows", required=True, help="start:stop in seconds, one per level")
    parser.add_argument("--source-dbm", required=True, help="available power of the source in each window")
    parser.add_argument("--output", default="v(ifload)", help="column of the IF across the 50 ohm load")
    parser.add_argument("--port", help="column of the RF port's voltage, for match and LO leakage")
    parser.add_argument("--port-current", default="i(vport)", help="column of the current into the port")
    parser.add_argument("--stage-output", help="column of the LNA's output, for its own gain and compression")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse(argv)
    try:
        lines = report(arguments)
    except ConversionError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        if name == "note":
            print(f"note: {value}")
        elif not math.isfinite(value):
            print(f"note: {name} is not finite, no figure")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
