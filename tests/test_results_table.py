import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))

import results_table  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_corners_land_in_their_columns(tmp_path):
    path = write(tmp_path, "values.csv", HEADER + "s21_77g,ss_hot,10.25,dB,schematic\ns21_77g,tt,19.75,dB,schematic\n")
    line = results_table.format_table(results_table.read_values([path])).splitlines()[2]
    assert line == "| s21_77g | 19.75 |  | 10.25 |  |  | dB | schematic |"


def test_rows_from_two_files_merge(tmp_path):
    first = write(tmp_path, "a.csv", HEADER + "startup,tt,1.46,us,schematic\n")
    second = write(tmp_path, "b.csv", HEADER + "startup,ff_hot,1.26,us,schematic\n")
    table = results_table.read_values([first, second])
    assert table["startup"]["tt"][0] == 1.46
    assert table["startup"]["ff_hot"][0] == 1.26


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        results_table.read_values([str(tmp_path / "absent.csv")])


def test_garbled_file_fails(tmp_path):
    with pytest.raises(ValueError):
        results_table.read_values([write(tmp_path, "bad.csv", "name;value\nx;1\n")])
    with pytest.raises(ValueError):
        results_table.read_values([write(tmp_path, "nan.csv", HEADER + "s21_77g,tt,high,dB,schematic\n")])
