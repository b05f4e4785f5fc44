#!/usr/bin/env python3
"""Fit the SystemVerilog model of DASL to the transistors at one corner and compare their S21,
and at tt the model with its defaults against that fit.

Run by signoff as the command of bench model. The transistor decks are
benches/model.sp and the deck of the p1db bench, composed with the corner's
header and netlist.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import bench_cpu
import spice_deck

ROOT = Path(__file__).resolve().parents[1]
TRANSISTOR_DECK = ROOT / "benches" / "model.sp"
COMPRESSION_DECK = ROOT / "benches" / "p1db.sp"
MODEL = ROOT / "model" / "dasl.sv"
SWEEP = ROOT / "model" / "dasl_sweep.sv"
MODEL_STEP_S = 250e-15
NGSPICE_MINUTES = 15
ICARUS_MINUTES = 5

# Timeline of the settling run in benches/model.sp
BAND_SWITCH_S = 10e-9
PD_ASSERT_S = 200e-9
PD_RELEASE_S = 700e-9
SETTLE_STOP_S = 2.5e-6

# A first-order response is within 2 percent of its step after ln(50) tau
SETTLE_SHARE = 0.02

# Tones of the model sweep lie this far below the input P1dB of their band
TONE_BACKOFF_DB = 20
Z0 = 50.0

# The fitted parameters, in the order of the datasheet's model table
FITTED = ["f0_77_ghz", "gain_77_db", "q_77", "nf_77_db", "f0_24_ghz", "gain_24_db", "q_24", "nf_24_db",
          "ip1db_dbm", "tau_band_ns", "tau_pd_ns"]

# The model's defaults are the fit at this corner, and the bench compares them there
DEFAULTS_CORNER = "tt"


class BenchError(Exception):
    pass


# Deck composition

def flatten(path, supplied):
    """Text of a deck with its .include lines expanded, the supplied cells dropped."""
    return spice_deck.flatten(path, supplied, BenchError)

def compose(deck, header, netlist, includes=(), commands=()):
    """A deck with the corner's header and netlist in place of its cells.

    Further includes follow the netlist, and commands open its control
    section.
    """
    lines = flatten(deck, ROOT / "build" / "netlist").splitlines()
    body = []
    for line in lines[1:]:
        if line.strip().lower() == ".end":
            continue
        body.append(line)
        if commands and line.strip().lower() == ".control":
            body.extend(commands)
            commands = ()
    if commands:
        raise BenchError(f"{deck.name} has no control section")
    top = [lines[0], f".include {header}", f".include {netlist}"] + [f".include {path}" for path in includes]
    return "\n".join(top + body).replace("$ROOT", str(ROOT)) + "\n.end\n"


def run_ngspice(folder, deck_text):
    """Run one deck as run.sp in its own folder; its log, or an error if it failed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=60 * NGSPICE_MINUTES)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice in {folder.name} ran past {NGSPICE_MINUTES} minutes")
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if re.match(r"^\s*(error|fatal)", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice in {folder.name} failed (exit {done.returncode}): " + "; ".join(errors[:3]))
    return log


def figures(log):
    """Every 'name = number' line of a log, as a dictionary."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z]\w*)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


# Reading results

def read_columns(path, count):
    """Rows of a wrdata file with wr_vecnames, as an array of 'count' columns."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or number == 1 and not re.match(r"^[-+0-9.]", words[0]):
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in '{line.strip()}'")
        if len(values) != count:
            raise BenchError(f"{path}:{number}: {len(values)} columns, expected {count}")
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two data rows")
    return np.array(rows)


def read_s21(path):
    """Frequencies and S21 in dB from a wrdata file of one complex vector."""
    table = read_columns(path, 3)
    magnitude = np.hypot(table[:, 1], table[:, 2])
    if np.any(magnitude <= 0):
        raise BenchError(f"{path}: S21 of zero")
    return table[:, 0], 20 * np.log10(magnitude)


def read_nf(path):
    """Largest noise figure in dB of a wrdata file of nf."""
    return float(np.max(read_columns(path, 2)[:, 1]))


# Band-pass of the model and its fit

def band_pass_db(frequencies, f0, gain_db, q, step):
    """|H| in dB of the model's band-pass: the bilinear transform of
    G (w0/Q) s / (s^2 + (w0/Q) s + w0^2), prewarped at w0, at sample step 'step'."""
    w0 = 2 * math.pi * f0
    k = w0 / math.tan(w0 * step / 2)
    bandwidth = w0 / q
    z = np.exp(-1j * 2 * math.pi * np.asarray(frequencies, dtype=float) * step)
    numerator = 10 ** (gain_db / 20) * bandwidth * k * (1 - z ** 2)
    denominator = (k * k + bandwidth * k + w0 * w0) + 2 * (w0 * w0 - k * k) * z + (k * k - bandwidth * k + w0 * w0) * z ** 2
    return 20 * np.log10(np.abs(numerator / denominator))


def fit_band_pass(frequencies, gains_db, step, f0_range, q_range=(0.5, 40.0)):
    """Centre frequency, peak gain in dB and Q of the band-pass that holds the
    largest dB error over the given points least (minimax).

    For each f0 and Q the best gain puts the error's extremes at equal and
    opposite values, so only f0 and Q are searched, on a grid that is
    narrowed around its best point until it stops moving.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    if len(frequencies) < 3 or len(frequencies) != len(gains_db):
        raise BenchError("a band-pass fit needs at least three points of frequency and gain")
    if not np.all(np.isfinite(gains_db)) or not np.all(np.isfinite(frequencies)):
        raise BenchError("a band-pass fit needs finite points")

    def worst(f0, q):
        residual = gains_db - band_pass_db(frequencies, f0, 0.0, q, step)
        return (residual.max() - residual.min()) / 2, (residual.max() + residual.min()) / 2

    f0_low, f0_high = f0_range
    q_low, q_high = math.log(q_range[0]), math.log(q_range[1])
    best = None
    for _ in range(40):
        for f0 in np.linspace(f0_low, f0_high, 41):
            for log_q in np.linspace(q_low, q_high, 41):
                error, gain = worst(f0, math.exp(log_q))
                if best is None or error < best[0]:
                    best = (error, f0, math.exp(log_q), gain)
        f0_span, q_span = (f0_high - f0_low) / 8, (q_high - q_low) / 8
        f0_low, f0_high = best[1] - f0_span, best[1] + f0_span
        q_low, q_high = math.log(best[2]) - q_span, math.log(best[2]) + q_span
        if f0_span < 1e-6 * best[1] and q_span < 1e-6:
            break
    error, f0, q, gain = best
    return f0, gain, q


def worst_gap(reference_db, model_db):
    """Largest |model - reference| in dB over points of equal frequency."""
    reference_db = np.asarray(reference_db, dtype=float)
    model_db = np.asarray(model_db, dtype=float)
    if reference_db.shape != model_db.shape or reference_db.size == 0:
        raise BenchError("model and transistor gains differ in count")
    if not np.all(np.isfinite(reference_db)) or not np.all(np.isfinite(model_db)):
        raise BenchError("a gain to compare is not finite")
    return float(np.max(np.abs(model_db - reference_db)))


# Settling

def settle_tau(times, values, start, initial_window, final_window, share=SETTLE_SHARE):
    """Time constant of a step from its settling time.

    The step runs from the mean over initial_window to the mean over
    final_window, which ends the step's span. Its settling time is the last
    moment in that span at which the value lies more than share of the step
    from its final value, and a first-order response with the same settling
    time has tau = time / ln(1/share).
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)

    def mean_over(window):
        inside = (times >= window[0]) & (times <= window[1])
        if inside.sum() < 2:
            raise BenchError(f"fewer than two points from {window[0]:.4g} to {window[1]:.4g} s")
        return float(values[inside].mean())

    initial, final = mean_over(initial_window), mean_over(final_window)
    step = final - initial
    if step == 0:
        raise BenchError("the settling step is zero")
    last = (times >= final_window[0]) & (times <= final_window[1])
    if np.ptp(values[last]) > share * abs(step) / 2:
        raise BenchError(f"the value still moves from {final_window[0]:.4g} to {final_window[1]:.4g} s")
    span = (times >= start) & (times <= final_window[1])
    outside = span & (np.abs(values - final) > share * abs(step))
    if outside[span][-1]:
        raise BenchError("the value is not within its settling band at the end of its span")
    if not outside.any():
        raise BenchError("the value was already settled at the step, no settling time")
    last = np.nonzero(outside)[0][-1]
    # Crossing of the band edge between the last point outside and the next
    edge = final + math.copysign(share * abs(step), values[last] - final)
    t0, t1, v0, v1 = times[last], times[last + 1], values[last], values[last + 1]
    crossing = t0 + (t1 - t0) * (v0 - edge) / (v0 - v1)
    return (crossing - start) / math.log(1 / share), initial, final


