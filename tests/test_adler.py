"""The Adler pair model (model/ilo_pair.va) and its fit"""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import adler  # noqa: E402

BASE = dict(f_tone=8.1e9, f0_det=8.1e9, f0_ref=8.1e9, k_hz_per_af=20e3, fl_det=30e6, fl_ref=40e6,
            fl_det_acq=150e6, fl_ref_acq=160e6, phi_port=0.0, kpd=0.25, vph_off=0.0, tau=5e-9)


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return adler.compile_model(str(tmp_path_factory.mktemp("osdi")))


def test_known_injection_ratio_gives_adler_phase(osdi, tmp_path):
    # Detuning half the lock range: 30 deg exactly; a quarter the other way: -14.4775 deg.
    # +750 aF at 20 kHz/aF is 15 MHz, half of 30 MHz; -375 aF is -7.5 MHz.
    rows = adler.run_steps(osdi, BASE, [dict(dcs=750.0), dict(dcs=-375.0)], 100e-9, str(tmp_path))
    assert rows[0]["res"] == pytest.approx(30.0, abs=0.1)
    assert math.degrees(rows[0]["phd"]) == pytest.approx(30.0, abs=0.1)
    assert rows[1]["res"] == pytest.approx(-14.4775, abs=0.1)


def test_reference_lag_reads_negative_and_uses_its_own_range(osdi, tmp_path):
    # Reference 20 MHz above the tone with a 40 MHz range: it lags by -30 deg, so the residual is +30
    rows = adler.run_steps(osdi, BASE, [dict(dref=20.0)], 100e-9, str(tmp_path))
    assert math.degrees(rows[0]["phr"]) == pytest.approx(-30.0, abs=0.1)
    assert rows[0]["res"] == pytest.approx(30.0, abs=0.1)


def test_tone_moves_both_and_port_adds(osdi, tmp_path):
    params = dict(BASE, phi_port=5.0)
    rows = adler.run_steps(osdi, params, [dict(dtone=-12.0)], 100e-9, str(tmp_path))
    expected = adler.adler_lag_deg(-12e6, 30e6) - adler.adler_lag_deg(-12e6, 40e6) + 5.0
    assert rows[0]["res"] == pytest.approx(expected, abs=0.1)


def test_acquisition_mode_uses_its_own_ranges(osdi, tmp_path):
    # 75 MHz off in acquisition: asin(75/150) = 30 deg on the detector, asin(-80/160) = -30 on the reference
    rows = adler.run_steps(osdi, BASE, [dict(dcs=3750.0, dref=80.0, acq=1.0)], 100e-9, str(tmp_path))
    assert math.degrees(rows[0]["phd"]) == pytest.approx(30.0, abs=0.1)
    assert math.degrees(rows[0]["phr"]) == pytest.approx(-30.0, abs=0.1)


def test_unknown_input_is_refused(tmp_path):
    with pytest.raises(adler.ModelError):
        adler.phase_deck("x.osdi", BASE, [dict(dc=1.0)], 1e-9)


def test_output_follows_gain_and_sine(osdi, tmp_path):
    rows = adler.run_steps(osdi, dict(BASE, vph_off=0.01), [dict(dcs=750.0)], 100e-9, str(tmp_path))
    assert rows[0]["vph"] == pytest.approx(0.01 + 0.25 * 0.5, abs=1e-4)


def test_outside_the_range_beats(osdi, tmp_path):
    # 1.5 times the lock range: the lag grows at sqrt(1.5^2 - 1) x 30 MHz = 33.54 MHz
    rows = adler.run_steps(osdi, BASE, [dict(dcs=2250.0), dict(dcs=2250.0)], 300e-9, str(tmp_path))
    rate = (rows[1]["phd"] - rows[0]["phd"]) / (2 * math.pi * 300e-9)
    assert rate == pytest.approx(adler.beat_hz(45e6, 30e6), rel=0.01)


def test_fit_recovers_lock_range():
    for f_lock, detuning0 in ((30e6, 1e6), (42e6, -2e6)):
        step = adler.adler_lag_deg(detuning0 + 3e6, f_lock) - adler.adler_lag_deg(detuning0 - 3e6, f_lock)
        assert adler.fit_lock_range(step, 3e6, detuning0) == pytest.approx(f_lock, rel=1e-6)


def test_fit_is_not_the_small_angle_slope():
    # At 10 MHz of tone offset asin differs from its argument by 1.9 %: the fit must see it
    step = adler.adler_lag_deg(10e6, 30e6) - adler.adler_lag_deg(-10e6, 30e6)
    linear = 2 * 10e6 / math.radians(step)
    assert adler.fit_lock_range(step, 10e6, 0.0) == pytest.approx(30e6, rel=1e-6)
    assert abs(linear / 30e6 - 1) > 0.015


@pytest.mark.parametrize("step", [0.0, -3.0, 180.0, float("nan")])
def test_fit_refuses_a_step_that_is_not_a_lag(step):
    with pytest.raises(adler.ModelError):
        adler.fit_lock_range(step, 3e6, 0.0)


def test_fit_refuses_a_step_no_range_gives():
    # 2 MHz off centre with 3 MHz steps: at most 101.5 deg, at f_L = 5 MHz
    with pytest.raises(adler.ModelError):
        adler.fit_lock_range(150.0, 3e6, 2e6)


def test_card_needs_every_parameter():
    params = dict(BASE)
    del params["kpd"]
    with pytest.raises(adler.ModelError):
        adler.model_card("adler", params)
    with pytest.raises(adler.ModelError):
        adler.model_card("adler", dict(BASE, kdp=0.2))


def test_lag_outside_the_range_fails():
    with pytest.raises(adler.ModelError):
        adler.adler_lag_deg(31e6, 30e6)
