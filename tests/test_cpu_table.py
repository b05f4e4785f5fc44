"""Tests of tools/cpu_table.py on made-up run folders."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import cpu_table  # noqa: E402
import signoff_run  # noqa: E402


def write_run(folder, bench, where, text, fault=None, name="run.log"):
    spec = folder / "spec" if fault is None else folder / "faults" / fault / "run" / "spec"
    path = spec / bench / where / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"gain_db = 9.5\n{text}")


def rows_of(capsys, argv):
    status = cpu_table.main(argv)
    out = capsys.readouterr()
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in out.out.splitlines()[2:]]
    return status, rows, out.err


def test_sums_and_totals(tmp_path, capsys):
    # unequal figures, so that a sum in the wrong place shows
    write_run(tmp_path, "sp77", "tt", "bench_cpu_s = 30\n")
    write_run(tmp_path, "sp77", "ss_cold_sample_2", "bench_cpu_s = 10\n")
    write_run(tmp_path, "sp77", "ss_cold_sample_10", "bench_cpu_s = 2\n")
    write_run(tmp_path, "model", "tt", "bench_cpu_s = 600\n", name="command.log")
    write_run(tmp_path, "sp77", "tt", "bench_cpu_s = 6\n", fault="load_c1_short")
    folder = str(tmp_path)
    status, rows, _ = rows_of(capsys, [folder])
    assert status == 0
    assert rows == [
        [folder, "rows", "model", "tt", "600.0", "10.0"],
        [folder, "rows", "model", "total", "600.0", "10.0"],
        [folder, "rows", "sp77", "ss_cold, 2 samples", "12.0", "0.2"],
        [folder, "rows", "sp77", "tt", "30.0", "0.5"],
        [folder, "rows", "sp77", "total", "42.0", "0.7"],
        [folder, "fault load_c1_short", "sp77", "tt", "6.0", "0.1"],
        [folder, "fault load_c1_short", "sp77", "total", "6.0", "0.1"],
        [folder, "total", "", "", "648.0", "10.8"],
        ["total", "", "", "", "648.0", "10.8"],
    ]


def test_grand_total_of_two_folders(tmp_path, capsys):
    write_run(tmp_path / "a", "sp77", "tt", "bench_cpu_s = 90\n")
    write_run(tmp_path / "b", "sp77", "tt", "bench_cpu_s = 30\n")
    status, rows, _ = rows_of(capsys, [str(tmp_path / "a"), str(tmp_path / "b")])
    assert status == 0
    assert rows[2][4:] == ["90.0", "1.5"] and rows[5][4:] == ["30.0", "0.5"]
    assert rows[-1] == ["total", "", "", "", "120.0", "2.0"]


def test_missing_figure_is_listed_and_fails(tmp_path, capsys):
    write_run(tmp_path, "sp77", "tt", "bench_cpu_s = 30\n")
    write_run(tmp_path, "sp77", "ss_cold_sample_1", "bench_cpu_s = 5\n")
    write_run(tmp_path, "sp77", "ss_cold_sample_2", "")
    write_run(tmp_path, "sp77", "ff_hot", "bench_cpu_s = abc\n")
    status, rows, err = rows_of(capsys, [str(tmp_path)])
    assert status == 1
    assert [row[3:5] for row in rows[:4]] == [["ff_hot", "no figure"], ["ss_cold, 1 sample", "5.0"],
                                              ["ss_cold_sample_2", "no figure"], ["tt", "30.0"]]
    assert rows[4][3:] == ["total", "at least 35.0", "at least 0.6"]
    assert rows[-1][4] == "at least 35.0"
    assert "ss_cold_sample_2/run.log: no bench_cpu_s" in err and "not a number" in err


def test_rst_list_table(tmp_path, capsys):
    write_run(tmp_path, "sp77", "tt", "bench_cpu_s = 30\n")
    assert cpu_table.main([str(tmp_path), "--rst"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2:5] == [".. list-table::", "   :header-rows: 1", ""]
    assert lines[5:7] == ["   * - Folder", "     - Runs"]
    assert lines[11:17] == [f"   * - {tmp_path}", "     - rows", "     - sp77", "     - tt", "     - 30.0", "     - 0.5"]


def test_folder_without_runs_fails(tmp_path, capsys):
    write_run(tmp_path / "a", "sp77", "tt", "bench_cpu_s = 30\n")
    write_run(tmp_path / "b", "sp77", "tt", "bench_cpu_s = 30\n", fault="load_c1_short")
    assert cpu_table.main([str(tmp_path / "a"), str(tmp_path / "b")]) == 2
    out = capsys.readouterr()
    assert out.out == "" and "no bench runs" in out.err
    assert cpu_table.main([str(tmp_path / "absent")]) == 2


def test_an_infinite_figure_beside_the_cpu_figure_is_no_concern(tmp_path):
    # the planted start-up fault prints settle_us = inf, which the bench means
    log = tmp_path / "spec" / "startup" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("settle_us = inf\nbench_cpu_s = 3.5\n")
    seconds, problems = cpu_table.read_seconds(signoff_run.bench_runs(tmp_path))
    assert seconds == [(None, "startup", "tt", 3.5)]
    assert problems == []
