"""Tests of tools/twoport.py against circuits with a known answer."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import twoport  # noqa: E402

CASES = ROOT / "tests" / "cases"
SPEC_VECTORS = [f"S_{i}_{j}" for i in (1, 2, 3) for j in (1, 2, 3)]


def run_case(name, folder):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    shutil.copy(CASES / f"{name}.sp", folder)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / f"{name}.dat"


def figures(mode, *paths):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "twoport.py"), mode, *map(str, paths)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def band_points(low, high, count):
    return [low + (high - low) * k / (count - 1) for k in range(count)]


# 6 dB pad
def test_pi_pad_gain_match_and_stability(tmp_path):
    found = figures("mode24", run_case("pi_pad", tmp_path))
    assert found["s21_min_db"] == pytest.approx(-6.0, abs=0.02)
    assert found["s11_max_db"] < -40
    assert found["s22_max_db"] < -40
    # matched pad: |delta| = |S21|^2 = 0.2512, K = (1 + 0.0631) / 0.5024
    assert found["delta_max"] == pytest.approx(0.2512, abs=2e-3)
    assert found["k_min"] == pytest.approx(2.116, abs=0.01)


def test_pi_pad_seen_from_the_wrong_port(tmp_path):
    found = figures("mode77", run_case("pi_pad", tmp_path))
    assert found["s21_min_db"] < -100
    assert found["off_gain_24g_db"] == pytest.approx(-6.0, abs=0.02)
    assert found["off_gain_77g_db"] == pytest.approx(-6.0, abs=0.02)


# 79 GHz notch
def notch_pair(frequency):
    omega = 2 * math.pi * frequency
    impedance = 5 + 1j * omega * 200e-12 + 1 / (1j * omega * 20.2925e-15)
    s21 = 2 * impedance / (2 * impedance + 50)
    s11 = -50 / (2 * impedance + 50)
    return s11, s21, s21, s11


def test_lc_notch_matches_its_analytic_response(tmp_path):
    found = figures("mode77", run_case("lc_notch", tmp_path))
    band = band_points(77e9, 81e9, 5)
    expected_s21 = min(twoport.db(notch_pair(f)[1]) for f in band)
    expected_s11 = max(twoport.db(notch_pair(f)[0]) for f in band)
    assert expected_s21 == pytest.approx(-15.56, abs=0.05)
    assert found["s21_min_db"] == pytest.approx(expected_s21, abs=0.05)
    assert found["s11_max_db"] == pytest.approx(expected_s11, abs=0.05)
    # the series notch is symmetric, so S22 is S11
    assert found["s22_max_db"] == pytest.approx(expected_s11, abs=0.05)
    # every swept point from 1 to 110 GHz counts, the 77 GHz sweep's up to 110 GHz too
    wide = [10 ** (9 + k / 10) for k in range(21)] + band_points(20e9, 30e9, 401) + band_points(77e9, 110e9, 34)
    stability = [twoport.rollett(*notch_pair(f)) for f in wide]
    assert found["k_min"] == pytest.approx(min(k for k, _ in stability), rel=1e-3)
    assert found["delta_max"] == pytest.approx(max(d for _, d in stability), rel=1e-3)


def test_notch_moved_by_a_factor_of_two_is_seen():
    # doubling L moves the notch to 55.9 GHz, so the band minimum rises by more than 6 dB
    band = band_points(77e9, 81e9, 9)

    def s21(frequency, inductance):
        omega = 2 * math.pi * frequency
        impedance = 5 + 1j * omega * inductance + 1 / (1j * omega * 20.2925e-15)
        return twoport.db(2 * impedance / (2 * impedance + 50))

    assert min(s21(f, 400e-12) for f in band) > min(s21(f, 200e-12) for f in band) + 6


# worst-case picks
def write_rows(path, rows):
    header = "frequency " + " ".join(f"{name} {name}" for name in SPEC_VECTORS)
    lines = [header]
    for frequency, values in rows:
        cells = []
        for name in SPEC_VECTORS:
            value = values.get(name, 0j)
            cells += [f"{value.real:.9e}", f"{value.imag:.9e}"]
        lines.append(f"{frequency:.9e} " + " ".join(cells))
    path.write_text("\n".join(lines) + "\n")


def lower_pole_points():
    """20 points over 20 to 30 GHz that miss the 24 GHz band."""
    return band_points(20e9, 23.5e9, 8) + band_points(25e9, 30e9, 12)


def synthetic(gains):
    """A wide sweep plus band points, with S31 and S32 at the given linear gains in band order."""
    wide = [10 ** (9 + k / 10) for k in range(21)] + [110e9]
    wide = [f for f in wide if not 20e9 <= f <= 30e9] + lower_pole_points()
    rows = [(f, {"S_3_1": 0.1, "S_3_2": 0.1, "S_1_3": 0.01, "S_2_3": 0.01}) for f in wide if not 76e9 < f < 82e9]
    for frequency, gain in zip(band_points(24e9, 24.25e9, len(gains)), gains):
        rows.append((frequency, {"S_3_1": gain, "S_1_1": 0.1 * gain, "S_1_3": 0.01}))
    for frequency, gain in zip(band_points(77e9, 81e9, len(gains)), gains):
        rows.append((frequency, {"S_3_2": gain, "S_2_2": 0.1 * gain, "S_2_3": 0.01, "S_3_1": 0.01 * gain}))
    return rows


@pytest.mark.parametrize("gains", [(4.0, 2.0), (2.0, 4.0)])
def test_worst_case_is_picked_in_either_order(tmp_path, gains):
    path = tmp_path / "synthetic.dat"
    write_rows(path, synthetic(gains))
    mode24, mode77 = figures("mode24", path), figures("mode77", path)
    for found in (mode24, mode77):
        assert found["s21_min_db"] == pytest.approx(20 * math.log10(2.0), abs=1e-4)
        assert found["s11_max_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-4)
    assert mode77["off_gain_77g_db"] == pytest.approx(20 * math.log10(0.04), abs=1e-4)


# out-of-band gain of the active path
@pytest.mark.parametrize("peak_first", [True, False])
def test_out_of_band_gain_of_each_mode(tmp_path, peak_first):
    rows = []
    for frequency, values in synthetic((4.0, 2.0)):
        values = dict(values)
        if 20e9 <= frequency <= 30e9 and not 24e9 <= frequency <= 24.25e9:
            # a lower pole of 8 at one point, 0.5 from the idle port
            high = frequency == (20e9 if peak_first else 30e9)
            values.update({"S_3_2": 8.0 if high else 3.0, "S_3_1": 0.5})
        if 24e9 <= frequency <= 24.25e9:
            values["S_3_2"] = 1.5 if (frequency == 24e9) == peak_first else 0.75
        rows.append((frequency, values))
    path = tmp_path / "out_of_band.dat"
    write_rows(path, rows)
    mode77 = figures("mode77", path)
    assert mode77["out_gain_24g_db"] == pytest.approx(20 * math.log10(1.5), abs=1e-4)
    assert mode77["out_peak_20_30g_db"] == pytest.approx(20 * math.log10(8.0), abs=1e-4)
    assert mode77["out_peak_20_30g_ghz"] == pytest.approx(20.0 if peak_first else 30.0, abs=1e-6)
    # S31 in the 77 GHz band is 0.01 of the S32 gains (4, then 2), not S32 itself
    assert figures("mode24", path)["out_gain_77g_db"] == pytest.approx(20 * math.log10(0.04), abs=1e-4)


def test_lower_pole_needs_a_fine_sweep(tmp_path):
    path = tmp_path / "coarse.dat"
    write_rows(path, [row for row in synthetic((4.0, 2.0)) if not (20e9 <= row[0] <= 30e9 and row[0] % 1e9)])
    assert refused("mode77", path)


# output match: S22 is S_3_3 of the output port, whatever the mode
def with_output_reflection(rows, s22):
    """Band rows get S_3_3 from s22 in band order, and a large reflection at the
    idle input (S_2_2 in the 24 GHz band, S_1_1 in the 77 GHz band)."""
    out, k24, k77 = [], 0, 0
    for frequency, values in rows:
        values = dict(values)
        if 24e9 <= frequency <= 24.25e9:
            values.update({"S_3_3": s22[k24], "S_2_2": 0.9})
            k24 += 1
        elif 77e9 <= frequency <= 81e9:
            values.update({"S_3_3": s22[k77], "S_1_1": 0.9})
            k77 += 1
        out.append((frequency, values))
    return out


@pytest.mark.parametrize("s22", [(0.5, 0.25), (0.25, 0.5)])
def test_s22_is_the_worst_output_reflection_in_either_order(tmp_path, s22):
    path = tmp_path / "s22.dat"
    write_rows(path, with_output_reflection(synthetic((4.0, 2.0)), s22))
    for mode in ("mode24", "mode77"):
        found = figures(mode, path)
        # the largest |S33| of the band, not the smallest (-12.04 dB)
        assert found["s22_max_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-4)
        # not the active input's S11 (at most 0.4, -7.96 dB) nor the idle input's (0.9, -0.92 dB)
        assert found["s11_max_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-4)


def test_s22_taken_from_the_wrong_port_is_seen(tmp_path):
    # S33 small, S11 and S22 large: an S22 read from either input port fails
    path = tmp_path / "matched_output.dat"
    write_rows(path, with_output_reflection(synthetic((4.0, 2.0)), (0.05, 0.1)))
    for mode in ("mode24", "mode77"):
        assert figures(mode, path)["s22_max_db"] == pytest.approx(-20.0, abs=1e-4)


@pytest.mark.parametrize("order", [0, 1])
def test_yield_needs_both_gains(tmp_path, order):
    good, poor = tmp_path / "good.dat", tmp_path / "poor.dat"
    write_rows(good, synthetic((5.0, 4.5)))
    write_rows(poor, synthetic((2.0, 4.5)))
    files = [(good, poor), (poor, good)][order]
    found = figures("yield", *files)
    assert found["both_gains_met"] == 0
    assert figures("yield", good, good)["both_gains_met"] == 1
    assert figures("yield", good, good)["s21_24_db"] == pytest.approx(20 * math.log10(4.5), abs=1e-4)


# broken input
def refused(*arguments):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "twoport.py"), *map(str, arguments)],
                          capture_output=True, text=True)
    return done.returncode != 0 and not done.stdout


def test_missing_file_fails(tmp_path):
    assert refused("mode24", tmp_path / "absent.dat")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    write_rows(path, synthetic((4.0, 2.0)))
    text = path.read_text().splitlines()
    text[5] = text[5].replace("e", "x", 3)
    path.write_text("\n".join(text))
    assert refused("mode24", path)


def test_truncated_row_fails(tmp_path):
    path = tmp_path / "short.dat"
    write_rows(path, synthetic((4.0, 2.0)))
    lines = path.read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:7])
    path.write_text("\n".join(lines))
    assert refused("mode77", path)


def test_empty_file_and_missing_band_fail(tmp_path):
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    assert refused("mode24", empty)
    sparse = tmp_path / "sparse.dat"
    write_rows(sparse, [row for row in synthetic((4.0, 2.0)) if not 23e9 < row[0] < 25e9])
    assert refused("mode24", sparse)


# stability sweep range
def decade_sweep(low, high, per_decade):
    """Points of ngspice's decade sweep, which stops at the last point at or below high."""
    points, frequency = [], low
    while frequency <= high * (1 + 1e-9):
        points.append(frequency)
        frequency *= 10 ** (1 / per_decade)
    return points


