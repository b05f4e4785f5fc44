import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import mixer_noise as mn  # noqa: E402

F_LO = 19.5e9
K = mn.BOLTZMANN


def windows(width, peak, points=20000, periods=2, offset=0.0):
    """Rectangular conduction windows at both crossings of each LO period."""
    time = np.linspace(0, periods / F_LO, points)
    phase = (time * 2 * F_LO + offset) % 1.0
    return time, np.where(phase < width * 2 * F_LO, peak, 0.0)


def test_constant_conductance_is_a_resistor():
    # always on, a tiny source: the node's noise is 4 k T / G
    time = np.linspace(0, 2 / F_LO, 2000)
    g = np.full_like(time, 1e-3)
    figures = mn.estimate(time, g, F_LO, 1e-12, 1e-6, 300.0)
    assert figures["hold_noise_v2_hz"] == pytest.approx(4 * K * 300.0 / 1e-3, rel=1e-3)
    assert figures["hold_resistance_ohm"] == pytest.approx(1e3, rel=1e-3)
    # no sampling, so almost nothing converts from 4 f_LO
    assert figures["conversion_emf_db"] < -30


def test_ideal_sampler_holds_kt_over_c_for_half_a_period():
    # full reset in each 0.5 ps window: kT/C held for half an LO period, and
    # the RF taken at the same phase at both crossings converts almost whole
    time, g = windows(0.5e-12, 0.2)
    figures = mn.estimate(time, g, F_LO, 10e-15, 1e-3, 290.0)
    held = 2 * (0.5 / F_LO) * K * 290.0 / 10e-15
    assert figures["hold_noise_v2_hz"] == pytest.approx(held, rel=0.06)
    assert -0.45 < figures["conversion_emf_db"] < 0.05
    assert figures["window_fraction"] == pytest.approx(2 * 0.5e-12 * F_LO, rel=0.05)


def test_conversion_does_not_follow_the_window_phase():
    # the RF phase at the windows is free, since its best phase is taken
    time, g = windows(1e-12, 0.5)
    aligned = mn.estimate(time, g, F_LO, 20e-15, 20.0, 300.0)
    for offset in (0.125, 0.3, 0.55):
        time, g = windows(1e-12, 0.5, offset=offset)
        shifted = mn.estimate(time, g, F_LO, 20e-15, 20.0, 300.0)
        assert shifted["conversion_emf_db"] == pytest.approx(aligned["conversion_emf_db"], abs=0.05)


def test_source_noise_alone_sets_the_floor():
    # a noiseless switch (0 K) and a quick, full sampling: the source folds
    # from every band, so the DSB figure sits well above 0 dB
    time, g = windows(2e-12, 1.0)
    quiet = mn.estimate(time, g, F_LO, 50e-15, 20.0, 1e-9)
    warm = mn.estimate(time, g, F_LO, 50e-15, 20.0, 300.0)
    assert quiet["nf_dsb_db"] > 3
    assert warm["nf_dsb_db"] > quiet["nf_dsb_db"]


def test_if_amplifier_noise_adds_in_both_orders():
    time, g = windows(3e-12, 0.05)
    base = mn.estimate(time, g, F_LO, 200e-15, 20.0, 300.0)
    voltage = mn.estimate(time, g, F_LO, 200e-15, 20.0, 300.0, e_noise=2e-9)
    current = mn.estimate(time, g, F_LO, 200e-15, 20.0, 300.0, i_noise=2e-12)
    assert voltage["nf_dsb_db"] > base["nf_dsb_db"]
    assert current["nf_dsb_db"] > base["nf_dsb_db"]
    expected = 10 * math.log10(1 + 4e-18 / base["hold_noise_v2_hz"])
    assert voltage["nf_dsb_db"] - base["nf_dsb_db"] == pytest.approx(expected, abs=1e-3)
    assert voltage["share_if_amplifier"] == pytest.approx(4e-18 / (4e-18 + base["hold_noise_v2_hz"]), rel=1e-6)


def test_bad_inputs_fail(tmp_path, capsys):
    garbled = tmp_path / "g.txt"
    garbled.write_text("time conductance\n0 1e-3\nx y\n")
    assert mn.main([str(garbled), "--f-lo", "19.5e9", "--c-hold", "1e-13", "--r-source", "20"]) == 1
    short = tmp_path / "s.txt"
    short.write_text("".join(f"{k * 1e-13} 1e-3\n" for k in range(40)))
    assert mn.main([str(short), "--f-lo", "19.5e9", "--c-hold", "1e-13", "--r-source", "20"]) == 1
    off = tmp_path / "o.txt"
    off.write_text("".join(f"{k * 1e-13} 0\n" for k in range(1000)))
    assert mn.main([str(off), "--f-lo", "19.5e9", "--c-hold", "1e-13", "--r-source", "20"]) == 1
    assert mn.main([str(tmp_path / "none.txt"), "--f-lo", "19.5e9", "--c-hold", "1e-13", "--r-source", "20"]) == 1
    assert "Error" in capsys.readouterr().err


def test_a_lower_measured_conversion_raises_the_transient_figure():
    time, g = windows(3e-12, 0.05)
    plain = mn.estimate(time, g, F_LO, 200e-15, 20.0, 300.0)
    model = mn.estimate(time, g, F_LO, 200e-15, 20.0, 300.0, measured_db=0.0)["conversion_ideal_source_model_db"]
    slower = mn.estimate(time, g, F_LO, 200e-15, 20.0, 300.0, measured_db=model - 4.0)
    assert slower["conversion_shortfall_db"] == pytest.approx(4.0, abs=1e-9)
    assert slower["nf_dsb_transient_db"] == pytest.approx(plain["nf_dsb_db"] + 4.0, abs=1e-9)


def test_load_conductance_lowers_the_hold_resistance():
    time, g = windows(3e-12, 0.05)
    free = mn.estimate(time, g, F_LO, 200e-15, 20.0, 300.0)
    loaded = mn.estimate(time, g, F_LO, 200e-15, 20.0, 300.0, g_load=1e-3)
    assert loaded["hold_resistance_ohm"] == pytest.approx(1 / (1 / free["hold_resistance_ohm"] + 1e-3), rel=0.05)
    assert loaded["conversion_emf_db"] < free["conversion_emf_db"]
