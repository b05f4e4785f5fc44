"""Tests of tools/signoff_run.py on made-up run folders."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import signoff_run  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
SUMMARY = "sp77 tt: s21_min_db=19.883, s11_max_db=-21.674, k_min=14.867 and 12 more\nNot a sign-off.\n"
RUN_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
  supply_ma = 5.0569365834e+00
v(out) = 3
note: the second pass ran at the first pass's bias
load_cap_ff = 8.9387349712e+01
bench_cpu_s = 12.5
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_values_known_records(tmp_path):
    path = write(tmp_path / "values.csv", HEADER + 'gain,"ss_cold, mean of 40 samples",9.5,dB,layout\ngain,tt,16.25,dB,schematic\n')
    records = signoff_run.read_values(path)
    assert records == [("gain", "ss_cold, mean of 40 samples", 9.5, "dB", "layout"), ("gain", "tt", 16.25, "dB", "schematic")]
    assert records[1].value == 16.25 and records[0].netlist == "layout"


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("name;value\nx;1\n", "not a values.csv"),
    (HEADER + "gain,tt,high,dB,s\n", "not a number"),
    (HEADER + "gain,tt,nan,dB,s\n", "not finite"),
    (HEADER + "gain,tt\n", "not a number"),
    (HEADER, "no figures"),
])
def test_values_garbled_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    if text is not None:
        write(path, text)
    with pytest.raises(signoff_run.RunError, match=message):
        signoff_run.read_values(path)


def test_summary_shortened_line(tmp_path):
    path = write(tmp_path / "sp77.tt.log", SUMMARY)
    assert signoff_run.summary_figures(path, "sp77", "tt") == {"s21_min_db": 19.883, "s11_max_db": -21.674, "k_min": 14.867}
    assert signoff_run.summary_figures(write(tmp_path / "one.log", "sp77 tt: k_min=2\n"), "sp77", "tt") == {"k_min": 2.0}


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("sp77 tt: ngspice: Error: Transient op failed, timestep too small; see run.log\n", "run gave no figures"),
    ("sp77 ss_hot: k_min=1\n", "0 figure lines"),
    (SUMMARY + SUMMARY, "2 figure lines"),
    ("sp77 tt: k_min=abc\n", "not a number"),
    ("sp77 tt: k_min=nan\n", "is nan"),
])
def test_summary_garbled_fails(tmp_path, text, message):
    path = tmp_path / "sp77.tt.log"
    if text is not None:
        write(path, text)
    with pytest.raises(signoff_run.RunError, match=message):
        signoff_run.summary_figures(path, "sp77", "tt")


def test_log_figures_and_notes(tmp_path):
    path = write(tmp_path / "run.log", RUN_LOG)
    assert signoff_run.log_figures(path) == {"supply_ma": 5.0569365834, "load_cap_ff": 89.387349712, "bench_cpu_s": 12.5}
    assert signoff_run.log_notes(path) == ["the second pass ran at the first pass's bias"]
    assert signoff_run.log_notes(tmp_path / "absent.log") == []


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("12.5", "fast"), "not a number"),
    (lambda text: text.replace("12.5", "nan"), "not finite"),
    (lambda text: text.replace("12.5", "-inf"), "not finite"),
    (lambda text: text + "supply_ma = 5.1\n", "printed twice"),
])
def test_log_garbled_fails(tmp_path, edit, message):
    path = write(tmp_path / "run.log", edit(RUN_LOG))
    with pytest.raises(signoff_run.RunError, match=message):
        signoff_run.log_figures(path)
    with pytest.raises(signoff_run.RunError, match="cannot read"):
        signoff_run.log_figures(tmp_path / "absent.log")


def test_bench_runs_rows_then_faults(tmp_path):
    write(tmp_path / "spec" / "values.csv", HEADER)
    write(tmp_path / "spec" / "sp77" / "tt" / "run.log", RUN_LOG)
    write(tmp_path / "spec" / "model" / "ss_cold_sample_7" / "command.log", RUN_LOG)
    write(tmp_path / "faults" / "load_c1_short" / "run" / "spec" / "sp77" / "tt_temp_125" / "run.log", RUN_LOG)
    write(tmp_path / "faults" / "broken_build" / "build.log", "")
    assert signoff_run.bench_runs(tmp_path) == [
        (None, "model", "ss_cold_sample_7", tmp_path / "spec" / "model" / "ss_cold_sample_7" / "command.log"),
        (None, "sp77", "tt", tmp_path / "spec" / "sp77" / "tt" / "run.log"),
        ("load_c1_short", "sp77", "tt_temp_125",
         tmp_path / "faults" / "load_c1_short" / "run" / "spec" / "sp77" / "tt_temp_125" / "run.log"),
    ]


def test_bench_run_without_log_fails(tmp_path):
    write(tmp_path / "spec" / "sp77" / "tt" / "cells.spice", "")
    with pytest.raises(signoff_run.RunError, match="no run.log or command.log"):
        signoff_run.bench_runs(tmp_path)


def test_command_log_wins_over_the_simulators_run_log(tmp_path):
    # a command bench such as bias_loop leaves ngspice's run.log beside its command.log
    write(tmp_path / "spec" / "bias_loop" / "tt" / "run.log", "ngspice output\n")
    write(tmp_path / "spec" / "bias_loop" / "tt" / "command.log", RUN_LOG)
    [(fault, bench, where, log)] = signoff_run.bench_runs(tmp_path)
    assert (fault, bench, where, log.name) == (None, "bias_loop", "tt", "command.log")
