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
name = "model_defaults"
figure = "model.default_gain_gap_db"
max = 0.05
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
    rows = datasheet_table.read_rows(write(tmp_path, "dasl.limits.toml", LIMITS))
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


def test_rows_of_the_model_defaults_name_the_fit(tmp_path):
    line = table_of(tmp_path, "model_defaults,tt,0.004,dB,s\n")["model_defaults"]
    assert line[-2] == datasheet_table.DEFAULTS_SOURCE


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


MODEL_LOG = """first_pass_supply_24_ma = 8.3
f0_77_ghz = 81.635
gain_77_db = 18.321
q_77 = 6.0186
nf_77_db = 6.6245
f0_24_ghz = 25.296
gain_24_db = 22.623
q_24 = 4.3875
nf_24_db = 2.7892
tau_band_ns = 16.131
tau_pd_ns = 153.92
gain_error_77g_db = 0.002995
gain_error_24g_db = 0.02244
ip1db_dbm = -19.719
"""


def test_model_parameters_by_corner(tmp_path):
    log = write(tmp_path, "command.log", MODEL_LOG)
    other = write(tmp_path, "other.log", MODEL_LOG.replace("81.635", "76.629"))
    logs = {"tt": datasheet_table.read_model_log(log), "ss_hot": datasheet_table.read_model_log(other)}
    table = {line[0]: line for line in datasheet_table.model_table(logs)}
    assert table["f0_77_ghz"][2:6] == ["81.64", "", "76.63", ""]
    assert table["ip1db_dbm"][2] == "-19.72"
    assert table["tau_pd_ns"][-1] == "ns"


def test_model_log_missing_or_garbled_fails(tmp_path):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_model_log(str(tmp_path / "absent.log"))
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_model_log(write(tmp_path, "short.log", MODEL_LOG.replace("ip1db_dbm = -19.719\n", "")))
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_model_log(write(tmp_path, "bad.log", MODEL_LOG.replace("16.131", "fast")))
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_model_log(write(tmp_path, "nan.log", MODEL_LOG.replace("16.131", "nan")))


def test_rows_outside_the_limits_file_are_own(tmp_path):
    write(tmp_path, "dasl.limits.toml", LIMITS)
    config = write(tmp_path, "dasl.toml", f'include = "{tmp_path}/dasl.limits.toml"\n' + """
[[spec]]
name = "match"
figure = "sp.s22_db"
max = -7
""")
    rows = datasheet_table.read_rows(config)
    records = datasheet_table.read_values(write(tmp_path, "values.csv", HEADER + "match,tt,-9,dB,s\ngain,tt,9,dB,s\n"), "x")
    names = [line[0] for line in datasheet_table.build(rows, records, set())]
    assert names == ["gain", "match (own)"]


def out_of_band_run(tmp_path, values):
    """A run folder with the post.log of sp24 and sp77 at every corner; values[corner] scales the figures."""
    for corner in datasheet_table.CORNERS:
        scale = values[corner]
        folder = tmp_path / "spec" / "sp77" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"s21_min_db = 16.5\nout_gain_24g_db = {20 * scale}\n"
                                         f"out_peak_20_30g_db = {21 * scale}\nout_peak_20_30g_ghz = {25 + scale}\n")
        folder = tmp_path / "spec" / "sp24" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"s21_min_db = 21.7\nout_gain_77g_db = {-10 * scale}\n")
    return tmp_path


def test_out_of_band_gain_by_corner(tmp_path):
    run = out_of_band_run(tmp_path, {"tt": 1, "ss_cold": 2, "ss_hot": 3, "ff_hot": 4})
    table = datasheet_table.out_of_band_table(run)
    assert [line[0] for line in table] == [about for _, _, about, _ in datasheet_table.OUT_OF_BAND]
    assert table[0][1:] == ["20", "40", "60", "80", "dB"]
    assert table[1][1:5] == ["21", "42", "63", "84"]
    assert table[2][1:5] == ["26", "27", "28", "29"]
    # the 24 GHz mode's figure comes from sp24, not sp77
    assert table[3][1:] == ["-10", "-20", "-30", "-40", "dB"]
    text = datasheet_table.format_out_of_band_rst(table, "the test run")
    assert "--out-of-band from the test run" in text


def test_out_of_band_gain_missing_fails(tmp_path):
    run = out_of_band_run(tmp_path, {corner: 1 for corner in datasheet_table.CORNERS})
    post = run / "spec" / "sp77" / "ss_hot" / "post.log"
    post.write_text(post.read_text().replace("out_peak_20_30g_db", "out_peak_db"))
    with pytest.raises(datasheet_table.TableError, match="no out_peak_20_30g_db"):
        datasheet_table.out_of_band_table(run)
    (run / "spec" / "sp24" / "ff_hot" / "post.log").unlink()
    post.write_text(post.read_text().replace("out_peak_db", "out_peak_20_30g_db"))
    with pytest.raises(datasheet_table.TableError, match="cannot read"):
        datasheet_table.out_of_band_table(run)
