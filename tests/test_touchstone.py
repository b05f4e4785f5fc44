"""Tests of tools/touchstone.py: layout of the three-port file and the sp.dat reader."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import touchstone  # noqa: E402

NAMES = touchstone.NAMES


def known_matrix(frequency):
    """Every entry different, so that a transposed or shifted entry shows."""
    scale = frequency / 1e9
    return [complex(0.1 * (row + 1) + 0.01 * (column + 1) + scale, -(row * 3 + column + 1) * 0.001 * scale)
            for row in range(3) for column in range(3)]


def sp_dat(sweeps, names=NAMES):
    header = " frequency " + " ".join(f"{name} {name}" for name in names)
    lines = []
    for frequencies in sweeps:
        lines.append(header)
        for frequency in frequencies:
            matrix = dict(zip(NAMES, known_matrix(frequency)))
            words = [f"{frequency:.10e}"] + [f"{part:.10e}" for name in names for part in (matrix[name].real, matrix[name].imag)]
            lines.append(" " + " ".join(words))
    return "\n".join(lines) + "\n"


# The sweeps of the sp benches, coarser: a wide decade sweep with 110 GHz,
# 20 to 30 GHz with both edges of the 24 GHz band, and 77 to 110 GHz
SWEEPS = [[10 ** (9 + k / 10) for k in range(21)] + [110e9],
          [20e9 + 0.25e9 * k for k in range(41)],
          [77e9 + 1e9 * k for k in range(34)]]


def bench_post(folder, mode="77"):
    """post.log as the bench writes it, from twoport.py on the run's sp.dat."""
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "twoport.py"), f"mode{mode}", str(folder / "sp.dat")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    (folder / "post.log").write_text(done.stdout)


def cells_spice(folder):
    (folder / "cells.spice").write_text(
        "* The cells of bench sp77\n* cascode77, extracted by Magic\n.subckt cascode77 a\n.ends\n"
        "* output_buffer\n.subckt output_buffer a\n.ends\n")
    (folder / "run.sp").write_text("* run at tt, 1.5 V, 27 C\n.include cells.spice\n")
    (folder / "run.log").write_text("second_pass_supply_ma = 9.7\n")


def generate(folder, text, post=True):
    (folder / "sp.dat").write_text(text)
    cells_spice(folder)
    if post:
        bench_post(folder)
    return subprocess.run([sys.executable, str(ROOT / "tools" / "touchstone.py"), str(folder), str(folder / "out.s3p"),
                           "--mode", "77", "--corner", "tt"], capture_output=True, text=True)


def test_known_matrix_written_row_by_row_and_read_back(tmp_path):
    touchstone.write(tmp_path / "out.s3p", [(f, known_matrix(f)) for f in (1e9, 2e9)], ["a comment"])
    text = (tmp_path / "out.s3p").read_text()
    data = [line for line in text.splitlines() if line.strip() and not line.startswith(("!", "#"))]

    # three lines a frequency: the frequency and S11 S12 S13, then S21 S22 S23, then S31 S32 S33
    assert len(data) == 6
    first = [float(word) for word in data[0].split()]
    second = [float(word) for word in data[1].split()]
    matrix = known_matrix(1e9)
    assert first[0] == 1e9
    assert first[1:] == pytest.approx([part for entry in matrix[0:3] for part in (entry.real, entry.imag)])
    assert second == pytest.approx([part for entry in matrix[3:6] for part in (entry.real, entry.imag)])
    assert first[3] == pytest.approx(matrix[1].real)
    assert first[3] != pytest.approx(matrix[3].real)

    rows = touchstone.read(tmp_path / "out.s3p")
    assert [frequency for frequency, _ in rows] == [1e9, 2e9]
    for frequency, entries in rows:
        assert entries == pytest.approx(known_matrix(frequency), rel=1e-9)


def test_whole_run_written_and_read_back_by_the_twoport_check(tmp_path):
    done = generate(tmp_path, sp_dat(SWEEPS))
    assert done.returncode == 0, done.stderr
    rows = touchstone.read(tmp_path / "out.s3p")
    assert len(rows) == len({f for sweep in SWEEPS for f in sweep})
    assert "s21_min_db" in done.stdout and "k_min" in done.stdout


def test_file_whose_figures_are_not_the_bench_s_is_refused(tmp_path):
    (tmp_path / "sp.dat").write_text(sp_dat(SWEEPS))
    bench_post(tmp_path)
    post = (tmp_path / "post.log").read_text().splitlines()
    name, value = post[0].split(" = ")
    assert name == "s21_min_db"
    post[0] = f"{name} = {float(value) + 0.01:.6g}"
    (tmp_path / "post.log").write_text("\n".join(post) + "\n")
    done = generate(tmp_path, sp_dat(SWEEPS), post=False)
    assert done.returncode == 1
    assert "s21_min_db" in done.stderr and "from the bench" in done.stderr
    assert not (tmp_path / "out.s3p").exists()


def test_missing_bench_figures_are_refused(tmp_path):
    done = generate(tmp_path, sp_dat(SWEEPS), post=False)
    assert done.returncode == 1
    assert "post.log" in done.stderr


