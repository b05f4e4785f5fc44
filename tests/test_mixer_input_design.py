import math
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOOLS = ROOT / "tools"
sys.path.insert(0, str(TOOLS))

import mixer_input_design as design  # noqa: E402

DEFAULT = [(24.1e9, (56.7, 37.2e-15)), (79e9, (69.8, 28.8e-15))]
SECOND_PAIR = ((120.0, 60e-15), (80.0, 35e-15))


def run(*args):
    return subprocess.run([sys.executable, str(TOOLS / "mixer_input_design.py"), *args],
                          capture_output=True, text=True)


def parse(stdout):
    found = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def reflection(v, load, f):
    """|S11| from ABCD matrices of the ideal ladder, apart from the tool's own formulas."""
    w = 2 * math.pi * f
    r, c = load
    y_trap = 1 / (1j * w * v["lt"] + 1 / (1j * w * v["ct"]))
    z_series = 1j * w * v["ls"] + 1 / (1j * w * v["cs"])
    y_out = 1 / r + 1j * w * c + 1 / (1j * w * v["lout"])
    chain = np.array([[1, z_series], [0, 1]]) @ np.array([[1, 0], [y_trap + y_out, 1]])
    z_in = chain[0, 0] / chain[1, 0]
    return abs((z_in - 50) / (z_in + 50))


def test_default_loads_matched_at_both_centres():
    # the series arm is one capacitor at its best, so the match is not exact
    v = design.solve(DEFAULT, 39.5e9, 15.0)[0]
    for f, load in DEFAULT:
        assert 20 * math.log10(reflection(v, load, f)) < -12


@pytest.mark.parametrize("order", [0, 1])
def test_second_pair_matched_in_either_order(order):
    low, high = SECOND_PAIR if order == 0 else SECOND_PAIR[::-1]
    result = run("--r-low", str(low[0]), "--c-low", str(low[1]), "--r-high", str(high[0]), "--c-high", str(high[1]))
    assert result.returncode == 0, result.stderr
    found = parse(result.stdout)
    v = {"lt": found["Lt"], "ct": found["Ct"], "ls": found["Ls"], "cs": found["Cs"], "lout": found["Lout"]}
    assert 20 * math.log10(reflection(v, low, 24.1e9)) < -12
    assert 20 * math.log10(reflection(v, high, 79e9)) < -12


def test_notch_at_twice_the_lo():
    result = run()
    assert result.returncode == 0, result.stderr
    found = parse(result.stdout)
    assert 1 / (2 * math.pi * math.sqrt(found["Lt"] * found["Ct"])) == pytest.approx(39.5e9, rel=0.01)
    assert found["notch_lossless_ghz"] == pytest.approx(39.5, rel=0.01)
    assert found["notch_lossy_ghz"] == pytest.approx(39.5, rel=0.01)
    assert found["trap_attenuation_worst_db"] > 10


def test_cell_and_bench_carry_the_default_design():
    found = parse(run().stdout)
    cell = (ROOT / "cells" / "mixer_input.sch").read_text()
    for name, side in (("Ct", "ct_side_um"), ("Cs", "cs_side_um")):
        drawn = re.search(r"name=%s model=cap_cmim .*w=([0-9.e-]+) l=([0-9.e-]+)" % name, cell)
        assert drawn, name
        assert float(drawn.group(1)) * 1e6 == pytest.approx(found[side], abs=0.01)
        assert float(drawn.group(2)) * 1e6 == pytest.approx(found[side], abs=0.01)
    bench = (ROOT / "benches" / "blocks" / "mixer_input_tb.sp").read_text()
    params = dict(re.findall(r"(\w+)=([0-9.]+)p", re.search(r"^\.param lt=.*$", bench, re.M).group(0)))
    for name, key in (("lt", "Lt"), ("lout", "Lout")):
        assert float(params[name]) * 1e-12 == pytest.approx(found[key], rel=1e-3)


@pytest.mark.parametrize("args", [["--r-low"], ["--c-high", "abc"], ["--r-high", "-66"], ["--coil-q", "nan"],
                                  ["--trap-low", "20e9", "--trap-high", "22e9"], ["--f-low", "90e9"],
                                  ["--resistance", "50"]])
def test_missing_or_garbled_option_fails(args):
    result = run(*args)
    assert result.returncode != 0
    assert "error" in result.stderr
