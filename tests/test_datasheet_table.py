import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))

import datasheet_table  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
LIMITS = """
[[spec]]
name = "gain"
figure = "sp.gain_db"
min = 8
unit = "dB"

[[spec]]
name = "noise"
figure = "noise.nf_db"
max = 7
unit = "dB"

[[spec]]
name = "model_error"
figure = "model.error_db"
max = 1
unit = "dB"

[[spec]]
name = "paths"
figure = "idle.paths"
min = 1
max = 1
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def table_of(tmp_path, values, pending=""):
    rows = datasheet_table.read_rows(write(tmp_path, "limits.toml", LIMITS))
    records = datasheet_table.read_values(write(tmp_path, "values.csv", HEADER + values), "extracted core")
    return {line[0]: line for line in datasheet_table.build(rows, records, pending)}


def test_worst_of_a_min_row_in_both_orders(tmp_path):
    for values in ("gain,tt,16.5,dB,s\ngain,ss_hot,9.5,dB,s\n", "gain,ss_hot,9.5,dB,s\ngain,tt,16.5,dB,s\n"):
        line = table_of(tmp_path, values)["gain"]
        assert line[2:7] == ["16.5", "", "9.5", "", "ss_hot"]
        assert float(line[7]) == pytest.approx(1.5)
        assert line[-1] == "met"


def test_worst_of_a_max_row_in_both_orders(tmp_path):
    for values in ("noise,tt,6.5,dB,s\nnoise,ss_hot,9.25,dB,s\n", "noise,ss_hot,9.25,dB,s\nnoise,tt,6.5,dB,s\n"):
        line = table_of(tmp_path, values, pending={"noise"})["noise"]
        assert line[6] == "ss_hot"
        assert float(line[7]) == pytest.approx(-2.25)
        assert line[-1] == "missed, pending"


def test_miss_off_the_pending_list_says_so(tmp_path):
    line = table_of(tmp_path, "noise,tt,7.5,dB,s\n")["noise"]
    assert line[-1] == "missed"


def test_row_with_both_limits(tmp_path):
    line = table_of(tmp_path, "paths,tt,1,,s\npaths,ff_hot,2,,s\n")["paths"]
    assert line[1] == "= 1"
    assert line[6] == "ff_hot"
    assert float(line[7]) == pytest.approx(-1)


def test_model_rows_name_the_model(tmp_path):
    line = table_of(tmp_path, "model_error,tt,0.25,dB,s\n")["model_error"]
    assert line[-2] == datasheet_table.MODEL_SOURCE
    assert table_of(tmp_path, "gain,tt,10,dB,s\n")["gain"][-2] == "extracted core"


def test_conditions_and_samples_keep_their_corner(tmp_path):
    line = table_of(tmp_path, 'gain,"ss_cold, mean of 40 samples",9,dB,s\ngain,tt temp=125,12,dB,s\n')["gain"]
    assert line[2] == "12" and line[3] == "9"


def test_pending_keys_with_two_colons_only(tmp_path):
    path = write(tmp_path, "pending", "dasl:spec:nf_77g   reason\nmodel_fault   reason\n# comment\n")
    assert datasheet_table.read_pending(path) == {"nf_77g"}
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_pending(str(tmp_path / "absent"))


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(str(tmp_path / "absent.csv"), "x")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(write(tmp_path, "bad.csv", "name;value\nx;1\n"), "x")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(write(tmp_path, "nan.csv", HEADER + "gain,tt,nan,dB,s\n"), "x")
    with pytest.raises(datasheet_table.TableError):
        table_of(tmp_path, "gain,nocorner,9,dB,s\n")
    with pytest.raises(datasheet_table.TableError):
        table_of(tmp_path, "unknown_row,tt,9,dB,s\n")
