import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import mixer_records as mr  # noqa: E402


def run_folder(root, bench, where, f_rf, lines):
    folder = root / bench / "spec" / bench / where
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* deck\n.param f_rf=79g f_lo=19.5g\n.param f_rf={f_rf}\n")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_figures_and_frequency_of_each_run(tmp_path):
    run_folder(tmp_path, "mixer_band77", "tt", "77e9", ["conversion_gain_db = 3.5", "bench_cpu_s = 50"])
    run_folder(tmp_path, "mixer_band24", "tt", "24.1g", ["conversion_gain_db = 9.0", "bench_cpu_s = 80",
                                                         "note: the last line is not a figure = x"])
    records = mr.runs(tmp_path)
    assert [(bench, f_rf) for bench, _, f_rf, _ in records] == [("mixer_band24", 24.1e9), ("mixer_band77", 77e9)]
    assert records[0][3] == {"conversion_gain_db": 9.0, "bench_cpu_s": 80.0}
    points = mr.band_points(records)
    assert points["mixer_band77"] == [(77e9, 3.5)]
    assert "| mixer_band24 | tt | 24.10 | 9 |" in mr.table(records)


def test_unfinished_and_missing_runs_fail(tmp_path, capsys):
    assert mr.main([str(tmp_path)]) == 1
    run_folder(tmp_path, "chain_sweep", "tt", "79e9", ["conversion_gain_db = 20"])
    assert mr.main([str(tmp_path)]) == 1
    assert "did not finish" in capsys.readouterr().err


def test_a_band_without_figures_cannot_be_plotted(tmp_path):
    run_folder(tmp_path, "mixer_band77", "tt", "79e9", ["conversion_gain_db = 4", "bench_cpu_s = 50"])
    with pytest.raises(mr.RecordError):
        mr.plot(mr.band_points(mr.runs(tmp_path)), str(tmp_path / "p.png"))


def test_unknown_unit_fails():
    with pytest.raises(mr.RecordError):
        mr.rf_frequency(".param f_rf=79x\n")
