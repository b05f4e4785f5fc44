import math
import pathlib
import subprocess
import sys

import pytest

TOOLS = pathlib.Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))

import load_design  # noqa: E402


def lossless(l1, l2, c1, c2):
    return {"l1": l1, "l2": l2, "c1": c1, "c2": c2, "rs1": 0.0, "rs2": 0.0,
            "g1": 1e-9, "g2": 1e-9, "r_mid": 0.0, "r_load": 0.0}


def run(*args):
    return subprocess.run([sys.executable, str(TOOLS / "load_design.py"), *args],
                          capture_output=True, text=True)


@pytest.mark.parametrize("c1", [150e-15, 400e-15])
def test_lossless_peaks_at_placed_poles(c1):
    l1, l2 = load_design.lossless_values(24e9, 77e9, c1, 120e-15)
    found = load_design.peaks(lossless(l1, l2, c1, 120e-15), points=20000)
    assert len(found) == 2
    assert found[0][0] == pytest.approx(24e9, rel=0.005)
    assert found[1][0] == pytest.approx(77e9, rel=0.005)


def test_swapped_or_doubled_values_move_the_poles():
    c1, c2 = 300e-15, 120e-15
    l1, l2 = load_design.lossless_values(24e9, 77e9, c1, c2)
    for wrong in (lossless(l2, l1, c1, c2), lossless(2 * l1, l2, c1, c2),
                  lossless(l1, l2, c1, 2 * c2)):
        found = load_design.peaks(wrong, points=20000)
        assert not (abs(found[0][0] / 24e9 - 1) < 0.005 and abs(found[-1][0] / 77e9 - 1) < 0.005)


def test_hand_computed_pole_pair():
    l1, l2, c1, c2 = 100e-12, 50e-12, 200e-15, 100e-15
    a = l1 * l2 * c1 * c2
    b = l1 * c1 + l1 * c2 + l2 * c2
    roots = sorted(math.sqrt((b + s * math.sqrt(b * b - 4 * a)) / (2 * a)) / (2 * math.pi)
                   for s in (-1, 1))
    found = load_design.poles(lossless(l1, l2, c1, c2))
    assert found[0][0] == pytest.approx(roots[0], rel=1e-6)
    assert found[1][0] == pytest.approx(roots[1], rel=1e-6)


def test_coil_q_matches_model_card():
    rs, rp = load_design.coil_losses(100e-12, 15.0)
    for f in (24e9, 81e9):
        w = 2 * math.pi * f
        assert 1 / (rs / (w * 100e-12) + w * 100e-12 / rp) == pytest.approx(15.0, rel=1e-9)


def test_corner_report_rows_and_loaded_q():
    result = run()
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    for f in ("24.00", "24.25", "77.00", "81.00"):
        for s in ("0.9", "1.0", "1.1"):
            assert float(lines["z_%sghz_c%s_ohm" % (f, s)]) > 0
    assert float(lines["pole1_q"]) == pytest.approx(4.0, rel=0.02)
    assert float(lines["pole2_q"]) == pytest.approx(4.0, rel=0.02)
    assert float(lines["peak2_ghz"]) == pytest.approx(79.5, rel=0.002)
    assert 0 < float(lines["worst_fall_db"]) <= 1.5


def test_impossible_capacitor_ratio_fails():
    result = run("--c1-ratio", "0.3")
    assert result.returncode != 0
    assert "no real solution" in result.stderr


@pytest.mark.parametrize("args", [["--c-parasitic", "abc"], ["--coil-q", "-3"],
                                  ["--c-parasitic", "nan"], ["--f-low", "0"]])
def test_garbled_input_fails(args):
    result = run(*args)
    assert result.returncode != 0


def test_lossy_parasitic_lowers_only_the_peaks():
    l1, l2 = load_design.lossless_values(24e9, 77e9, 400e-15, 130e-15)
    plain = lossless(l1, l2, 400e-15, 130e-15)
    tiny = dict(plain, c_lossy=40e-15, r_lossy=1e-3)
    lossy = dict(plain, c_lossy=40e-15, r_lossy=20.0, g0=1e-3)
    for f in (10e9, 50e9, 100e9):
        assert abs(load_design.impedance(tiny, f)) == pytest.approx(abs(load_design.impedance(plain, f)), rel=1e-3)
    for f in (24e9, 77e9):
        assert abs(load_design.impedance(lossy, f)) < 0.5 * abs(load_design.impedance(plain, f))
    found = load_design.peaks(lossy, points=20000)
    assert len(found) == 2
    assert found[0][0] == pytest.approx(24e9, rel=0.03)
    assert found[1][0] == pytest.approx(77e9, rel=0.03)


def test_lossy_part_larger_than_the_parasitic_fails():
    result = run("--c-parasitic", "100e-15", "--c-lossy", "120e-15", "--r-lossy", "10")
    assert result.returncode == 2
    assert "c_lossy" in result.stderr
