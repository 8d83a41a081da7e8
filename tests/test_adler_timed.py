"""Timed runs of the Adler pair model: continuation, probes and windows"""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
sys.path.insert(0, os.path.dirname(__file__))
import adler  # noqa: E402
# The model's own test's parameters and compiled model, shared
from test_adler import BASE, osdi  # noqa: E402,F401


def test_steps_of_their_own_lengths(osdi, tmp_path):
    # 750 aF (15 MHz, half the range) for 80 ns, then -375 aF for 40 ns: 30 deg, then -14.4775 deg
    run = adler.run_timed(osdi, BASE, [dict(dcs=750.0), dict(dcs=-375.0)], [80e-9, 40e-9], str(tmp_path),
                          times=[79e-9])
    assert run["times"][0]["res"] == pytest.approx(30.0, abs=0.1)
    assert run["end"]["res"] == pytest.approx(-14.4775, abs=0.1)
    assert run["end"]["vph"] == pytest.approx(0.25 * math.sin(math.radians(-14.4775)), abs=1e-3)


def test_a_run_continues_where_another_ended(osdi, tmp_path):
    # Outside the lock range the phase keeps turning: two halves must end where the whole run does
    steps = [dict(dcs=2250.0, dref=5.0), dict(dcs=1000.0, dref=-3.0)]
    whole = adler.run_timed(osdi, BASE, steps, [30e-9, 20e-9], str(tmp_path / "whole"), tstep=0.01e-9)
    first = adler.run_timed(osdi, BASE, steps[:1], [30e-9], str(tmp_path / "first"), tstep=0.01e-9)
    state = (first["end"]["phd"], first["end"]["phr"], first["end"]["vph"])
    second = adler.run_timed(osdi, BASE, steps[1:], [20e-9], str(tmp_path / "second"), tstep=0.01e-9,
                             initial=state)
    for node in ("phd", "phr"):
        assert second["end"][node] == pytest.approx(whole["end"][node], abs=2e-3)
    assert second["end"]["vph"] == pytest.approx(whole["end"]["vph"], abs=1e-3)
    assert abs(first["end"]["phd"]) > 2 * math.pi


def test_initial_state_is_used(osdi, tmp_path):
    # No drive on the phases' steady state, started 0.1 V away: vph decays with tau
    run = adler.run_timed(osdi, BASE, [dict()], [5e-9], str(tmp_path), initial=(0.0, 0.0, 0.1))
    assert run["end"]["vph"] == pytest.approx(0.1 * math.exp(-1.0), abs=2e-3)


def test_window_sees_a_beat_and_a_lock(osdi, tmp_path):
    # Detector 45 MHz off a 30 MHz range beats at 33.5 MHz: the 5 ns filter passes 0.69 of the
    # fundamental, so VPH swings about 0.35 V peak to peak
    steps = [dict(dcs=2250.0), dict()]
    run = adler.run_timed(osdi, BASE, steps, [200e-9, 200e-9], str(tmp_path),
                          windows=[(100e-9, 200e-9), (300e-9, 400e-9)])
    beat, lock = run["windows"]
    assert 0.25 < beat["vph_max"] - beat["vph_min"] < 0.5
    assert lock["vph_max"] - lock["vph_min"] < 1e-3
    # The slips leave whole turns in the detector's phase
    assert abs(lock["res_max"]) > 300
    assert adler.wrap_deg(lock["res_max"]) == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("angle, wrapped", [(370.0, 10.0), (-190.0, 170.0), (2160.02, 0.02), (-45.0, -45.0)])
def test_wrap(angle, wrapped):
    assert adler.wrap_deg(angle) == pytest.approx(wrapped, abs=1e-9)


def test_wrap_refuses_nan():
    with pytest.raises(adler.ModelError):
        adler.wrap_deg(float("nan"))


@pytest.mark.parametrize("holds, times, windows", [
    ([10e-9], [], []),
    ([10e-9, 0.0], [], []),
    ([10e-9, 10e-9], [25e-9], []),
    ([10e-9, 10e-9], [], [(5e-9, 25e-9)]),
    ([10e-9, 10e-9], [], [(15e-9, 5e-9)]),
])
def test_bad_timing_is_refused(holds, times, windows):
    with pytest.raises(adler.ModelError):
        adler.timed_deck("x.osdi", BASE, [dict(), dict()], holds, times=times, windows=windows)


def test_bad_initial_state_is_refused():
    with pytest.raises(adler.ModelError):
        adler.timed_deck("x.osdi", BASE, [dict()], [10e-9], initial=(0.0, 0.0))
    with pytest.raises(adler.ModelError):
        adler.timed_deck("x.osdi", BASE, [dict()], [10e-9], initial=(0.0, float("nan"), 0.0))
    with pytest.raises(adler.ModelError):
        adler.timed_deck("x.osdi", BASE, [dict(dtones=1.0)], [10e-9])