# Icarus

def parameter_file(path, parameters, corner):
    names = ", ".join(f".{name}({value:.6g})" for name, value in parameters.items())
    path.write_text(f"// Generated by tools/model_bench.py from the transistors at corner {corner}\n"
                    f"`define DASL_PARAMETERS #({names})\n")


def default_parameter_file(path):
    path.write_text("// Generated by tools/model_bench.py: no overrides, the model's defaults\n"
                    "`define DASL_PARAMETERS\n")


def run_icarus(folder, tones):
    """Gain in dB of the model at each (band, frequency, amplitude) tone, and
    the fitted parameters as the model held them, from the parameter file
    dasl_params.svh in the folder."""
    (folder / "tones.txt").write_text("".join(f"{band} {frequency:.9e} {amplitude:.9e}\n"
                                              for band, frequency, amplitude in tones))
    (folder / "model_s21.txt").unlink(missing_ok=True)
    (folder / "model_parameters.txt").unlink(missing_ok=True)
    commands = [["iverilog", "-g2012", "-I", str(folder), "-o", "sweep.vvp", str(MODEL), str(SWEEP)],
                ["vvp", "-n", "sweep.vvp"]]
    log = ""
    for command in commands:
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60 * ICARUS_MINUTES)
        except FileNotFoundError:
            raise BenchError(f"{command[0]} is not installed")
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[0]} ran past {ICARUS_MINUTES} minutes")
        log += done.stdout + done.stderr
        (folder / "icarus.log").write_text(log)
        if done.returncode != 0 or re.search(r"\b(error|fatal)\b", done.stdout + done.stderr, re.IGNORECASE):
            raise BenchError(f"{command[0]} failed (exit {done.returncode}), see icarus.log")
    return read_model_gains(folder / "model_s21.txt", tones), read_model_parameters(folder / "model_parameters.txt")


