import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))

import results_table  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
MIXED = "* The cells of bench {bench}\n* cascode77, extracted by Magic\n.subckt cascode77 a\n.ends\n* output_buffer\n"
SCHEMATIC = "* The cells of bench {bench}\n* cascode77\n.subckt cascode77 a\n.ends\n* output_buffer\n"


def write(tmp_path, bench, text, cells=MIXED, corners=("tt",)):
    """values.csv of one signoff sim of a bench, with the cells.spice of each of its runs."""
    spec = tmp_path / bench / "spec"
    for corner in corners:
        (spec / bench / corner).mkdir(parents=True, exist_ok=True)
        if cells is not None:
            (spec / bench / corner / "cells.spice").write_text(cells.format(bench=bench))
    path = spec / "values.csv"
    path.write_text(text)
    return str(path)


def test_corners_land_in_their_columns(tmp_path):
    path = write(tmp_path, "sp77", HEADER + "s21_77g,ss_hot,10.25,dB,schematic\ns21_77g,tt,19.75,dB,schematic\n",
                 corners=("tt", "ss_hot"))
    line = results_table.format_table(results_table.read_values([path])).splitlines()[2]
    assert line == ("| s21_77g | 19.75 |  | 10.25 |  |  | dB | "
                    "extracted layout of cascode77, schematic of output_buffer |")


def test_source_follows_the_run_not_the_netlist_column(tmp_path):
    # values.csv says "schematic" for both, the runs' cells.spice tell them apart
    mixed = write(tmp_path, "sp24", HEADER + "s21_24g,tt,21.76,dB,schematic\n")
    plain = write(tmp_path, "startup", HEADER + "startup,tt,1.46,us,schematic\n", cells=SCHEMATIC)
    table = results_table.read_values([mixed, plain])
    assert table["s21_24g"]["tt"][2] == "extracted layout of cascode77, schematic of output_buffer"
    assert table["startup"]["tt"][2] == "schematic of every cell (cascode77, output_buffer)"


def test_model_rows_name_the_model(tmp_path):
    path = write(tmp_path, "model", HEADER + "model_gain_77g,tt,0.003,dB,schematic\n")
    source = results_table.read_values([path])["model_gain_77g"]["tt"][2]
    assert source == "SystemVerilog model against the extracted layout of cascode77, schematic of output_buffer"


def test_rows_from_two_files_merge(tmp_path):
    first = write(tmp_path / "a", "startup", HEADER + "startup,tt,1.46,us,schematic\n")
    second = write(tmp_path / "b", "startup", HEADER + "startup,ff_hot,1.26,us,schematic\n", corners=("ff_hot",))
    table = results_table.read_values([first, second])
    assert table["startup"]["tt"][0] == 1.46
    assert table["startup"]["ff_hot"][0] == 1.26


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        results_table.read_values([str(tmp_path / "absent.csv")])


def test_run_without_cells_or_of_two_netlists_fails(tmp_path):
    with pytest.raises(ValueError, match="no run with a cells.spice"):
        results_table.read_values([write(tmp_path, "idle", HEADER + "power_24mode,tt,12.5,mW,schematic\n", cells=None)])
    path = write(tmp_path, "sp77", HEADER + "s21_77g,tt,16.5,dB,schematic\n", corners=("tt", "ss_hot"))
    (pathlib.Path(path).parent / "sp77" / "ss_hot" / "cells.spice").write_text(SCHEMATIC.format(bench="sp77"))
    with pytest.raises(ValueError, match="other netlists"):
        results_table.read_values([path])
    empty = write(tmp_path, "large", HEADER + "vce_peak,tt,1.4,V,schematic\n", cells="* nothing here\n")
    with pytest.raises(ValueError, match="no cell named"):
        results_table.read_values([empty])


def test_garbled_file_fails(tmp_path):
    with pytest.raises(ValueError):
        results_table.read_values([write(tmp_path, "a", "name;value\nx;1\n")])
    with pytest.raises(ValueError):
        results_table.read_values([write(tmp_path, "b", HEADER + "s21_77g,tt,high,dB,schematic\n")])
