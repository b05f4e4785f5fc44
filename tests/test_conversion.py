import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import conversion  # noqa: E402

F_RF, F_LO, F_IF = 79e9, 19.5e9, 1e9


def uneven_time(stop, step, seed):
    """Paced points with a jitter of their own, so that two runs never share a grid."""
    rng = np.random.default_rng(seed)
    steps = step * (0.6 + 0.4 * rng.random(int(stop / step * 1.5) + 10))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop + step]


def write_run(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return str(path)


def runs(tmp_path, if_amp=0.1, port_impedance=complex(30, -20), leak=(1e-3, 3e-3, 2e-4), rf_amp=0.02,
         stage=None, stop=2.2e-9):
    """Two runs of a mixer whose IF and RF follow the RF sign and whose LO
    harmonics, ripple and slow drift do not."""
    paths = []
    for index, sign in enumerate((1, -1)):
        t = uneven_time(stop, 1 / (32 * F_RF), seed=index + 1)
        drift = 0.05 * (1 - np.exp(-t / 3e-9))
        ripple = 0.01 * np.cos(2 * math.pi * 2 * F_LO * t)
        ifload = sign * if_amp * np.cos(2 * math.pi * F_IF * t + 0.3) + drift + ripple
        current = sign * rf_amp * np.cos(2 * math.pi * F_RF * t)
        phasor = port_impedance * rf_amp
        port = sign * (phasor.real * np.cos(2 * math.pi * F_RF * t) - phasor.imag * np.sin(2 * math.pi * F_RF * t))
        for order, volts in zip((1, 2, 4), leak):
            port = port + volts * np.sin(2 * math.pi * order * F_LO * t + order)
        columns = {"time": t, "v(ifload)": ifload, "v(port)": port, "i(vport)": current}
        if stage is not None:
            columns["v(rfout)"] = sign * stage(t) * np.cos(2 * math.pi * F_RF * t)
        paths.append(write_run(tmp_path / f"run{index}.dat", columns))
    return paths


def figures(argv):
    return dict(conversion.report(conversion.parse(argv)))


def common(first, second, windows="1.0e-9:2.0e-9", levels="-30"):
    return [first, second, "--f-rf", str(F_RF), "--f-lo", str(F_LO), "--f-if", str(F_IF),
            "--windows", windows, f"--source-dbm={levels}"]


def test_known_gain_match_and_leak(tmp_path):
    first, second = runs(tmp_path)
    result = figures(common(first, second) + ["--port", "v(port)"])
    expected_gain = 20 * math.log10(2 * 0.1 / conversion.amplitude(-30))
    assert result["conversion_gain_db"] == pytest.approx(expected_gain, abs=0.01)
    reflection = (complex(30, -20) - 50) / (complex(30, -20) + 50)
    assert result["match_db"] == pytest.approx(20 * math.log10(abs(reflection)), abs=0.01)
    admittance = 1 / complex(30, -20)
    assert result["input_r_ohm"] == pytest.approx(1 / admittance.real, rel=1e-3)
    assert result["input_c_ff"] == pytest.approx(admittance.imag / (2 * math.pi * F_RF) * 1e15, rel=1e-3)
    assert result["lo_leak_1_dbm"] == pytest.approx(conversion.dbm_of(1e-3), abs=0.05)
    assert result["lo_leak_2_dbm"] == pytest.approx(conversion.dbm_of(3e-3), abs=0.05)
    assert result["lo_leak_dbm"] == pytest.approx(conversion.dbm_of(3e-3), abs=0.05)


def test_capacitive_port_has_positive_capacitance(tmp_path):
    # 100 ohm in parallel with 50 fF at 79 GHz
    admittance = complex(0.01, 2 * math.pi * F_RF * 50e-15)
    first, second = runs(tmp_path, port_impedance=1 / admittance)
    result = figures(common(first, second) + ["--port", "v(port)"])
    assert result["input_r_ohm"] == pytest.approx(100, rel=1e-3)
    assert result["input_c_ff"] == pytest.approx(50, rel=1e-3)


def test_worst_leak_in_both_orders(tmp_path):
    first, second = runs(tmp_path, leak=(5e-3, 1e-3, 2e-4))
    one = figures(common(first, second) + ["--port", "v(port)"])
    first, second = runs(tmp_path, leak=(2e-4, 1e-3, 5e-3))
    other = figures(common(first, second) + ["--port", "v(port)"])
    assert one["lo_leak_dbm"] == pytest.approx(conversion.dbm_of(5e-3), abs=0.05)
    assert other["lo_leak_dbm"] == pytest.approx(conversion.dbm_of(5e-3), abs=0.05)
    assert one["lo_leak_1_dbm"] > one["lo_leak_4_dbm"]
    assert other["lo_leak_4_dbm"] > other["lo_leak_1_dbm"]


def test_runs_swapped_give_the_same_gain(tmp_path):
    first, second = runs(tmp_path, if_amp=0.05)
    straight = figures(common(first, second))
    swapped = figures(common(second, first))
    assert straight["conversion_gain_db"] == pytest.approx(swapped["conversion_gain_db"], abs=1e-6)


def test_partial_window_with_close_frequencies(tmp_path):
    # 24 GHz band: IF 100 MHz fitted over half its period, 4 f_LO only 100 MHz from the RF
    f_rf, f_lo, f_if = 24.1e9, 6e9, 0.1e9
    paths = []
    for index, sign in enumerate((1, -1)):
        t = uneven_time(6.2e-9, 1 / (32 * f_rf), seed=index + 7)
        ifload = sign * 0.08 * np.sin(2 * math.pi * f_if * t + 1.0) + 0.02 * (1 - np.exp(-t / 50e-9))
        port = sign * 0.01 * np.cos(2 * math.pi * f_rf * t) + 2e-3 * np.cos(2 * math.pi * 4 * f_lo * t)
        current = sign * 2e-4 * np.cos(2 * math.pi * f_rf * t)
        paths.append(write_run(tmp_path / f"p{index}.dat",
                               {"time": t, "v(ifload)": ifload, "v(port)": port, "i(vport)": current}))
    argv = [*paths, "--f-rf", str(f_rf), "--f-lo", str(f_lo), "--f-if", str(f_if),
            "--windows", "1e-9:6e-9", "--source-dbm", "-30", "--port", "v(port)"]
    result = figures(argv)
    assert result["conversion_gain_db"] == pytest.approx(20 * math.log10(2 * 0.08 / conversion.amplitude(-30)), abs=0.02)
    assert result["lo_leak_4_dbm"] == pytest.approx(conversion.dbm_of(2e-3), abs=0.05)
    assert result["match_db"] < -40


def test_compression_margin(tmp_path):
    # levels of 1.2 ns each: the chain gain falls 0.5 dB a level from the third, the stage's 0.25 dB
    levels = [-40.0, -26.0, -24.0, -22.0, -20.0]
    chain_drop = [0, 0.1, 0.6, 1.1, 1.6]
    stage_drop = [0, 0.05, 0.3, 0.55, 1.3]
    span = 1.2e-9
    paths = []
    for index, sign in enumerate((1, -1)):
        t = uneven_time(len(levels) * span, 1 / (32 * F_RF), seed=index + 3)
        level = np.minimum((t // span).astype(int), len(levels) - 1)
        source = np.array([conversion.amplitude(value) for value in levels])[level]
        chain = source / 2 * 10 ** ((10 - np.array(chain_drop)[level]) / 20)
        stage = source / 2 * 10 ** ((17 - np.array(stage_drop)[level]) / 20)
        columns = {"time": t,
                   "v(ifload)": sign * chain * np.cos(2 * math.pi * F_IF * t),
                   "v(rfout)": sign * stage * np.cos(2 * math.pi * F_RF * t)}
        paths.append(write_run(tmp_path / f"c{index}.dat", columns))
    windows = ",".join(f"{k * span + 0.2e-9}:{k * span + 1.2e-9}" for k in range(len(levels)))
    argv = [*paths, "--f-rf", str(F_RF), "--f-lo", str(F_LO), "--f-if", str(F_IF), "--windows", windows,
            "--source-dbm=" + ",".join(str(value) for value in levels), "--stage-output", "v(rfout)"]
    result = figures(argv)
    assert result["conversion_gain_db"] == pytest.approx(10, abs=0.01)
    assert result["stage_gain_db"] == pytest.approx(17, abs=0.01)
    assert result["ip1db_dbm"] == pytest.approx(-24 + 2 * (1 - 0.6) / 0.5, abs=0.02)
    assert result["stage_ip1db_dbm"] == pytest.approx(-22 + 2 * (1 - 0.55) / 0.75, abs=0.02)
    assert result["p1db_margin_db"] == pytest.approx(result["ip1db_dbm"] - result["stage_ip1db_dbm"], abs=1e-9)
    assert result["p1db_margin_db"] < 0


def test_no_compression_gives_no_margin(tmp_path):
    assert conversion.interpolated_p1db([-40, -26, -24], [10, 9.9, 9.8]) is None
    assert conversion.interpolated_p1db([-40, -26, -24], [10, 8.5, 8.0]) is None
    assert conversion.interpolated_p1db([-40, -26, -24], [10, 9.5, 8.5]) == pytest.approx(-25.0)


def test_garbled_and_missing_inputs_fail(tmp_path, capsys):
    first, second = runs(tmp_path)
    bad = tmp_path / "bad.dat"
    bad.write_text("time v(ifload)\n1e-12 0.1\nnot numbers\n")
    assert conversion.main(common(first, str(bad))) == 1
    assert conversion.main(common(first, str(tmp_path / "none.dat"))) == 1
    assert conversion.main(common(first, second) + ["--port", "v(nowhere)"]) == 1
    assert conversion.main(common(first, second, windows="3e-9:4e-9")) == 1
    assert conversion.main(common(first, second, levels="-30,-20")) == 1
    wrong_if = [first, second, "--f-rf", str(F_RF), "--f-lo", str(F_LO), "--f-if", "2e9",
                "--windows", "1e-9:2e-9", "--source-dbm", "-30"]
    assert conversion.main(wrong_if) == 1
    assert "Error" in capsys.readouterr().err
