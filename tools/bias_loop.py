#!/usr/bin/env python3
"""Loop gain and phase margin of the PTAT core by double injection.

Run by signoff as the command of bench bias_loop. Two loops close through
MN1, a negative one through Q2, R1 and Q1 and a positive one through MP1, so
the probe sits on the branch that both share: a 0 V source between node
sense and MN1's gate, and a 0 A current source into MN1's gate. The return
ratio follows from one AC run with each source driven (Tian, Kundert and
Gharpurey, "Striving for small-signal stability", IEEE Circuits and Devices
Magazine, 2001), and nothing is broken at DC.
"""

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import bench_cpu
import spice_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "bias_loop.sp"
CELL = "ptat_bias"
PROBED = "XMN1"
GATE_NODE = "sense"
PROBE_NODE = "mn1_gate"
NGSPICE_MINUTES = 10


class LoopError(Exception):
    pass


def insert_probe(netlist):
    """Netlist with the probe sources in series with MN1's gate in ptat_bias."""
    lines = netlist.splitlines()
    inside, found = False, []
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == CELL
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].upper() == PROBED:
            found.append(number)
    if len(found) != 1:
        raise LoopError(f"{PROBED} found {len(found)} times in subcircuit {CELL}, expected once")
    number = found[0]
    words = lines[number].split()
    if len(words) < 5 or words[2] != GATE_NODE:
        raise LoopError(f"{PROBED} has no gate on node {GATE_NODE}: '{lines[number].strip()}'")
    words[2] = PROBE_NODE
    # The 0 V source keeps the DC path, and the AC magnitudes are set by alter
    lines[number:number + 1] = [
        " ".join(words),
        f"vloop {PROBE_NODE} {GATE_NODE} dc 0 ac 0",
        f"iloop 0 {PROBE_NODE} dc 0 ac 0",
    ]
    return "\n".join(lines) + "\n"


def flatten(path, supplied):
    """Text of a deck with its .include lines expanded, the supplied cells dropped."""
    return spice_deck.flatten(path, supplied, LoopError)

