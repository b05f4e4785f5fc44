"""Tests of tools/p1db_table.py on sweep logs with a known answer."""

import csv
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import p1db_table  # noqa: E402

LEVELS = [-40, -24, -22, -20, -18]
# gain falls by 0.2, 0.5, 0.8 and 1.4 dB: 1 dB is crossed a third of the way from -20 to -18 dBm
GAINS = {-40: 15.0, -24: 14.8, -22: 14.5, -20: 14.2, -18: 13.6}
IP1DB = -20 + 2 * (1.0 - 0.8) / (1.4 - 0.8)


def figures(gains=GAINS, ip1db=IP1DB, pout_offset=0.0):
    values = {}
    for dbm, gain in gains.items():
        name = p1db_table.level_name(dbm)
        values[f"gain_{name}_db"] = gain
        values[f"pout_{name}_dbm"] = round(dbm + gain + pout_offset, 6)
    if ip1db is not None:
        values["ip1db_dbm"] = round(ip1db, 6)
    return values


def write_corner(folder, corner, values=None, notes=(), sim_line=None, shown=4):
    """signoff sim's log, whose line shows the first few figures, and the run's own log."""
    values = figures() if values is None else values
    if sim_line is None:
        pairs = [f"{name}={value:.5g}" for name, value in values.items()]
        more = f" and {len(pairs) - shown} more" if len(pairs) > shown else ""
        sim_line = f"{p1db_table.BENCH} {corner}: " + ", ".join(pairs[:shown]) + more
    (folder / f"{corner}.log").write_text(sim_line + "\nNot a sign-off.\n")
    run = folder / corner / "spec" / "p1db_sweep" / corner
    run.mkdir(parents=True)
    (run / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items())
                                 + "".join(f"note: {note}\n" for note in notes))
    return run / "run.log"


def read(folder, corner="tt"):
    run_log = folder / corner / "spec" / "p1db_sweep" / corner / "run.log"
    return p1db_table.read_figures(folder / f"{corner}.log", run_log, corner)


def test_level_names_and_lists():
    assert p1db_table.level_name(-24) == "m24"
    assert p1db_table.level_name(3) == "p3"
    assert p1db_table.parse_levels("-40,-30:-27") == [-40, -30, -29, -28, -27]
    with pytest.raises(p1db_table.SweepError):
        p1db_table.parse_levels("-40,-20:-30")
    with pytest.raises(p1db_table.SweepError):
        p1db_table.parse_levels("-20,-40")
    with pytest.raises(p1db_table.SweepError):
        p1db_table.parse_levels("-40,x")


def test_known_sweep(tmp_path):
    write_corner(tmp_path, "tt")
    points, ip1db = p1db_table.corner_points(read(tmp_path), LEVELS)
    assert ip1db == pytest.approx(-19.3333, abs=1e-3)
    assert points[0] == (-40, -25.0, 15.0)
    assert [point[2] for point in points] == [GAINS[dbm] for dbm in LEVELS]


def test_tables_and_record(tmp_path):
    write_corner(tmp_path, "tt")
    write_corner(tmp_path, "ss_hot", {}, ["the transient stopped before the end of the last level, no figures"],
                 sim_line="p1db_sweep ss_hot: ngspice: Error: timestep too small; see run.log")
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "p1db_table.py"), str(tmp_path),
                           "--corners", "tt,ss_hot", "--levels=-40,-24,-22,-20,-18"], capture_output=True, text=True)
    assert done.returncode == 1
    assert "no input P1dB at ss_hot" in done.stderr
    with open(tmp_path / "table.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert [row["corner"] for row in rows] == ["tt"] * 5 + ["ss_hot"]
    assert float(rows[4]["pin_dbm"]) == -18 and float(rows[4]["gain_db"]) == 13.6
    assert float(rows[0]["ip1db_dbm"]) == pytest.approx(-19.333, abs=1e-3)
    assert rows[5]["pin_dbm"] == "" and "stopped before the end" in rows[5]["note"]
    record = (tmp_path / "record.rst").read_text()
    # output P1dB is the input P1dB plus the reference gain less 1 dB
    assert "-19.33" in record and "-5.33" in record
    assert "no figure (the transient stopped" in record


def test_sweep_without_compression_is_recorded(tmp_path):
    write_corner(tmp_path, "ff_hot", figures(ip1db=None), ["no compression of 1 dB up to -18 dBm, no ip1db_dbm"])
    results = p1db_table.collect(tmp_path, ["ff_hot"], LEVELS)
    points, ip1db, reason = results["ff_hot"]
    assert len(points) == 5 and ip1db is None
    assert "no compression" in reason


def test_figures_hidden_by_signoff_are_read_from_the_run(tmp_path):
    write_corner(tmp_path, "tt", shown=2)
    assert read(tmp_path) == figures()


def changed(name, value, values=None):
    values = dict(figures() if values is None else values)
    values[name] = value
    return values


@pytest.mark.parametrize("values, message", [
    ({name: value for name, value in figures().items() if name != "gain_m22_db"}, "no gain or output power at -22 dBm"),
    (changed("pout_m20_dbm", -11.6), "does not match the gain"),
    (changed("ip1db_dbm", -21.3333), "not where the gain falls"),
    (changed("ip1db_dbm", -12), "outside the swept levels"),
    (changed("pout_m16_dbm", -3, changed("gain_m16_db", 13)), "levels outside the list"),
])
def test_inconsistent_sweeps_fail(tmp_path, values, message):
    write_corner(tmp_path, "tt", values, shown=20)
    with pytest.raises(p1db_table.SweepError, match=message):
        p1db_table.corner_points(read(tmp_path), LEVELS)


@pytest.mark.parametrize("edit, message", [
    (lambda run, sim: run.write_text(run.read_text().replace("gain_m24_db = 14.8", "gain_m24_db = abc")), "not a number"),
    (lambda run, sim: run.write_text(run.read_text().replace("gain_m24_db = 14.8", "gain_m24_db = nan")), "not finite"),
    (lambda run, sim: run.write_text(run.read_text() + "gain_m24_db = 14.8\n"), "printed twice"),
    (lambda run, sim: run.write_text(run.read_text().replace("gain_m40_db = 15.0", "gain_m40_db = 16.0")),
     "not the 15 that signoff printed"),
    (lambda run, sim: sim.write_text(sim.read_text() * 2), "2 figure lines"),
    (lambda run, sim: sim.write_text("nothing\n"), "0 figure lines"),
    (lambda run, sim: run.unlink(), "cannot read"),
])
def test_garbled_logs_fail(tmp_path, edit, message):
    run_log = write_corner(tmp_path, "tt")
    edit(run_log, tmp_path / "tt.log")
    with pytest.raises(p1db_table.SweepError, match=message):
        read(tmp_path)


def test_missing_log_is_a_failed_corner(tmp_path):
    results = p1db_table.collect(tmp_path, ["tt"], LEVELS)
    assert results["tt"][0] == [] and "cannot read" in results["tt"][2]
