"""Tests of the compression bench body (benches/compression.spice) on a limiter with a known answer."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "compression_tanh.sp"
LEVELS = [-40, -24, -22, -20, -18, -16, -14]


def run_case(folder, limit, root=ROOT):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    deck = CASE.read_text().replace("@ROOT@", str(ROOT)).replace("clip=0.45", f"clip={limit}")
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, ROOT=str(root))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=environment)
    output = done.stdout + done.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}
    notes = re.findall(r"^note: (.*)$", output, re.MULTILINE)
    return figures, notes, output


def gain_db(dbm, limit, small_gain=10.0):
    """Gain of the fundamental from available power to rfout, from the limiter's Fourier series."""
    source = 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))
    phase = np.arange(4096) * 2 * np.pi / 4096
    out = limit * np.tanh(small_gain * source / 2 * np.sin(phase) / limit)
    fundamental = 2 * np.mean(out * np.sin(phase))
    return 20 * math.log10(2 * fundamental / source)


def expected_p1db(limit):
    """The bench's answer: the 1 dB point interpolated between the swept levels."""
    drop = [gain_db(LEVELS[0], limit) - gain_db(dbm, limit) for dbm in LEVELS]
    for k in range(2, len(LEVELS)):
        if drop[k] >= 1:
            return LEVELS[k - 1] + (LEVELS[k] - LEVELS[k - 1]) * (1 - drop[k - 1]) / (drop[k] - drop[k - 1])
    return None


def test_limiter_with_known_compression(tmp_path):
    figures, notes, output = run_case(tmp_path, 0.45)
    assert "Error" not in output
    # small-signal gain of the limiter is 10, 20 dB from available power into a
    # matched port, of which it has already lost 0.011 dB at -40 dBm
    assert gain_db(-40, 0.45) == pytest.approx(19.989, abs=0.001)
    assert figures["gain_m40_db"] == pytest.approx(gain_db(-40, 0.45), abs=0.002)
    assert figures["pout_m40_dbm"] == pytest.approx(-40 + gain_db(-40, 0.45), abs=0.002)
    for dbm in LEVELS:
        name = f"m{-dbm}"
        assert figures[f"gain_{name}_db"] == pytest.approx(gain_db(dbm, 0.45), abs=0.002)
        assert figures[f"pout_{name}_dbm"] == pytest.approx(dbm + figures[f"gain_{name}_db"], abs=1e-3)
    assert -20 < expected_p1db(0.45) < -18
    assert figures["ip1db_dbm"] == pytest.approx(expected_p1db(0.45), abs=0.02)
    assert figures["step77_ps"] <= 1e12 / (32 * 79e9) * 1.001


def test_higher_limit_compresses_later(tmp_path):
    figures, _, _ = run_case(tmp_path, 0.6)
    assert figures["ip1db_dbm"] == pytest.approx(expected_p1db(0.6), abs=0.02)
    assert figures["ip1db_dbm"] > expected_p1db(0.45) + 2


def test_no_compression_gives_no_figure(tmp_path):
    figures, notes, _ = run_case(tmp_path, 20)
    assert "ip1db_dbm" not in figures
    assert any("no compression of 1 dB up to -14 dBm" in note for note in notes)


def test_compressed_first_level_gives_no_figure(tmp_path):
    figures, notes, _ = run_case(tmp_path, 0.05)
    assert "ip1db_dbm" not in figures
    assert any("already 1 dB below the reference" in note for note in notes)


def test_failed_settling_pass_gives_no_figure(tmp_path):
    figures, _, output = run_case(tmp_path, 0.45, root=tmp_path / "nowhere")
    assert "ip1db_dbm" not in figures and "gain_m40_db" not in figures
    assert "rror" in output