def deck_body(deck, supplied):
    """The bench deck without its title line and .end, includes expanded."""
    lines = flatten(deck, supplied).splitlines()
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def read_probe(path):
    """Frequencies and complex (v, i) rows from wrdata of one injection run."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error.strerror}")
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0] == "frequency":
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise LoopError(f"{path}:{number}: not a number in '{line.strip()}'")
        if len(values) != 5:
            raise LoopError(f"{path}:{number}: {len(values)} columns, expected 5")
        if not all(math.isfinite(value) for value in values):
            raise LoopError(f"{path}:{number}: value is not finite")
        rows.append((values[0], complex(values[1], values[2]), complex(values[3], values[4])))
    if len(rows) < 2:
        raise LoopError(f"{path}: fewer than two data rows")
    return rows


def tian(v_voltage, i_voltage, v_current, i_current):
    """Return ratio T from the node voltage and probe current of both runs.

    Voltage run: 1 V across the probe source, 0 A injected. Current run: 1 A
    into the node at the source's positive terminal, 0 V across the source.
    Both voltages are taken at that node and both currents through the source
    in ngspice's sense (into its positive terminal).
    """
    cross = 2 * (i_voltage * v_current - v_voltage * i_current) + v_voltage + i_current
    if cross == 0 or cross == 1:
        raise LoopError("double injection gives no finite loop gain")
    return -1 / (1 - 1 / cross)


def loop_gain(voltage_rows, current_rows):
    """Frequencies and T from the rows of both runs, which must share their frequencies."""
    if len(voltage_rows) != len(current_rows):
        raise LoopError("the two injection runs have different frequency counts")
    frequencies, ratios = [], []
    for (f_voltage, v1, i1), (f_current, v2, i2) in zip(voltage_rows, current_rows):
        if not math.isclose(f_voltage, f_current, rel_tol=1e-9):
            raise LoopError(f"the two injection runs differ in frequency at {f_voltage:.6g} Hz")
        frequencies.append(f_voltage)
        ratios.append(tian(v1, i1, v2, i2))
    return frequencies, ratios


def unwrapped_phases(ratios):
    phases, last = [], None
    for ratio in ratios:
        phase = math.degrees(cmath.phase(ratio))
        if last is not None:
            phase -= 360 * round((phase - last) / 360)
        phases.append(phase)
        last = phase
    return phases


def margins(frequencies, ratios):
    """Low-frequency gain, first unity-gain frequency and least phase margin.

    The margin is 180 degrees plus the phase of T, unwrapped from the lowest
    frequency, at every crossing of |T| = 1, and the least of them is kept.
    A loop whose low-frequency T is not positive, or whose |T| never falls
    through 1 in the sweep, fails.
    """
    if ratios[0].real <= 0:
        raise LoopError(f"low-frequency loop gain is not negative feedback: T = {ratios[0]:.4g}")
    gains = [abs(ratio) for ratio in ratios]
    if gains[0] <= 1:
        raise LoopError(f"low-frequency loop gain {gains[0]:.4g} is not above 1")
    phases = unwrapped_phases(ratios)
    crossings = []
    for k in range(1, len(ratios)):
        low, high = math.log(gains[k - 1]), math.log(gains[k])
        if (low > 0) == (high > 0):
            continue
        share = low / (low - high)
        frequency = math.exp(math.log(frequencies[k - 1]) + share * math.log(frequencies[k] / frequencies[k - 1]))
        phase = phases[k - 1] + share * (phases[k] - phases[k - 1])
        crossings.append((frequency, 180 + phase))
    if not crossings:
        raise LoopError("loop gain never crosses unity in the sweep")
    if gains[-1] >= 1:
        raise LoopError(f"loop gain is still {gains[-1]:.4g} at {frequencies[-1]:.4g} Hz")
    margin = min(margin for _, margin in crossings)
    return 20 * math.log10(gains[0]), crossings[0][0], margin


def run(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise LoopError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    try:
        cells = Path(netlist).read_text()
    except OSError as error:
        raise LoopError(f"cannot read {netlist}: {error.strerror}")
    (folder / "cells_probed.spice").write_text(insert_probe(cells))
    body = deck_body(DECK, ROOT / "build" / "netlist").replace("$ROOT", str(ROOT))
    (folder / "run.sp").write_text(
        "* PTAT core loop gain by double injection\n"
        f".include {header}\n"
        ".include cells_probed.spice\n"
        f"{body}\n.end\n")

    for name in ("voltage.dat", "current.dat"):
        (folder / name).unlink(missing_ok=True)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=60 * NGSPICE_MINUTES)
    except subprocess.TimeoutExpired:
        raise LoopError(f"ngspice ran past {NGSPICE_MINUTES} minutes")
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"^\s*(error|fatal)", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        raise LoopError(f"ngspice failed (exit {done.returncode}): " + "; ".join(errors[:3]))
    for line in log.splitlines():
        if re.match(r"^\s*(first_pass_supply_ma|second_pass_supply_ma|pbias_headroom_v|core_ua|leg_ua) = ", line):
            print(line.strip())

    frequencies, ratios = loop_gain(read_probe(folder / "voltage.dat"), read_probe(folder / "current.dat"))
    # The low-frequency gain is printed first, so that a loop that never crosses unity still shows it
    print(f"loop_gain_db = {20 * math.log10(abs(ratios[0])):.4g}")
    _, unity_hz, margin = margins(frequencies, ratios)
    print(f"unity_gain_hz = {unity_hz:.5g}")
    print(f"phase_margin_deg = {margin:.4g}")
    print(f"bench_cpu_s = {bench_cpu.own_seconds():.4g}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        run(folder)
    except LoopError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