def with_wide_sweep(points):
    rows = [(f, {"S_3_1": 0.1, "S_3_2": 0.1, "S_1_3": 0.01, "S_2_3": 0.01}) for f in points]
    return rows + [row for row in synthetic((4.0, 2.0)) if 23e9 < row[0] < 25e9 or 76e9 < row[0] < 82e9]


def test_decade_sweep_short_of_110_ghz_is_refused(tmp_path):
    points = decade_sweep(1e9, 110e9, 40)
    assert points[-1] == pytest.approx(105.9e9, rel=1e-3)
    path = tmp_path / "short_sweep.dat"
    write_rows(path, with_wide_sweep(points))
    assert refused("mode24", path)
    assert refused("mode77", path)


def test_sweep_that_starts_above_1_ghz_is_refused(tmp_path):
    path = tmp_path / "late_sweep.dat"
    write_rows(path, with_wide_sweep(decade_sweep(1.1e9, 110e9, 40)))
    assert refused("mode24", path)


def test_sweep_with_both_ends_is_judged_at_110_ghz(tmp_path):
    # K falls below 1 only at the added 110 GHz point
    rows = with_wide_sweep(decade_sweep(1e9, 110e9, 40))
    rows.append((110e9, {"S_3_1": 3.0, "S_1_3": 0.3, "S_1_1": 0.5, "S_3_3": 0.5, "S_3_2": 0.1, "S_2_3": 0.01}))
    path = tmp_path / "full_sweep.dat"
    write_rows(path, rows)
    found = figures("mode24", path)
    expected, _ = twoport.rollett(0.5, 0.3, 3.0, 0.5)
    assert expected < 1
    assert found["k_min"] == pytest.approx(expected, rel=1e-4)