def test_header_names_ports_mode_corner_source_and_generator(tmp_path):
    assert generate(tmp_path, sp_dat(SWEEPS)).returncode == 0
    lines = (tmp_path / "out.s3p").read_text().splitlines()
    option = [line for line in lines if line.startswith("#")]
    assert option == ["# HZ S RI R 50"]
    comments = "\n".join(line for line in lines[:lines.index(option[0])])
    assert all(line.startswith("!") for line in lines[:lines.index(option[0])])
    assert "1 rfin24, 2 rfin77, 3 rfout" in comments
    assert "77 GHz mode" in comments and "corner tt (tt, 1.5 V, 27 C)" in comments
    assert "extracted layout of cascode77, schematic of output_buffer" in comments
    assert "tools/touchstone.py" in comments
    assert "band sweep's point is kept" in comments


def test_wrapping_of_larger_matrices():
    lines = touchstone.data_lines(1e9, [complex(k, 0) for k in range(36)], ports=6)
    # each row of six pairs: four on its first line, two on its second
    assert [len(line.split()) for line in lines] == [9, 4] + [8, 4] * 5
    assert float(lines[2].split()[0]) == 6.0


def test_sweeps_merged_in_order_with_duplicates_dropped(tmp_path):
    path = tmp_path / "sp.dat"
    path.write_text(sp_dat([[1e9, 30e9, 80e9], [24e9, 24.1e9], [77e9, 80e9, 81e9]]))
    rows = touchstone.read_sweeps(path)
    assert [frequency for frequency, _ in rows] == [1e9, 24e9, 24.1e9, 30e9, 77e9, 80e9, 81e9]


def with_band_point_scaled(scale):
    """sp.dat of a wide sweep and a band sweep meeting at 2 GHz, the band's S32 scaled."""
    lines = sp_dat([[1e9, 2e9], [2e9]]).splitlines()
    words = lines[-1].split()
    column = 1 + 2 * NAMES.index("S_3_2")
    words[column] = f"{float(words[column]) * scale:.10e}"
    lines[-1] = " ".join(words)
    return "\n".join(lines) + "\n", float(words[column])


def test_duplicate_within_the_tolerance_keeps_the_band_point(tmp_path):
    path = tmp_path / "sp.dat"
    text, band_value = with_band_point_scaled(1 + 1e-5)
    path.write_text(text)
    rows = dict(touchstone.read_sweeps(path))
    assert list(rows) == [1e9, 2e9]
    assert rows[2e9][NAMES.index("S_3_2")].real == band_value
    assert rows[2e9][NAMES.index("S_3_2")].real != known_matrix(2e9)[NAMES.index("S_3_2")].real


def test_duplicate_with_other_values_fails(tmp_path):
    path = tmp_path / "sp.dat"
    path.write_text(with_band_point_scaled(1 + 1e-2)[0])
    with pytest.raises(touchstone.TouchstoneError, match="again with other values"):
        touchstone.read_sweeps(path)


def test_falling_frequency_in_a_sweep_fails(tmp_path):
    done = generate(tmp_path, sp_dat([[2e9, 1e9]]), post=False)
    assert done.returncode == 1
    assert "does not rise" in done.stderr
    assert not (tmp_path / "out.s3p").exists()


def test_repeated_frequency_in_a_sweep_fails(tmp_path):
    path = tmp_path / "sp.dat"
    path.write_text(sp_dat([[1e9, 1e9]]))
    with pytest.raises(touchstone.TouchstoneError, match="does not rise"):
        touchstone.read_sweeps(path)


def test_missing_column_fails(tmp_path):
    done = generate(tmp_path, sp_dat([[1e9]], names=[name for name in NAMES if name != "S_2_3"]), post=False)
    assert done.returncode == 1
    assert "S_2_3" in done.stderr


@pytest.mark.parametrize("text", ["", " frequency S_1_1 S_1_1\n", "1e9 0.1 0.2\n"])
def test_empty_or_headless_data_fails(tmp_path, text):
    assert generate(tmp_path, text, post=False).returncode == 1


def test_garbled_number_fails(tmp_path):
    text = sp_dat([[1e9, 2e9]]).replace("2.0000000000e+09", "2.0000000000e+O9")
    done = generate(tmp_path, text, post=False)
    assert done.returncode == 1
    assert "not a number" in done.stderr


def test_missing_run_files_fail(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "touchstone.py"), str(tmp_path), str(tmp_path / "out.s3p"),
                           "--mode", "24", "--corner", "tt"], capture_output=True, text=True)
    assert done.returncode == 1
    assert "cannot read" in done.stderr


def test_run_without_corner_title_fails(tmp_path):
    (tmp_path / "sp.dat").write_text(sp_dat([[1e9]]))
    cells_spice(tmp_path)
    (tmp_path / "run.sp").write_text("* some deck\n")
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "touchstone.py"), str(tmp_path), str(tmp_path / "out.s3p"),
                           "--mode", "24", "--corner", "tt"], capture_output=True, text=True)
    assert done.returncode == 1
    assert "names no corner" in done.stderr


def test_run_with_an_error_line_fails(tmp_path):
    (tmp_path / "sp.dat").write_text(sp_dat([[1e9]]))
    cells_spice(tmp_path)
    (tmp_path / "run.log").write_text("Error: supply current of the second pass differs from the transient's\n")
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "touchstone.py"), str(tmp_path), str(tmp_path / "out.s3p"),
                           "--mode", "24", "--corner", "tt"], capture_output=True, text=True)
    assert done.returncode == 1
    assert "supply current of the second pass" in done.stderr
    assert not (tmp_path / "out.s3p").exists()


def test_reader_refuses_a_short_row(tmp_path):
    path = tmp_path / "out.s3p"
    touchstone.write(path, [(1e9, known_matrix(1e9))], ["a comment"])
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:-2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(touchstone.TouchstoneError, match="the layout needs 6"):
        touchstone.read(path)
