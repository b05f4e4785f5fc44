"""Tests of the measurement and fitting code of tools/model_bench.py."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

STEP = 250e-15
BAND = np.linspace(77e9, 81e9, 9)


def analog_db(frequencies, f0, gain_db, q):
    s = 2j * math.pi * np.asarray(frequencies)
    w0 = 2 * math.pi * f0
    response = 10 ** (gain_db / 20) * (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)
    return 20 * np.log10(np.abs(response))


def test_band_pass_peaks_at_f0_with_its_gain():
    assert model_bench.band_pass_db([78.6e9], 78.6e9, 15.0, 4.0, STEP)[0] == pytest.approx(15.0, abs=1e-9)


def test_band_pass_half_power_width_is_f0_over_q():
    f0, q = 79e9, 5.0
    frequencies = np.linspace(60e9, 100e9, 400001)
    above = frequencies[model_bench.band_pass_db(frequencies, f0, 0.0, q, STEP) > -10 * math.log10(2)]
    # The bilinear transform narrows it by 0.3 percent at 0.25 ps
    assert above[-1] - above[0] == pytest.approx(f0 / q, rel=5e-3)


def test_band_pass_matches_analog_response_in_band():
    gains = model_bench.band_pass_db(BAND, 80.3e9, 17.0, 4.5, STEP)
    assert np.max(np.abs(gains - analog_db(BAND, 80.3e9, 17.0, 4.5))) < 0.01


def test_fit_returns_known_band_pass():
    gains = model_bench.band_pass_db(BAND, 80.7e9, 17.3, 4.6, STEP)
    f0, gain, q = model_bench.fit_band_pass(BAND, gains, STEP, (60e9, 100e9))
    assert f0 == pytest.approx(80.7e9, rel=1e-3)
    assert gain == pytest.approx(17.3, abs=0.01)
    assert q == pytest.approx(4.6, rel=0.01)


def test_fit_of_lower_band_from_wide_span():
    span = np.linspace(20e9, 28e9, 17)
    gains = model_bench.band_pass_db(span, 25.4e9, 21.5, 3.2, STEP)
    f0, gain, q = model_bench.fit_band_pass(span, gains, STEP, (18e9, 30e9))
    assert (f0, gain, q) == pytest.approx((25.4e9, 21.5, 3.2), rel=1e-3)


def test_fit_of_non_second_order_response_holds_error_small():
    # A tilt that no band-pass has exactly, like the transistors' load
    gains = model_bench.band_pass_db(BAND, 81.5e9, 18.0, 5.0, STEP) + 0.3 * ((BAND - 79e9) / 2e9) ** 2
    f0, gain, q = model_bench.fit_band_pass(BAND, gains, STEP, (60e9, 100e9))
    error = np.max(np.abs(model_bench.band_pass_db(BAND, f0, gain, q, STEP) - gains))
    assert error < 0.1


@pytest.mark.parametrize("wrong", ["gain_sign", "gain_double", "q_double", "reversed"])
def test_fit_catches_a_wrong_model(wrong):
    gains = model_bench.band_pass_db(BAND, 80.7e9, 17.3, 4.6, STEP)
    f0, gain, q = model_bench.fit_band_pass(BAND, gains, STEP, (60e9, 100e9))
    if wrong == "gain_sign":
        gain = -gain
    elif wrong == "gain_double":
        gain += 20 * math.log10(2)
    elif wrong == "q_double":
        q *= 2
    model = model_bench.band_pass_db(BAND, f0, gain, q, STEP)
    if wrong == "reversed":
        model = model[::-1]
    assert model_bench.worst_gap(gains, model) > 0.7


def test_fit_refuses_too_few_or_non_finite_points():
    with pytest.raises(BenchError):
        model_bench.fit_band_pass(BAND[:2], [10.0, 11.0], STEP, (60e9, 100e9))
    with pytest.raises(BenchError):
        model_bench.fit_band_pass(BAND, [10.0] * 8 + [math.nan], STEP, (60e9, 100e9))


def test_worst_gap_in_both_orders():
    reference = np.array([10.0, 12.0, 14.0])
    assert model_bench.worst_gap(reference, np.array([10.2, 11.3, 14.1])) == pytest.approx(0.7)
    assert model_bench.worst_gap(reference, np.array([10.2, 12.1, 14.9])) == pytest.approx(0.9)
    assert model_bench.worst_gap(np.array([10.2, 11.3, 14.1]), reference) == pytest.approx(0.7)
    assert model_bench.worst_gap(reference, np.array([9.0, 12.0, 14.0])) == pytest.approx(1.0)


def test_worst_gap_refuses_unequal_or_non_finite():
    with pytest.raises(BenchError):
        model_bench.worst_gap([1.0, 2.0], [1.0])
    with pytest.raises(BenchError):
        model_bench.worst_gap([1.0, 2.0], [1.0, math.inf])


def exponential(tau, delay=0.0, start=10e-9, initial=0.0, final=4e-3, stop=600e-9):
    times = np.arange(0, stop, 1e-9)
    rising = np.clip(times - start - delay, 0, None)
    values = np.where(times >= start + delay, final + (initial - final) * np.exp(-rising / tau), initial)
    return times, values


@pytest.mark.parametrize("initial, final", [(0.0, 4e-3), (4e-3, 1e-3)])
def test_settle_tau_of_first_order_step_both_ways(initial, final):
    times, values = exponential(20e-9, initial=initial, final=final)
    tau, start_value, end_value = model_bench.settle_tau(times, values, 10e-9, (0, 10e-9), (350e-9, 400e-9))
    assert tau == pytest.approx(20e-9, rel=0.01)
    assert (start_value, end_value) == pytest.approx((initial, final), rel=1e-6, abs=1e-12)


def test_settle_tau_counts_a_delay_into_the_settling_time():
    times, values = exponential(20e-9, delay=39.12e-9)
    tau, _, _ = model_bench.settle_tau(times, values, 10e-9, (0, 10e-9), (350e-9, 400e-9))
    assert tau == pytest.approx(30e-9, rel=0.01)


def test_settle_tau_ignores_what_follows_its_span():
    times, values = exponential(20e-9)
    values = np.where(times > 400e-9, 0.0, values)
    tau, _, _ = model_bench.settle_tau(times, values, 10e-9, (0, 10e-9), (350e-9, 400e-9))
    assert tau == pytest.approx(20e-9, rel=0.01)


def test_settle_tau_refuses_unsettled_or_flat():
    times, values = exponential(200e-9)
    with pytest.raises(BenchError):
        model_bench.settle_tau(times, values, 10e-9, (0, 10e-9), (350e-9, 400e-9))
    with pytest.raises(BenchError):
        model_bench.settle_tau(times, np.ones_like(times), 10e-9, (0, 10e-9), (350e-9, 400e-9))


def test_read_s21_gives_decibels(tmp_path):
    path = tmp_path / "s21.dat"
    path.write_text(" frequency S_3_2 S_3_2\n 7.7e10 3.0 4.0\n 7.8e10 -0.5 0.0\n")
    frequencies, gains = model_bench.read_s21(path)
    assert list(frequencies) == [77e9, 78e9]
    assert gains == pytest.approx([20 * math.log10(5), 20 * math.log10(0.5)])


@pytest.mark.parametrize("text", ["", " frequency S_3_2 S_3_2\n 7.7e10 3.0\n 7.8e10 1.0 0.0\n",
                                  " frequency S_3_2 S_3_2\n 7.7e10 3.0 nan\n 7.8e10 1.0 0.0\n",
                                  " frequency S_3_2 S_3_2\n 7.7e10 3.0 x4\n 7.8e10 1.0 0.0\n"])
def test_read_s21_refuses_garbled(tmp_path, text):
    path = tmp_path / "s21.dat"
    path.write_text(text)
    with pytest.raises(BenchError):
        model_bench.read_s21(path)


def test_read_s21_refuses_missing_file(tmp_path):
    with pytest.raises(BenchError):
        model_bench.read_s21(tmp_path / "none.dat")


def test_read_model_gains_in_tone_order(tmp_path):
    tones = [(77, 77e9, 0.01), (24, 24e9, 0.01)]
    path = tmp_path / "model_s21.txt"
    path.write_text("77 7.700000000e+10 16.5\n24 2.400000000e+10 21.25\n")
    assert list(model_bench.read_model_gains(path, tones)) == [16.5, 21.25]


@pytest.mark.parametrize("text", ["77 7.700000000e+10 16.5\n",
                                  "77 7.700000000e+10 16.5\n24 2.500000000e+10 21.25\n",
                                  "77 7.700000000e+10 nan\n24 2.400000000e+10 21.25\n",
                                  "77 7.700000000e+10 16.5 1\n24 2.400000000e+10 21.25\n"])
def test_read_model_gains_refuses_garbled(tmp_path, text):
    path = tmp_path / "model_s21.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        model_bench.read_model_gains(path, [(77, 77e9, 0.01), (24, 24e9, 0.01)])


def test_figures_reads_name_value_lines():
    log = "note: something\nip1db_dbm = -17.25\nstep77_ps = 0.39\ngarbled = x\n"
    assert model_bench.figures(log) == {"ip1db_dbm": -17.25, "step77_ps": 0.39}


PARAMETERS = {"f0_77_ghz": 80.78, "gain_77_db": 18.67, "q_77": 5.887, "nf_77_db": 5.848,
              "f0_24_ghz": 25.52, "gain_24_db": 19.93, "q_24": 5.466, "nf_24_db": 3.026,
              "ip1db_dbm": -20.04, "tau_band_ns": 17.39, "tau_pd_ns": 154.5}


def test_read_model_parameters_gives_every_fitted_parameter(tmp_path):
    path = tmp_path / "model_parameters.txt"
    path.write_text("".join(f"{name} {value:.9e}\n" for name, value in PARAMETERS.items()))
    held = model_bench.read_model_parameters(path)
    assert list(held) == model_bench.FITTED
    assert all(math.isclose(held[name], value) for name, value in PARAMETERS.items())


@pytest.mark.parametrize("change", ["drop", "twice", "unknown", "nan", "word", "extra"])
def test_read_model_parameters_refuses_garbled(tmp_path, change):
    lines = [f"{name} {value:.9e}" for name, value in PARAMETERS.items()]
    if change == "drop":
        lines.pop(3)
    elif change == "twice":
        lines.append(lines[0])
    elif change == "unknown":
        lines.append("rapp_p 2.0")
    elif change == "nan":
        lines[0] = "f0_77_ghz nan"
    elif change == "word":
        lines[0] = "f0_77_ghz high"
    else:
        lines[0] += " 1"
    path = tmp_path / "model_parameters.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        model_bench.read_model_parameters(path)


def test_read_model_parameters_refuses_missing_file(tmp_path):
    with pytest.raises(BenchError):
        model_bench.read_model_parameters(tmp_path / "none.txt")


def test_defaults_against_fit_takes_each_band_and_the_worst_level():
    defaults = dict(PARAMETERS, nf_77_db=6.62, ip1db_dbm=-19.72, tau_band_ns=16.1)
    fit_gains = np.array([18.0, 18.5, 19.0, 19.5, 19.9])
    default_gains = fit_gains + np.array([-0.4, 0.2, 0.1, 3.3, -3.45])
    figures = model_bench.defaults_against_fit(PARAMETERS, defaults, fit_gains, default_gains, 3)
    assert math.isclose(figures["default_gain_gap_77g_db"], 0.4)
    assert math.isclose(figures["default_gain_gap_24g_db"], 3.45)
    assert math.isclose(figures["default_gain_gap_db"], 3.45)
    assert math.isclose(figures["default_level_gap_db"], 6.62 - 5.848)
    assert math.isclose(figures["default_tau_gap_pct"], 100 * (1 - 16.1 / 17.39))


def test_defaults_equal_to_the_fit_give_no_gap():
    gains = np.array([18.0, 18.5, 19.9])
    figures = model_bench.defaults_against_fit(PARAMETERS, dict(PARAMETERS), gains, gains.copy(), 2)
    assert all(value == 0 for value in figures.values())