def read_model_parameters(path):
    """{name: value} of the fitted parameters, one line 'name value' each, every one of FITTED."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    held = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) != 2 or words[0] not in FITTED or words[0] in held:
            raise BenchError(f"{path}:{number}: garbled line '{line.strip()}'")
        try:
            value = float(words[1])
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in '{line.strip()}'")
        if not math.isfinite(value):
            raise BenchError(f"{path}:{number}: value is not finite")
        held[words[0]] = value
    missing = [name for name in FITTED if name not in held]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    return held


def defaults_against_fit(fit, defaults, fit_gains, default_gains, count_77):
    """Figures of the model's defaults against the fit of the same run.

    fit and defaults are the parameters that the model held in each run,
    and the gains in dB are those of both runs at the same tones, the first
    count_77 of them over 77 to 81 GHz and the rest over 24.00 to 24.25 GHz.
    """
    gap_77 = worst_gap(fit_gains[:count_77], default_gains[:count_77])
    gap_24 = worst_gap(fit_gains[count_77:], default_gains[count_77:])
    level = max(abs(defaults[name] - fit[name]) for name in ("nf_77_db", "nf_24_db", "ip1db_dbm"))
    tau = max(abs(defaults[name] / fit[name] - 1) for name in ("tau_band_ns", "tau_pd_ns"))
    return {"default_gain_gap_77g_db": gap_77, "default_gain_gap_24g_db": gap_24,
            "default_gain_gap_db": max(gap_77, gap_24), "default_level_gap_db": level,
            "default_tau_gap_pct": 100 * tau}


def read_model_gains(path, tones):
    """Model gains in dB, one line 'band frequency gain_db' a tone, in the order of the tones."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    if len(lines) != len(tones):
        raise BenchError(f"{path}: {len(lines)} gains for {len(tones)} tones")
    gains = []
    for number, (line, (band, frequency, _)) in enumerate(zip(lines, tones), 1):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in '{line.strip()}'")
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: garbled line '{line.strip()}'")
        if values[0] != band or not math.isclose(values[1], frequency, rel_tol=1e-6):
            raise BenchError(f"{path}:{number}: tone {values[0]:g} {values[1]:g} Hz, expected {band} {frequency:g} Hz")
        gains.append(values[2])
    return np.array(gains)


def amplitude(dbm):
    """Port voltage amplitude of a matched port at an available power in dBm."""
    return math.sqrt(2 * Z0 * 1e-3 * 10 ** (dbm / 10))


# The bench

