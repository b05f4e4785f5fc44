"""Tests of tools/plot_datasheet.py: readers refuse bad input, plots come from good input."""

import csv
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import plot_datasheet  # noqa: E402
from touchstone import NAMES  # noqa: E402

CORNERS = plot_datasheet.CORNERS


def write_sp(path, frequencies):
    lines = [" frequency " + " ".join(f"{name} {name}" for name in NAMES)]
    for frequency in frequencies:
        lines.append(f" {frequency:.10e} " + " ".join("0.1 -0.2" for _ in NAMES))
    path.write_text("\n".join(lines) + "\n")


def write_nf(path, start):
    path.write_text(" frequency nf\n" + "".join(f" {start + k * 1e8:.10e} {3 + 0.1 * k:.4f}\n" for k in range(5)))


def run_folder(root):
    for corner in CORNERS:
        for bench, frequencies in (("sp24", [1e9, 24e9, 24.1e9, 24.25e9, 110e9]), ("sp77", [1e9, 77e9, 79e9, 81e9, 110e9])):
            folder = root / "spec" / bench / corner
            folder.mkdir(parents=True)
            write_sp(folder / "sp.dat", frequencies)
        for bench, start in (("noise24", 24e9), ("noise77", 77e9)):
            folder = root / "spec" / bench / corner
            folder.mkdir(parents=True)
            write_nf(folder / "nf.dat", start)


def write_sweep(path, rows):
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["corner", "pin_dbm", "pout_dbm", "gain_db", "ip1db_dbm", "note"])
        table.writerows(rows)


def good_sweep(path):
    rows = []
    for corner in CORNERS[:3]:
        rows += [[corner, pin, pin + 15 - 0.1 * (pin + 30), 15 - 0.1 * (pin + 30), -20, ""] for pin in (-30, -25, -20, -15)]
    rows.append(["ff_hot", "", "", "", "", "the transient stopped before the end of the last level, no figures"])
    write_sweep(path, rows)


def test_plots_from_good_input(tmp_path):
    run_folder(tmp_path / "run")
    good_sweep(tmp_path / "table.csv")
    out = tmp_path / "img"
    assert plot_datasheet.main([str(tmp_path / "run"), "--sweep", str(tmp_path / "table.csv"), "--out", str(out)]) == 0
    for name in ("sparams_24mode.png", "sparams_77mode.png", "noise.png", "compression.png"):
        image = plot_datasheet.plt.imread(out / name)
        assert image.shape[0] <= 500 and image.shape[1] <= 800


def test_sweep_reader_keeps_corners_and_their_p1db(tmp_path):
    good_sweep(tmp_path / "table.csv")
    curves = plot_datasheet.read_sweep(tmp_path / "table.csv")
    assert curves["tt"]["ip1db"] == -20.0
    assert [point[0] for point in curves["ss_hot"]["points"]] == [-30, -25, -20, -15]
    assert curves["ff_hot"]["points"] == []


@pytest.mark.parametrize("rows, message", [
    ([["tt", "-30", "abc", "15", "", ""]], "not a number"),
    ([["tt", "-30", "-15", "15", "", ""], ["tt", "-31", "-16", "15", "", ""]], "do not rise"),
    ([["nokit", "-30", "-15", "15", "", ""]], "unknown corner"),
    ([["tt", "", "", "", "", "no figures"]], "no corner has figures"),
    ([], "not a table"),
])
def test_garbled_sweep_fails(tmp_path, rows, message):
    write_sweep(tmp_path / "table.csv", rows)
    with pytest.raises(plot_datasheet.PlotError, match=message):
        plot_datasheet.read_sweep(tmp_path / "table.csv")


@pytest.mark.parametrize("text, message", [
    (" frequency nf\n 7.7e10 6.1\n 7.8e10 x\n", "not a number"),
    (" 7.7e10 6.1\n", "before the header"),
    (" frequency nf\n 7.8e10 6.1\n 7.7e10 6.2\n", "does not rise"),
    (" frequency nf\n 7.7e10 nan\n", "finite"),
    (" frequency nf\n", "no data rows"),
])
def test_garbled_noise_fails(tmp_path, text, message):
    (tmp_path / "nf.dat").write_text(text)
    with pytest.raises(plot_datasheet.PlotError, match=message):
        plot_datasheet.read_nf(tmp_path / "nf.dat")


def test_missing_input_fails(tmp_path, capsys):
    run_folder(tmp_path / "run")
    good_sweep(tmp_path / "table.csv")
    (tmp_path / "run" / "spec" / "noise77" / "ss_hot" / "nf.dat").unlink()
    assert plot_datasheet.main([str(tmp_path / "run"), "--sweep", str(tmp_path / "table.csv"),
                                "--out", str(tmp_path / "img")]) == 1
    assert "no nf.dat of noise77 at ss_hot" in capsys.readouterr().err
    assert plot_datasheet.main([str(tmp_path / "none"), "--sweep", str(tmp_path / "table.csv"),
                                "--out", str(tmp_path / "img")]) == 1


def test_two_runs_of_one_bench_fail(tmp_path):
    run_folder(tmp_path / "a")
    run_folder(tmp_path / "b")
    with pytest.raises(plot_datasheet.PlotError, match="2 files sp.dat of sp24 at tt"):
        plot_datasheet.find([tmp_path / "a", tmp_path / "b"], "sp24", "tt", "sp.dat")


def test_runs_of_planted_faults_are_passed_over(tmp_path):
    run_folder(tmp_path / "run")
    fault = tmp_path / "run" / "faults" / "load_c1_short" / "run" / "spec" / "sp24" / "tt"
    fault.mkdir(parents=True)
    (fault / "sp.dat").write_text("a broken copy\n")
    found = plot_datasheet.find([tmp_path / "run"], "sp24", "tt", "sp.dat")
    assert found == tmp_path / "run" / "spec" / "sp24" / "tt" / "sp.dat"


def test_garbled_sp_data_fails(tmp_path):
    run_folder(tmp_path / "run")
    good_sweep(tmp_path / "table.csv")
    (tmp_path / "run" / "spec" / "sp77" / "tt" / "sp.dat").write_text(" frequency S_1_1 S_1_1\n 1e9 0.1 0.2\n")
    assert plot_datasheet.main([str(tmp_path / "run"), "--sweep", str(tmp_path / "table.csv"),
                                "--out", str(tmp_path / "img")]) == 1