def run(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"no file {path}")

    # Transistors: both modes, band change and pd release
    transistor = folder / "transistor"
    log = run_ngspice(transistor, compose(TRANSISTOR_DECK, header, netlist))
    for line in log.splitlines():
        if re.match(r"^\s*(first|second)_pass_supply_\d+_ma = ", line):
            print(line.strip())
    f77, s77 = read_s21(transistor / "s21_77.dat")
    f24_sweep, s24_sweep = read_s21(transistor / "s21_24.dat")
    f77_fit, s77_fit = f77[::5], s77[::5]
    f24_fit, s24_fit = f24_sweep[::10], s24_sweep[::10]
    band_24 = (f24_sweep > 24e9 - 1e6) & (f24_sweep < 24.25e9 + 1e6)
    f24, s24 = f24_sweep[band_24], s24_sweep[band_24]
    if len(f77) != 41 or len(f24_fit) != 11 or len(f24) != 11:
        raise BenchError("the S21 sweeps do not have the points of benches/model.sp")
    nf_77 = read_nf(transistor / "nf_77.dat")
    nf_24 = read_nf(transistor / "nf_24.dat")
    settle = read_columns(transistor / "settle.dat", 5)
    tau_band, _, _ = settle_tau(settle[:, 0], np.abs(settle[:, 1]), BAND_SWITCH_S,
                                (0, BAND_SWITCH_S), (PD_ASSERT_S - 50e-9, PD_ASSERT_S))
    tau_pd, _, _ = settle_tau(settle[:, 0], np.abs(settle[:, 1]), PD_RELEASE_S,
                              (PD_RELEASE_S - 50e-9, PD_RELEASE_S), (SETTLE_STOP_S - 200e-9, SETTLE_STOP_S))

    # Fit, every fifth point over 77 to 81 GHz and every tenth from 23 to 25.5 GHz
    # The small-signal parameters are printed before the compression run, so
    # that a circuit which never compresses within its levels still shows them.
    f0_77, gain_77, q_77 = fit_band_pass(f77_fit, s77_fit, MODEL_STEP_S, (60e9, 100e9))
    f0_24, gain_24, q_24 = fit_band_pass(f24_fit, s24_fit, MODEL_STEP_S, (18e9, 32e9))
    parameters = {
        "f0_77_ghz": f0_77 / 1e9, "gain_77_db": gain_77, "q_77": q_77, "nf_77_db": nf_77,
        "f0_24_ghz": f0_24 / 1e9, "gain_24_db": gain_24, "q_24": q_24, "nf_24_db": nf_24,
        "tau_band_ns": tau_band * 1e9, "tau_pd_ns": tau_pd * 1e9,
    }
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise BenchError(f"fitted {name} is not finite")
        print(f"{name} = {value:.5g}")

    # Compression from the deck of the p1db bench. Its tone run starts from
    # the end of the settling run above, which stands in for its own.
    settled = settle[settle[:, 0] >= SETTLE_STOP_S - 100e-9, 4].mean()
    if not math.isfinite(settled) or settled == 0:
        raise BenchError("no supply current at the end of the settling run")
    deck = compose(COMPRESSION_DECK, header, netlist, includes=[transistor / "nodeset_77.spice"],
                   commands=["set dasl_tone", "set dasl_still = 1", f'set dasl_settled = "{settled:.9g}"'])
    log = run_ngspice(folder / "compression", deck)
    compression = figures(log)
    if "ip1db_dbm" not in compression:
        notes = [line.strip() for line in log.splitlines() if line.strip().startswith("note: ")]
        raise BenchError("the compression run gave no ip1db_dbm: " + ("; ".join(notes) or "see compression/run.log"))
    ip1db = compression["ip1db_dbm"]
    parameters["ip1db_dbm"] = ip1db

    # Model
    icarus = folder / "icarus"
    icarus.mkdir(exist_ok=True)
    parameter_file(icarus / "dasl_params.svh", parameters, corner)
    # The model compresses at its output, so the 24 GHz tone is set by the output level
    level_77 = amplitude(ip1db - TONE_BACKOFF_DB)
    level_24 = amplitude(ip1db - TONE_BACKOFF_DB + band_pass_db([79e9], f0_77, gain_77, q_77, MODEL_STEP_S)[0] - gain_24)
    tones = [(77, frequency, level_77) for frequency in f77] + [(24, frequency, level_24) for frequency in f24]
    model, held = run_icarus(icarus, tones)
    error_77 = worst_gap(s77, model[:len(f77)])
    error_24 = worst_gap(s24, model[len(f77):])

    print(f"gain_error_77g_db = {error_77:.4g}")
    print(f"gain_error_24g_db = {error_24:.4g}")
    print(f"ip1db_dbm = {ip1db:.5g}")

    # The model with no overrides, at the same tones, against this fit
    if corner == DEFAULTS_CORNER:
        defaults = folder / "defaults"
        defaults.mkdir(exist_ok=True)
        default_parameter_file(defaults / "dasl_params.svh")
        default_model, default_held = run_icarus(defaults, tones)
        for name in FITTED:
            print(f"default_{name} = {default_held[name]:.5g}")
        for name, value in defaults_against_fit(held, default_held, model, default_model, len(f77)).items():
            print(f"{name} = {value:.4g}")
    print(f"bench_cpu_s = {bench_cpu.own_seconds():.4g}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        run(folder)
    except BenchError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
